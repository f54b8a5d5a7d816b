// Coefficient file

module coefficient_file #(
    parameter int WIDTH = 15
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [3:0]       read_level,
    output logic [WIDTH-1:0] read_value,
    input  logic [3:0]       update_level,
    output logic [WIDTH-1:0] update_value,
    input  logic             capture,
    input  logic             write,
    input  logic [WIDTH-1:0] next_value
);

    logic             clock_n;
    logic             capture_gate;
    logic [WIDTH-1:0] write_data;
    logic [16*WIDTH-1:0] words;

    assign clock_n = ~clock;

    // Capture the new value while the clock is low
    clock_gate capture_clock (.clock(clock_n), .enable(capture), .gated_clock(capture_gate));
    reset_latch #(.WIDTH(WIDTH)) write_register (
        .gate(capture_gate), .reset_n(reset_n), .d(next_value), .q(write_data));

    // Open one word for the following high phase
    // The write data latch is closed for the whole of that phase, so the
    // word never sees its own read path while it is transparent.
    for (genvar w = 0; w < 16; w++) begin : level_word
        logic             word_enable;
        logic             word_gate;
        logic [WIDTH-1:0] value;

        assign word_enable = write && update_level == w;
        clock_gate word_clock (.clock(clock), .enable(word_enable), .gated_clock(word_gate));
        reset_latch #(.WIDTH(WIDTH)) storage (
            .gate(word_gate), .reset_n(reset_n), .d(write_data), .q(value));
        assign words[w*WIDTH +: WIDTH] = value;
    end

    // Read both ports through AND-OR trees
    always_comb begin
        read_value = '0;
        update_value = '0;
        for (int j = 0; j < 16; j++) begin
            read_value |= words[j*WIDTH +: WIDTH] & {WIDTH{read_level == j}};
            update_value |= words[j*WIDTH +: WIDTH] & {WIDTH{update_level == j}};
        end
    end

endmodule
