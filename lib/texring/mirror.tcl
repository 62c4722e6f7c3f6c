# texring::mirror and texring::cascode: interdigitated MOS current mirrors with dummies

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

# SEQUENCE cut into ROWS rows of equal length, the last one filled up
# with dummies, and DUMMIES more at both ends of every row
proc texring::cut_rows {command sequence rows dummies} {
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
    return $row_lists
}

# -ties 1 draws a tie under every source rail, 0 none. The source net
# must then be the well's or the substrate's.
proc texring::tie_flag {command value} {
    if {$value ni {0 1}} {
        fail $command "-ties must be 0 or 1, got '$value'"
    }
    return $value
}

proc texring::mirror {args} {
    set command texring::mirror
    set o [options $command \
        {type "" reference "" outputs "" gate "" reference_gate "" source "" rows 1 dummies 1 ties 0 leaf "" origin {0 0}} \
        {type reference source} $args]

    # Arguments
    set leaf [unit_leaf $command [dict get $o type] [dict get $o leaf]]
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
    set reference_gate [dict get $o reference_gate]
    foreach net $reference_gate {
        if {$net eq $reference_net || ![dict exists $devices $net]} {
            fail $command "-reference_gate names '$net', which is not an output"
        }
    }
    set rows [count $command -rows [dict get $o rows]]
    set dummies [count $command -dummies [dict get $o dummies]]
    set ties [tie_flag $command [dict get $o ties]]
    lassign [origin_units $command [dict get $o origin]] x0 y0
    set row_lists [cut_rows $command [interleave $devices] $rows $dummies]

    # Each device is named after its drain net
    set drains [dict create]
    set gates [dict create]
    dict for {net units} $devices {
        dict set drains $net $net
        dict set gates $net [expr {$net eq $reference_net || $net in $reference_gate ? $reference_net : $gate}]
    }
    return [rows $leaf $x0 $y0 $row_lists $drains $gates $source ties $ties]
}

# texring::cascode: a mirror and its cascodes, the cascode gate line
# taken from a diode stacked on the reference
proc texring::cascode {args} {
    set command texring::cascode
    set o [options $command \
        {type "" reference "" outputs "" source "" rows 1 dummies 1 ties 0 leaf "" origin {0 0}} \
        {type reference source} $args]

    # Arguments
    set leaf [unit_leaf $command [dict get $o type] [dict get $o leaf]]
    set reference [dict get $o reference]
    if {[llength $reference] != 3} {
        fail $command "-reference must be {LOWER UPPER UNITS}, got '$reference'"
    }
    set outputs [dict get $o outputs]
    if {[llength $outputs] == 0} {
        fail $command "a cascode mirror needs at least one output"
    }
    if {[llength $outputs] % 3} {
        fail $command "-outputs must be triples {MIDDLE DRAIN UNITS ...}, got '$outputs'"
    }
    set source [net_name $command -source [dict get $o source]]
    set lower [dict create]
    set upper [dict create]
    set nets [list $source]
    foreach {middle drain units} [concat $reference $outputs] {
        foreach net [list $middle $drain] {
            net_name $command "device net" $net
            if {$net in $nets} {
                fail $command "net '$net' is used twice"
            }
            lappend nets $net
        }
        dict set lower $middle [count $command "units of $middle" $units]
        dict set upper $middle $drain
    }
    lassign $reference reference_lower reference_upper
    set rows [count $command -rows [dict get $o rows]]
    set dummies [count $command -dummies [dict get $o dummies]]
    set ties [tie_flag $command [dict get $o ties]]
    lassign [origin_units $command [dict get $o origin]] x0 y0

    # The mirror's rows, then its cascodes in the same order. Each
    # device is named after its drain net.
    set mirror_rows [cut_rows $command [interleave $lower] $rows $dummies]
    set cascode_rows [lmap row $mirror_rows {
        lmap device $row {expr {$device eq "" ? "" : [dict get $upper $device]}}
    }]
    set drains [dict create]
    set gates [dict create]
    set sources [dict create]
    dict for {middle drain} $upper {
        dict set drains $middle $middle
        dict set gates $middle $reference_lower
        dict set drains $drain $drain
        dict set gates $drain $reference_upper
        dict set sources $drain $middle
    }
    set internal [lrange [dict keys $upper] 1 end]
    return [rows $leaf $x0 $y0 [concat $mirror_rows $cascode_rows] $drains $gates $source \
        sources $sources internal $internal ties $ties]
}
