# texring::mirror: interdigitated MOS current mirror with dummies
#
#   texring::mirror -type pmos -reference {BIAS_P 5} \
#       -outputs {VR1 8 VR2 8} -gate BIAS_F -source VDD -rows 3
#
# The reference device is diode connected (drain and gate on its net).
# The outputs share one gate net, the reference net unless -gate names
# another, so a filter can sit between the two. Each device is a count
# of two-finger leaf units, spread evenly along the rows, and every row
# ends in -dummies units tied off to the source. Drains run on Metal2
# tracks below each row, gates on tracks above it, and each net has a
# Metal1 column at the right, labelled as a port. The source column is
# the rightmost and spans the whole height, so a guard ring can be
# strapped to it. Returns the bounding box in microns.

# Order of units along the rows for a dict of device net to unit
# count. Each device's units sit at even fractions of the sequence, and
# devices that fall on the same fraction take turns in a mirrored order,
# so devices of equal count share one centroid.
proc texring::interleave {devices} {
    set order {}
    set last [expr {[dict size $devices] - 1}]
    set index 0
    dict for {net units} $devices {
        for {set k 0} {$k < $units} {incr k} {
            set turn [expr {$k % 2 ? $last - $index : $index}]
            lappend order [list [expr {($k + 0.5) / $units}] $turn $net]
        }
        incr index
    }
    return [lmap item [lsort -real -index 0 [lsort -integer -index 1 $order]] {lindex $item 2}]
}

