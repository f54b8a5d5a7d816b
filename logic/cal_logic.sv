// Calibration logic

module cal_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        CAL_EN,
    input  logic [9:0]  D,
    input  logic        DEC,
    output logic [14:0] T,
    output logic [6:0]  F,
    output logic        SAMPLE,
    output logic        COMP_CLK,
    output logic [5:0]  REF_A
);

    // Coefficients keep 15 bits, because saturation at -32 and +32 - 2^-9 LSB
    // leaves bit 15 of the 16-bit word equal to bit 14.
    localparam int WIDTH = 15;
    localparam logic [WIDTH-1:0] HIGHEST = {1'b0, {(WIDTH-1){1'b1}}};
    localparam logic [WIDTH-1:0] LOWEST = {1'b1, {(WIDTH-1){1'b0}}};

    logic [1:0]       pd_sync;
    logic             clock;
    logic             clock_n;
    logic [9:0]       code;
    logic [WIDTH-1:0] level_value;
    logic [WIDTH-1:0] update_value;
    logic [WIDTH-1:0] next_value;
    logic [WIDTH:0]   update_wide;
    logic [WIDTH:0]   step_size;
    logic [WIDTH:0]   raised;
    logic [WIDTH:0]   lowered;
    logic [15:0]      dither;
    logic             dither_mark;
    logic [5:0]       stage_integer;
    logic [8:0]       stage_fraction;
    logic [5:0]       stage_fine;
    logic [3:0]       stage_level;
    logic [3:0]       out_level;
    logic [6:0]       next_fine;
    logic [1:0]       phase;
    logic [1:0]       inverted_phase;
    logic             hold_gate;
    logic             sample_next;
    logic [6:0]       held_sample;
    logic             sample_grid;
    logic             awake;
    logic             blocking;
    logic             update;
    logic             gear_gate;
    logic             fine_gear;
    logic [3:0]       gear_level;
    logic [6:0]       gear_count;
    logic             gear_step;

    // Synchronise power-down on the free clock
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) pd_sync <= '0;
        else pd_sync <= {pd_sync[0], PD};

    // Stop the logic's own clock
    clock_gate core_clock (.clock(CLK), .enable(!pd_sync[1]), .gated_clock(clock));
    assign clock_n = ~clock;

    // Register the code
    // This register runs from CLK through one buffer, with the core gate's
    // condition as its enable, rather than from the core tree. It then takes
    // D early enough for D's hold, and the read that follows starts before
    // the core tree's edge.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) code <= '0;
        else if (!pd_sync[1]) code <= D;

    // Read the level's coefficient
    coefficient_file #(.WIDTH(WIDTH)) coefficients (
        .clock(clock),
        .reset_n(RST_N),
        .read_level(code[9:6]),
        .read_value(level_value),
        .update_level(REF_A[5:2]),
        .update_value(update_value),
        .capture(phase == 2'd2),
        .write(update),
        .next_value(next_value)
    );

    // Register the coefficient
    // The read of a word written in the same period leaves no time for the
    // dither's carry, so the whole coefficient is registered and the carry
    // is formed in the next stage.
    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) begin
            stage_integer <= '0;
            stage_fraction <= '0;
            stage_fine <= '0;
            stage_level <= '0;
        end else begin
            stage_integer <= level_value[WIDTH-1:9];
            stage_fraction <= level_value[8:0];
            stage_fine <= code[5:0];
            stage_level <= code[9:6];
        end

    // Form the fine code F = r + 32 - floor(h + u)
    // The dither source lags by one clock, so it still holds the fraction
    // drawn with the read.
    fine_code fine (
        .fine(stage_fine), .integer_part(stage_integer), .fraction(stage_fraction),
        .dither(dither[8:0]), .code(next_fine));

    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) F <= '0;
        else F <= next_fine;

    // Hold the level for the thermometer
    // These flops run from CLK like the reference flops below, because T
    // passes through the decoder after them.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) out_level <= '0;
        else if (!pd_sync[1]) out_level <= stage_level;

    // Decode the thermometer
    for (genvar i = 0; i < 15; i++) begin : thermometer
        assign T[i] = out_level > i;
    end

    // Draw a fresh dither every clock
    lfsr #(.SEED(16'h0001), .MARK(510)) dither_source (
        .clock(clock), .reset_n(RST_N), .reseed(!awake), .previous(dither), .at_mark(dither_mark));

    // Count the sampling phase
    // Phase 0 follows the edge that registers a sampled code. Reset starts
    // at 3, so the first code after reset is sampled and no gate is open
    // while reset releases. The count is kept inverted, because a flop that
    // resets to 0 is faster and leaks less than one that sets.
    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) inverted_phase <= '0;
        else inverted_phase <= ~(phase + 2'd1);

    assign phase = ~inverted_phase;

    // Hold the sampled code while the clock is low
    clock_gate hold_clock (.clock(clock_n), .enable(phase == 2'd1), .gated_clock(hold_gate));
    reset_latch #(.WIDTH(7)) held (
        .gate(hold_gate),
        .reset_n(RST_N),
        .d({stage_level, stage_fine[5:4], stage_fine[3:0] == 4'd0}),
        .q(held_sample));

    // Show the reference address from the sampled period on
    // These flops and the sample and comparator flops below run from CLK
    // itself, with the core gate's condition as their enable, so that their
    // outputs sit one cell behind the CLK pin. A path's delay grows about
    // threefold from the fast corner to the slow one, so a deeper clock path
    // cannot give the 1.5 ns hold at the fast corner and still settle within
    // the period at the slow one.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {REF_A, sample_grid} <= '0;
        else if (phase == 2'd2 && !pd_sync[1]) {REF_A, sample_grid} <= held_sample;

    // Drive the sample clock
    // SAMPLE's flop drives the pin alone, because it must settle within
    // 1.5 ns of the edge at the slow corner. It therefore takes no enable.
    // While the core clock stops, the phase stands still one count after the
    // last SAMPLE that was registered, so decoding phase 3 holds SAMPLE.
    assign sample_next = pd_sync[1] ? phase == 2'd3 : phase == 2'd2;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) SAMPLE <= 1'b0;
        else SAMPLE <= sample_next;

    // Drive the comparator clock
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) COMP_CLK <= 1'b0;
        else if (!pd_sync[1]) COMP_CLK <= sample_grid && phase == 2'd0;

    // Block updates from power-down until 512 clocks after it
    // PD acts on these two flags without the synchroniser, so that no update
    // lands while the cell currents are gone. The dither restarts from its
    // seed on the first clock after power-down and marks the 512th clock.
    set_reset_flop awake_flag (
        .clock(clock), .set_n(RST_N), .reset_n(!PD), .d(1'b1), .q(awake));
    set_reset_flop blocking_flag (
        .clock(clock), .set_n(!PD), .reset_n(RST_N), .d(blocking && !(awake && dither_mark)),
        .q(blocking));

    // Decide the update of the sampled level
    // CAL_EN and PD reach the word clock gates directly. They are static in
    // use, and PD must stop a write at once.
    assign update = sample_grid && phase == 2'd2 && CAL_EN && !PD && !blocking;

    // Saturate at -32 and +32 - 2^-9 LSB
    function automatic logic [WIDTH-1:0] saturate(input logic [WIDTH:0] value);
        return value[WIDTH] == value[WIDTH-1] ? value[WIDTH-1:0]
             : value[WIDTH] ? LOWEST : HIGHEST;
    endfunction

    // Step the coefficient by mu towards the reference
    // The write latch closes on the edge that takes DEC, which settles late
    // in the period, so both steps are formed ahead and DEC only selects.
    assign step_size = fine_gear ? (WIDTH+1)'(1) : (WIDTH+1)'(8);
    assign update_wide = {update_value[WIDTH-1], update_value};
    assign raised = update_wide + step_size;
    assign lowered = update_wide - step_size;
    assign next_value = DEC ? saturate(raised) : saturate(lowered);

    // Shift the gear after 128 updates of each level in turn
    assign gear_step = update && !fine_gear && REF_A[5:2] == gear_level;

    clock_gate gear_clock (.clock(clock), .enable(gear_step), .gated_clock(gear_gate));

    always_ff @(posedge gear_gate or negedge RST_N)
        if (!RST_N) {fine_gear, gear_level, gear_count} <= '0;
        else {fine_gear, gear_level, gear_count} <= {fine_gear, gear_level, gear_count} + 12'd1;

endmodule

// Fine code
// Synthesis maps this stage for delay on its own, because its single
// period is shorter than the paths that ABC sees elsewhere in cal_logic.

module fine_code (
    input  logic [5:0] fine,
    input  logic [5:0] integer_part,
    input  logic [8:0] fraction,
    input  logic [8:0] dither,
    output logic [6:0] code
);

    logic [8:0] generate_bits;
    logic [8:0] propagate_bits;
    logic [2:0] group_generate;
    logic [2:0] group_propagate;
    logic       carry;
    logic [6:0] base;
    logic [6:0] carried;

    // Find the carry of fraction + dither in groups of three bits
    assign generate_bits = fraction & dither;
    assign propagate_bits = fraction | dither;
    for (genvar k = 0; k < 3; k++) begin : group
        assign group_generate[k] = generate_bits[3*k+2]
            | propagate_bits[3*k+2] & generate_bits[3*k+1]
            | propagate_bits[3*k+2] & propagate_bits[3*k+1] & generate_bits[3*k];
        assign group_propagate[k] = &propagate_bits[3*k +: 3];
    end
    assign carry = group_generate[2] | group_propagate[2] & group_generate[1]
        | group_propagate[2] & group_propagate[1] & group_generate[0];

    // Form F for both values of the carry, which settles last
    assign base = {1'b0, fine} + 7'd32 - {integer_part[5], integer_part};
    assign carried = {1'b0, fine} + 7'd31 - {integer_part[5], integer_part};
    assign code = carry ? carried : base;

endmodule
