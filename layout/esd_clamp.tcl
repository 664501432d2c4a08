# ESD clamp with pad

# set the sizes, the same fingers for both devices
# 34 fingers of 5 um give the pad at least 250 fF, extracted, at every corner
set fingers 34
set finger_width 5
set pitch 0.48
set pad_size 60

# set the shield's sizes
# Poly is the lowest layer under the pad, so its strips add the least capacitance to it.
# wide strips, fewest edges to fringe
set strip_width 4
# poly's least spacing, least field to substrate
set slot_width 0.21
# holds each strip's contacts
set spine_width 1.2
# no poly under riser met2
set riser_clearance 1

# Round microns to the 5 nm grid.
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Paint one layer over a rectangle in microns.
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Place a device with its corner at (x, y), and return its centre and guard ring half sizes.
proc place {device name x y} {
    global fingers finger_width
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name w $finger_width l 0.15 nf $fingers \
        viagt 100 viagb 100
    set values [box values]
    set cx [expr {([lindex $values 0] + [lindex $values 2]) / 400.0}]
    set cy [expr {([lindex $values 1] + [lindex $values 3]) / 400.0}]
    set guard [cellname list property [instance list celldef $name] FIXED_BBOX]
    return [list $cx $cy [expr {[lindex $guard 2] / 200.0}] [expr {[lindex $guard 3] / 200.0}]]
}

# Strap one device, its pad strips to a met2 bar above and the rest to its rail.
# The pad takes the strips of odd index, so that each pad strip lies between two rail strips.
proc strap {centre} {
    global fingers finger_width pitch
    lassign $centre cx cy gx gy
    set half [expr {$finger_width / 2.0}]
    set left [expr {$cx - $fingers * $pitch / 2.0}]
    set right [expr {$cx + $fingers * $pitch / 2.0}]

    # join gates to guard ring
    rect metal1 [expr {$cx - $gx - 0.085}] [expr {$cy + $half + 0.16}] \
        [expr {$cx + $gx + 0.085}] [expr {$cy + $gy + 0.085}]
    rect metal1 [expr {$cx - $gx - 0.085}] [expr {$cy - $gy - 0.085}] \
        [expr {$cx + $gx + 0.085}] [expr {$cy - $half - 0.16}]

    # drop strips to met2
    # Widen each strip's met1 around its via1, because the strip is narrower than the via's enclosure.
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$left + $i * $pitch}]
        if {$i % 2} {
            set y [expr {$cy + 1.4}]
        } else {
            set y [expr {$cy - 2.35}]
        }
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 1.05}]
        rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.95}]
    }

    # draw pad and rail bars
    rect metal2 [expr {$left + $pitch - 0.3}] [expr {$cy + 1.3}] \
        [expr {$right - $pitch + 0.3}] [expr {$cy + 2.45}]
    rect metal2 [expr {$left - 0.3}] [expr {$cy - $gy - 0.2}] \
        [expr {$right + 0.3}] [expr {$cy - 1.3}]

    # tie rail bar down
    rect via1 [expr {$cx - $gx + 0.5}] [expr {$cy - $gy - 0.13}] \
        [expr {$cx + $gx - 0.5}] [expr {$cy - $gy + 0.13}]
}

# Rise from a pad bar to a via stack under the pad's edge, and return the stack's bottom.
proc riser {centre} {
    lassign $centre cx cy gx gy
    set bottom [expr {$cy + $gy + 1.5}]
    rect metal2 [expr {$cx - 1.5}] [expr {$cy + 1.3}] [expr {$cx + 1.5}] [expr {$bottom + 3}]
    # stack vias on 3 um
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$cx - 1.5}] $bottom [expr {$cx + 1.5}] [expr {$bottom + 3}]
    }
    return $bottom
}

# Draw one poly strip, with its contacts up to the met1 spine when it starts there.
proc strip {x1 y1 x2 y2 spine} {
    rect poly $x1 $y1 $x2 $y2
    if {$spine} {
        rect li $x1 [expr {$y1 + 0.08}] [expr {$x1 + 1.1}] [expr {$y2 - 0.08}]
        rect pc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x1 + 1.02}] [expr {$y2 - 0.08}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 0.9}] [expr {$y2 - 0.2}]
    }
}

