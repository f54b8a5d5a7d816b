# Output latches

# Pass the outputs through latches that are open while CLK is low
# Each output then changes half a period after the edge that registers it,
# at every corner, whereas a chain of delay cells grows 3.3 times from
# ff_n40C_1v95 to ss_n40C_1v60, more than the window of REF_A.
# The latches' resets pass a delay cell, because their release must also
# follow the edge that closes them at ss_n40C_1v60, where repair does not
# look.
proc insert_output_latches {} {
    set block [ord::get_db_block]
    set db [ord::get_db]
    set port_clock [[$block findBTerm CLK] getNet]

    # Give the output flops, the input flops and most latches clock buffers
    # REF_A must settle 1.25 ns before the next edge, so its latches take CLK
    # itself, and so does SAMPLE's flop, which must settle 1.5 ns after the
    # edge. Both open or launch late when CLK's slew is slow, and the CLK
    # port's net with every input flop on it had a slew of 0.47 ns at
    # ss_n40C_1v60. CLK's net now keeps only these and the two buffers. The
    # core gate shares the input flops' buffer, so the read from the code
    # register to the core tree keeps its timing.
    set flop_clocks {}
    set input_clocks {}
    foreach iterm [$port_clock getITerms] {
        set name [string map {\\ {}} [[$iterm getInst] getName]]
        if {[[$iterm getMTerm] getName] ne "CLK"} {
            continue
        }
        if {[regexp {^(REF_A|sample_grid|COMP_CLK|out_level)} $name]} {
            lappend flop_clocks $iterm
        } elseif {[regexp {^(code|pd_sync|core_clock)} $name]} {
            lappend input_clocks $iterm
        }
    }
    set flops [llength $flop_clocks]
    set inputs [llength $input_clocks]
    set clock_net [insert_buffer clkbuf_4 output_clock $port_clock $flop_clocks]
    insert_buffer clkbuf_4 input_clock $port_clock $input_clocks
    if {$flops != 12} {
        error "output_latch: found $flops output flops on CLK, not 12"
    }
    if {$inputs != 13} {
        error "output_latch: found $inputs input flops and core gate on CLK, not 13"
    }

    # Give SAMPLE's flop the size 2 cell
    # At 0.02 pF the dfrtp_4 falls 0.18 ns later than the dfrtp_2 at
    # ss_n40C_1v60 with a slow clock, which put SAMPLE 1.72 ns after the edge.
    set sample_flops 0
    foreach inst [$block getInsts] {
        set name [string map {\\ {}} [$inst getName]]
        if {[regexp {^SAMPLE} $name] && [string match sky130_fd_sc_hd__dfrtp_* [[$inst getMaster] getName]]} {
            $inst swapMaster [$db findMaster sky130_fd_sc_hd__dfrtp_2]
            incr sample_flops
        }
    }
    if {$sample_flops != 1} {
        error "output_latch: found $sample_flops flops driving SAMPLE, not 1"
    }

    # Reset of the latches
    set reset_delay [odb::dbInst_create $block [$db findMaster sky130_fd_sc_hd__clkdlybuf4s50_1] \
        output_reset_delay]
    set reset_delayed [odb::dbNet_create $block output_reset_delayed]
    [$reset_delay findITerm A] connect [[$block findBTerm RST_N] getNet]
    [$reset_delay findITerm X] connect $reset_delayed
    set reset_net [insert_buffer buf_2 output_reset $reset_delayed {}]

    # Put a latch between each output but SAMPLE and its driver
    # SAMPLE leaves its flop directly, because the sample-and-hold tracks
    # only from SAMPLE's edge to the next CLK edge and must see it fall
    # before CLK falls in the period after the hold.
    set count 0
    foreach bterm [$block getBTerms] {
        if {[$bterm getIoType] ne "OUTPUT" || [$bterm getName] eq "SAMPLE"} {
            continue
        }
        set name [$bterm getName]
        set tag [string map {[ _ ] {}} $name]
        set driver_net [$bterm getNet]
        set port_net [odb::dbNet_create $block "output_latch_$tag"]
        $bterm disconnect
        $bterm connect $port_net

        # Keep the port's name on the port's net, as the netlist writer
        # otherwise joins the port to the driver's net of that name
        $driver_net rename "output_latch_${tag}_d"
        $port_net rename $name

        set address [string match REF_A* $name]
        set cell [expr {$address ? "dlrtn_4" : "dlrtn_1"}]
        set latch [odb::dbInst_create $block [$db findMaster sky130_fd_sc_hd__$cell] "output_latch_$tag"]
        [$latch findITerm D] connect $driver_net
        [$latch findITerm GATE_N] connect [expr {$address ? $port_clock : $clock_net}]
        [$latch findITerm RESET_B] connect $reset_net
        [$latch findITerm Q] connect $port_net
        $port_net setDoNotTouch 1
        incr count
    }
    if {$count != 29} {
        error "output_latch: found $count outputs besides SAMPLE, not 29"
    }
    $port_clock setDoNotTouch 1
    $clock_net setDoNotTouch 1
    puts "output_latch: $count latches, 6 of them on CLK itself, $flops output flops, 12 input flops and the core gate on buffers"
}
