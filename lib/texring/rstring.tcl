# texring::rstring: rppd unit strings, interleaved, with end dummies

# Unit geometry in internal units. The contact sits 0.2 um from the body
# (Rppd.c, exactly), the poly runs 0.07 um past it and Metal1 0.05 um
# past its ends (M1.c1). Units are 0.6 um apart, more than the 0.4 um
# from a body to unrelated poly. The border is the pSD and EXTBlock that
# the GDS gets around the poly, kept inside the returned box.
namespace eval texring {
    variable rppd [dict create head 86 contact_gap 40 contact 32 \
        contact_inset 14 metal_endcap 10 space 120 border 36]
}

proc texring::rstring_strings {command strings} {
    if {[llength $strings] == 0} {
        fail $command "-strings needs at least one string"
    }
    set result {}
    set inner [dict create]
    set index 0
    foreach string $strings {
        incr index
        if {[llength $string] < 3 || [llength $string] % 2 == 0} {
            fail $command "string $index must be {NET COUNT NET ...}, got '$string'"
        }
        set nets {}
        set counts {}
        foreach {net units} $string {
            net_name $command "net of string $index" $net
            if {$net in $nets} {
                fail $command "net '$net' appears twice in string $index, which would short the units between"
            }
            lappend nets $net
            if {$units ne ""} {
                count $command "units from $net in string $index" $units
                lappend counts $units
            }
        }
        foreach net [lrange $nets 1 end-1] {
            if {![dict exists $inner $net]} {
                dict set inner $net $index
            }
        }
        lappend result [list $nets $counts]
    }

    # A tap of one string that is any net of another joins the two
    set index 0
    foreach string $result {
        incr index
        foreach net [lindex $string 0] {
            if {[dict exists $inner $net] && [dict get $inner $net] != $index} {
                fail $command "net '$net' is inside string [dict get $inner $net] and also in string $index, which would short the two strings"
            }
        }
    }
    return $result
}

# Rows of slots for a dict of string index to unit count: the units
# spread by texring::interleave and cut into ROWS rows, each slot
# {STRING UNIT} or dummy, with a dummy at both ends of every row
proc texring::rstring_rows {devices rows} {
    set sequence [interleave $devices]
    set per_row [expr {([llength $sequence] + $rows - 1) / $rows}]
    set slots {}
    set next [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set row [list dummy]
        foreach s [lrange $sequence [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]] {
            dict incr next $s
            lappend row [list $s [expr {[dict get $next $s] - 1}]]
        }
        while {[llength $row] < $per_row + 1} {
            lappend row dummy
        }
        lappend row dummy
        lappend slots $row
    }
    return $slots
}