# Draw the shield under the pad as a comb of strips from a met1 spine at its left edge.
# The strips run along x, because the pad's current runs along y from the bond to the risers
# and the slots then cut the image current under it.
# Strips near the risers break around them, and each piece right of a riser
# hangs from the lowest whole strip by one poly link, so that no loop closes.
proc shield {left bottom size risers} {
    global strip_width slot_width spine_width riser_clearance
    set right [expr {$left + $size}]
    set top [expr {$bottom + $size}]
    set pitch [expr {$strip_width + $slot_width}]

    # find the band beside the risers
    set band 0
    foreach riser $risers {
        lassign $riser x1 x2 y2
        set band [expr {max($band, $y2 + $riser_clearance)}]
    }

    # lay strips from the top down
    set whole_bottom $top
    set pieces {}
    for {set y2 $top} {$y2 - $bottom > 0.5} {set y2 [expr {$y2 - $pitch}]} {
        set y1 [expr {max($y2 - $strip_width, $bottom)}]
        if {$y1 >= $band} {
            strip $left $y1 $right $y2 1
            set whole_bottom $y1
            continue
        }
        set x1 $left
        foreach riser $risers {
            lassign $riser riser_left riser_right
            strip $x1 $y1 [expr {$riser_left - $riser_clearance}] $y2 [expr {$x1 == $left}]
            set x1 [expr {$riser_right + $riser_clearance}]
            lappend pieces [list $x1 $y1]
        }
        strip $x1 $y1 $right $y2 0
    }

    # hang pieces from the lowest whole strip
    foreach piece $pieces {
        lassign $piece x1 y1
        rect poly $x1 $y1 [expr {$x1 + 1}] [expr {$whole_bottom + 0.5}]
    }
}

load esd_clamp -force

# place nfet and pfet
set down [place sky130_fd_pr__nfet_01v8 down 0 0]
set nfet_right [expr {[lindex $down 0] + [lindex $down 2]}]
set up [place sky130_fd_pr__pfet_01v8 up [expr {$nfet_right + 2.5}] 0]

# strap both devices
strap $down
strap $up
set stack [riser $down]
set stack_up [riser $up]

# draw pad and opening
# Keep the pad clear of the devices, because lower metal under it adds capacitance.
set centre [expr {([lindex $down 0] + [lindex $up 0]) / 2.0}]
set pad_left [expr {$centre - $pad_size / 2.0}]
set pad_bottom [expr {$stack - 0.5}]
rect metal5 $pad_left $pad_bottom [expr {$pad_left + $pad_size}] [expr {$pad_bottom + $pad_size}]
rect glass [expr {$pad_left + 2}] [expr {$pad_bottom + 2}] \
    [expr {$pad_left + $pad_size - 2}] [expr {$pad_bottom + $pad_size - 2}]

# draw shield under pad
set risers {}
foreach device [list $down $up] bottom [list $stack $stack_up] {
    set cx [lindex $device 0]
    lappend risers [list [expr {$cx - 1.5}] [expr {$cx + 1.5}] [expr {$bottom + 3}]]
}
shield $pad_left $pad_bottom $pad_size $risers

# tie spine to vss rail
# Run the spine down beside the nfet and join its met2 rail bar by via1, because the ring's
# sides are only li, whose few hundred ohms would carry the whole shield current.
# The spine meets vss there alone, so that no loop closes through the ring.
lassign $down cx cy gx gy
set rail_bottom [expr {$cy - $gy - 0.2}]
set rail_top [expr {$cy - 1.3}]
rect metal1 $pad_left $rail_bottom [expr {$pad_left + $spine_width}] [expr {$pad_bottom + $pad_size}]
rect via1 [expr {$pad_left + 0.3}] [expr {$rail_bottom + 0.3}] \
    [expr {$pad_left + $spine_width - 0.3}] [expr {$rail_top - 0.3}]
rect metal2 $pad_left $rail_bottom [expr {$cx - $gx + 1.5}] $rail_top

# label pad port
set middle [expr {$pad_bottom + $pad_size / 2.0}]
box values [grid [expr {$centre - 1}]]um [grid [expr {$middle - 1}]]um \
    [grid [expr {$centre + 1}]]um [grid [expr {$middle + 1}]]um
label pad c metal5
port make 1

# label supply ports
foreach {name centre number} [list vdd $up 2 vss $down 3] {
    lassign $centre cx cy gx gy
    box values [grid [expr {$cx - $gx}]]um [grid [expr {$cy - $gy + 0.2}]]um \
        [grid [expr {$cx - $gx + 0.3}]]um [grid [expr {$cy - $gy + 0.3}]]um
    label $name c metal1
    port make $number
}

# write GDS
gds write esd_clamp.gds
quit -noprompt
