# texring::rows: rows of MOS leaf units with their drain, gate and source wiring

# Leaf of a MOS type, the package's own unless NAME is given
proc texring::unit_leaf {command type name} {
    if {$type ni {nmos pmos}} {
        fail $command "-type must be nmos or pmos, got '$type'"
    }
    if {$name eq ""} {
        set name ${type}_unit
    }
    set leaf [leaf $name]
    if {[dict get $leaf kind] ne $type} {
        fail $command "leaf '$name' is [dict get $leaf kind], not $type"
    }
    return $leaf
}

# An origin {X Y} in microns as internal units
proc texring::origin_units {command origin} {
    if {[llength $origin] != 2} {
        fail $command "-origin must be {X Y} in microns, got '$origin'"
    }
    return [list [units $command "-origin x" [lindex $origin 0]] [units $command "-origin y" [lindex $origin 1]]]
}

# ROW_LISTS holds a list of device names for each row, "" standing for
# a dummy, whose gate, drain and sources go to SOURCE. DRAINS and GATES
# map each device to its nets. SOURCES maps a device whose sources are
# not on SOURCE to its own source net, which runs on a track like a
# drain. The nets in INTERNAL are labelled without being made ports.
# TIES 1 draws a well or substrate tie under each row's source rail. X0
# and Y0 are the lower left corner in internal units. Returns the
# bounding box in microns, n-well included.
proc texring::rows {leaf x0 y0 row_lists drains gates source args} {
    variable wire
    variable pitch
    set extra [dict merge {sources {} internal {} ties 0} $args]
    set sources [dict get $extra sources]
    set internal [dict get $extra internal]
    set ties [dict get $extra ties]
    set type [dict get $leaf kind]
    set rows [llength $row_lists]

    # Tracks and columns
    set below_nets {}
    foreach net [concat [dict values $drains] [dict values $sources]] {
        if {$net ni $below_nets} {
            lappend below_nets $net
        }
    }
    set gate_nets [lsort -unique [dict values $gates]]
    set columns $below_nets
    foreach net $gate_nets {
        if {$net ni $columns} {
            lappend columns $net
        }
    }
    lappend columns $source

    # Row band, relative to the leaf origin at the bottom of the diffusion.
    # Metal1 runs 0.05 um past a contact (M1.c1), the n-well 0.31 um past
    # the diffusion (NW.c), and the first track is centred 0.65 um below it.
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
    set track_below [dict create]
    set j 0
    foreach net $below_nets {
        dict set track_below $net [expr {$diff_bottom - 130 - $pitch * $j}]
        incr j
    }
    set rail_top [expr {$diff_bottom - 130 - $pitch * ($j - 1) - $half - $wire}]
    set rail_bottom [expr {$rail_top - 100}]
    set rail [expr {($rail_top + $rail_bottom) / 2}]
    set track_gate [dict create]
    set k 0
    foreach net $gate_nets {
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
    set well_bottom [expr {$diff_bottom - $well}]
    if {$ties} {
        set well_bottom [expr {min($well_bottom, $rail - $half - $well)}]
    }
    set bottom $y0
    set top [expr {$y0 + $rows * $band - $wire}]

    # Rows of leaves with their drain, source and gate wiring
    set r 0
    foreach row $row_lists {
        set base [expr {$y0 - $rail_bottom + $r * $band}]
        set p 0
        foreach device $row {
            set ox [expr {$x0 - $fx1 + $p * $step}]
            place $leaf $ox $base
            set s 0
            foreach strip $strips {
                lassign $strip sx1 - sx2
                set cx [expr {$ox + ($sx1 + $sx2) / 2}]
                if {$s == 1 && $device ne ""} {
                    set y [expr {$base + [dict get $track_below [dict get $drains $device]]}]
                } elseif {[dict exists $sources $device]} {
                    set y [expr {$base + [dict get $track_below [dict get $sources $device]]}]
                } else {
                    set y [expr {$base + $rail}]
                }
                paint_box metal1 [expr {$ox + $sx1}] $y [expr {$ox + $sx2}] [expr {$base + $strip_bottom}]
                via_units $cx $y
                incr s
            }
            if {$device eq ""} {
                # Dummy gate tied to both source strips
                lassign [lindex $strips 0] ax1
                lassign [lindex $strips 2] - - bx2
                paint_box metal1 [expr {$ox + $ax1}] [expr {$base + $pad_bottom}] [expr {$ox + $bx2}] [expr {$base + $pad_top}]
                foreach strip [list [lindex $strips 0] [lindex $strips 2]] {
                    lassign $strip sx1 - sx2
                    paint_box metal1 [expr {$ox + $sx1}] [expr {$base + $strip_top}] [expr {$ox + $sx2}] [expr {$base + $pad_top}]
                }
            } else {
                set y [expr {$base + [dict get $track_gate [dict get $gates $device]]}]
                paint_box metal1 [expr {$ox + $px1}] [expr {$base + $pad_top}] [expr {$ox + $px2}] $y
                via_units [expr {$ox + ($px1 + $px2) / 2}] $y
            }
            incr p
        }

        # Tracks to their columns
        foreach tracks [list $track_below $track_gate] {
            dict for {net y} $tracks {
                set xc [dict get $column_x $net]
                paint_box metal2 $x0 [expr {$base + $y - $half}] [expr {$xc + $wire}] [expr {$base + $y + $half}]
                via_units [expr {$xc + $half}] [expr {$base + $y}]
            }
        }
        set xc [dict get $column_x $source]
        paint_box metal2 $x0 [expr {$base + $rail_bottom}] [expr {$xc + $wire}] [expr {$base + $rail_top}]
        via_units [expr {$xc + $half}] [expr {$base + $rail}]

        # Tie under the rail, as long as the row's diffusion, with its
        # contact strip 0.07 um inside
        if {$ties} {
            set tie [expr {$type eq "pmos" ? "ntap" : "ptap"}]
            set tie_left [expr {$x0 - $fx1 + $island_left}]
            set tie_right [expr {$row_end - $step - $fx1 + $island_right}]
            set tie_bottom [expr {$base + $rail - $half}]
            set tie_top [expr {$base + $rail + $half}]
            paint_box $tie $tie_left $tie_bottom $tie_right $tie_top
            paint_box ${tie}c [expr {$tie_left + 14}] [expr {$tie_bottom + 14}] [expr {$tie_right - 14}] [expr {$tie_top - 14}]
            paint_box metal1 $tie_left $tie_bottom $tie_right $tie_top
        }

        if {$type eq "pmos"} {
            paint_box nwell $well_left [expr {$base + $well_bottom}] \
                $well_right [expr {$base + $diff_top + $well}]
        }
        incr r
    }

    # Columns, each labelled, as a port unless internal
    dict for {net x} $column_x {
        paint_box metal1 $x $bottom [expr {$x + $wire}] $top
        if {$net in $internal} {
            box ${x}i ${bottom}i [expr {$x + $wire}]i ${top}i
            label $net c metal1
        } else {
            label_units $net metal1 $x $bottom [expr {$x + $wire}] $top
        }
    }

    set left [expr {$type eq "pmos" ? $well_left : $x0}]
    return [box_microns [list $left $bottom $right $top]]
}
