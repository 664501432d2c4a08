# Detector layout

load detector -force
puts "detector: drawing"

proc um {x} { return "[format %.3f $x]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a generator's device with its centre at (cx, cy), turned by angle degrees or flipped.
proc place {device name cx cy turn params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$turn == "flip"} { sideways } elseif {$turn != 0} { rotate $turn }
    set b [box values]
    set w [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]
    set h [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
    move to [um [expr {$cx - $w / 2.0}]] [um [expr {$cy - $h / 2.0}]]
    select clear
}

# Paint a centred rectangle of a layer, w by h.
proc centred {layer cx cy w h} {
    rect $layer [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}] \
            [expr {$cx + $w / 2.0}] [expr {$cy + $h / 2.0}]
}

# Drop a via1 on a diffusion strip's met1 at x, from y1 to y2, widening the met1 for it.
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Tie a guard ring's side at x1..x2 (its li) to met1, from y1 to y2.
proc ring_tie {x1 x2 y1 y2} {
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
}

# Drop a met1 column at x1..x2 from y_top to the vss line, with its via1 there.
proc to_vss {x1 x2 y_top} {
    global vss_y1 vss_y2
    set cx [expr {($x1 + $x2) / 2.0}]
    rect metal1 $x1 $vss_y1 $x2 $y_top
    rect metal1 [expr {$cx - 0.165}] $vss_y1 [expr {$cx + 0.165}] $vss_y2
    rect via1 [expr {$cx - 0.13}] [expr {$vss_y1 + 0.085}] [expr {$cx + 0.13}] [expr {$vss_y2 - 0.085}]
}

# heights of Rbias, the device row and the MIMs' lower edge
set y_rbias 0.6
set y_row 4.0
set y_mim 8.3
# met2 lines, enable_bar and vss under the row, source and drain through it, det_out above
set enable_y1 1.2
set enable_y2 1.6
set vss_y1 2.0
set vss_y2 2.43
set source_y1 [expr {$y_row - 0.9}]
set source_y2 [expr {$y_row - 0.1}]
set drain_y1 [expr {$y_row + 0.1}]
set drain_y2 [expr {$y_row + 0.9}]
set out_y1 5.0
set out_y2 5.8
# device centres along the row
set x_supply 2.6
set x_follower 12.73
set x_filter 24.6
set x_clear 32.2
set x_sink 53.9
set x_enable [expr {$x_sink + 3.175}]
# the gate column left of the follower, and Rbias's left end under it
set column_x1 6.4
set column_x2 6.8
set rbias_x 4.8
set pitch 0.48

puts "detector: devices and MIMs"
# Place the devices of the row.
place sky130_fd_pr__pfet_01v8 xsupply $x_supply $y_row 0 [list w 2 l 0.15 nf 2 guard 1]
place sky130_fd_pr__nfet_01v8 xfollower $x_follower $y_row 0 [list w 2 l 0.15 nf 20 guard 1]
place sky130_fd_pr__res_high_po_5p73 xfilter $x_filter 4.5 90 [list l 7.5 guard 0]
set y_clear 5.4
place sky130_fd_pr__nfet_01v8 xclear $x_clear $y_clear 0 [list w 0.42 l 0.15 nf 1 guard 1]
place sky130_fd_pr__nfet_01v8 xsink $x_sink $y_row 0 [list w 2 l 2 nf 1 guard 1]
place sky130_fd_pr__nfet_01v8 xenable $x_enable $y_row 0 [list w 2 l 0.15 nf 1 guard 1]

# Lay Rbias flat under the row, its gate head at the left.
set rbias_half [expr {(46 - 0.16) / 2.0 + 2.16}]
place sky130_fd_pr__res_high_po_0p35 xrbias [expr {$rbias_x + $rbias_half}] $y_rbias 90 [list l 46 guard 0]
set rbias_end [expr {$rbias_x + 2 * $rbias_half}]
rect metal1 [expr {$rbias_x + 0.3}] [expr {$y_rbias - 0.25}] [expr {$rbias_x + 1.9}] [expr {$y_rbias + 0.25}]
rect metal1 [expr {$rbias_end - 1.9}] [expr {$y_rbias - 0.25}] [expr {$rbias_end - 0.3}] [expr {$y_rbias + 0.25}]

