# Calibration logic constraints

# Clock
create_clock -name CLK -period 5.0 [get_ports CLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs from the digital side
# D, CAL_EN, RST_N and PD come from registers on CLK outside the macro.
set_input_delay -clock CLK -max 2.0 [get_ports {D[*] CAL_EN RST_N PD}]
set_input_delay -clock CLK -min 0.5 [get_ports {D[*] CAL_EN RST_N PD}]

# Outputs
# Every output but SAMPLE stays unchanged for 1.5 ns after the CLK pin's
# edge, which is the hold of the drivers' master latches.
set_output_delay -clock CLK -min -1.5 [all_outputs]

# The switch drivers retime T and F on the next rising edge. Their switching
# instants moved by 0.6 ps at most with T and F arriving up to 0.1 ns after
# the CLK pin's edge, and by 24 to 33 ps with them 0.2 ns after it at
# ff_hot, so T and F settle by that edge.
set_output_delay -clock CLK -max 0.0 [get_ports {T[*] F[*]}]

# The sample-and-hold tracks from SAMPLE's rising edge to the next CLK edge,
# and SAMPLE must fall before CLK falls in the period after the hold, or the
# hold capacitors track again. The sense deck at ss_cold gave no wrong
# decision with SAMPLE 0.35 and 1.5 ns after the edge (ff_hot at 0.35 ns
# too), 2 wrong of 8 at 2.15 ns and 4 at 2.25 ns, so SAMPLE settles within
# 1.5 ns of the edge. It needs no hold, because it only ends the track that
# the edge ends too, and the drivers move the output at least 0.2 ns later.
set_output_delay -clock CLK -max 3.5 [get_ports SAMPLE]
set_output_delay -clock CLK -min 0.0 [get_ports SAMPLE]

# COMP_CLK strobes the comparator, whose input is held from the edge before
# and whose decision the write latch takes two periods after COMP_CLK's edge.
# The sense deck at ss_cold gave wrong decisions with COMP_CLK 1 ns after the
# next edge and none with it at that edge, so COMP_CLK settles before it.
set_output_delay -clock CLK -max 0.0 [get_ports COMP_CLK]

# REF_A selects the string's taps, which the sample-and-hold takes in when
# the hold begins on the next rising edge. The sense deck at ss_cold gave
# wrong decisions with REF_A settling 1.2 ns or less before that edge and
# none with 1.25 ns, so REF_A settles 1.25 ns before it.
set_output_delay -clock CLK -max 1.25 [get_ports {REF_A[*]}]

# Comparator decision
# DEC is counted from the CLK edge that launches COMP_CLK, two periods before
# the write latch closes. COMP_CLK settles within 5 ns of that edge and the
# comparator decides within 2.5 ns, so DEC settles within 7.5 ns of it and
# changes no sooner than 1.8 ns after it.
set decision_max 7.5
set decision_min 1.8

# Sampling cycle
# Each coefficient word and the gear open in the high half after phase 2,
# the write latch in the low half of phase 2 and the hold latch in the low
# half of phase 1, so each clock gate opens once in four periods, always in
# the same period of the phase count. The routed timing of the flow script
# sets sampling_clocks to 1.
if {[info exists ::sampling_clocks] && $::sampling_clocks} {
    # Give each gate a generated clock of 20 ns, with edges counted from the
    # CLK edge that ends phase 2. The timer then sees the cycle as it runs.
    create_generated_clock -name WORD -source [get_ports CLK] -edges {1 2 9} \
        [get_pins {coefficients.level_word*.word_clock.gate_cell/GCLK gear_clock.gate_cell/GCLK}]
    create_generated_clock -name CAPTURE -source [get_ports CLK] -edges {8 9 16} \
        [get_pins coefficients.capture_clock.gate_cell/GCLK]
    create_generated_clock -name HOLD -source [get_ports CLK] -edges {6 7 14} \
        [get_pins hold_clock.gate_cell/GCLK]
    create_clock -name DECISION -period 20.0 -waveform {10.0 12.5}
    set_input_delay -clock DECISION -max $decision_max [get_ports DEC]
    set_input_delay -clock DECISION -min $decision_min [get_ports DEC]

    # The reference flops run on CLK but load only on the edge that ends
    # phase 2, where the write latch's cycle starts.
    set reference_flops [get_cells {REF_A* sample_grid*}]
    set write_data [get_pins {coefficients.write_register.*/D}]
    set_multicycle_path -setup -start 4 -from $reference_flops -to $write_data
    set_multicycle_path -hold -start 3 -from $reference_flops -to $write_data
} else {
    # Without the generated clocks, as in the flow, whose timer mixes its two
    # corners in a generated clock's latency, the same cycle is given by
    # multicycle paths into the write latch. Its D to Q arc is disabled,
    # because the timer would carry a four-period arrival through it.
    set update_sources [get_cells {REF_A* sample_grid* coefficients.level_word*.storage.* fine_gear* gear_level* gear_count*}]
    set write_data [get_pins {coefficients.write_register.*/D}]
    set_input_delay -clock CLK -max $decision_max [get_ports DEC]
    set_input_delay -clock CLK -min $decision_min [get_ports DEC]
    set_multicycle_path -setup 2 -from [get_ports DEC] -to $write_data
    set_multicycle_path -hold 1 -from [get_ports DEC] -to $write_data
    set_multicycle_path -setup 4 -from $update_sources -to $write_data
    set_multicycle_path -hold 3 -from $update_sources -to $write_data
    set_disable_timing -from D -to Q [get_cells coefficients.write_register.*]
}

# Reference address
# The reference flops load the held code only on the edge that ends phase 2,
# a period after the hold latch closes.
set reference [get_cells {REF_A* sample_grid*}]
set_multicycle_path -setup 2 -from [get_cells held.*] -to $reference
set_multicycle_path -hold 1 -from [get_cells held.*] -to $reference

# Clock gate enables of the update
# The reference address, the sampled grid flag and the gear change when a
# sample opens its gates, and the word and gear clock gates act on them only
# when the next sample opens them, four periods later.
set sample_sources [concat $reference [get_cells {fine_gear* gear_level*}]]
set gate_enables [get_pins {coefficients.level_word*.word_clock.gate_cell/GATE gear_clock.gate_cell/GATE}]
set_multicycle_path -setup 4 -from $sample_sources -to $gate_enables
set_multicycle_path -hold 3 -from $sample_sources -to $gate_enables

# Latch and gear reset
# Every latch gate and the gear's clock gate stay closed during reset and
# for two periods after RST_N rises, so the release is bounded at two
# periods and has no removal check.
set gated_resets [get_pins {coefficients.*/RESET_B held.*/RESET_B fine_gear*/RESET_B gear_level*/RESET_B gear_count*/RESET_B}]
set_max_delay 10.0 -from [get_ports RST_N] -to $gated_resets
set_false_path -hold -from [get_ports RST_N] -to $gated_resets
