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
    logic [WIDTH:0]   stepped;
    logic [15:0]      dither;
    logic             dither_mark;
    logic             carry;
    logic [5:0]       stage_integer;
    logic             stage_carry;
    logic [5:0]       stage_fine;
    logic [3:0]       stage_level;
    logic [3:0]       out_level;
    logic [6:0]       correction;
    logic [1:0]       phase;
    logic             hold_gate;
    logic             reference_gate;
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
    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) code <= '0;
        else code <= D;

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

    // Compare the fraction with the dither
    // The carry of h + u out of the fraction is a 9-bit compare, which fits
    // after the read, so only the integer part and this bit are registered.
    assign carry = ({1'b0, level_value[8:0]} + {1'b0, dither[8:0]}) >= 10'd512;

    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) begin
            stage_integer <= '0;
            stage_carry <= 1'b0;
            stage_fine <= '0;
            stage_level <= '0;
        end else begin
            stage_integer <= level_value[WIDTH-1:9];
            stage_carry <= carry;
            stage_fine <= code[5:0];
            stage_level <= code[9:6];
        end

    // Form the fine code F = r + 32 - floor(h + u)
    assign correction = {stage_integer[5], stage_integer} + {6'd0, stage_carry};

    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) begin
            F <= '0;
            out_level <= '0;
        end else begin
            F <= {1'b0, stage_fine} + 7'd32 - correction;
            out_level <= stage_level;
        end

    // Decode the thermometer
    for (genvar i = 0; i < 15; i++) begin : thermometer
        assign T[i] = out_level > i;
    end

    // Draw a fresh dither every clock
    lfsr #(.SEED(16'h0001), .MARK(510)) dither_source (
        .clock(clock), .reset_n(RST_N), .reseed(!awake), .state(dither), .at_mark(dither_mark));

    // Count the sampling phase
    // Phase 0 follows the edge that registers a sampled code. Reset starts
    // at 3, so the first code after reset is sampled and no gate is open
    // while reset releases.
    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) phase <= 2'd3;
        else phase <= phase + 2'd1;

    // Hold the sampled code while the clock is low
    clock_gate hold_clock (.clock(clock_n), .enable(phase == 2'd1), .gated_clock(hold_gate));
    reset_latch #(.WIDTH(7)) held (
        .gate(hold_gate),
        .reset_n(RST_N),
        .d({stage_level, stage_fine[5:4], stage_fine[3:0] == 4'd0}),
        .q(held_sample));

    // Show the reference address from the sampled period on
    clock_gate reference_clock (.clock(clock), .enable(phase == 2'd2), .gated_clock(reference_gate));
    reset_latch #(.WIDTH(7)) reference (
        .gate(reference_gate), .reset_n(RST_N), .d(held_sample), .q({REF_A, sample_grid}));

    // Drive the sample and comparator clocks
    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) begin
            SAMPLE <= 1'b0;
            COMP_CLK <= 1'b0;
        end else begin
            SAMPLE <= phase == 2'd2;
            COMP_CLK <= sample_grid && phase == 2'd0;
        end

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

    // Step the coefficient by mu towards the reference
    // The write latch closes on the edge that takes DEC.
    assign step_size = fine_gear ? (WIDTH+1)'(1) : (WIDTH+1)'(8);
    assign update_wide = {update_value[WIDTH-1], update_value};
    assign stepped = DEC ? update_wide + step_size : update_wide - step_size;

    // Saturate at -32 and +32 - 2^-9 LSB
    assign next_value = stepped[WIDTH] == stepped[WIDTH-1] ? stepped[WIDTH-1:0]
                      : stepped[WIDTH] ? LOWEST : HIGHEST;

    // Shift the gear after 128 updates of each level in turn
    assign gear_step = update && !fine_gear && REF_A[5:2] == gear_level;

    clock_gate gear_clock (.clock(clock), .enable(gear_step), .gated_clock(gear_gate));

    always_ff @(posedge gear_gate or negedge RST_N)
        if (!RST_N) {fine_gear, gear_level, gear_count} <= '0;
        else {fine_gear, gear_level, gear_count} <= {fine_gear, gear_level, gear_count} + 12'd1;

endmodule
