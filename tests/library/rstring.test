# Tests of the rppd string

# Port labels of a saved .mag file as {layer net x1 y1 x2 y2}, internal units
proc mag_labels {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 2
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]} {
            lappend labels [list $layer $net {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
        }
    }
    return $labels
}

# Draws a string in a fresh cell and reports the nets labelled on metal
# inside the returned box, and the size of each rppd body in microns
proc drawn_string {name args} {
    fresh $name
    set bbox [texring::rstring {*}$args]
    save $name
    lassign [lmap v $bbox {expr {round($v / 0.005)}}] x1 y1 x2 y2
    set inside {}
    foreach label [mag_labels $name.mag] {
        lassign $label layer net a b c d
        if {[string match metal* $layer] && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2} {
            lappend inside $net
        }
    }
    set bodies [lmap r [mag_rects $name.mag ppolyres] {
        lassign $r a b c d
        list [texring::microns [expr {$c - $a}]] [texring::microns [expr {$d - $b}]]
    }]
    return [list [lsort $inside] $bodies]
}

# Argument errors

test rstring-missing-w {} -body {
    texring::rstring -l 10 -strings {{A 2 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: missing option -w}

test rstring-missing-l {} -body {
    texring::rstring -w 1 -strings {{A 2 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: missing option -l}

test rstring-missing-strings {} -body {
    texring::rstring -w 1 -l 10 -dummy VSS
} -returnCodes error -result {texring::rstring: missing option -strings}

test rstring-missing-dummy {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B}}
} -returnCodes error -result {texring::rstring: missing option -dummy}

test rstring-blank-strings {} -body {
    texring::rstring -w 1 -l 10 -strings { } -dummy VSS
} -returnCodes error -result {texring::rstring: -strings needs at least one string}

test rstring-unknown-option {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B}} -dummy VSS -m 2
} -returnCodes error -result {texring::rstring: unknown option '-m' (known: -w, -l, -strings, -dummy, -rows, -origin)}

test rstring-unpaired-option {} -body {
    texring::rstring -w 1 -l
} -returnCodes error -match glob -result {texring::rstring: options come in pairs, *}

test rstring-one-net {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2}} -dummy VSS
} -returnCodes error -result {texring::rstring: string 1 must be {NET COUNT NET ...}, got 'A 2'}

test rstring-trailing-count {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B} {C 2 D 3}} -dummy VSS
} -returnCodes error -result {texring::rstring: string 2 must be {NET COUNT NET ...}, got 'C 2 D 3'}

test rstring-zero-units {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 0 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: units from A in string 1 must be a whole number of at least 1, got '0'}

test rstring-negative-units {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B} {C 3 X -1 D}} -dummy VSS
} -returnCodes error -result {texring::rstring: units from X in string 2 must be a whole number of at least 1, got '-1'}

test rstring-garbled-units {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2x B}} -dummy VSS
} -returnCodes error -result {texring::rstring: units from A in string 1 must be a whole number of at least 1, got '2x'}

test rstring-garbled-net {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 2B}} -dummy VSS
} -returnCodes error -result {texring::rstring: net of string 1 must be a net name of letters, digits and '_', got '2B'}

test rstring-garbled-dummy {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B}} -dummy V-SS
} -returnCodes error -result {texring::rstring: -dummy must be a net name of letters, digits and '_', got 'V-SS'}

test rstring-net-twice {a string back to its own net} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 X 3 A}} -dummy VSS
} -returnCodes error -result {texring::rstring: net 'A' appears twice in string 1, which would short the units between}

test rstring-shared-tap {two strings tapped at one net} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 X 2 VSS} {B 2 X 2 VSS}} -dummy VSS
} -returnCodes error -result {texring::rstring: net 'X' is inside string 1 and also in string 2, which would short the two strings}

test rstring-end-on-tap {one string's end on another's tap} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 VSS} {B 2 A 2 VSS}} -dummy VSS
} -returnCodes error -result {texring::rstring: net 'A' is inside string 2 and also in string 1, which would short the two strings}

