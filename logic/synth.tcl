# Calibration logic synthesis
yosys -import

set library $::env(LIBRARY)
set build $::env(BUILD)
set fast_lib $library/sky130_fd_sc_hd__ff_100C_1v95.lib
set slow_lib $library/sky130_fd_sc_hd__ss_n40C_1v60.lib
set mapping_lib $build/leakage_area.lib
set sources {clock_gate.sv reset_latch.sv set_reset_flop.sv lfsr.sv coefficient_file.sv cal_logic.sv}

# Collect each cell's leakage at ff_100C_1v95
puts "synth: reading leakage from [file tail $fast_lib]"
set handle [open $fast_lib]
set text [read $handle]
close $handle
set leakage [dict create]
foreach {whole name value} [regexp -all -inline {cell \(\"?(\w+)\"?\)\s*\{[^\}]*?cell_leakage_power\s*:\s*([0-9.eE+-]+)} $text] {
    dict set leakage $name $value
}
unset text

# Write a mapping library with slow-corner timing and leakage as its area
# ABC then trades leakage, not silicon, against the 5 ns setup target.
puts "synth: writing [file tail $mapping_lib]"
set input [open $slow_lib]
set output [open $mapping_lib w]
set cell ""
while {[gets $input line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)} $line -> found]} {
        set cell $found
    } elseif {$cell ne "" && [dict exists $leakage $cell] && [regexp {^(\s*)area\s*:} $line -> indent]} {
        set line "${indent}area : [dict get $leakage $cell];"
    }
    puts $output $line
}
close $input
close $output

# Read the design
read_liberty -lib $fast_lib
read_slang --top cal_logic {*}[lmap source $sources {string cat logic/ $source}]
hierarchy -check -top cal_logic

# Map it
synth -top cal_logic -flatten
dfflibmap -liberty $fast_lib
abc -liberty $mapping_lib -D 4750 \
    -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* \
    -dont_use *clkbuf* -dont_use *clkinv* -dont_use *conb* -dont_use *dlxt* -dont_use *dlrt*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert

# Report and write
tee -o $build/cell_count.txt stat -liberty $fast_lib
write_verilog -noattr -noexpr -nohex -nodec $build/cal_logic.synth.v
puts "synth: wrote $build/cal_logic.synth.v"
