# Routed timing at one Liberty corner

set supply $::env(SUPPLY)

# Read the routed netlist and its parasitics
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cal_logic
set sampling_clocks 1
read_sdc $::env(SDC)
foreach clock [all_clocks] {
    if {![get_property $clock is_virtual]} {
        set_propagated_clock $clock
    }
}
read_spef $::env(SPEF)

# Check the constraints
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay min -to [all_outputs] -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Find the span of a group of outputs after the CLK edge
# Every output is launched by the rising edge at time 0 or by the falling
# edge after it, so each arrival counts from that rising edge.
proc output_span {ports} {
    set spans {}
    foreach delay {min max} {
        set arrivals {}
        foreach path [find_timing_paths -path_delay $delay -to $ports -group_path_count 1000 -endpoint_path_count 1] {
            lappend arrivals [expr {[$path data_arrival_time] * 1e9}]
        }
        if {[llength $arrivals] == 0} {
            error "timing: no $delay path to [llength $ports] outputs"
        }
        lappend spans [::tcl::mathfunc::$delay {*}$arrivals]
    }
    return $spans
}

# Span each group of outputs, and those that hold 1.5 ns together
set spans {}
foreach {group ports} {drivers {T[*] F[*]} address {REF_A[*]} strobe COMP_CLK sample SAMPLE} {
    dict set spans $group [output_span [get_ports $ports]]
}
set earliest [lindex [output_span [get_ports {T[*] F[*] COMP_CLK REF_A[*]}]] 0]

# Sum the leakage
set power [sta::design_power [sta::cmd_scene]]
set leakage_w [lindex $power 2]

puts "timing: setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "timing: hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "timing: earliest_output_ns = [format %.4f $earliest]"
dict for {group span} $spans {
    puts "timing: ${group}_earliest_ns = [format %.4f [lindex $span 0]]"
    puts "timing: ${group}_latest_ns = [format %.4f [lindex $span 1]]"
}
puts "timing: leakage_ua = [format %.4f [expr {$leakage_w / $supply * 1e6}]]"
