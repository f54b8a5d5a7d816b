# MSB core layout

crashbackups stop
drc off
cellname create msb_core
load msb_core

# List the cells left to right as XM0 to XM14 of circuits/msb_core.spice, with the nets of msb_cell
set cells {
    {OUTP OUTN DP14 DN14}
    {OUTP OUTN DP12 DN12}
    {OUTP OUTN DP10 DN10}
    {OUTP OUTN DP8 DN8}
    {OUTP OUTN DP6 DN6}
    {OUTP OUTN DP4 DN4}
    {OUTP OUTN DP2 DN2}
    {OUTP OUTN DP0 DN0}
    {OUTP OUTN DP1 DN1}
    {OUTP OUTN DP3 DN3}
    {OUTP OUTN DP5 DN5}
    {OUTP OUTN DP7 DN7}
    {OUTP OUTN DP9 DN9}
    {OUTP OUTN DP11 DN11}
    {OUTP OUTN DP13 DN13}
}

# Set the row plan in um
set pitch 30.0
set first_x 25.5
# A dummy of one finger sits as far from its end cell as the cells sit from each other.
set dummy_offset 19.815
set top 71.5
set centre [expr {$first_x + ([llength $cells] - 1) * $pitch / 2.0}]

# Take the finger and row pitches of the kit's generator
set source_pitch 6.79
set source_row 2.95
set cascode_pitch 0.79
set cascode_row 1.39

# Stack the strip from the bottom
set rail {0.5 2.5}
set tap_y 1.5
set source_y 27.265
set y_bar {51.6 52.2}
set cascode_y 54.355
set cs_bar {56.5 57.1}
set track(low) {57.8 59.8}
set track(high) {60.4 62.4}
set switch_y 66.64
set vbn_bus {3.2 4.1}
set vcasn_bus {55.3 56.2}