proc texring::mirror {args} {
    variable wire
    variable pitch
    set command texring::mirror
    set o [options $command \
        {type "" reference "" outputs "" gate "" source "" rows 1 dummies 1 leaf "" origin {0 0}} \
        {type reference source} $args]

    # Arguments
    set type [dict get $o type]
    if {$type ni {nmos pmos}} {
        fail $command "-type must be nmos or pmos, got '$type'"
    }
    set name [dict get $o leaf]
    if {$name eq ""} {
        set name ${type}_unit
    }
    set leaf [leaf $name]
    if {[dict get $leaf kind] ne $type} {
        fail $command "leaf '$name' is [dict get $leaf kind], not $type"
    }
    set reference [dict get $o reference]
    if {[llength $reference] != 2} {
        fail $command "-reference must be {NET UNITS}, got '$reference'"
    }
    set outputs [dict get $o outputs]
    if {[llength $outputs] == 0} {
        fail $command "a mirror needs at least one output"
    }
    if {[llength $outputs] % 2} {
        fail $command "-outputs must be pairs {NET UNITS ...}, got '$outputs'"
    }
    set devices {}
    foreach {net units} [concat $reference $outputs] {
        net_name $command "device net" $net
        count $command "units of $net" $units
        if {[dict exists $devices $net]} {
            fail $command "net '$net' names two devices"
        }
        dict set devices $net $units
    }
    set reference_net [lindex $reference 0]
    set source [net_name $command -source [dict get $o source]]
    set gate [dict get $o gate]
    if {$gate eq ""} {
        set gate $reference_net
    }
    net_name $command -gate $gate
    if {[dict exists $devices $source] || $gate eq $source} {
        fail $command "source net '$source' is also a drain or gate net"
    }
    if {$gate ne $reference_net && [dict exists $devices $gate]} {
        fail $command "output gate '$gate' is also a drain net"
    }
    set rows [count $command -rows [dict get $o rows]]
    set dummies [count $command -dummies [dict get $o dummies]]
    set origin [dict get $o origin]
    if {[llength $origin] != 2} {
        fail $command "-origin must be {X Y} in microns, got '$origin'"
    }
    set x0 [units $command "-origin x" [lindex $origin 0]]
    set y0 [units $command "-origin y" [lindex $origin 1]]

    set sequence [interleave $devices]
    set total [llength $sequence]
    if {$rows > $total} {
        fail $command "$rows rows for $total units"
    }
    set per_row [expr {($total + $rows - 1) / $rows}]
    set row_lists {}
    for {set r 0} {$r < $rows} {incr r} {
        set chunk [lrange $sequence [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
        while {[llength $chunk] < $per_row} {
            lappend chunk ""
        }
        set ends [lrepeat $dummies ""]
        lappend row_lists [concat $ends $chunk $ends]
    }

    # Tracks and columns
    set drains [dict keys $devices]
    set gates [lsort -unique [list $reference_net $gate]]
    set columns $drains
    if {$gate ni $columns} {
        lappend columns $gate
    }
    lappend columns $source

    # Row band, relative to the leaf origin at the bottom of the diffusion.
    # Metal1 runs 0.05 um past a contact (M1.c1), the n-well 0.31 um past
    # the diffusion (NW.c), and drain track 0 is centred 0.65 um below it.
    set overhang 10
    set well 62
    lassign [dict get $leaf fixed] fx1
    set step [dict get $leaf pitch]
    lassign [dict get $leaf diff] diff_bottom diff_top
    lassign [dict get $leaf gate] px1 py1 px2 py2
    set strips [dict get $leaf strips]
    set strip_bottom [expr {[lindex $strips 0 1] - $overhang}]
    set strip_top [expr {[lindex $strips 0 3] + $overhang}]
    set pad_bottom [expr {$py1 - $overhang}]
    set pad_top [expr {$py2 + $overhang}]
    set half [expr {$wire / 2}]
    set track_drain [dict create]
    set j 0
    foreach net $drains {
        dict set track_drain $net [expr {$diff_bottom - 130 - $pitch * $j}]
        incr j
    }
    set rail_top [expr {$diff_bottom - 130 - $pitch * ($j - 1) - $half - $wire}]
    set rail_bottom [expr {$rail_top - 100}]
    set rail [expr {($rail_top + $rail_bottom) / 2}]
    set track_gate [dict create]
    set k 0
    foreach net $gates {
        dict set track_gate $net [expr {$pad_top + $wire + $half + $pitch * $k}]
        incr k
    }
    set band_top [expr {$pad_top + $wire + $pitch * ($k - 1) + $wire}]
    set band [expr {$band_top - $rail_bottom + $wire}]

    set positions [llength [lindex $row_lists 0]]
    set row_end [expr {$x0 + $positions * $step}]
    set column_x [dict create]
    set c 0
    foreach net $columns {
        dict set column_x $net [expr {$row_end + $wire + $pitch * $c}]
        incr c
    }
    set right [expr {[dict get $column_x $source] + $wire}]
    lassign [dict get $leaf island] island_left island_right
    set well_left [expr {$x0 - $fx1 + $island_left - $well}]
    set well_right [expr {$row_end - $step - $fx1 + $island_right + $well}]
    set bottom $y0
    set top [expr {$y0 + $rows * $band - $wire}]

    # Rows of leaves with their drain, source and gate wiring
    set r 0
    foreach row $row_lists {
        set base [expr {$y0 - $rail_bottom + $r * $band}]
        set p 0
        foreach net $row {
            set ox [expr {$x0 - $fx1 + $p * $step}]
            place $leaf $ox $base
            set s 0
            foreach strip $strips {
                lassign $strip sx1 - sx2
                set cx [expr {$ox + ($sx1 + $sx2) / 2}]
                if {$s == 1 && $net ne ""} {
                    set y [expr {$base + [dict get $track_drain $net]}]
                } else {
                    set y [expr {$base + $rail}]
                }
                paint_box metal1 [expr {$ox + $sx1}] $y [expr {$ox + $sx2}] [expr {$base + $strip_bottom}]
                via_units $cx $y
                incr s
            }
            if {$net eq ""} {
                # Dummy gate tied to both source strips
                lassign [lindex $strips 0] ax1
                lassign [lindex $strips 2] - - bx2
                paint_box metal1 [expr {$ox + $ax1}] [expr {$base + $pad_bottom}] [expr {$ox + $bx2}] [expr {$base + $pad_top}]
                foreach strip [list [lindex $strips 0] [lindex $strips 2]] {
                    lassign $strip sx1 - sx2
                    paint_box metal1 [expr {$ox + $sx1}] [expr {$base + $strip_top}] [expr {$ox + $sx2}] [expr {$base + $pad_top}]
                }
            } else {
                set gate_net [expr {$net eq $reference_net ? $reference_net : $gate}]
                set y [expr {$base + [dict get $track_gate $gate_net]}]
                paint_box metal1 [expr {$ox + $px1}] [expr {$base + $pad_top}] [expr {$ox + $px2}] $y
                via_units [expr {$ox + ($px1 + $px2) / 2}] $y
            }
            incr p
        }

        # Tracks to their columns
        foreach tracks [list $track_drain $track_gate] {
            dict for {net y} $tracks {
                set xc [dict get $column_x $net]
                paint_box metal2 $x0 [expr {$base + $y - $half}] [expr {$xc + $wire}] [expr {$base + $y + $half}]
                via_units [expr {$xc + $half}] [expr {$base + $y}]
            }
        }
        set xc [dict get $column_x $source]
        paint_box metal2 $x0 [expr {$base + $rail_bottom}] [expr {$xc + $wire}] [expr {$base + $rail_top}]
        via_units [expr {$xc + $half}] [expr {$base + $rail}]

        if {$type eq "pmos"} {
            paint_box nwell $well_left [expr {$base + $diff_bottom - $well}] \
                $well_right [expr {$base + $diff_top + $well}]
        }
        incr r
    }

    # Columns, each labelled as a port
    dict for {net x} $column_x {
        paint_box metal1 $x $bottom [expr {$x + $wire}] $top
        label_units $net metal1 $x $bottom [expr {$x + $wire}] $top
    }

    set left [expr {$type eq "pmos" ? $well_left : $x0}]
    return [box_microns [list $left $bottom $right $top]]
}
