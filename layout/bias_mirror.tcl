# Bias mirror layout

load bias_mirror -force
puts "bias_mirror: drawing"

proc um {x} { return "[format %.3f $x]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a generator's device with its centre at (cx, cy), turned by angle degrees.
proc place {device name cx cy angle params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$angle != 0} { rotate $angle }
    set b [box values]
    set w [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]
    set h [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
    move to [um [expr {$cx - $w / 2.0}]] [um [expr {$cy - $h / 2.0}]]
    select clear
}

# Join two metal layers with a via of the given kind, centred, w by h.
proc via {kind cx cy w h} {
    rect $kind [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}] \
            [expr {$cx + $w / 2.0}] [expr {$cy + $h / 2.0}]
}

# Stack met1 up to met3 at (cx, cy) in a 0.5 um square.
proc stack13 {cx cy} {
    foreach layer {metal1 metal2 metal3} {
        rect $layer [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]
    }
    via via1 $cx $cy 0.3 0.3
    via via2 $cx $cy 0.3 0.3
}

# unit finger, finger pitch and row pitch
set wf 0.75
set lg 0.15
set pitch 0.48
set row_pitch [expr {2.25 + $wf}]
# left edge of the rows' guard rings, and the gate column left of it
set x0 3.0
set gate_x1 1.9
set gate_x2 2.4
# the iref gate's met3 column, left of the cascode gate's
set iref_x1 0.9
set iref_x2 1.4
# met3 buses on the right, 0.5 um wide
set bus_iref 40.3
set bus_drop 41.3
set bus_degenerate 42.3
set bus_vss 43.3
# routing channel under the MIMs
set vss_y1 17.3
set vss_y2 18.3
set iref_y1 17.3
set iref_y2 18.1
set cascode_y1 18.6
set cascode_y2 19.4

