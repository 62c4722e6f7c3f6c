# texring::pair: common-centroid MOS differential pair with dummies

# Order of the units in each row: SHARE units of each device, ABBA
# repeated, the order turned over on every other row
proc texring::pair_rows {first second share rows} {
    set row_lists {}
    for {set r 0} {$r < $rows} {incr r} {
        set quad [expr {$r % 2 ? [list $second $first $first $second] : [list $first $second $second $first]}]
        lappend row_lists [concat {*}[lrepeat [expr {$share / 2}] {*}$quad]]
    }
    return $row_lists
}

proc texring::pair {args} {
    set command texring::pair
    set o [options $command \
        {type "" inputs "" drains "" source "" units 2 rows 1 dummies 1 leaf "" origin {0 0}} \
        {type inputs drains source} $args]

    # Arguments
    set leaf [unit_leaf $command [dict get $o type] [dict get $o leaf]]
    foreach key {inputs drains} {
        set nets [dict get $o $key]
        if {[llength $nets] != 2} {
            fail $command "-$key must be two nets {FIRST SECOND}, got '$nets'"
        }
        foreach net $nets {
            net_name $command "net of -$key" $net
        }
    }
    set source [net_name $command -source [dict get $o source]]
    set nets [concat [dict get $o inputs] [dict get $o drains] $source]
    if {[llength [lsort -unique $nets]] != 5} {
        fail $command "inputs, drains and source must be five different nets, got '$nets'"
    }
    set units [count $command -units [dict get $o units]]
    set rows [count $command -rows [dict get $o rows]]
    set dummies [count $command -dummies [dict get $o dummies]]
    if {$units % $rows || ($units / $rows) % 2} {
        fail $command "-units $units over -rows $rows leaves an odd share of each input in a row, which ABBA cannot centre"
    }
    lassign [origin_units $command [dict get $o origin]] x0 y0

    # Rows with their dummies
    lassign [dict get $o inputs] first second
    set ends [lrepeat $dummies ""]
    set row_lists [lmap row [pair_rows $first $second [expr {$units / $rows}] $rows] {
        concat $ends $row $ends
    }]

    # Each device is named after its gate net
    lassign [dict get $o drains] first_drain second_drain
    set drains [dict create $first $first_drain $second $second_drain]
    set gates [dict create $first $first $second $second]
    return [rows $leaf $x0 $y0 $row_lists $drains $gates $source]
}
