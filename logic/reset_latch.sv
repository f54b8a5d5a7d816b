// Resettable latch word

module reset_latch #(
    parameter int WIDTH = 1
) (
    input  logic             gate,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

`ifdef SYNTHESIS
    for (genvar i = 0; i < WIDTH; i++) begin : bit_cell
        sky130_fd_sc_hd__dlrtp_1 latch_cell (.D(d[i]), .GATE(gate), .RESET_B(reset_n), .Q(q[i]));
    end
`else
    always_latch
        if (!reset_n) q <= '0;
        else if (gate) q <= d;
`endif

endmodule
