// Calibration logic testbench
`timescale 1ns / 1ps

module cal_logic_tb;

    localparam int WIDTH = 15;
    localparam int HIGHEST = 16383;
    localparam int LOWEST = -16384;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        PD = 1'b0;
    logic        CAL_EN = 1'b0;
    logic [9:0]  D = '0;
    logic        DEC = 1'b0;
    logic [14:0] T;
    logic [6:0]  F;
    logic        SAMPLE;
    logic        COMP_CLK;
    logic [5:0]  REF_A;

    int          passed = 0;
    int          failed = 0;
    int          edge_count = 0;
    logic [9:0]  code_at [0:65535];
    logic        sample_at [0:65535];

    cal_logic dut (.*);

    always #2.5 CLK = ~CLK;

    // Record the code registered at each edge
    always @(posedge CLK) begin
        edge_count <= edge_count + 1;
        code_at[16'(edge_count + 1)] = D;
    end

    always @(negedge CLK)
        sample_at[16'(edge_count)] = SAMPLE;

    task automatic check(input logic condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %t: %s", $time, what);
        end
    endtask

    function automatic int coefficient(input int level);
        logic [WIDTH-1:0] word;
        word = dut.coefficients.words[level*WIDTH +: WIDTH];
        return $signed(word);
    endfunction

    function automatic logic [14:0] thermometer(input logic [3:0] level);
        for (int i = 0; i < 15; i++)
            thermometer[i] = level > i;
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic reset;
        RST_N = 1'b0;
        clocks(3);
        RST_N = 1'b1;
        clocks(1);
    endtask

    // Wait for the negative edge on which the code is picked next
    task automatic align_to_pick;
        while (dut.phase != 2'd3) @(negedge CLK);
    endtask

    // Run updates of one code with a fixed decision
    task automatic run_updates(input logic [9:0] code, input logic decision, input int count);
        D = code;
        DEC = decision;
        clocks(4 * count + 8);
    endtask

    initial begin
        int errors;
        int start;
        int previous;
        int sum;
        logic [3:0] pointer;

        $timeformat(-9, 1, " ns", 10);

        $display("check: reset and unknown outputs");
        reset();
        clocks(8);
        check((^{T, F, SAMPLE, COMP_CLK, REF_A}) !== 1'bx, $sformatf("an output is unknown after reset: %b %b %b %b %b", T, F, SAMPLE, COMP_CLK, REF_A));

        $display("check: pipeline delay, T and F with h = 0");
        CAL_EN = 1'b0;
        errors = 0;
        for (int k = 0; k < 64; k++) begin
            D = 10'((k * 37 + 5) % 1024);
            @(negedge CLK);
            if (edge_count > 6) begin
                logic [9:0] code;
                code = code_at[16'(edge_count - 2)];
                if (F !== 7'(code[5:0] + 32) || T !== thermometer(code[9:6])) errors++;
            end
        end
        check(errors == 0, $sformatf("%0d codes reached T and F with the wrong value or delay", errors));

        $display("check: SAMPLE, REF_A and COMP_CLK timing");
        errors = 0;
        start = edge_count;
        for (int k = 0; k < 64; k++) begin
            D = (k % 3 == 0) ? 10'(k * 16) : 10'(k * 16 + 3);
            @(negedge CLK);
            if (edge_count > start + 6) begin
                int n;
                n = edge_count;
                if (SAMPLE && REF_A !== code_at[16'(n - 3)][9:4]) errors++;
                if (COMP_CLK !== (sample_at[16'(n - 2)] && code_at[16'(n - 5)][3:0] == 4'd0)) errors++;
                if (SAMPLE && (sample_at[16'(n - 1)] || sample_at[16'(n - 2)] || sample_at[16'(n - 3)])) errors++;
                if (!SAMPLE && !sample_at[16'(n - 1)] && !sample_at[16'(n - 2)] && !sample_at[16'(n - 3)]) errors++;
            end
        end
        check(errors == 0, $sformatf("%0d sampling periods out of place", errors));

        $display("check: sign of the update");
        reset();
        CAL_EN = 1'b1;
        run_updates(10'd512, 1'b1, 1);
        check(coefficient(8) > 0, "DEC = 1 did not raise h[8]");
        previous = coefficient(8);
        run_updates(10'd512, 1'b0, 3);
        check(coefficient(8) < previous, "DEC = 0 did not lower h[8]");
        check(coefficient(7) == 0 && coefficient(9) == 0, "another level moved");
        run_updates(10'd520, 1'b1, 4);
        check(coefficient(8) < previous, "an off-grid code updated h[8]");

        $display("check: a coarse step is 2^-6 LSB");
        reset();
        CAL_EN = 1'b1;
        D = 10'd512;
        DEC = 1'b1;
        align_to_pick();
        clocks(1);
        D = 10'd513;
        clocks(12);
        check(coefficient(8) == 8, $sformatf("one update gave h[8] = %0d / 512", coefficient(8)));

        $display("check: saturation and F range");
        run_updates(10'd512, 1'b1, 2100);
        check(coefficient(8) == HIGHEST, $sformatf("h[8] = %0d at the top", coefficient(8)));
        D = 10'd512;
        clocks(4);
        errors = 0;
        repeat (64) begin
            @(negedge CLK);
            if (F > 7'd1) errors++;
        end
        check(errors == 0, "F for code 512 left 0..1 at the top");
        run_updates(10'd512, 1'b0, 4200);
        check(coefficient(8) == LOWEST, $sformatf("h[8] = %0d at the bottom", coefficient(8)));
        D = 10'd575;
        clocks(4);
        errors = 0;
        repeat (64) begin
            @(negedge CLK);
            if (F !== 7'd127) errors++;
        end
        check(errors == 0, "F for code 575 is not 127 at the bottom");

        $display("check: dither mean");
        reset();
        CAL_EN = 1'b1;
        run_updates(10'd64, 1'b1, 32);
        CAL_EN = 1'b0;
        D = 10'd64;
        clocks(4);
        sum = 0;
        repeat (1024) begin
            @(negedge CLK);
            sum += F;
        end
        check(coefficient(1) == 256, $sformatf("h[1] = %0d / 512 after 32 coarse steps", coefficient(1)));
        check(sum >= 1024 * 31 + 400 && sum <= 1024 * 31 + 624,
              $sformatf("mean F = %0.3f for h = 0.5 LSB", sum / 1024.0));

        $display("check: gear rule");
        reset();
        CAL_EN = 1'b1;
        run_updates(10'd320, 1'b1, 40);
        check(dut.gear_level == 0 && dut.gear_count == 0, $sformatf("an update of level 5 counted for level 0: %0d %0d", dut.gear_level, dut.gear_count));
        for (int level = 0; level < 16; level++) begin
            run_updates(10'(level * 64), level % 2 == 0, 128);
            if (level < 15)
                check(dut.gear_level == level + 1 && dut.gear_count == 0 && !dut.fine_gear,
                      $sformatf("gear at %0d/%0d after level %0d", dut.gear_level, dut.gear_count, level));
        end
        check(dut.fine_gear, "gear still coarse after 128 updates of every level");
        previous = coefficient(3);
        run_updates(10'd192, 1'b1, 1);
        check(coefficient(3) - previous >= 1 && coefficient(3) - previous <= 2, "fine step is not 2^-9 LSB");

        $display("check: update blocking around power-down");
        previous = coefficient(3);
        D = 10'd192;
        DEC = 1'b1;
        PD = 1'b1;
        clocks(40);
        check(coefficient(3) == previous, "an update landed in power-down");
        PD = 1'b0;
        clocks(500);
        check(coefficient(3) == previous, "an update landed within 512 clocks of power-down");
        clocks(64);
        check(coefficient(3) > previous, "updates did not resume after power-down");

        $display("check: power-down keeps outputs static and CAL_EN freezes h");
        PD = 1'b1;
        clocks(4);
        begin
            logic [29:0] frozen;
            frozen = {T, F, SAMPLE, COMP_CLK, REF_A};
            D = 10'd1000;
            clocks(40);
            check({T, F, SAMPLE, COMP_CLK, REF_A} === frozen, "an output moved in power-down");
        end
        PD = 1'b0;
        CAL_EN = 1'b0;
        clocks(600);
        previous = coefficient(3);
        run_updates(10'd192, 1'b1, 16);
        check(coefficient(3) == previous, "CAL_EN = 0 did not freeze h");

        $display("logic_tb passed = %0d failed = %0d", passed, failed);
        $display("%s", failed == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
