// Co-simulation wrapper
// ngspice may reject an analog step after the logic has run ahead, and the
// Icarus shim calls any step-back longer than one precision tick an error.
// Keep the precision at 1 ns, and the decks' time step at or below it.
`timescale 1ns / 1ns

module sylca_cosim (
    input  logic [16:0] pins_in,
    output logic [29:0] pins_out
);

    logic [14:0] T;
    logic [6:0]  F;
    logic        SAMPLE;
    logic        COMP_CLK;
    logic [5:0]  REF_A;

    cal_logic logic_core (
        .CLK(pins_in[0]),
        .RST_N(pins_in[1]),
        .PD(pins_in[2]),
        .CAL_EN(pins_in[3]),
        .DEC(pins_in[4]),
        .D(pins_in[14:5]),
        .T(T),
        .F(F),
        .SAMPLE(SAMPLE),
        .COMP_CLK(COMP_CLK),
        .REF_A(REF_A)
    );

    // Preset every coefficient from the testbench
    // A rising pins_in[15] loads -8 LSB into all sixteen words, or +8 LSB
    // while pins_in[16] is high, so a bench can check the loop's sign at codes
    // where the reference is not zero. This hook exists in co-simulation only.
    for (genvar w = 0; w < 16; w++) begin : preset_word
        always @(posedge pins_in[15]) begin
            if (pins_in[16]) force logic_core.coefficients.level_word[w].storage.q = 15'h1000;
            else force logic_core.coefficients.level_word[w].storage.q = 15'h7000;
            release logic_core.coefficients.level_word[w].storage.q;
        end
    end

    // Hand the outputs to the deck 1.5 ns after the CLK pin's edge
    // Icarus takes each input at the whole nanosecond before it, and the
    // benches' clock edges lie half way between. The deck delays each output
    // further to its routed time after the edge. SAMPLE leaves as the next
    // value of its flop, which the deck registers on CLK, because its routed
    // delay can be shorter than these 1.5 ns.
    assign #2 pins_out = {REF_A, COMP_CLK, logic_core.sample_next, F, T};

endmodule