# Twist the output buses at the centre of the row, so each runs half its length on each track
# and both see the same neighbours.
proc bus_track {name x} {
    global track centre
    set left [expr {$x < $centre}]
    if {($name eq "OUTP") == $left} {
        return $track(high)
    }
    return $track(low)
}

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc at {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

# Place a kit transistor with its centre at x, y. The generator places a device by the lower
# left corner of its diffusion and poly, so the offsets follow the generator's contact rows.
# Only the long devices are drawn in several rows.
proc device {name x y w l nf m} {
    set finger [expr {$l + 0.29}]
    set half_x [expr {($nf * $finger + 0.29) / 2.0}]
    if {$l >= 0.5} {
        set contact_row [expr {$w + 0.55}]
        set half_y [expr {($w + 0.88) / 2.0 + ($m - 1) * $contact_row / 2.0}]
    } else {
        set half_y [expr {$w / 2.0 + 0.44}]
    }
    at [expr {$x - $half_x}] [expr {$y - $half_y}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf m $m \
        guard 0 poverlap 1 topc 1 botc 1
}

# Cut the vias, centred at x, y
proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc vline {type x y1 y2 {width 0.3}} {
    rect $type [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hline {type y x1 x2 {width 0.23}} {
    rect $type $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc label_at {text x y layer} {
    at $x $y
    label $text c $layer
}

# Tap the substrate in a column
proc tap_column {x y1 y2} {
    box [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    sky130::subconn_draw
}

# Draw one cell centred at x
proc msb_cell {index x nets} {
    global source_pitch source_row cascode_pitch cascode_row source_y cascode_y switch_y
    global y_bar cs_bar track rail vbn_bus vcasn_bus top
    lassign $nets left right gate_p gate_n

    # Place the source, 64 fingers in 16 rows of 4
    device source$index $x $source_y 2.4 6.5 4 16
    set bottom_row [expr {$source_y - 7.5 * $source_row}]
    set top_row [expr {$source_y + 7.5 * $source_row}]
    for {set column -2} {$column <= 2} {incr column} {
        set cx [expr {$x + $column * $source_pitch}]
        for {set row 0} {$row < 16} {incr row} {
            via1 $cx [expr {$bottom_row + $row * $source_row}]
        }
        if {$column % 2 == 0} {
            vline m2 $cx [lindex $rail 0] [expr {$top_row + 0.18}]
        } else {
            vline m2 $cx [expr {$bottom_row - 0.18}] [lindex $y_bar 1]
        }
    }

    # Tie the gates to VBN
    set gate_low [expr {$bottom_row - $source_row / 2.0}]
    set gate_high [expr {$top_row + $source_row / 2.0}]
    hline m1 $gate_low [expr {$x - 14.45}] [expr {$x + 2 * $source_pitch - 0.165}]
    hline m1 $gate_high [expr {$x - 2 * $source_pitch + 0.165}] [expr {$x + 2 * $source_pitch - 0.165}]
    via1 [expr {$x - 14.3}] $gate_low
    via2 [expr {$x - 14.3}] $gate_low

    # Join the source and cascode
    rect m2 [expr {$x - 12.8}] [lindex $y_bar 0] [expr {$x + 12.8}] [lindex $y_bar 1]

    # Place the cascode, 64 fingers in 2 rows of 32
    device cascode$index $x $cascode_y 0.84 0.5 32 2
    set low [expr {$cascode_y - $cascode_row / 2.0}]
    set high [expr {$cascode_y + $cascode_row / 2.0}]
    for {set column -16} {$column <= 16} {incr column} {
        set cx [expr {$x + $column * $cascode_pitch}]
        via1 $cx $low
        via1 $cx $high
        if {$column % 2 == 0} {
            vline m2 $cx [lindex $y_bar 0] [expr {$high + 0.18}] 0.26
        } else {
            vline m2 $cx [expr {$low - 0.18}] [lindex $cs_bar 1] 0.26
        }
    }

    # Tie the gates to VCASN
    set gate_top [expr {$cascode_y + $cascode_row}]
    hline m1 $gate_top [expr {$x - 16 * $cascode_pitch + 0.165}] [expr {$x + 14.15}]
    via1 [expr {$x + 14.0}] $gate_top
    via2 [expr {$x + 14.0}] $gate_top

    # Join the cascode to the switches
    rect m2 [expr {$x - 12.0}] [lindex $cs_bar 0] [expr {$x + 12.0}] [lindex $cs_bar 1]

    # Place the switch pair, drains outside
    set low_bus [lindex $track(low) 0]
    foreach side {-1 1} output [list $left $right] gate [list $gate_p $gate_n] {
        set sx [expr {$x + 2.0 * $side}]
        device switch$index[expr {$side < 0 ? "p" : "n"}] $sx $switch_y 6 0.15 1 1
        set drain [expr {$sx + 0.24 * $side}]
        set source [expr {$sx - 0.24 * $side}]

        # Land both drain straps at the same depth, so the two outputs see equal wire.
        via1 $drain [expr {$switch_y - 2.64}]
        vline m2 $drain $low_bus [expr {$switch_y - 2.51}]
        lassign [bus_track $output $drain] bus_low bus_high
        via2 $drain [expr {($bus_low + $bus_high) / 2.0}]

        # Stagger the source cut above the drain cut to keep the first metal apart.
        via1 $source [expr {$switch_y - 1.84}]
        vline m2 $source [lindex $cs_bar 0] [expr {$switch_y - 1.71}]

        # Widen the unused lower gate contact to the minimum metal area.
        hline m1 [expr {$switch_y - 3.275}] [expr {$sx - 0.2}] [expr {$sx + 0.2}]

        # Bring the gate to the top edge
        via1 $sx [expr {$switch_y + 3.275}]
        vline m2 $sx [expr {$switch_y + 3.145}] $top
        label_at $gate $sx [expr {$top - 0.15}] m2
    }
}

# Draw a dummy strip at x with every terminal on VSSA
proc dummy {index x} {
    global source_pitch source_row cascode_pitch cascode_row source_y cascode_y rail y_bar

    # Place one source finger a row
    device dummy_source$index $x $source_y 2.4 6.5 1 16
    set bottom_row [expr {$source_y - 7.5 * $source_row}]
    set top_row [expr {$source_y + 7.5 * $source_row}]
    foreach column {-0.5 0.5} {
        set cx [expr {$x + $column * $source_pitch}]
        for {set row 0} {$row < 16} {incr row} {
            via1 $cx [expr {$bottom_row + $row * $source_row}]
        }
        vline m2 $cx [lindex $rail 0] [expr {$top_row + 0.18}]
    }
    set gate_low [expr {$bottom_row - $source_row / 2.0}]
    hline m1 $gate_low [expr {$x - 0.5 * $source_pitch + 0.165}] [expr {$x + 0.5 * $source_pitch - 0.165}]
    via1 $x $gate_low
    vline m2 $x [lindex $rail 0] $gate_low

    # Place two cascode fingers a row
    device dummy_cascode$index $x $cascode_y 0.84 0.5 2 2
    set low [expr {$cascode_y - $cascode_row / 2.0}]
    set high [expr {$cascode_y + $cascode_row / 2.0}]
    set gate_low [expr {$cascode_y - $cascode_row}]
    hline m1 $gate_low [expr {$x - $cascode_pitch + 0.165}] [expr {$x + $cascode_pitch - 0.165}]
    foreach column {-1 0 1} {
        set cx [expr {$x + $column * $cascode_pitch}]
        via1 $cx $low
        via1 $cx $high
        vline m2 $cx [lindex $y_bar 0] [expr {$high + 0.18}] 0.26
    }
    via1 $x $gate_low
    rect m2 [expr {$x - 1.5}] [lindex $y_bar 0] [expr {$x + 1.5}] [lindex $y_bar 1]
    vline m2 [expr {$x + 1.5}] [lindex $rail 0] [lindex $y_bar 1]
}

# Place the cells and the dummies at both ends
set count [llength $cells]
set last_x [expr {$first_x + ($count - 1) * $pitch}]
for {set index 0} {$index < $count} {incr index} {
    msb_cell $index [expr {$first_x + $index * $pitch}] [lindex $cells $index]
}
dummy 0 [expr {$first_x - $dummy_offset}]
dummy 1 [expr {$last_x + $dummy_offset}]

# Tap the substrate along the bottom and between the strips
set left_edge [expr {$first_x - $dummy_offset - 4.73}]
set right_edge [expr {$last_x + $dummy_offset + 4.73}]
box [um $left_edge] [um [expr {$tap_y - 0.085}]] [um $right_edge] [um [expr {$tap_y + 0.085}]]
sky130::subconn_draw
box [um [expr {$left_edge + 0.2}]] [um [expr {$tap_y - 0.085}]] [um [expr {$right_edge - 0.2}]] [um [expr {$tap_y + 0.085}]]
sky130::mcon_draw
box [um [expr {$left_edge + 0.2}]] [um [expr {$tap_y - 0.13}]] [um [expr {$right_edge - 0.2}]] [um [expr {$tap_y + 0.13}]]
sky130::via1_draw
for {set index 0} {$index <= $count} {incr index} {
    tap_column [expr {$first_x + ($index - 0.5) * $pitch}] $tap_y [expr {$top - 1.5}]
}
tap_column $left_edge $tap_y [expr {$top - 1.5}]
tap_column $right_edge $tap_y [expr {$top - 1.5}]

# Run the rails and buses along the row
rect m2 [expr {$left_edge - 0.5}] [lindex $rail 0] [expr {$right_edge + 0.5}] [lindex $rail 1]
rect m3 [expr {$first_x - 14.6}] [lindex $vbn_bus 0] [expr {$last_x - 14.0}] [lindex $vbn_bus 1]
rect m3 [expr {$first_x + 13.7}] [lindex $vcasn_bus 0] [expr {$last_x + 14.3}] [lindex $vcasn_bus 1]
lassign $track(low) low_bottom low_top
lassign $track(high) high_bottom high_top
set low_middle [expr {($low_bottom + $low_top) / 2.0}]
set high_middle [expr {($high_bottom + $high_top) / 2.0}]
rect m3 [expr {$first_x - 3.0}] $high_bottom [expr {$centre + 0.5}] $high_top
rect m3 [expr {$centre - 0.5}] $low_bottom [expr {$centre + 0.5}] $high_top
rect m3 [expr {$centre - 0.5}] $low_bottom [expr {$last_x + 3.0}] $low_top
rect m3 [expr {$first_x - 3.0}] $low_bottom [expr {$centre - 1.3}] $low_top
rect m3 [expr {$centre + 1.3}] $high_bottom [expr {$last_x + 3.0}] $high_top

# Cross OUTN over OUTP on metal 4
foreach {x y} [list [expr {$centre - 1.6}] $low_middle [expr {$centre + 1.6}] $high_middle] {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}
rect m4 [expr {$centre - 1.9}] [expr {$low_middle - 0.3}] [expr {$centre + 1.9}] [expr {$low_middle + 0.3}]
rect m4 [expr {$centre + 1.3}] [expr {$low_middle - 0.3}] [expr {$centre + 1.9}] [expr {$high_middle + 0.3}]

# Label the ports, outputs at the twist
label_at OUTP $centre [expr {($low_bottom + $high_top) / 2.0}] m3
label_at OUTN [expr {$centre + 1.6}] [expr {($low_middle + $high_middle) / 2.0}] m4
label_at VBN [expr {$first_x - 14.3}] [expr {([lindex $vbn_bus 0] + [lindex $vbn_bus 1]) / 2.0}] m3
label_at VCASN [expr {$first_x + 14.0}] [expr {([lindex $vcasn_bus 0] + [lindex $vcasn_bus 1]) / 2.0}] m3
label_at VSSA [expr {$left_edge}] [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}] m2

# Write the GDS
select top cell
file mkdir build/gds
gds write build/gds/msb_core.gds
puts "msb_core: wrote build/gds/msb_core.gds"
quit -noprompt