# Place the MIMs on top with their lower edges aligned, Cc turned over, Cg and the hold.
set x_cc 6.13
set cg_side 10
set x_cg [expr {21.33 - (14 - $cg_side) / 2.0}]
set x_hold 39.435
place sky130_fd_pr__cap_mim_m3_1 xcc $x_cc [expr {$y_mim + 5.2}] flip [list w 10 l 10]
place sky130_fd_pr__cap_mim_m3_1 xcg $x_cg [expr {$y_mim + $cg_side / 2.0 + 0.2}] 0 [list w $cg_side l $cg_side]
place sky130_fd_pr__cap_mim_m3_1 xhold $x_hold [expr {$y_mim + 8.105}] 0 [list w 15.81 l 15.81]
set top_plate_y [expr {$y_mim + 0.395}]

puts "detector: straps"
# follower straps
set gate0 [expr {$x_follower - 9.5 * $pitch}]
set strip0 [expr {$x_follower - 10 * $pitch}]
# top gate bar on the odd fingers, bottom bar on the even ones, both out to the gate column
rect metal1 $column_x1 [expr {$y_row + 1.16}] [expr {$gate0 + 19 * $pitch + 0.145}] [expr {$y_row + 1.39}]
rect metal1 $column_x1 [expr {$y_row - 1.39}] [expr {$gate0 + 18 * $pitch + 0.145}] [expr {$y_row - 1.16}]
# gate column from the top bar down to Rbias's head
rect metal1 $column_x1 [expr {$y_rbias - 0.25}] $column_x2 [expr {$y_row + 1.39}]
# drains on the odd diffusions into the drain band, sources on the even ones into the source band
for {set j 0} {$j <= 20} {incr j} {
    set x [expr {$strip0 + $j * $pitch}]
    if {$j % 2 == 1} {
        strip_via $x $drain_y1 $drain_y2
    } else {
        strip_via $x $source_y1 $source_y2
    }
}
# ring tie on the right side, down to the vss line
set ring_right [expr {$x_follower + 5.285}]
ring_tie $ring_right [expr {$ring_right + 0.17}] [expr {$y_row - 1.2}] [expr {$y_row + 1.2}]
to_vss [expr {$ring_right - 0.03}] [expr {$ring_right + 0.2}] [expr {$y_row - 1.2}]

# Raise the gate from the middle of the top bar to met4, and bridge the two gate plates.
set stack_y1 [expr {$y_row + 2.3}]
set stack_y2 [expr {$y_row + 2.8}]
set stack_y [expr {($stack_y1 + $stack_y2) / 2.0}]
rect metal1 [expr {$x_follower - 0.2}] [expr {$y_row + 1.16}] [expr {$x_follower + 0.2}] $stack_y1
foreach layer {metal1 metal2 metal3 metal4} {
    centred $layer $x_follower $stack_y 0.5 0.5
}
centred via1 $x_follower $stack_y 0.3 0.3
centred via2 $x_follower $stack_y 0.3 0.3
centred via3 $x_follower $stack_y 0.4 0.4
rect metal4 [expr {$x_follower - 0.25}] $stack_y [expr {$x_follower + 0.25}] [expr {$top_plate_y + 0.5}]
rect metal4 11.4 [expr {$top_plate_y + 0.005}] 14.0 [expr {$top_plate_y + 1.0}]

