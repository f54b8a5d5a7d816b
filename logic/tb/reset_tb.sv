// Reset test
`timescale 1ns / 1ps

module reset_tb;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        PD = 1'b0;
    logic        CAL_EN = 1'b0;
    logic [9:0]  D = '0;
    logic        DEC = 1'b0;
    logic [14:0] T;
    logic [6:0]  F;
    logic        SAMPLE;
    logic        COMP_CLK;
    logic [5:0]  REF_A;

    integer      seed = 1;
    int          clocks_after = 64;
    int          pd_clocks = 16;
    int          unknown = 0;
    int          samples = 0;

`ifdef NETLIST
    // The synthesised netlist has one port a bit
    cal_logic dut (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .CAL_EN(CAL_EN), .DEC(DEC),
        .\D[0] (D[0]), .\D[1] (D[1]), .\D[2] (D[2]), .\D[3] (D[3]), .\D[4] (D[4]),
        .\D[5] (D[5]), .\D[6] (D[6]), .\D[7] (D[7]), .\D[8] (D[8]), .\D[9] (D[9]),
        .\T[0] (T[0]), .\T[1] (T[1]), .\T[2] (T[2]), .\T[3] (T[3]), .\T[4] (T[4]),
        .\T[5] (T[5]), .\T[6] (T[6]), .\T[7] (T[7]), .\T[8] (T[8]), .\T[9] (T[9]),
        .\T[10] (T[10]), .\T[11] (T[11]), .\T[12] (T[12]), .\T[13] (T[13]), .\T[14] (T[14]),
        .\F[0] (F[0]), .\F[1] (F[1]), .\F[2] (F[2]), .\F[3] (F[3]), .\F[4] (F[4]),
        .\F[5] (F[5]), .\F[6] (F[6]),
        .SAMPLE(SAMPLE), .COMP_CLK(COMP_CLK),
        .\REF_A[0] (REF_A[0]), .\REF_A[1] (REF_A[1]), .\REF_A[2] (REF_A[2]),
        .\REF_A[3] (REF_A[3]), .\REF_A[4] (REF_A[4]), .\REF_A[5] (REF_A[5]));
`else
    cal_logic dut (.*);
`endif

    always #2.5 CLK = ~CLK;

    // Draw new inputs 1 ns after each rising edge, as an outside register would
    always @(posedge CLK) begin
        #1;
        D <= 10'($random(seed));
        DEC <= 1'($random(seed));
        CAL_EN <= 1'($random(seed));
    end

    function automatic int unknown_bits(input logic [29:0] outputs);
        int count;
        count = 0;
        for (int i = 0; i < 30; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    // Count unknown output bits in the middle of each of a number of periods
    task automatic count_unknown(input int periods, input string stage);
        int found;
        found = 0;
        repeat (periods) begin
            @(negedge CLK);
            found += unknown_bits({T, F, SAMPLE, COMP_CLK, REF_A});
        end
        unknown += found;
        samples += periods;
        $display("reset_tb: %0d unknown output bits in %0d periods %s", found, periods, stage);
    endtask

    // Pulse RST_N low for four periods, away from the clock edges
    task automatic pulse_reset;
        @(posedge CLK);
        #1 RST_N = 1'b0;
        repeat (4) @(posedge CLK);
        #1 RST_N = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("clocks=%d", clocks_after));
        void'($value$plusargs("pd_clocks=%d", pd_clocks));
        $display("reset_tb: seed %0d, %0d periods after each release", seed, clocks_after);

        // Run from an unknown state with reset high
        count_unknown(4, "before the first reset (not judged)");
        unknown = 0;
        samples = 0;

        // Reset with PD low
        pulse_reset();
        count_unknown(clocks_after, "after reset");

        // Reset, then power-down and wake-up
        pulse_reset();
        count_unknown(2, "before power-down");
        @(posedge CLK);
        #1 PD = 1'b1;
        count_unknown(pd_clocks, "in power-down");
        @(posedge CLK);
        #1 PD = 1'b0;
        count_unknown(clocks_after, "after power-down");

        $display("reset_tb: unknown_outputs = %0d in %0d periods", unknown, samples);
        $finish;
    end

endmodule
