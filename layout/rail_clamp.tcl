# Rail clamp layout

load rail_clamp -force
puts "rail_clamp: drawing"

# set the sizes
# 50 clamp fingers of 48 um in one row, 2400 um in all
set rows 1
set fingers 50
set finger_width 48
set pitch 0.48
set row_pitch 18.1
set clamp_x 19.455
set clamp_y 28.1
# inverter pull-up of 8 fingers of 20 um at L 0.25, pull-down of 2 of 10 um at L 0.18
set up_x 43.5
set up_y 44.0
set up_fingers 8
set up_width 20
set up_pitch 0.54
set down_x 49.5
set down_y 40.0
set down_fingers 2
set down_width 10
set down_pitch 0.51
# 14 resistor strips of 18 um at 0.83 um pitch, and the MIM's corner
set strips 14
set strip_pitch 0.83
set ladder_x 53.0
set ladder_y 33.0
set cap_x 38.0
set cap_y 0.0
# rails, columns at both sides of the clamp, buses above it
set vdd_x1 0.0
set vdd_x2 5.0
set vss_x1 33.0
set vss_x2 38.2
set rail_y1 1.0
set rail_y2 55.0
set gate_x1 5.6
set gate_x2 6.2
set gate_bus_y1 56.5
set gate_bus_y2 58.0
set vdd_bus_y1 58.5
set vdd_bus_y2 61.0

proc um {x} { return "[format %.3f $x]um" }

# Paint one layer over a rectangle in microns.
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a generator's device with its centre at (cx, cy).
proc place {device name cx cy params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set b [box values]
    set w [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]
    set h [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
    move to [um [expr {$cx - $w / 2.0}]] [um [expr {$cy - $h / 2.0}]]
    select clear
}

# Place a generator's device with its origin at (x, y), a MIM's plate corner or a resistor's first strip.
proc place_corner {device name x y params} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$params
}

# Drop a via1 on a diffusion strip's met1 at x, from y1 to y2, widening the met1 for it.
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Tie a guard ring's side, its li from x1 to x2, to met1 and met2 from y1 to y2.
proc ring_tie {x1 x2 y1 y2} {
    set cx [expr {($x1 + $x2) / 2.0}]
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$cx - 0.16}] [expr {$y1 - 0.06}] [expr {$cx + 0.16}] [expr {$y2 + 0.06}]
    rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
}

# Stack vias from met1 to met4 over a square of side 0.6 centred at (cx, cy).
proc stack {cx cy} {
    set x1 [expr {$cx - 0.3}]
    set y1 [expr {$cy - 0.3}]
    set x2 [expr {$cx + 0.3}]
    set y2 [expr {$cy + 0.3}]
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via1 via2} {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Strap a row of fingers, odd strips to the upper met2 band and even ones to the lower band.
proc strap_row {cx cy count step width} {
    set half [expr {$width / 2.0}]
    set left [expr {$cx - $count * $step / 2.0}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$left + $i * $step}]
        if {$i % 2} {
            strip_via $x [expr {$cy + 0.5}] [expr {$cy + $half - 0.4}]
        } else {
            strip_via $x [expr {$cy - $half + 0.4}] [expr {$cy - 0.5}]
        }
    }
}

# Join a row's gate contacts with met1 bars at its top and bottom, from x1 to x2.
# Pass the contacts' offset from the diffusion as gap, 0.16 um at L 0.15 and 0.205 um at L 0.25,
# because the generator moves them with the gate length.
proc gate_bars {cy width gap x1 x2} {
    set half [expr {$width / 2.0}]
    rect metal1 $x1 [expr {$cy + $half + $gap}] $x2 [expr {$cy + $half + $gap + 0.23}]
    rect metal1 $x1 [expr {$cy - $half - $gap - 0.23}] $x2 [expr {$cy - $half - $gap}]
}

