# Clock tree set-up

source [file join [file dirname [info script]] repair.tcl]

# Build the tree on the core clock alone
# CLK drives only SAMPLE's flop, the REF_A latches and two buffers, one for
# the synchroniser, the code register and the core gate and one for the
# output flops and the other output latches, and each clock gate below the
# core gate drives its own few latches or flops. A tree on those nets would
# only add delay and leakage.
set core_net [get_nets -of_objects [get_pins core_clock.gate_cell/GCLK]]
set ::env(CTS_ARGS) [concat $::env(CTS_ARGS) [list -clk_nets [get_full_name $core_net]]]
puts "clock_tree: building the tree on [get_full_name $core_net]"