# drain switch, its middle diffusion the drain and its two ends and ring on vdd
strip_via $x_supply $drain_y1 $drain_y2
strip_via [expr {$x_supply - $pitch}] $source_y1 $source_y2
strip_via [expr {$x_supply + $pitch}] $source_y1 $source_y2
set supply_left [expr {$x_supply - 1.135}]
ring_tie $supply_left [expr {$supply_left + 0.17}] [expr {$y_row - 1.2}] [expr {$y_row + 1.2}]
strip_via [expr {$supply_left + 0.085}] $source_y1 $source_y2
rect metal2 [expr {$supply_left - 0.3}] $source_y1 [expr {$x_supply + $pitch + 0.2}] $source_y2
# its top gate contact round the right side and the bottom one down to enable_bar
set loop_x1 4.2
set loop_x2 4.5
rect metal1 [expr {$x_supply + 0.095}] [expr {$y_row + 1.205}] $loop_x2 [expr {$y_row + 1.435}]
rect metal1 $loop_x1 $enable_y1 $loop_x2 [expr {$y_row + 1.435}]
rect metal1 [expr {$x_supply - 0.385}] $enable_y1 [expr {$x_supply - 0.095}] [expr {$y_row - 1.205}]
rect metal1 [expr {$x_supply - 0.385}] $enable_y1 $loop_x2 $enable_y2
centred via1 [expr {($loop_x1 + $loop_x2) / 2.0}] [expr {($enable_y1 + $enable_y2) / 2.0}] 0.26 0.3

# drain band from the follower to the switch
rect metal2 [expr {$x_supply - 0.2}] $drain_y1 [expr {$strip0 + 19 * $pitch + 0.2}] $drain_y2

# source band from the follower past the filter's left head to the sink
set sink_left [expr {$x_sink - 1.145}]
rect metal2 [expr {$strip0 - 0.2}] $source_y1 [expr {$sink_left + 0.2}] $source_y2

# filter heads, source on the left and det_out on the right
rect via1 [expr {$x_filter - 5.6}] [expr {$source_y1 + 0.05}] [expr {$x_filter - 3.9}] [expr {$source_y2 - 0.05}]
rect via1 [expr {$x_filter + 3.9}] [expr {$out_y1 + 0.05}] [expr {$x_filter + 5.6}] [expr {$out_y2 - 0.05}]
rect metal2 [expr {$x_filter + 3.8}] $out_y1 [expr {$x_clear - 0.02}] $out_y2

# clear, det_out on its left diffusion and its right one tied to the ring and vss
strip_via [expr {$x_clear - 0.22}] [expr {$y_clear - 0.13}] [expr {$y_clear + 0.13}]
rect metal1 [expr {$x_clear + 0.105}] [expr {$y_clear - 0.1}] [expr {$x_clear + 0.905}] [expr {$y_clear + 0.1}]
ring_tie [expr {$x_clear + 0.705}] [expr {$x_clear + 0.875}] [expr {$y_clear - 0.17}] [expr {$y_clear + 0.17}]
to_vss [expr {$x_clear + 0.675}] [expr {$x_clear + 0.905}] [expr {$y_clear - 0.23}]
# its gate down to enable_bar, and its top contact grown to met1's least area
rect metal1 [expr {$x_clear - 0.145}] [expr {$y_clear + 0.37}] [expr {$x_clear + 0.145}] [expr {$y_clear + 0.8}]
rect metal1 [expr {$x_clear - 0.145}] $enable_y1 [expr {$x_clear + 0.145}] [expr {$y_clear - 0.37}]
rect metal1 [expr {$x_clear - 0.165}] $enable_y1 [expr {$x_clear + 0.165}] $enable_y2
centred via1 $x_clear [expr {($enable_y1 + $enable_y2) / 2.0}] 0.26 0.3
rect metal2 $loop_x1 $enable_y1 [expr {$x_clear + 0.2}] $enable_y2

# sink, the source on its left diffusion, tail on its right and the gate down to iref
strip_via $sink_left $source_y1 $source_y2
strip_via [expr {$x_sink + 1.145}] [expr {$y_row + 0.2}] [expr {$y_row + 0.8}]
rect metal1 [expr {$x_sink - 0.3}] [expr {$y_rbias - 0.25}] [expr {$x_sink + 0.3}] [expr {$y_row - 1.16}]
set sink_ring [expr {$x_sink - 1.8}]
ring_tie $sink_ring [expr {$sink_ring + 0.17}] [expr {$y_row - 1.2}] [expr {$y_row + 1.2}]
to_vss [expr {$sink_ring - 0.03}] [expr {$sink_ring + 0.2}] [expr {$y_row - 1.2}]