puts "rail_clamp: clamp rows"
# place and strap the clamp rows
set ring_half [expr {$fingers * $pitch / 2.0 + 0.655}]
set ring_left [expr {$clamp_x - $ring_half}]
set ring_right [expr {$clamp_x + $ring_half}]
set last_gate [expr {$clamp_x + ($fingers / 2.0 - 0.5) * $pitch + 0.145}]
for {set row 0} {$row < $rows} {incr row} {
    set cy [expr {$clamp_y + $row * $row_pitch}]
    set half [expr {$finger_width / 2.0}]
    place sky130_fd_pr__nfet_01v8 clamp[expr {$row + 1}] $clamp_x $cy \
        [list w $finger_width l 0.15 nf $fingers]
    strap_row $clamp_x $cy $fingers $pitch $finger_width
    gate_bars $cy $finger_width 0.16 $gate_x1 $last_gate
    # drain band out to the vdd column, source band out to the vss column
    # Each band is met2 and met3 tied by via2 along its length, to carry the 1.33 A.
    # Stop the bands' via2 short of the columns' own, because merged via areas break Magic's cut arrays.
    foreach {x1 y1 x2 y2 via1 via2} [list $vdd_x1 [expr {$cy + 0.3}] [expr {$ring_right + 0.4}] [expr {$cy + $half - 0.2}] \
            [expr {$vdd_x2 + 0.5}] [expr {$ring_right + 0.2}] \
            [expr {$gate_x2 + 0.3}] [expr {$cy - $half + 0.2}] $vss_x2 [expr {$cy - 0.3}] \
            [expr {$gate_x2 + 0.5}] [expr {$vss_x1 - 0.5}]] {
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 $x1 $y1 $x2 $y2
        rect via2 $via1 [expr {$y1 + 0.2}] $via2 [expr {$y2 - 0.2}]
    }
    # tie the ring's right side to the source band
    ring_tie [expr {$ring_right - 0.17}] $ring_right [expr {$cy - $half + 0.4}] [expr {$cy - 0.5}]
}

# draw the gate column
rect metal1 $gate_x1 [expr {$clamp_y - $finger_width / 2.0 - 0.39}] $gate_x2 $gate_bus_y2

puts "rail_clamp: rails"
# draw the vdd and vss columns on met2, met3 and met4
# The three layers carry the 1.33 A together, tied by via2 and via3 over the whole column.
# The vss column's met4 stops 0.8 um short of the MIM's top plate.
foreach {x1 x2 top} [list $vdd_x1 $vdd_x2 $vdd_x2 $vss_x1 $vss_x2 [expr {$cap_x - 0.4}]] {
    rect metal2 $x1 $rail_y1 $x2 $rail_y2
    rect metal3 $x1 $rail_y1 $x2 $rail_y2
    rect metal4 $x1 $rail_y1 $top $rail_y2
    rect via2 [expr {$x1 + 0.2}] [expr {$rail_y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$rail_y2 - 0.2}]
    rect via3 [expr {$x1 + 0.2}] [expr {$rail_y1 + 0.2}] [expr {$top - 0.2}] [expr {$rail_y2 - 0.2}]
}
# raise the vdd column to the vdd bus
rect metal2 $vdd_x1 $rail_y2 $vdd_x2 $vdd_bus_y2
rect metal3 $vdd_x1 $rail_y2 $vdd_x2 $vdd_bus_y2
rect via3 [expr {$vdd_x1 + 0.2}] [expr {$vdd_bus_y1 + 0.2}] [expr {$vdd_x2 - 0.2}] [expr {$vdd_bus_y2 - 0.2}]

# draw the buses on met4
rect metal4 $vdd_x1 $vdd_bus_y1 [expr {$ladder_x + ($strips - 1) * $strip_pitch + 0.6}] $vdd_bus_y2
rect metal4 $gate_x1 $gate_bus_y1 [expr {$up_x - 0.5}] $gate_bus_y2
stack [expr {($gate_x1 + $gate_x2) / 2.0}] [expr {($gate_bus_y1 + $gate_bus_y2) / 2.0}]

puts "rail_clamp: trigger capacitor"
# place the MIM with its bottom plate against the vss column
place_corner sky130_fd_pr__cap_mim_m3_1 cap $cap_x $cap_y [list w 30 l 30]

