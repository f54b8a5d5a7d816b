// Dither source

module lfsr #(
    parameter logic [15:0] SEED = 16'h0001,
    parameter int          MARK = 510
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        reseed,
    output logic [15:0] state,
    output logic        at_mark
);

    // Advance x^16 + x^14 + x^13 + x^11 + 1 by one bit
    function automatic logic [15:0] step(input logic [15:0] value);
        return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
    endfunction

    // Advance nine bits, so that each clock brings a fresh 9-bit fraction
    function automatic logic [15:0] leap(input logic [15:0] value);
        logic [15:0] next;
        next = value;
        for (int i = 0; i < 9; i++)
            next = step(next);
        return next;
    endfunction

    // Find the state that follows the seed by MARK clocks
    function automatic logic [15:0] advance(input logic [15:0] value, input int clocks);
        logic [15:0] next;
        next = value;
        for (int k = 0; k < clocks; k++)
            next = leap(next);
        return next;
    endfunction

    localparam logic [15:0] MARK_STATE = advance(SEED, MARK);

    assign at_mark = state == MARK_STATE;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) state <= SEED;
        else if (reseed) state <= SEED;
        else state <= leap(state);

endmodule
