# Tests of the common-centroid pair

proc leaf_uses {path leaf} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [llength [regexp -all -inline -line "^use $leaf " $text]]
}

# Mean position of each device in rows of device names, {x y}
proc centroids {row_lists} {
    set sums [dict create]
    set y 0
    foreach row $row_lists {
        set x 0
        foreach device $row {
            dict lappend sums $device [list $x $y]
            incr x
        }
        incr y
    }
    set result [dict create]
    dict for {device points} $sums {
        set n [llength $points]
        set sx [tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]]
        set sy [tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]]
        dict set result $device [list [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
    }
    return $result
}

# Argument errors

test pair-missing-type {} -body {
    texring::pair -inputs {A B} -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: missing option -type}

test pair-missing-inputs {} -body {
    texring::pair -type nmos -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: missing option -inputs}

test pair-missing-drains {} -body {
    texring::pair -type nmos -inputs {A B} -source TAIL
} -returnCodes error -result {texring::pair: missing option -drains}

test pair-missing-source {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB}
} -returnCodes error -result {texring::pair: missing option -source}

test pair-one-input {} -body {
    texring::pair -type nmos -inputs A -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: -inputs must be two nets {FIRST SECOND}, got 'A'}

test pair-three-drains {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB DC} -source TAIL
} -returnCodes error -result {texring::pair: -drains must be two nets {FIRST SECOND}, got 'DA DB DC'}

test pair-garbled-net {} -body {
    texring::pair -type nmos -inputs {A B-} -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: net of -inputs must be a net name of letters, digits and '_', got 'B-'}

test pair-input-is-drain {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA A} -source TAIL
} -returnCodes error -result {texring::pair: inputs, drains and source must be five different nets, got 'A B DA A TAIL'}

test pair-same-inputs {} -body {
    texring::pair -type nmos -inputs {A A} -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: inputs, drains and source must be five different nets, got 'A A DA DB TAIL'}

test pair-wrong-type {} -body {
    texring::pair -type nokit -inputs {A B} -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: -type must be nmos or pmos, got 'nokit'}

test pair-wrong-leaf {} -body {
    texring::pair -type pmos -leaf nmos_unit -inputs {A B} -drains {DA DB} -source TAIL
} -returnCodes error -result {texring::pair: leaf 'nmos_unit' is nmos, not pmos}

test pair-missing-leaf {} -body {
    texring::pair -type nmos -leaf nokit_unit -inputs {A B} -drains {DA DB} -source TAIL
} -returnCodes error -match glob -result {texring::leaf: no leaf cell 'nokit_unit' at *}

test pair-zero-units {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -units 0
} -returnCodes error -result {texring::pair: -units must be a whole number of at least 1, got '0'}

test pair-garbled-rows {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -rows two
} -returnCodes error -result {texring::pair: -rows must be a whole number of at least 1, got 'two'}

test pair-odd-units {one unit past the least even count} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -units 3
} -returnCodes error -result {texring::pair: -units 3 over -rows 1 leaves an odd share of each input in a row, which ABBA cannot centre}

test pair-odd-share {two units in two rows leave one a row} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -units 2 -rows 2
} -returnCodes error -result {texring::pair: -units 2 over -rows 2 leaves an odd share of each input in a row, which ABBA cannot centre}

test pair-uneven-rows {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -units 4 -rows 3
} -returnCodes error -result {texring::pair: -units 4 over -rows 3 leaves an odd share of each input in a row, which ABBA cannot centre}

test pair-origin-off-grid {} -body {
    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -origin {0 0.003}
} -returnCodes error -result {texring::pair: -origin y 0.003 is off the 0.005 um grid}

# Order of the units

test pair-rows-one {} -body {
    texring::pair_rows A B 4 1
} -result {{A B B A A B B A}}

test pair-rows-two {the second row is turned over} -body {
    texring::pair_rows A B 2 2
} -result {{A B B A} {B A A B}}

test pair-rows-centroids {both devices share one centroid in both directions} -body {
    set result [centroids [texring::pair_rows A B 4 2]]
    list [dict get $result A] [dict get $result B]
} -result {{3.5 0.5} {3.5 0.5}}

test pair-rows-order-of-inputs {the first input starts the first row} -body {
    texring::pair_rows B A 2 1
} -result {{B A A B}}

# A drawn pair

test pair-draws {ports on metal inside the box, units and dummies placed} -body {
    fresh test_pair
    set bbox [texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -units 4 -rows 2]
    lassign $bbox x1 y1 x2 y2
    set inside 1
    foreach net {A B DA DB TAIL} {
        lassign [texring::port_box $net] a b c d
        set inside [expr {$inside && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2}]
    }
    save test_pair
    list [expr {$x1 < $x2 && $y1 < $y2}] $inside [leaf_uses test_pair.mag nmos_unit]
} -result {1 1 12}

test pair-pmos-well {a PMOS pair's box takes in its n-well} -body {
    fresh test_pair_pmos
    set bbox [texring::pair -type pmos -inputs {A B} -drains {DA DB} -source TAIL -units 2]
    save test_pair_pmos
    set wells [mag_rects test_pair_pmos.mag nwell]
    set left [tcl::mathfunc::min {*}[lmap rect $wells {lindex $rect 0}]]
    expr {[texring::units test x [lindex $bbox 0]] == $left}
} -result 1