# sink switch, tail on its left diffusion and its right one tied to the ring and vss
strip_via [expr {$x_enable - 0.22}] [expr {$y_row + 0.2}] [expr {$y_row + 0.8}]
rect metal2 [expr {$x_sink + 1.145 - 0.2}] [expr {$y_row + 0.15}] [expr {$x_enable - 0.02}] [expr {$y_row + 0.85}]
rect metal1 [expr {$x_enable + 0.105}] [expr {$y_row - 0.1}] [expr {$x_enable + 0.905}] [expr {$y_row + 0.1}]
ring_tie [expr {$x_enable + 0.705}] [expr {$x_enable + 0.875}] [expr {$y_row - 1.2}] [expr {$y_row + 1.2}]
to_vss [expr {$x_enable + 0.675}] [expr {$x_enable + 0.905}] [expr {$y_row - 1.2}]
# its gate contacts grown to met1's least area, test_en on the top one
rect metal1 [expr {$x_enable - 0.145}] [expr {$y_row + 1.16}] [expr {$x_enable + 0.145}] [expr {$y_row + 1.65}]
rect metal1 [expr {$x_enable - 0.145}] [expr {$y_row - 1.65}] [expr {$x_enable + 0.145}] [expr {$y_row - 1.16}]

# vss line under the row
rect metal2 1.0 $vss_y1 [expr {$x_enable + 1.2}] $vss_y2

# Cg's and the hold's bottom plates down to the vss line on met3 tabs
foreach x [list 21.5 45.5] {
    rect metal3 [expr {$x - 0.5}] $vss_y1 [expr {$x + 0.5}] [expr {$y_mim + 0.1}]
    rect via2 [expr {$x - 0.3}] [expr {$vss_y1 + 0.065}] [expr {$x + 0.3}] [expr {$vss_y2 - 0.065}]
}

# hold's top plate down to the source band on met4, through a via2 and via3 stack
set hold_x 36.0
rect metal4 [expr {$hold_x - 0.25}] $source_y1 [expr {$hold_x + 0.25}] [expr {$top_plate_y + 0.5}]
rect metal3 [expr {$hold_x - 0.3}] $source_y1 [expr {$hold_x + 0.3}] $source_y2
centred via2 $hold_x [expr {$y_row - 0.5}] 0.4 0.6
centred via3 $hold_x [expr {$y_row - 0.5}] 0.4 0.6

# rfout tab on Cc's bottom plate
rect metal3 1.0 [expr {$y_mim - 1.5}] 3.0 [expr {$y_mim + 0.1}]

# Label the gate node, whose capacitance moves the divider.
box [um 12.0] [um [expr {$top_plate_y + 0.1}]] [um 13.4] [um [expr {$top_plate_y + 0.9}]]
label gate c metal4

# Ports, labelled on metal in the top cell, in the schematic's order.
box [um 1.2] [um [expr {$y_mim - 1.3}]] [um 2.8] [um [expr {$y_mim - 0.3}]]
label rfout c metal3
port make 1
box [um [expr {$x_filter + 4.5}]] [um $out_y1] [um [expr {$x_filter + 5.5}]] [um $out_y2]
label det_out c metal2
port make 2
box [um [expr {$rbias_end - 1.5}]] [um [expr {$y_rbias - 0.2}]] [um [expr {$rbias_end - 0.7}]] [um [expr {$y_rbias + 0.2}]]
label iref c metal1
port make 3
box [um [expr {$x_enable - 0.1}]] [um [expr {$y_row + 1.2}]] [um [expr {$x_enable + 0.1}]] [um [expr {$y_row + 1.35}]]
label test_en c metal1
port make 4
box [um 8.0] [um $enable_y1] [um 9.0] [um $enable_y2]
label enable_bar c metal2
port make 5
box [um [expr {$supply_left - 0.2}]] [um $source_y1] [um [expr {$supply_left + 0.4}]] [um $source_y2]
label vdd c metal2
port make 6
box [um 10.0] [um $vss_y1] [um 11.0] [um $vss_y2]
label vss c metal2
port make 7

puts "detector: writing detector.gds"
select top cell
gds write detector
quit -noprompt