test rstring-narrow {one grid step under Rppd.a} -body {
    texring::rstring -w 0.495 -l 10 -strings {{A 2 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: -w must be at least 0.5 um (Rppd.a), got '0.495'}

test rstring-short {one grid step under Rppd.e} -body {
    texring::rstring -w 1 -l 0.495 -strings {{A 2 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: -l must be at least 0.5 um (Rppd.e), got '0.495'}

test rstring-width-off-grid {} -body {
    texring::rstring -w 1.002 -l 10 -strings {{A 2 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: -w 1.002 is off the 0.005 um grid}

test rstring-garbled-length {} -body {
    texring::rstring -w 1 -l long -strings {{A 2 B}} -dummy VSS
} -returnCodes error -result {texring::rstring: -l must be a number of microns, got 'long'}

test rstring-zero-rows {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B}} -dummy VSS -rows 0
} -returnCodes error -result {texring::rstring: -rows must be a whole number of at least 1, got '0'}

test rstring-rows-past-units {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 1 B} {C 2 D}} -dummy VSS -rows 4
} -returnCodes error -result {texring::rstring: 4 rows for 3 units}

test rstring-garbled-origin {} -body {
    texring::rstring -w 1 -l 10 -strings {{A 2 B}} -dummy VSS -origin 5
} -returnCodes error -result {texring::rstring: -origin must be {X Y} in microns, got '5'}

# Drawn strings

test rstring-draws {two strings with a common end, ports on metal in the box} -body {
    drawn_string test_rstring -w 1 -l 11.6 -strings {{A 3 VSS} {B 3 VSS}} -dummy VSS
} -result [list {A B VSS} [lrepeat 8 {1.000 11.600}]]

test rstring-tap {a tap and its own dummy net} -body {
    drawn_string test_rstring_tap -w 1 -l 4 -strings {{B 3 X 4 B2}} -dummy D
} -result [list {B B2 D X} [lrepeat 9 {1.000 4.000}]]

test rstring-rows {links between rows, dummies at both ends of each row} -body {
    drawn_string test_rstring_rows -w 2 -l 3 -strings {{A 5 VSS} {B 5 VSS}} -dummy VSS -rows 3
} -result [list {A B VSS} [lrepeat 18 {2.000 3.000}]]

test rstring-least {the least unit that the rules allow} -body {
    drawn_string test_rstring_least -w 0.5 -l 0.5 -strings {{A 1 B}} -dummy VSS
} -result [list {A B VSS} [lrepeat 3 {0.500 0.500}]]

test rstring-origin {the box moves with -origin} -body {
    fresh test_rstring_origin
    texring::rstring -w 1 -l 4 -strings {{A 2 B}} -dummy VSS -origin {10 -5}
} -result {10.000 -5.000 17.780 2.820}

# Centroids of interleaved strings

# Mean {x y} position of each string's units in rows of slots
proc string_centroids {slots} {
    set sums [dict create]
    set y 0
    foreach row $slots {
        set x 0
        foreach slot $row {
            if {$slot ne "dummy"} {
                dict lappend sums [lindex $slot 0] [list $x $y]
            }
            incr x
        }
        incr y
    }
    set result [dict create]
    dict for {string points} [lsort -stride 2 -index 0 $sums] {
        set n [llength $points]
        dict set result $string [list \
            [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double($n)}] \
            [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double($n)}]]
    }
    return $result
}

test rstring-rows-r2 {the two R2 strings of 30 units in 2 rows share one centroid} -body {
    string_centroids [texring::rstring_rows {0 30 1 30} 2]
} -result {0 {15.5 0.5} 1 {15.5 0.5}}

test rstring-rows-ends {every row starts and ends in a dummy} -body {
    lmap row [texring::rstring_rows {0 3 1 3} 2] {list [lindex $row 0] [lindex $row end] [llength $row]}
} -result {{dummy dummy 5} {dummy dummy 5}}

test rstring-rows-unequal {strings of 7 and 3 units keep their counts} -body {
    set counts [dict create]
    foreach row [texring::rstring_rows {0 7 1 3} 1] {
        foreach slot $row {
            dict incr counts [lindex $slot 0]
        }
    }
    lsort -stride 2 -index 0 $counts
} -result {0 7 1 3 dummy 2}
