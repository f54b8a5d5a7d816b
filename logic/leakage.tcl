# Calibration logic leakage
set library $::env(LIBRARY)
set build $::env(BUILD)
set supply 1.95

# Read the netlist at ff_100C_1v95
puts "leakage: reading the netlist"
read_liberty $library/sky130_fd_sc_hd__ff_100C_1v95.lib
read_verilog $build/cal_logic.synth.v
link_design cal_logic

# Count cells by kind
set cells 0
set flops 0
set latches 0
set gates 0
foreach instance [get_cells *] {
    set name [get_property [get_lib_cells -of_objects $instance] name]
    incr cells
    if {[string match *__df* $name]} {
        incr flops
    } elseif {[string match *__dlclkp* $name]} {
        incr gates
    } elseif {[string match *__dl* $name]} {
        incr latches
    }
}

# Sum the leakage
report_power -digits 9
set power [sta::design_power [sta::cmd_scene]]
set leakage_w [lindex $power 2]

puts "logic_cells = $cells"
puts "logic_flops = $flops"
puts "logic_latches = $latches"
puts "logic_clock_gates = $gates"
puts "logic_leakage_uw = [format %.3f [expr {$leakage_w * 1e6}]]"
puts "logic_leakage_ua = [format %.3f [expr {$leakage_w / $supply * 1e6}]]"