puts "rail_clamp: inverter"
# place and strap the pull-up, its sources on the even strips
set up_half [expr {$up_width / 2.0}]
set up_ring [expr {$up_fingers * $up_pitch / 2.0 + 0.655}]
set up_first [expr {$up_x - ($up_fingers / 2.0 - 0.5) * $up_pitch - 0.145}]
set up_last [expr {$up_x + ($up_fingers / 2.0 - 0.5) * $up_pitch + 0.145}]
place sky130_fd_pr__pfet_01v8 up $up_x $up_y \
    [list w $up_width l 0.25 nf $up_fingers]
# Swap the bands of strap_row here, because the pull-up's sources are on the even strips.
set up_left [expr {$up_x - $up_fingers * $up_pitch / 2.0}]
for {set i 0} {$i <= $up_fingers} {incr i} {
    set x [expr {$up_left + $i * $up_pitch}]
    if {$i % 2} {
        strip_via $x [expr {$up_y - $up_half + 0.4}] [expr {$up_y - 0.5}]
    } else {
        strip_via $x [expr {$up_y + 0.5}] [expr {$up_y + $up_half - 0.4}]
    }
}
set up_ring_right [expr {$up_x + $up_ring}]
rect metal2 [expr {$up_left - 0.3}] [expr {$up_y + 0.3}] [expr {$up_ring_right + 0.3}] [expr {$up_y + $up_half - 0.2}]
rect metal2 [expr {$up_left - 0.3}] [expr {$up_y - $up_half + 0.2}] [expr {$up_x + $up_ring - 0.6}] [expr {$up_y - 0.3}]
ring_tie [expr {$up_ring_right - 0.17}] $up_ring_right [expr {$up_y + 0.5}] [expr {$up_y + $up_half - 0.4}]
# join its gate bars with a column at its left
set up_column [expr {$up_x - $up_ring - 0.8}]
gate_bars $up_y $up_width 0.205 $up_column $up_last
rect metal1 $up_column [expr {$up_y - $up_half - 0.435}] [expr {$up_column + 0.4}] [expr {$up_y + $up_half + 0.435}]

# place and strap the pull-down, its drain on the middle strip
set down_half [expr {$down_width / 2.0}]
set down_ring [expr {$down_fingers * $down_pitch / 2.0 + 0.655}]
set down_left [expr {$down_x - $down_fingers * $down_pitch / 2.0}]
place sky130_fd_pr__nfet_01v8 down $down_x $down_y \
    [list w $down_width l 0.18 nf $down_fingers]
strap_row $down_x $down_y $down_fingers $down_pitch $down_width
set down_ring_left [expr {$down_x - $down_ring}]
rect metal2 [expr {$down_x - 0.2}] [expr {$down_y + 0.3}] [expr {$down_x + 0.2}] [expr {$down_y + $down_half - 0.2}]
rect metal2 [expr {$down_ring_left - 0.3}] [expr {$down_y - $down_half + 0.2}] [expr {$down_x + $down_ring}] [expr {$down_y - 0.3}]
ring_tie $down_ring_left [expr {$down_ring_left + 0.17}] [expr {$down_y - $down_half + 0.4}] [expr {$down_y - 0.5}]
# join its gate bars with a column at its right
set down_column [expr {$down_x + $down_ring + 0.4}]
gate_bars $down_y $down_width 0.175 [expr {$down_left + 0.5 * $down_pitch - 0.145}] [expr {$down_column + 0.4}]
rect metal1 $down_column [expr {$cap_y + 31.9}] [expr {$down_column + 0.4}] [expr {$ladder_y + 22.13}]

# join the two drains on met2 as clamp_gate, and raise it to the gate bus
rect metal2 [expr {$up_x + $up_ring - 1.0}] [expr {$up_y - 3.0}] [expr {$down_x + 0.2}] [expr {$up_y - 1.0}]
rect metal3 [expr {$up_x - 1.0}] [expr {$up_y - 3.0}] [expr {$up_x}] $gate_bus_y2
rect via2 [expr {$up_x - 0.9}] [expr {$up_y - 2.9}] [expr {$up_x - 0.1}] [expr {$up_y - 1.1}]
rect via3 [expr {$up_x - 0.95}] [expr {$gate_bus_y1 + 0.1}] [expr {$up_x - 0.05}] [expr {$gate_bus_y2 - 0.1}]

