// Calibration logic against the model's vectors
`timescale 1ns / 1ps

module logic_bench_tb;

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

    cal_logic dut (.*);

    always #2.5 CLK = ~CLK;

    function automatic logic [14:0] word(input int level);
        return dut.coefficients.words[level*15 +: 15];
    endfunction

    initial begin
        string       vectors;
        string       report;
        int          input_file;
        int          output_file;
        int          fields;
        int          periods;
        int          failures;
        int          reported;
        logic [3:0]  inputs;
        logic [9:0]  code;
        logic [14:0] want_t;
        logic [6:0]  want_f;
        logic        want_sample;
        logic        want_comp;
        logic [5:0]  want_ref;
        logic [14:0] want_words [0:15];
        logic        wrong;

        periods = 0;
        failures = 0;
        reported = 0;
        if (!$value$plusargs("vectors=%s", vectors)) $fatal(1, "logic_bench: no +vectors= file");
        input_file = $fopen(vectors, "r");
        if (input_file == 0) $fatal(1, "logic_bench: cannot open %s", vectors);

        // Apply each period's inputs after the falling edge, judge before the next
        @(negedge CLK);
        while (!$feof(input_file)) begin
            fields = $fscanf(input_file, "%h %h %h %h %h %h %h %h\n",
                             inputs, code, want_t, want_f, want_sample, want_comp, want_ref, want_words[0]);
            if (fields != 8) begin
                if (fields <= 0 && $feof(input_file)) break;
                $fatal(1, "logic_bench: unreadable vector at period %0d", periods);
            end
            for (int w = 1; w < 16; w++)
                if ($fscanf(input_file, "%h", want_words[w]) != 1)
                    $fatal(1, "logic_bench: unreadable coefficient at period %0d", periods);
            {RST_N, PD, CAL_EN, DEC} = inputs;
            D = code;
            @(negedge CLK);
            wrong = {T, F, SAMPLE, COMP_CLK, REF_A} !== {want_t, want_f, want_sample, want_comp, want_ref};
            for (int w = 0; w < 16; w++)
                if (word(w) !== want_words[w]) wrong = 1'b1;
            if (wrong) begin
                failures++;
                if (reported < 10) begin
                    reported++;
                    $display("logic_bench: period %0d T %h/%h F %0d/%0d SAMPLE %b/%b COMP_CLK %b/%b REF_A %0d/%0d",
                             periods, T, want_t, F, want_f, SAMPLE, want_sample, COMP_CLK, want_comp, REF_A, want_ref);
                    for (int w = 0; w < 16; w++)
                        if (word(w) !== want_words[w])
                            $display("logic_bench: period %0d h[%0d] %h/%h", periods, w, word(w), want_words[w]);
                end
            end
            periods++;
            if (periods % 100000 == 0) $display("logic_bench: %0d periods", periods);
        end
        $display("periods = %0d", periods);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
