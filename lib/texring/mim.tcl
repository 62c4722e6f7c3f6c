# texring::mim_array: cap_cmim unit array with an optional ring of dummies

# Kit rules for the MIM unit, lengths in internal units of 5 nm and
# areas in um2. Magic draws a TopVia1 as a 0.62 um box that carries the
# 0.1 um of Metal5 around the cut (TV1.c), and wants it 1.117 um clear
# of the Vmim.
namespace eval texring {
    namespace export mim_array
    variable mim_least 228
    variable mim_least_area 1.3
    variable mim_largest_area 5625.0
    variable mim_enclosure 120
    variable top_width 328
    variable top_via 124
    variable top_via_overhang 64
    variable top_via_clear 224
    variable metal5_space 120
}

# Units of the devices in the cells of a rows by columns array, in
# raster order from the lower left. Units go in pairs of cells placed
# point-symmetrically about the centre, so a device of even count has
# its centroid there. The odd units left over take the centre cell, if
# the array has one, and then the pairs nearest the centre, two devices
# sharing a pair. The other pairs follow in raster order, their devices
# spread by texring::interleave.
proc texring::mim_order {devices columns} {
    set total 0
    set pairs {}
    set odd {}
    dict for {net units} $devices {
        incr total $units
        if {$units >= 2} {
            dict set pairs $net [expr {$units / 2}]
        }
        if {$units % 2} {
            lappend odd $net
        }
    }
    set rows [expr {$total / $columns}]
    set slots [lrepeat $total ""]

    # Centre cell, then the pairs by distance from the centre
    if {$total % 2} {
        lset slots [expr {$total / 2}] [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set by_distance {}
    for {set p 0} {$p < $total / 2} {incr p} {
        set row [expr {$p / $columns}]
        set column [expr {$p % $columns}]
        set distance [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}]
        lappend by_distance [list $p $distance]
    }
    set by_distance [lsort -real -index 1 [lsort -integer -index 0 $by_distance]]
    foreach {first second} $odd item [lrange $by_distance 0 [expr {[llength $odd] / 2 - 1}]] {
        set p [lindex $item 0]
        lset slots $p $first
        lset slots [expr {$total - 1 - $p}] $second
    }

    # Pairs of whole units
    set sequence [expr {[dict size $pairs] ? [interleave $pairs] : {}}]
    set p 0
    foreach net $sequence {
        while {[lindex $slots $p] ne ""} {
            incr p
        }
        lset slots $p $net
        lset slots [expr {$total - 1 - $p}] $net
    }
    return $slots
}

# A cut of the given via type centred at (x, y), with its pads on the
# metals below and above
proc texring::mim_cut {type x y} {
    variable via
    variable via_pad
    set layers [dict get {via3 {metal3 metal4} via4 {metal4 metal5}} $type]
    set half [expr {$via / 2}]
    set pad [expr {$via_pad / 2}]
    foreach layer $layers {
        paint_box $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc texring::mim_array {args} {
    variable wire
    variable pitch
    variable grid
    variable mim_least
    variable mim_least_area
    variable mim_largest_area
    variable mim_enclosure
    variable top_width
    variable top_via
    variable top_via_overhang
    variable top_via_clear
    variable metal5_space
    set command texring::mim_array
    set o [options $command \
        {w "" l "" devices "" columns 1 dummies 0 dummy "" origin {0 0}} \
        {w l devices} $args]

    # Unit size against MIM.a, MIM.f and MIM.g
    set width [units $command -w [dict get $o w]]
    set length [units $command -l [dict get $o l]]
    foreach name {w l} value [list $width $length] {
        if {$value < $mim_least} {
            fail $command "-$name [dict get $o $name] is under the kit's least MIM side of 1.14 um (MIM.a)"
        }
    }
    set area [expr {$width * $length * $grid * $grid}]
    set size "[microns $width] x [microns $length] um"
    if {$area < $mim_least_area - 1e-9} {
        fail $command "unit $size is [format %.4f $area] um2, under the kit's least MIM area of 1.3 um2 (MIM.f)"
    }
    if {$area > $mim_largest_area + 1e-9} {
        fail $command "unit $size is [format %.4f $area] um2, over the kit's largest MIM area of 5625 um2 (MIM.g)"
    }

    # Devices and nets
    set triples [dict get $o devices]
    if {[llength $triples] % 3} {
        fail $command "-devices must be triples {TOP BOTTOM UNITS ...}, got '$triples'"
    }
    set devices {}
    set bottoms {}
    foreach {top bottom units} $triples {
        net_name $command "top net" $top
        net_name $command "bottom net" $bottom
        count $command "units of $top" $units
        if {[dict exists $devices $top]} {
            fail $command "top net '$top' names two devices"
        }
        if {$top eq $bottom} {
            fail $command "device $top has both plates on one net"
        }
        dict set devices $top $units
        dict set bottoms $top $bottom
    }
    set columns [count $command -columns [dict get $o columns]]
    set dummies [dict get $o dummies]
    if {$dummies ni {0 1}} {
        fail $command "-dummies must be 0 or 1, got '$dummies'"
    }
    set dummy [dict get $o dummy]
    if {$dummies} {
        if {$dummy eq ""} {
            fail $command "-dummies 1 needs a -dummy net"
        }
        net_name $command -dummy $dummy
    }
    lassign [origin_units $command [dict get $o origin]] x0 y0

    set total [tcl::mathop::+ {*}[dict values $devices]]
    if {$total % $columns} {
        fail $command "$total units do not fill whole rows of $columns columns"
    }
    set rows [expr {$total / $columns}]

    # Cells of the array, the dummy ring around the devices
    set order [mim_order $devices $columns]
    set cells {}
    set all_rows [expr {$rows + 2 * $dummies}]
    set all_columns [expr {$columns + 2 * $dummies}]
    for {set r 0} {$r < $all_rows} {incr r} {
        for {set c 0} {$c < $all_columns} {incr c} {
            set core_row [expr {$r - $dummies}]
            set core_column [expr {$c - $dummies}]
            if {$core_row < 0 || $core_row >= $rows || $core_column < 0 || $core_column >= $columns} {
                lappend cells [list $r $c $dummy $dummy]
            } else {
                set net [lindex $order [expr {$core_row * $columns + $core_column}]]
                lappend cells [list $r $c $net [dict get $bottoms $net]]
            }
        }
    }

    # One track and one column for each net, each top plate followed by
    # its bottom plate, so a shared bottom net runs between two tops
    set nets {}
    dict for {device bottom_net} $bottoms {
        foreach net [list $device $bottom_net] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {$dummies && $dummy ni $nets} {
        lappend nets $dummy
    }
    set tracks [llength $nets]

    # Unit geometry relative to the MIM's lower left corner. TopMetal1
    # is at least 1.64 um wide (TM1.a) and reaches down over the TopVia1
    # with 0.32 um to spare. Track 0 runs 0.45 um under the TopVia1.
    set plate [expr {max($width, $top_width)}]
    set plate_left [expr {-(($plate - $width + 1) / 2)}]
    set via_top [expr {-$top_via_clear}]
    set via_bottom [expr {$via_top - $top_via}]
    set via_left [expr {$plate_left + $top_via_overhang}]
    set via_centre [expr {$via_left + $top_via / 2}]
    set plate_bottom [expr {$via_bottom - $top_via_overhang}]
    set track_top [expr {$via_bottom - $wire - $wire / 2}]
    set half [expr {$wire / 2}]

    # Pitches: Metal5 plates 0.6 um apart, TopMetal1 1.64 um apart
    # (TM1.b), and a channel of tracks under each row
    set step_x [expr {max($width + 2 * $mim_enclosure + $metal5_space, $plate + $top_width)}]
    set channel [expr {-$track_top + $half + $pitch * ($tracks - 1)}]
    set step_y [expr {$length + max($mim_enclosure + $metal5_space + $channel, -$plate_bottom + $top_width)}]

    set left $x0
    set bottom $y0
    set array_right [expr {$x0 + ($all_columns - 1) * $step_x + $width + 2 * $mim_enclosure}]
    set top [expr {$y0 + $channel + ($all_rows - 1) * $step_y + $length + $mim_enclosure}]
    set column_x [dict create]
    set k 0
    foreach net $nets {
        dict set column_x $net [expr {$array_right + $metal5_space + $pitch * $k}]
        incr k
    }
    set right [expr {[dict get $column_x [lindex $nets end]] + $wire}]

    # Units with their stubs to the tracks
    foreach cell $cells {
        lassign $cell r c top_net bottom_net
        set ux [expr {$x0 + $mim_enclosure + $c * $step_x}]
        set uy [expr {$y0 + $channel + $r * $step_y}]
        paint_box metal6 [expr {$ux + $plate_left}] [expr {$uy + $plate_bottom}] \
            [expr {$ux + $plate_left + $plate}] [expr {$uy + $length}]
        paint_box mimcap $ux $uy [expr {$ux + $width}] [expr {$uy + $length}]
        paint_box mimcc $ux $uy [expr {$ux + $width}] [expr {$uy + $length}]
        paint_box metal5 [expr {$ux - $mim_enclosure}] [expr {$uy - $mim_enclosure}] \
            [expr {$ux + $width + $mim_enclosure}] [expr {$uy + $length + $mim_enclosure}]
        paint_box via5 [expr {$ux + $via_left}] [expr {$uy + $via_bottom}] \
            [expr {$ux + $via_left + $top_via}] [expr {$uy + $via_top}]

        set y [expr {$uy + $track_top - $pitch * [lsearch -exact $nets $top_net]}]
        set x [expr {$ux + $via_centre}]
        paint_box metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$uy + $via_bottom}]
        mim_cut via4 $x $y

        set y [expr {$uy + $track_top - $pitch * [lsearch -exact $nets $bottom_net]}]
        set x [expr {$ux + $width + $mim_enclosure - $half}]
        paint_box metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$uy - $mim_enclosure}]
        mim_cut via4 $x $y
    }

    # Tracks to their columns, each column labelled as a port
    for {set r 0} {$r < $all_rows} {incr r} {
        set uy [expr {$y0 + $channel + $r * $step_y}]
        set k 0
        foreach net $nets {
            set y [expr {$uy + $track_top - $pitch * $k}]
            set xc [dict get $column_x $net]
            paint_box metal4 $x0 [expr {$y - $half}] [expr {$xc + $wire}] [expr {$y + $half}]
            mim_cut via3 [expr {$xc + $half}] $y
            incr k
        }
    }
    dict for {net x} $column_x {
        paint_box metal3 $x $bottom [expr {$x + $wire}] $top
        label_units $net metal3 $x $bottom [expr {$x + $wire}] $top
    }

    return [box_microns [list $left $bottom $right $top]]
}
