// Flip-flop with set and reset

module set_reset_flop (
    input  logic clock,
    input  logic set_n,
    input  logic reset_n,
    input  logic d,
    output logic q
);

`ifdef SYNTHESIS
    logic q_n;

    sky130_fd_sc_hd__dfbbp_1 flop_cell (
        .CLK(clock), .D(d), .SET_B(set_n), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
`else
    // Let set win, as the library cell does
    always_ff @(posedge clock or negedge set_n or negedge reset_n)
        if (!set_n) q <= 1'b1;
        else if (!reset_n) q <= 1'b0;
        else q <= d;
`endif

endmodule