proc texring::rstring {args} {
    variable wire
    variable pitch
    variable rppd
    set command texring::rstring
    set o [options $command {w "" l "" strings "" dummy "" rows 1 origin {0 0}} \
        {w l strings dummy} $args]

    # Arguments
    set w [units $command -w [dict get $o w]]
    set l [units $command -l [dict get $o l]]
    if {$w < 100} {
        fail $command "-w must be at least 0.5 um (Rppd.a), got '[dict get $o w]'"
    }
    if {$l < 100} {
        fail $command "-l must be at least 0.5 um (Rppd.e), got '[dict get $o l]'"
    }
    set strings [rstring_strings $command [dict get $o strings]]
    set dummy [net_name $command -dummy [dict get $o dummy]]
    set rows [count $command -rows [dict get $o rows]]
    lassign [origin_units $command [dict get $o origin]] x0 y0

    # Sequence of units, cut into rows with a dummy at each end
    set devices [dict create]
    set s 0
    foreach string $strings {
        dict set devices $s [tcl::mathop::+ {*}[lindex $string 1]]
        incr s
    }
    set total [tcl::mathop::+ {*}[dict values $devices]]
    if {$rows > $total} {
        fail $command "$rows rows for $total units"
    }
    set slots [rstring_rows $devices $rows]

    # Net of each node: node j of a string lies between its units j-1 and
    # j, on the bottom heads for even j and the top heads for odd j
    set node_net [dict create]
    set s 0
    foreach string $strings {
        lassign $string nets counts
        set j 0
        dict set node_net $s,0 [lindex $nets 0]
        foreach units $counts net [lrange $nets 1 end] {
            incr j $units
            dict set node_net $s,$j $net
        }
        incr s
    }

    # Heads: row, position, side, the wire they join and its track. A
    # wire is a net, an inner link within one row, or a link that changes
    # rows.
    set heads {}
    set where [dict create]
    set r 0
    foreach row $slots {
        set p 0
        foreach slot $row {
            if {$slot eq "dummy"} {
                lappend heads [list $r $p bottom net $dummy net:$dummy] [list $r $p top net $dummy net:$dummy]
            } else {
                dict set where $slot [list $r $p]
            }
            incr p
        }
        incr r
    }
    set links 0
    set s 0
    foreach string $strings {
        set n [tcl::mathop::+ {*}[lindex $string 1]]
        for {set j 0} {$j <= $n} {incr j} {
            set side [expr {$j % 2 ? "top" : "bottom"}]
            set units {}
            if {$j > 0} {
                lappend units [expr {$j - 1}]
            }
            if {$j < $n} {
                lappend units $j
            }
            if {[dict exists $node_net $s,$j]} {
                set net [dict get $node_net $s,$j]
                foreach k $units {
                    lappend heads [list {*}[dict get $where [list $s $k]] $side net $net net:$net]
                }
                continue
            }
            lassign [dict get $where [list $s [expr {$j - 1}]]] r1 p1
            lassign [dict get $where [list $s $j]] r2 p2
            if {$r1 == $r2} {
                lappend heads [list $r1 $p1 $side link $s,$j link$s] [list $r2 $p2 $side link $s,$j link$s]
            } else {
                lappend heads [list $r1 $p1 $side row $links link$s] [list $r2 $p2 $side row $links enter$s]
                incr links
            }
        }
        incr s
    }

    # Tracks of each row on each side, innermost first: links of each
    # string, then the entries from another row, then the nets. Only the
    # tracks that a row uses are drawn.
    set column_nets {}
    foreach string $strings {
        foreach net [lindex $string 0] {
            if {$net ni $column_nets && $net ne $dummy} {
                lappend column_nets $net
            }
        }
    }
    lappend column_nets $dummy
    set order {}
    for {set s 0} {$s < [llength $strings]} {incr s} {
        lappend order link$s
    }
    for {set s 0} {$s < [llength $strings]} {incr s} {
        lappend order enter$s
    }
    foreach net $column_nets {
        lappend order net:$net
    }
    set used [dict create]
    foreach item $heads {
        lassign $item r - side - - key
        dict set used $r,$side,$key 1
    }

    # Rows, each relative to the bottom of its lower heads' poly
    set head [dict get $rppd head]
    set gap [dict get $rppd contact_gap]
    set contact [dict get $rppd contact]
    set inset [dict get $rppd contact_inset]
    set endcap [dict get $rppd metal_endcap]
    set space [dict get $rppd space]
    set border [dict get $rppd border]
    set half [expr {$wire / 2}]
    set step [expr {$w + $space}]
    set poly_top [expr {2 * $head + $l}]
    set track_y [dict create]
    set bases {}
    set edge $y0
    for {set r 0} {$r < $rows} {incr r} {
        set below {}
        set above {}
        foreach key $order {
            if {[dict exists $used $r,bottom,$key]} {
                lappend below $key
            }
            if {[dict exists $used $r,top,$key]} {
                lappend above $key
            }
        }
        set base [expr {$edge + $head + $pitch * ([llength $below] - 1) + $half}]
        set k 0
        foreach key $below {
            dict set track_y $r,bottom,$key [expr {$base - $head - $pitch * $k}]
            incr k
        }
        set k 0
        foreach key $above {
            dict set track_y $r,top,$key [expr {$base + $poly_top + $head + $pitch * $k}]
            incr k
        }
        lappend bases $base
        set top [expr {$base + $poly_top + $head + $pitch * ([llength $above] - 1) + $half}]
        set edge [expr {$top + $wire}]
    }

    # Columns at the right: one for each link between rows, then the nets
    set positions [llength [lindex $slots 0]]
    set poly_left [expr {$x0 + $border}]
    set poly_right [expr {$poly_left + ($positions - 1) * $step + $w}]
    set column_x [dict create]
    set c 0
    for {set k 0} {$k < $links} {incr k} {
        dict set column_x link$k [expr {$poly_right + $wire + $pitch * $c}]
        incr c
    }
    foreach net $column_nets {
        dict set column_x net:$net [expr {$poly_right + $wire + $pitch * $c}]
        incr c
    }
    set right [expr {$poly_right + $wire + $pitch * ($c - 1) + $wire}]
    set bottom $y0

    # Units: heads, body, contacts and Metal1 pads
    foreach base $bases {
        for {set p 0} {$p < $positions} {incr p} {
            set x1 [expr {$poly_left + $p * $step}]
            set x2 [expr {$x1 + $w}]
            paint_box poly $x1 $base $x2 [expr {$base + $head}]
            paint_box pres $x1 [expr {$base + $head}] $x2 [expr {$base + $head + $l}]
            paint_box poly $x1 [expr {$base + $head + $l}] $x2 [expr {$base + $poly_top}]
            foreach y [list [expr {$base + $head - $gap - $contact}] [expr {$base + $head + $l + $gap}]] {
                paint_box pc [expr {$x1 + $inset}] $y [expr {$x2 - $inset}] [expr {$y + $contact}]
                paint_box metal1 [expr {$x1 + $inset}] [expr {$y - $endcap}] [expr {$x2 - $inset}] [expr {$y + $contact + $endcap}]
            }
        }
    }

    # Risers from each head to its track
    set pad_top [expr {$head - $gap + $endcap}]
    foreach item $heads {
        lassign $item r p side - - key
        set base [lindex $bases $r]
        set x [expr {$poly_left + $p * $step + $w / 2}]
        set y [dict get $track_y $r,$side,$key]
        if {$side eq "bottom"} {
            paint_box metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$base + $pad_top}]
        } else {
            paint_box metal1 [expr {$x - $half}] [expr {$base + $poly_top - $pad_top}] [expr {$x + $half}] $y
        }
        via_units $x $y
    }

    # Tracks: links between their two risers, nets and row changes to
    # their columns
    set link_x [dict create]
    set link_y [dict create]
    foreach item $heads {
        lassign $item r p side kind name key
        set x [expr {$poly_left + $p * $step + $w / 2}]
        set y [dict get $track_y $r,$side,$key]
        switch $kind {
            link {
                dict lappend link_x $r,$name $x
                dict set link_y $r,$name $y
                continue
            }
            net {set xc [dict get $column_x net:$name]}
            default {
                set xc [dict get $column_x link$name]
                dict lappend link_y column$name $y
            }
        }
        paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$xc + $wire}] [expr {$y + $half}]
        via_units [expr {$xc + $half}] $y
    }
    dict for {key xs} $link_x {
        set y [dict get $link_y $key]
        lassign [lsort -integer $xs] xa xb
        paint_box metal2 [expr {$xa - $half}] [expr {$y - $half}] [expr {$xb + $half}] [expr {$y + $half}]
    }

    # Columns of the links between rows, then of the nets, labelled as ports
    for {set k 0} {$k < $links} {incr k} {
        set x [dict get $column_x link$k]
        lassign [lsort -integer [dict get $link_y column$k]] ya yb
        paint_box metal1 $x [expr {$ya - $half}] [expr {$x + $wire}] [expr {$yb + $half}]
    }
    foreach net $column_nets {
        set x [dict get $column_x net:$net]
        paint_box metal1 $x $bottom [expr {$x + $wire}] $top
        label_units $net metal1 $x $bottom [expr {$x + $wire}] $top
    }

    return [box_microns [list $x0 $bottom $right $top]]
}
