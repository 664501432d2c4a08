# LNA core layout

# Sizes, each also in cells/lna_core.spice
set finger_width 0.75     ;# um, M1 and M2
set finger_length 0.15    ;# um
set fingers 200           ;# each of M1 and M2
set rows 4                ;# rows of M1 and of M2
set cex_side 11.37        ;# um, Cex
set cdc_side 27           ;# um, each of the two Cdc units
set diode_vss_finger 2    ;# um, two of them for the nfet gate diode
set diode_vdd_finger 3.5  ;# um, two of them for the pfet gate diode

# Strap widths in um
set gate_strap 0.23          ;# m1, as narrow as the poly contacts, facing middle and drain
set source_gate_strap 0.6    ;# m1, M1's gate strap that faces the source strap
set source_strap 2.8         ;# m2, under 3 um to avoid the wide-metal spacing
set middle_strap 0.8         ;# m2, carries little current across
set drain_strap 1.0          ;# m2, short because its capacitance tunes the tank
set strap_gap 0.3            ;# between a gate strap and a middle or drain strap

# Fixed by the nfet generator at L = 0.15
set pitch 0.48            ;# finger pitch
set contact_to_edge 0.145 ;# end contact center to diffusion edge
set row_half_height 0.765 ;# to the poly contact edge
set pad_edge 0.485        ;# row center to the gate contacts' m1
set dummy_half_width 0.365
set diffusion_space 0.28
set diode_ring_half 1.05  ;# guard ring centre line to device centre at nf = 2

set row_fingers [expr {$fingers / $rows}]
if {$row_fingers * $rows != $fingers || $row_fingers % 2 != 0} {
    error "fingers must split into rows of an even count"
}
puts "lna_core: $rows rows of $row_fingers fingers for each of M1 and M2"

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Start the top cell
load lna_core -force
snap internal

# Stack the rows from the bottom
# Each M1 row pairs with an M2 row across a middle strap, and the order
# M1 M2 M2 M1 M1 M2 M2 M1 puts both devices on a common centroid.
set order {m1 m2 m2 m1 m1 m2 m2 m1}
set between {middle drain middle source middle drain middle}
proc reach {device net} {
    global pad_edge gate_strap source_gate_strap
    if {$device eq "m1" && $net eq "source"} {
        return [expr {$pad_edge + $source_gate_strap}]
    }
    return [expr {$pad_edge + $gate_strap}]
}
set width [dict create source $source_strap middle $middle_strap drain $drain_strap]
set gap [dict create source 0 middle $strap_gap drain $strap_gap]
set centers {0.0}
set straps [list [list source [expr {-[reach m1 source] - $source_strap}] \
    [expr {-[reach m1 source]}]]]
for {set r 0} {$r < 2 * $rows - 1} {incr r} {
    set net [lindex $between $r]
    set low [expr {[lindex $centers $r] + [reach [lindex $order $r] $net] + [dict get $gap $net]}]
    set high [expr {$low + [dict get $width $net]}]
    lappend straps [list $net $low $high]
    lappend centers [expr {$high + [dict get $gap $net] + [reach [lindex $order [expr {$r + 1}]] $net]}]
}
set low [expr {[lindex $centers end] + [reach m1 source]}]
lappend straps [list source $low [expr {$low + $source_strap}]]