proc bus {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Draw one row of nf fingers, the two end ones dummies, with its straps. The drain band
# and source band run on met2 to the buses named, and the ring's tie on met2 to vss.
proc row {name nf cy drain_bus source_bus} {
    global wf lg pitch x0 gate_x1 bus_vss
    set half [expr {$wf / 2.0}]
    set dh [expr {$nf * $pitch / 2.0 + 0.145}]
    set ro [expr {$dh + 0.51}]
    set cx [expr {$x0 + $ro}]
    place sky130_fd_pr__nfet_01v8 $name $cx $cy 0 [list w $wf l $lg nf $nf guard 1]
    set n [expr {$nf - 2}]
    set gate0 [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    set strip0 [expr {$cx - $nf * $pitch / 2.0}]
    # top gate bar on the odd fingers' contacts, out to the gate column
    set last_top [expr {$gate0 + ($n - 1) * $pitch}]
    rect metal1 $gate_x1 [expr {$cy + $half + 0.16}] [expr {$last_top + 0.145}] [expr {$cy + $half + 0.39}]
    # bottom gate bar on the even fingers' contacts, leaving under the left dummy's contact
    set first_bottom [expr {$gate0 + 2 * $pitch}]
    set last_bottom [expr {$gate0 + $n * $pitch}]
    rect metal1 [expr {$first_bottom - 0.145}] [expr {$cy - $half - 0.69}] \
            [expr {$last_bottom + 0.145}] [expr {$cy - $half - 0.16}]
    rect metal1 $gate_x1 [expr {$cy - $half - 0.69}] [expr {$first_bottom - 0.145}] [expr {$cy - $half - 0.54}]
    # tie each dummy's gate to its two diffusions, both on the source
    rect metal1 [expr {$strip0 - 0.115}] [expr {$cy - $half - 0.39}] \
            [expr {$strip0 + $pitch + 0.115}] [expr {$cy - $half - 0.0}]
    set strip_last [expr {$strip0 + $nf * $pitch}]
    rect metal1 [expr {$strip_last - $pitch - 0.115}] [expr {$cy + $half + 0.0}] \
            [expr {$strip_last + 0.115}] [expr {$cy + $half + 0.39}]
    # via1 on each drain in the upper half and each source in the lower half
    for {set j 1} {$j < $nf} {incr j} {
        set x [expr {$strip0 + $j * $pitch}]
        if {$j % 2 == 0} {
            set y1 [expr {$cy + 0.075}]
            set y2 [expr {$cy + $half + 0.01}]
        } else {
            set y1 [expr {$cy - $half - 0.01}]
            set y2 [expr {$cy - 0.075}]
        }
        rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    # drain and source bands on met2, each ending on its bus with a via2
    set left [expr {$strip0 + $pitch - 0.2}]
    rect metal2 $left [expr {$cy + 0.075}] [expr {$drain_bus + 0.35}] [expr {$cy + $half + 0.425}]
    rect via2 [expr {$drain_bus - 0.2}] [expr {$cy + 0.125}] [expr {$drain_bus + 0.2}] [expr {$cy + $half + 0.375}]
    rect metal2 $left [expr {$cy - $half - 0.425}] [expr {$source_bus + 0.35}] [expr {$cy - 0.075}]
    rect via2 [expr {$source_bus - 0.2}] [expr {$cy - $half - 0.375}] [expr {$source_bus + 0.2}] [expr {$cy - 0.125}]
    # tie the ring's top side to vss, through met1 and a via1 right of the ring
    rect viali [expr {$cx - $dh}] [expr {$cy + $half + 0.7}] [expr {$cx + $dh}] [expr {$cy + $half + 0.87}]
    set xv [expr {$cx + $ro + 0.43}]
    rect metal1 [expr {$cx - $dh - 0.06}] [expr {$cy + $half + 0.67}] [expr {$xv}] [expr {$cy + $half + 0.9}]
    rect metal1 [expr {$xv - 0.16}] [expr {$cy + $half + 0.655}] [expr {$xv + 0.16}] [expr {$cy + $half + 0.915}]
    rect via1 [expr {$xv - 0.13}] [expr {$cy + $half + 0.655}] [expr {$xv + 0.13}] [expr {$cy + $half + 0.915}]
    rect metal2 [expr {$xv - 0.2}] [expr {$cy + $half + 0.625}] [expr {$bus_vss + 0.35}] [expr {$cy + $half + 0.945}]
    rect via2 [expr {$bus_vss - 0.2}] [expr {$cy + $half + 0.645}] [expr {$bus_vss + 0.2}] [expr {$cy + $half + 0.925}]
}

puts "bias_mirror: degeneration and rows"
# Place the degeneration's strips side by side in one row along the bottom, an odd count
# centred on deg_x, each head's contacts half a length from deg_y.
set deg_strips 15
set deg_length 0.8
set deg_half [expr {($deg_strips - 1) / 2}]
set deg_head [expr {$deg_length / 2.0 - 0.255}]
set deg_x 49.2
set deg_y [expr {2.5 + $deg_head}]
set deg_pitch 6.21
place sky130_fd_pr__res_high_po_5p73 xdegenerate $deg_x $deg_y 0 [list l $deg_length nx $deg_strips guard 0]
set deg_left [expr {$deg_x - $deg_half * $deg_pitch - 2.9}]
set deg_right [expr {$deg_x + $deg_half * $deg_pitch + 2.9}]

# Draw the rows, diode Mb below, cascode Mbc above.
set y_mb2 [expr {6.275 + $wf / 2.0 + 2 * $deg_head}]
set y_mb1 [expr {$y_mb2 + $row_pitch}]
set y_mbc2 [expr {$y_mb1 + $row_pitch}]
set y_mbc1 [expr {$y_mbc2 + $row_pitch}]
# Lift the channel and the MIMs above it by what the rows grew past 0.65 um fingers.
set lift [expr {$y_mbc1 + $wf / 2.0 - 15.625}]
foreach name {vss_y1 vss_y2 iref_y1 iref_y2 cascode_y1 cascode_y2} {
    set $name [expr {[set $name] + $lift}]
}
row xmb2 52 $y_mb2 $bus_drop $bus_degenerate
row xmb1 52 $y_mb1 $bus_drop $bus_degenerate
row xmbc2 72 $y_mbc2 $bus_iref $bus_drop
row xmbc1 72 $y_mbc1 $bus_iref $bus_drop

# Join each group's gate bars in the gate column.
rect metal1 $gate_x1 [expr {$y_mb2 - $wf / 2.0 - 0.69}] $gate_x2 [expr {$y_mb1 + $wf / 2.0 + 0.39}]
rect metal1 $gate_x1 [expr {$y_mbc2 - $wf / 2.0 - 0.69}] $gate_x2 [expr {$y_mbc1 + $wf / 2.0 + 0.39}]

# Raise the cascode gate to met3 there, and up to its met4 line.
set gate_x [expr {($gate_x1 + $gate_x2) / 2.0}]
stack13 $gate_x [expr {($y_mbc2 + $y_mbc1) / 2.0}]
rect metal3 $gate_x1 [expr {($y_mbc2 + $y_mbc1) / 2.0}] $gate_x2 $cascode_y2
via via3 $gate_x [expr {($cascode_y1 + $cascode_y2) / 2.0}] 0.4 0.6

# Raise the diode's gate to met3 and take it left, past the cascode gate, up to iref's line.
set iref_x [expr {($iref_x1 + $iref_x2) / 2.0}]
set y_gate_mb [expr {($y_mb2 + $y_mb1) / 2.0}]
rect metal1 [expr {$gate_x - 0.25}] [expr {$y_gate_mb - 0.25}] [expr {$gate_x + 0.25}] [expr {$y_gate_mb + 0.25}]
via via1 $gate_x $y_gate_mb 0.3 0.3
rect metal2 $iref_x1 [expr {$y_gate_mb - 0.25}] [expr {$gate_x + 0.25}] [expr {$y_gate_mb + 0.25}]
via via2 $iref_x $y_gate_mb 0.3 0.3
rect metal3 $iref_x1 [expr {$y_gate_mb - 0.25}] $iref_x2 $iref_y2
via via3 $iref_x [expr {($iref_y1 + $iref_y2) / 2.0}] 0.4 0.6

# Draw the buses, iref up to its line, drop between the groups, degenerate from the strips'
# upper heads to the diode rows and vss from their lower heads to the channel.
bus $bus_iref [expr {$y_mbc2 + 0.075}] $iref_y2
via via3 $bus_iref [expr {($iref_y1 + $iref_y2) / 2.0}] 0.4 0.6
bus $bus_drop [expr {$y_mb2 + 0.075}] [expr {$y_mbc1 - 0.075}]
bus $bus_degenerate [expr {$deg_y + $deg_head + 0.28}] [expr {$y_mb1 - 0.075}]
bus $bus_vss [expr {$deg_y - $deg_head - 2.22}] $vss_y2
via via2 $bus_vss [expr {($vss_y1 + $vss_y2) / 2.0}] 0.4 0.8

# Join the strips' upper heads on a met2 band to the degenerate bus, and the lower heads on
# another to the vss bus.
set upper [expr {$deg_y + $deg_head}]
set lower [expr {$deg_y - $deg_head}]
rect metal2 $deg_left [expr {$upper + 0.28}] $deg_right [expr {$upper + 2.22}]
via via2 $bus_degenerate [expr {$upper + 1.25}] 0.4 1.6
rect metal2 $deg_left [expr {$lower - 2.22}] $deg_right [expr {$lower - 0.28}]
via via2 $bus_vss [expr {$lower - 1.25}] 0.4 1.6
for {set i -$deg_half} {$i <= $deg_half} {incr i} {
    set x [expr {$deg_x + $i * $deg_pitch}]
    rect via1 [expr {$x - 2.6}] [expr {$upper + 0.3}] [expr {$x + 2.6}] [expr {$upper + 2.2}]
    rect via1 [expr {$x - 2.6}] [expr {$lower - 2.2}] [expr {$x + 2.6}] [expr {$lower - 0.3}]
}

puts "bias_mirror: resistors, MIMs and channel"
# Lay the poly resistors flat with their left ends aligned, Rb above the divider.
set res_x 45.0
proc resistor {name l cy} {
    global res_x
    set half [expr {($l - 0.16) / 2.0 + 2.16}]
    place sky130_fd_pr__res_high_po_0p35 $name [expr {$res_x + $half}] $cy 90 [list l $l guard 0]
    return [expr {$res_x + 2 * $half}]
}
set y_rb 14.8
set y_rtop 11.3
set y_rbottom 9.8
set rb_end [resistor xrb 14.1 $y_rb]
set rtop_end [resistor xrtop 4.5 $y_rtop]
set rbottom_end [resistor xrbottom 18.5 $y_rbottom]

# Widen each head's met1 where a via or a port lands.
proc head {x1 x2 cy} {
    rect metal1 $x1 [expr {$cy - 0.25}] $x2 [expr {$cy + 0.25}]
}
head [expr {$res_x + 0.3}] [expr {$res_x + 1.9}] $y_rb
head [expr {$res_x + 0.3}] [expr {$res_x + 1.9}] $y_rtop
head [expr {$res_x + 0.3}] [expr {$res_x + 1.9}] $y_rbottom
head [expr {$rb_end - 1.9}] [expr {$rb_end - 0.3}] $y_rb
head [expr {$rtop_end - 1.9}] [expr {$rtop_end - 0.3}] $y_rtop
head [expr {$rbottom_end - 1.9}] [expr {$rbottom_end - 0.3}] $y_rbottom

# Rb's left end up to iref's line.
set rb_x [expr {$res_x + 0.7}]
stack13 $rb_x $y_rb
rect metal3 [expr {$rb_x - 0.25}] $y_rb [expr {$rb_x + 0.25}] $iref_y2
via via3 $rb_x [expr {($iref_y1 + $iref_y2) / 2.0}] 0.4 0.6

# Join the divider's left ends and take the tap up to cascode's line.
set tap_x [expr {$res_x + 1.6}]
set tap_y [expr {($y_rtop + $y_rbottom) / 2.0}]
rect metal1 [expr {$tap_x - 0.25}] $y_rbottom [expr {$tap_x + 0.25}] $y_rtop
stack13 $tap_x $tap_y
rect metal3 [expr {$tap_x - 0.25}] $tap_y [expr {$tap_x + 0.25}] $cascode_y2
via via3 $tap_x [expr {($cascode_y1 + $cascode_y2) / 2.0}] 0.4 0.6

# Rbottom's right end up to the vss line on met2.
set rv_x [expr {$rbottom_end - 0.8}]
via via1 $rv_x $y_rbottom 0.3 0.3
rect metal2 [expr {$rv_x - 0.25}] [expr {$y_rbottom - 0.25}] [expr {$rv_x + 0.25}] $vss_y2

# MIM row above the channel, Ccascode, Ccascode2 and Cbias from the left.
set mim_y [expr {36.2 + $lift}]
set mim_pitch 33.2
set mim_x0 16.0
set mims {xccascode xccascode2 xcbias}
for {set i 0} {$i < 3} {incr i} {
    set cx [expr {$mim_x0 + $i * $mim_pitch}]
    place sky130_fd_pr__cap_mim_m3_1 [lindex $mims $i] $cx $mim_y 0 [list w 30 l 30]
}
set plate_bottom [expr {$mim_y - 15.2}]
set top_bottom [expr {$mim_y - 14.8}]

# Bottom plates down to the vss line on met3 tabs, clear of the buses.
foreach x {10.0 36.5 70.5} {
    rect metal3 [expr {$x - 0.5}] $vss_y1 [expr {$x + 0.5}] [expr {$plate_bottom + 0.1}]
    via via2 $x [expr {($vss_y1 + $vss_y2) / 2.0}] 0.8 0.8
}

# Top plates down on met4 tabs, the cascode pair to its line and Cbias to iref's.
rect metal4 [expr {$mim_x0 - 1.0}] $cascode_y1 [expr {$mim_x0 + 1.0}] [expr {$top_bottom + 0.1}]
set x [expr {$mim_x0 + $mim_pitch}]
rect metal4 [expr {$x - 1.0}] $cascode_y1 [expr {$x + 1.0}] [expr {$top_bottom + 0.1}]
set cbias_x [expr {$mim_x0 + 2 * $mim_pitch}]
rect metal4 [expr {$cbias_x - 1.0}] $iref_y1 [expr {$cbias_x + 1.0}] [expr {$top_bottom + 0.1}]

# Channel lines, vss on met2 and iref and cascode on met4.
rect metal2 0.5 $vss_y1 97.8 $vss_y2
rect metal4 $iref_x1 $iref_y1 [expr {$cbias_x + 1.0}] $iref_y2
rect metal4 $gate_x1 $cascode_y1 [expr {max($tap_x + 0.25, $mim_x0 + $mim_pitch + 1.0)}] $cascode_y2

# Label the inner nets that the bench reads.
box [um [expr {$bus_drop - 0.25}]] [um 10.0] [um [expr {$bus_drop + 0.25}]] [um 10.5]
label drop c metal3
box [um [expr {$bus_degenerate - 0.25}]] [um 5.0] [um [expr {$bus_degenerate + 0.25}]] [um 5.5]
label degenerate c metal3

# Ports, labelled on metal in the top cell, in the schematic's order.
box [um 20.0] [um $iref_y1] [um 21.0] [um $iref_y2]
label iref c metal4
port make 1
box [um [expr {$rb_end - 1.5}]] [um [expr {$y_rb - 0.2}]] [um [expr {$rb_end - 0.7}]] [um [expr {$y_rb + 0.2}]]
label bias c metal1
port make 2
box [um 20.0] [um $cascode_y1] [um 21.0] [um $cascode_y2]
label cascode c metal4
port make 3
box [um [expr {$rtop_end - 1.5}]] [um [expr {$y_rtop - 0.2}]] [um [expr {$rtop_end - 0.7}]] [um [expr {$y_rtop + 0.2}]]
label vdd c metal1
port make 4
box [um 20.0] [um $vss_y1] [um 21.0] [um $vss_y2]
label vss c metal2
port make 5

puts "bias_mirror: writing bias_mirror.gds"
select top cell
gds write bias_mirror
quit -noprompt