# raise the pull-up's sources to the vdd bus
set riser_x [expr {$up_x + 1.0}]
rect metal3 $riser_x [expr {$up_y + 5.0}] [expr {$riser_x + 1.0}] $vdd_bus_y2
rect via2 [expr {$riser_x + 0.1}] [expr {$up_y + 5.1}] [expr {$riser_x + 0.9}] [expr {$up_y + $up_half - 0.3}]
rect via3 [expr {$riser_x + 0.05}] [expr {$vdd_bus_y1 + 0.1}] [expr {$riser_x + 0.95}] [expr {$vdd_bus_y2 - 0.1}]

# join the gates on met1 as trigger, under the pull-down's ring
rect metal1 $up_column [expr {$up_y - $up_half - 0.435}] [expr {$down_column + 0.4}] [expr {$up_y - $up_half - 0.205}]

# tie the pull-down's source to the MIM's bottom plate on met3
rect metal3 [expr {$down_x - 0.6}] [expr {$cap_y + 30.3}] [expr {$down_x + 0.6}] [expr {$down_y - 3.0}]
rect via2 [expr {$down_x - 0.5}] [expr {$down_y - 4.4}] [expr {$down_x + 0.5}] [expr {$down_y - 3.1}]

# drop the trigger to the MIM's top plate
# Keep the stack's met3 1.5 um above the bottom plate, which the MIM's spacing rules ask for.
rect metal4 $down_column [expr {$cap_y + 29.5}] [expr {$down_column + 0.6}] [expr {$cap_y + 32.5}]
stack [expr {$down_column + 0.3}] [expr {$cap_y + 32.2}]

puts "rail_clamp: trigger resistor"
# place the strips and join them in series, the first strip's top head on trigger
place_corner sky130_fd_pr__res_high_po_0p35 ladder $ladder_x $ladder_y \
    [list l 18 nx $strips guard 0]
for {set i 0} {$i < $strips - 1} {incr i} {
    set x [expr {$ladder_x + $i * $strip_pitch}]
    if {$i % 2} {
        rect metal1 [expr {$x + 0.05}] [expr {$ladder_y + 20.025}] [expr {$x + $strip_pitch + 0.3}] [expr {$ladder_y + 22.13}]
    } else {
        rect metal1 [expr {$x + 0.05}] [expr {$ladder_y + 0.03}] [expr {$x + $strip_pitch + 0.3}] [expr {$ladder_y + 2.135}]
    }
}
rect metal1 $down_column [expr {$ladder_y + 21.6}] [expr {$ladder_x + 0.3}] [expr {$ladder_y + 22.13}]
# raise the last strip's top head to the vdd bus
set last_strip [expr {$ladder_x + ($strips - 1) * $strip_pitch + 0.175}]
rect metal1 [expr {$last_strip - 0.125}] [expr {$ladder_y + 20.025}] [expr {$last_strip + 0.125}] [expr {$vdd_bus_y1 + 1.0}]
stack $last_strip [expr {$vdd_bus_y1 + 0.9}]

puts "rail_clamp: labels"
# label the ports on met3 at the columns
foreach {name x1 x2 number} [list vdd $vdd_x1 $vdd_x2 1 vss $vss_x1 $vss_x2 2] {
    set cx [expr {($x1 + $x2) / 2.0}]
    box [um [expr {$cx - 0.5}]] [um 27.0] [um [expr {$cx + 0.5}]] [um 28.0]
    label $name c metal3
    port make $number
}
# label the inner nets on met1, not as ports, for the benches' probes
box [um $gate_x1] [um 55.5] [um $gate_x2] [um 56.0]
label clamp_gate c metal1
box [um $down_column] [um 50.0] [um [expr {$down_column + 0.4}]] [um 50.5]
label trigger c metal1

# write GDS
puts "rail_clamp: writing rail_clamp.gds"
gds write rail_clamp.gds
quit -noprompt