# Place the rows and their dummies
set row_half_width [expr {$row_fingers / 2 * $pitch + $contact_to_edge}]
set dummy_center [expr {$row_half_width + $diffusion_space + $dummy_half_width}]
for {set r 0} {$r < 2 * $rows} {incr r} {
    set cy [lindex $centers $r]
    place [expr {-$row_half_width}] [expr {$cy - $row_half_height}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 [lindex $order $r]_row$r \
        w $finger_width l $finger_length nf $row_fingers guard 0 \
        viasrc 0 viadrn 0
    foreach side {-1 1} name {left right} {
        place [expr {$side * $dummy_center - $dummy_half_width}] [expr {$cy - $row_half_height}]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 dummy_${name}_row$r \
            w $finger_width l $finger_length nf 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0
    }
}

# Set the columns beside the rows
set gate_bus_left [expr {-$row_half_width - 2.455}]
set gate_bus_right [expr {$gate_bus_left + 1.0}]
set ring_x [expr {$row_half_width + 3.155}]
set source_bus_right [expr {-$ring_x - 0.2}]
set source_bus_left [expr {$source_bus_right - 2.8}]
set middle_bus_left [expr {$ring_x + 0.3}]
set middle_bus_right [expr {$middle_bus_left + 0.8}]
set drain_bus_left [expr {$middle_bus_right + 0.6}]
set drain_bus_right [expr {$drain_bus_left + 1.4}]
set ring_bottom [expr {[lindex $straps 0 1] - 0.865}]
set ring_top [expr {[lindex $straps end 2] + 0.775}]

# Strap each row
# Each diffusion gets mcon, m1 and via1 only in the half of its contact that faces its strap,
# so that neighbouring source and drain stubs barely face each other.
set stub 0.13
for {set r 0} {$r < 2 * $rows} {incr r} {
    set cy [lindex $centers $r]
    set device [lindex $order $r]
    set below [lindex $straps $r]
    set above [lindex $straps [expr {$r + 1}]]
    # Sort the diffusions
    # The even ones, with both ends, are M1's source and M2's middle.
    set even_net [expr {$device eq "m1" ? "source" : "middle"}]
    set even_up [expr {[lindex $above 0] eq $even_net}]
    for {set i 0} {$i <= $row_fingers} {incr i} {
        set x [expr {($i - $row_fingers / 2) * $pitch}]
        set sign [expr {($i % 2 == 0) == $even_up ? 1 : -1}]
        set m2_end [expr {$sign > 0 ? [lindex $above 1] : [lindex $below 2]}]
        rect m1 [expr {$x - $stub}] [expr {$cy - $sign * 0.03}] [expr {$x + $stub}] [expr {$cy + $sign * 0.325}]
        rect mcon [expr {$x - 0.085}] [expr {$cy + $sign * 0.03}] [expr {$x + 0.085}] [expr {$cy + $sign * 0.265}]
        rect via1 [expr {$x - $stub}] [expr {$cy + $sign * 0.035}] [expr {$x + $stub}] [expr {$cy + $sign * 0.295}]
        rect m2 [expr {$x - $stub}] [expr {$cy + $sign * 0.005}] [expr {$x + $stub}] $m2_end
    }
    # Draw the gate straps
    set last_pad [expr {($row_fingers / 2 - 0.5) * $pitch + 0.145}]
    if {$device eq "m1"} {
        set x1 $gate_bus_left
        set x2 [expr {$row_half_width + 0.455}]
    } else {
        set x1 [expr {-$last_pad}]
        set x2 [expr {-$gate_bus_left}]
    }
    rect m1 $x1 [expr {$cy + $pad_edge}] $x2 [expr {$cy + [reach $device [lindex $above 0]]}]
    rect m1 $x1 [expr {$cy - [reach $device [lindex $below 0]]}] $x2 [expr {$cy - $pad_edge}]
    # Tie the dummies to the ring
    foreach side {-1 1} {
        set dx [expr {$side * $dummy_center}]
        set outer [expr {$dx + $side * 0.305}]
        rect li [expr {$dx - $side * 0.305}] [expr {$cy - 0.685}] $outer [expr {$cy + 0.685}]
        rect li $outer [expr {$cy - 0.2}] [expr {$side * ($ring_x + 0.085)}] [expr {$cy + 0.2}]
    }
}

# Draw the m2 straps
# Sources leave to the left, middles and drains to the right.
set row_left [expr {-$row_half_width + 0.015}]
set row_right [expr {$row_half_width - 0.015}]
foreach strap $straps {
    lassign $strap net low high
    switch $net {
        source {
            rect m2 $source_bus_left $low $row_right $high
            set via_left $source_bus_left
            set via_right $source_bus_right
        }
        middle {
            rect m2 $row_left $low $middle_bus_right $high
            set via_left $middle_bus_left
            set via_right $middle_bus_right
        }
        drain {
            rect m2 $row_left $low $drain_bus_right $high
            set via_left $drain_bus_left
            set via_right $drain_bus_right
        }
    }
    rect via2 [expr {$via_left + 0.05}] [expr {$low + 0.05}] [expr {$via_right - 0.05}] [expr {$high - 0.05}]
    lappend ${net}_straps [list $low $high]
}

# Draw the buses
rect m3 $source_bus_left [lindex $source_straps 0 0] $source_bus_right [lindex $source_straps end 1]
rect m3 $middle_bus_left [lindex $middle_straps 0 0] $middle_bus_right [lindex $middle_straps end 1]
rect m3 $drain_bus_left [lindex $drain_straps 0 0] $drain_bus_right [lindex $drain_straps end 1]
set gate_bus_bottom [expr {[lindex $centers 0] - [reach m1 source]}]
set gate_bus_top [expr {[lindex $centers end] + [reach m1 source]}]
rect m1 $gate_bus_left $gate_bus_bottom $gate_bus_right $gate_bus_top
set cascode_top [expr {$ring_top + 1.4}]
rect m1 [expr {-$gate_bus_right}] [expr {[lindex $centers 1] - [reach m2 middle]}] \
    [expr {-$gate_bus_left}] $cascode_top

# Ring the rows with a substrate tap
# Its bottom side carries m1 for vss, and the dummies join it in li.
set ring_half 0.205
foreach y [list $ring_bottom $ring_top] {
    rect psd [expr {-$ring_x - $ring_half}] [expr {$y - $ring_half}] [expr {$ring_x + $ring_half}] [expr {$y + $ring_half}]
    rect li [expr {-$ring_x - 0.085}] [expr {$y - 0.085}] [expr {$ring_x + 0.085}] [expr {$y + 0.085}]
    rect psc [expr {-$ring_x + 0.4}] [expr {$y - 0.085}] [expr {$ring_x - 0.4}] [expr {$y + 0.085}]
}
foreach x [list [expr {-$ring_x}] $ring_x] {
    rect psd [expr {$x - $ring_half}] [expr {$ring_bottom - $ring_half}] [expr {$x + $ring_half}] [expr {$ring_top + $ring_half}]
    rect li [expr {$x - 0.085}] [expr {$ring_bottom - 0.085}] [expr {$x + 0.085}] [expr {$ring_top + 0.085}]
    rect psc [expr {$x - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$ring_top - 0.4}]
}
rect mcon [expr {-$ring_x + 0.4}] [expr {$ring_bottom - 0.085}] [expr {$ring_x - 0.4}] [expr {$ring_bottom + 0.085}]
rect m1 [expr {-$ring_x + 0.3}] [expr {$ring_bottom - 0.2}] [expr {$ring_x - 0.3}] [expr {$ring_bottom + 0.2}]

# Place Cex left of the source bus, its bottom plate joining the bus
# Flip it so that its top plate faces the gate bus and its own bottom contact faces away.
set inner_source [lindex $source_straps 1]
set cex_center_y [expr {([lindex $inner_source 0] + [lindex $inner_source 1]) / 2.0}]
set cex_right [expr {$source_bus_left + 0.1}]
place [expr {$cex_right - $cex_side - 1.86}] [expr {$cex_center_y - $cex_side / 2 - 0.2}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cex w $cex_side l $cex_side
select cell cex
sideways
select clear

# Feed the gate bus from Cex
set plate_left [expr {$cex_right - $cex_side + 0.8}]
set plate_low [expr {$cex_center_y - $cex_side / 2 + 0.4}]
set plate_high [expr {$cex_center_y + $cex_side / 2 - 0.4}]
set x1 $gate_bus_left
set x2 $gate_bus_right
rect m3 $x1 [lindex $source_straps 0 0] $x2 [lindex $source_straps end 1]
foreach {low high toward} [list \
        [expr {$gate_bus_bottom + 0.35}] [expr {[lindex $inner_source 0] - 0.35}] 1 \
        [expr {[lindex $inner_source 1] + 0.35}] [expr {[lindex $source_straps end 0] - 0.35}] -1] {
    # Drop to the m1 bus where no source strap passes
    set halfway [expr {($low + $high) / 2}]
    set far [expr {$toward > 0 ? $low : $high}]
    set near [expr {$toward > 0 ? $high : $low}]
    rect m2 $x1 $low $x2 $high
    rect via1 [expr {$x1 + 0.1}] [expr {$far + $toward * 0.1}] [expr {$x2 - 0.1}] [expr {$halfway - $toward * 0.15}]
    rect via2 [expr {$x1 + 0.1}] [expr {$far + $toward * 0.1}] [expr {$x2 - 0.1}] [expr {$halfway - $toward * 0.15}]
    # Rise to Cex's top plate
    set bar_end [expr {$toward > 0 ? max($halfway + 0.15, $plate_low) : min($halfway - 0.15, $plate_high)}]
    rect m4 $plate_left $bar_end $x2 $near
    rect via3 [expr {$x1 + 0.1}] [expr {$bar_end + $toward * 0.1}] [expr {$x2 - 0.1}] [expr {$near - $toward * 0.1}]
}

# Feed M1's gate straps from their far ends too
# An m3 line over each source strap reaches the far end of the M1 gate strap beside it,
# and an m1 jumper there joins the gate strap on the middle side.
set feed_left [expr {$row_half_width + 0.155}]
set feed_right [expr {$row_half_width + 1.155}]
foreach strap $source_straps {
    lassign $strap low high
    rect m3 $x1 [expr {($low + $high) / 2 - 0.5}] $feed_right [expr {($low + $high) / 2 + 0.5}]
}
for {set r 0} {$r < 2 * $rows} {incr r} {
    if {[lindex $order $r] ne "m1"} continue
    set cy [lindex $centers $r]
    set toward [expr {[lindex $straps [expr {$r + 1}] 0] eq "source" ? 1 : -1}]
    set strap [lindex $straps [expr {$toward > 0 ? $r + 1 : $r}]]
    set line [expr {([lindex $strap 1] + [lindex $strap 2]) / 2}]
    set inner [expr {$cy + $toward * $pad_edge}]
    set outer [expr {$cy + $toward * [reach m1 source]}]
    rect m1 $feed_left $inner $feed_right $outer
    rect m2 [expr {$feed_left + 0.4}] $inner $feed_right $outer
    rect via1 [expr {$feed_left + 0.5}] [expr {$inner + $toward * 0.1}] [expr {$feed_right - 0.1}] [expr {$outer - $toward * 0.1}]
    rect via2 [expr {$feed_left + 0.5}] [expr {$inner + $toward * 0.1}] [expr {$feed_right - 0.1}] [expr {$outer - $toward * 0.1}]
    rect m3 [expr {$feed_left + 0.4}] $inner $feed_right $line
    rect m1 $feed_left [expr {$cy - [reach m1 [lindex $straps $r 0]]}] \
        [expr {$feed_left + 0.3}] [expr {$cy + [reach m1 [lindex $straps [expr {$r + 1}] 0]]}]
}

# Place Cdc below the ring, two units side by side
# The generator's bounding box is the right unit's, whose corner sits 0.6 um right of the middle.
set cdc_top [expr {$ring_bottom - 1.6}]
set cdc_bottom [expr {$cdc_top - $cdc_side - 0.4}]
set cdc_half_width [expr {$cdc_side + 1.86 + 0.6}]
place 0.6 $cdc_bottom
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdc w $cdc_side l $cdc_side nx 2

# Join the Cdc plates
rect m3 -0.8 [expr {$cdc_bottom + 0.1}] 0.8 [expr {$cdc_top - 0.1}]
set bias_low [expr {$cdc_top + 0.3}]
set bias_high [expr {$bias_low + 0.9}]
foreach center [list [expr {-2.26 - $cdc_side / 2.0}] [expr {0.8 + $cdc_side / 2.0}]] {
    rect m4 [expr {$center - 5}] [expr {$cdc_top - 1.0}] [expr {$center + 5}] $bias_high
}
rect m4 [expr {-$cdc_half_width + 0.4}] $bias_low [expr {$cdc_half_width - 2.0}] $bias_high

# Place the gate diodes above Cex
# Both sit in the block's empty corner above Cex, so that the block keeps its outline.
set diode_bottom 19.6
set diode_vss_x -20.5
set diode_vdd_x -24.5
# Return the centre and guard ring half sizes of one diode
proc diode {device name finger x y side} {
    place $x $y
    magic::gencell sky130::$device $name w $finger l 0.15 nf 2 guard 1 \
        viasrc 100 viadrn 0 viagate 0 via$side 100
    set values [box values]
    set centre_x [expr {([lindex $values 0] + [lindex $values 2]) / 400.0}]
    set centre_y [expr {([lindex $values 1] + [lindex $values 3]) / 400.0}]
    set guard [cellname list property [instance list celldef $name] FIXED_BBOX]
    return [list $centre_x $centre_y [expr {[lindex $guard 2] / 200.0}] [expr {[lindex $guard 3] / 200.0}]]
}
set diode_vss [diode sky130_fd_pr__nfet_01v8 diode_vss $diode_vss_finger \
    [expr {$diode_vss_x - $diode_ring_half}] $diode_bottom gr]
set diode_vdd [diode sky130_fd_pr__pfet_01v8 diode_vdd $diode_vdd_finger \
    [expr {$diode_vdd_x - $diode_ring_half}] $diode_bottom gl]

# Tie each diode's gates and end diffusions to its guard ring in li
# The generator names the inner diffusion the source, and it takes the gate net here.
set diode_bar_low 18.2
set diode_bar_high 19.0
foreach centre [list $diode_vss $diode_vdd] finger [list $diode_vss_finger $diode_vdd_finger] {
    lassign $centre centre_x centre_y guard_x guard_y
    set half [expr {$finger / 2.0}]
    rect li [expr {$centre_x + 0.075}] [expr {$centre_y + $half + 0.3}] [expr {$centre_x + 0.405}] [expr {$centre_y + $guard_y}]
    rect li [expr {$centre_x - 0.405}] [expr {$centre_y - $half - 0.3}] [expr {$centre_x - 0.075}] [expr {$centre_y - $guard_y}]
    rect li [expr {$centre_x + 0.395}] [expr {$centre_y - $half}] [expr {$centre_x + $guard_x}] [expr {$centre_y + $half}]
    rect li [expr {$centre_x - 0.395}] [expr {$centre_y - $half}] [expr {$centre_x - $guard_x}] [expr {$centre_y + $half}]
    # Drop the inner diffusion to the gate bar in m2
    rect via1 [expr {$centre_x - 0.16}] [expr {$centre_y - $half}] [expr {$centre_x + 0.16}] $centre_y
    rect m2 [expr {$centre_x - 0.16}] $diode_bar_low [expr {$centre_x + 0.16}] $centre_y
}

# Join the diodes to Cex's top plate
# The via stack sits clear of Cex's bottom plate, and m4 drops from it onto the upper plate bar.
set stack_left [expr {([lindex $diode_vss 0] + [lindex $diode_vdd 0]) / 2.0 - 0.5}]
set stack_right [expr {$stack_left + 1.0}]
rect m2 [expr {[lindex $diode_vdd 0] - 0.16}] $diode_bar_low [expr {[lindex $diode_vss 0] + 0.16}] $diode_bar_high
rect via2 $stack_left $diode_bar_low $stack_right $diode_bar_high
rect via3 $stack_left $diode_bar_low $stack_right $diode_bar_high
rect m4 $stack_left [expr {$plate_high - 0.5}] $stack_right $diode_bar_high

# Tie the nfet diode's ring to the substrate ring in m1
lassign $diode_vss centre_x centre_y guard_x guard_y
rect m1 [expr {$centre_x + $guard_x - 0.115}] [expr {$centre_y - 0.2}] [expr {-$ring_x + 0.35}] [expr {$centre_y + 0.2}]
rect mcon [expr {-$ring_x - 0.085}] [expr {$centre_y - 0.17}] [expr {-$ring_x + 0.085}] [expr {$centre_y + 0.17}]

# Label the ports in order
port_label pad m3 -0.8 [expr {$cdc_bottom + 1}] 0.8 [expr {$cdc_bottom + 2}]
port_label bias m4 [expr {-$cdc_half_width + 0.4}] $bias_low [expr {-$cdc_half_width + 1.4}] $bias_high
port_label gate m4 $plate_left $plate_low [expr {$plate_left + 1}] [expr {$plate_low + 1}]
port_label source m3 $source_bus_left [expr {$cex_center_y - 0.5}] $source_bus_right [expr {$cex_center_y + 0.5}]
port_label cascode m1 [expr {-$gate_bus_right}] [expr {$cascode_top - 1}] [expr {-$gate_bus_left}] $cascode_top
port_label drain m3 $drain_bus_left [lindex $drain_straps end 0] $drain_bus_right [lindex $drain_straps end 1]
lassign $diode_vdd centre_x centre_y guard_x guard_y
port_label vdd m1 [expr {$centre_x - $guard_x - 0.115}] [expr {$centre_y - 1}] [expr {$centre_x - $guard_x + 0.115}] [expr {$centre_y + 1}]
port_label vss m1 [expr {-$ring_x + 0.3}] [expr {$ring_bottom - 0.2}] [expr {-$ring_x + 1.3}] [expr {$ring_bottom + 0.2}]

# Write the GDS
select top cell
puts "lna_core: block [lmap v [box values] {format %.2f [expr {$v * 0.005}]}] um"
gds write lna_core.gds
quit -noprompt
