# Tests of the leaves, the mirror, the guard ring and the routing helpers

# Argument errors of texring::mirror

test mirror-missing-type {} -body {
    texring::mirror -reference {A 1} -outputs {B 1} -source VSS
} -returnCodes error -result {texring::mirror: missing option -type}

test mirror-missing-source {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 1}
} -returnCodes error -result {texring::mirror: missing option -source}

test mirror-zero-outputs {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {} -source VSS
} -returnCodes error -result {texring::mirror: a mirror needs at least one output}

test mirror-missing-reference {} -body {
    texring::mirror -type nmos -outputs {B 1} -source VSS
} -returnCodes error -result {texring::mirror: missing option -reference}

test mirror-zero-units {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 0} -source VSS
} -returnCodes error -result {texring::mirror: units of B must be a whole number of at least 1, got '0'}

test mirror-negative-units {} -body {
    texring::mirror -type nmos -reference {A -2} -outputs {B 1} -source VSS
} -returnCodes error -result {texring::mirror: units of A must be a whole number of at least 1, got '-2'}

test mirror-odd-outputs {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 1 C} -source VSS
} -returnCodes error -result {texring::mirror: -outputs must be pairs {NET UNITS ...}, got 'B 1 C'}

test mirror-garbled-units {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 2x} -source VSS
} -returnCodes error -result {texring::mirror: units of B must be a whole number of at least 1, got '2x'}

test mirror-garbled-net {} -body {
    texring::mirror -type nmos -reference {1A 1} -outputs {B 1} -source VSS
} -returnCodes error -result {texring::mirror: device net must be a net name of letters, digits and '_', got '1A'}

test mirror-unknown-type {} -body {
    texring::mirror -type npn -reference {A 1} -outputs {B 1} -source VSS
} -returnCodes error -result {texring::mirror: -type must be nmos or pmos, got 'npn'}

test mirror-unknown-option {} -body {
    texring::mirror -type nmos -ratio 4 -reference {A 1} -outputs {B 1} -source VSS
} -returnCodes error -match glob -result {texring::mirror: unknown option '-ratio' (known: -type, *}

test mirror-unpaired-option {} -body {
    texring::mirror -type nmos -reference
} -returnCodes error -match glob -result {texring::mirror: options come in pairs, *}

test mirror-repeated-net {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {A 2} -source VSS
} -returnCodes error -result {texring::mirror: net 'A' names two devices}

test mirror-source-is-drain {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {VSS 2} -source VSS
} -returnCodes error -result {texring::mirror: source net 'VSS' is also a drain or gate net}

test mirror-gate-is-drain {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 2} -gate B -source VSS
} -returnCodes error -result {texring::mirror: output gate 'B' is also a drain net}

test mirror-rows-past-units {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 2} -rows 4 -source VSS
} -returnCodes error -result {texring::mirror: 4 rows for 3 units}

test mirror-origin-off-grid {} -body {
    texring::mirror -type nmos -reference {A 1} -outputs {B 2} -source VSS -origin {0.002 0}
} -returnCodes error -result {texring::mirror: -origin x 0.002 is off the 0.005 um grid}

test mirror-wrong-leaf {} -body {
    texring::mirror -type nmos -leaf pmos_unit -reference {A 1} -outputs {B 2} -source VSS
} -returnCodes error -result {texring::mirror: leaf 'pmos_unit' is pmos, not nmos}

test mirror-missing-leaf {} -body {
    texring::mirror -type nmos -leaf nokit_unit -reference {A 1} -outputs {B 2} -source VSS
} -returnCodes error -match glob -result {texring::leaf: no leaf cell 'nokit_unit' at *}

# Leaf cells and their sizes

test leaf-pmos {} -body {
    set leaf [texring::leaf pmos_unit]
    lmap key {kind w l fingers pitch island} {dict get $leaf $key}
} -result {pmos 2.500 0.500 2 460 {0 412}}

test leaf-pmos-long {} -body {
    set leaf [texring::leaf pmos_long_unit]
    lmap key {kind w l fingers pitch island} {dict get $leaf $key}
} -result {pmos 12.000 1.500 2 860 {0 812}}

test leaf-nmos-wide {} -body {
    set leaf [texring::leaf nmos_wide_unit]
    lmap key {kind w l fingers pitch island} {dict get $leaf $key}
} -result {nmos 4.000 1.000 2 660 {0 612}}

test check-leaf-pmos-long-length {one grid step shorter} -body {
    texring::check_leaf pmos_long_unit {w 12.0 l 1.495 fingers 2}
} -returnCodes error -result {texring::check_leaf: leaf 'pmos_long_unit' has l 1.500, the sizes say 1.495}

test check-leaf-nmos-wide-width {one grid step wider} -body {
    texring::check_leaf nmos_wide_unit {w 4.005 l 1.0 fingers 2}
} -returnCodes error -result {texring::check_leaf: leaf 'nmos_wide_unit' has w 4.000, the sizes say 4.005}

test check-leaf-equal {} -body {
    dict get [texring::check_leaf nmos_unit {w 2.0 l 1.0 fingers 2}] kind
} -result nmos

test check-leaf-width {one grid step narrower} -body {
    texring::check_leaf pmos_unit {w 2.495 l 0.5 fingers 2}
} -returnCodes error -result {texring::check_leaf: leaf 'pmos_unit' has w 2.500, the sizes say 2.495}

test check-leaf-length {one grid step longer} -body {
    texring::check_leaf nmos_unit {w 2.0 l 1.005 fingers 2}
} -returnCodes error -result {texring::check_leaf: leaf 'nmos_unit' has l 1.000, the sizes say 1.005}

test check-leaf-garbled {} -body {
    texring::check_leaf nmos_unit {w 2.0 l one fingers 2}
} -returnCodes error -result {texring::check_leaf: sizes 'w 2.0 l one fingers 2' give no number for l}

test check-leaf-missing-key {} -body {
    texring::check_leaf nmos_unit {w 2.0 l 1.0}
} -returnCodes error -result {texring::check_leaf: sizes 'w 2.0 l 1.0' give no number for fingers}

test leaf-unequal-fingers {} -body {
    texring::leaf [file join $cases leaf_unequal_fingers.mag]
} -returnCodes error -result {texring::leaf: leaf 'leaf_unequal_fingers' has unequal fingers}

test leaf-no-bbox {} -body {
    texring::leaf [file join $cases leaf_no_bbox.mag]
} -returnCodes error -result {texring::leaf: leaf 'leaf_no_bbox' has no FIXED_BBOX property}

test leaf-one-finger {} -body {
    texring::leaf [file join $cases leaf_one_finger.mag]
} -returnCodes error -result {texring::leaf: leaf 'leaf_one_finger' is not two fingers with three contact strips and one gate contact}

# Interleaving

test interleave-equal {} -body {
    texring::interleave {A 4 B 4}
} -result {A B B A A B B A}

test interleave-one-to-two {} -body {
    texring::interleave {A 1 B 2}
} -result {B A B}

test interleave-centroids {every device of the header mirror shares one centroid} -body {
    set sequence [texring::interleave {BIAS_P 5 VR1 8 VR2 8 VR3 8 VR4 8 VR5 8}]
    set centroids {}
    foreach net {BIAS_P VR1 VR2 VR3 VR4 VR5} {
        set sum 0
        set indices [lsearch -all $sequence $net]
        foreach i $indices {
            incr sum $i
        }
        lappend centroids [expr {double($sum) / [llength $indices]}]
    }
    lsort -unique $centroids
} -result 22.0

test interleave-centroids-diode {the 100 uA diode and the headers share one centroid} -body {
    set sequence [texring::interleave {BIAS_P 10 VR1 8 VR2 8 VR3 8 VR4 8 VR5 8}]
    set centroids {}
    foreach net {BIAS_P VR1 VR2 VR3 VR4 VR5} {
        set sum 0
        set indices [lsearch -all $sequence $net]
        foreach i $indices {
            incr sum $i
        }
        lappend centroids [expr {double($sum) / [llength $indices]}]
    }
    lsort -unique $centroids
} -result 24.5

test cut-rows-centroids {two rows of 25 keep every device of the header mirror on one centroid in each row} -body {
    set row_lists [texring::cut_rows test [texring::interleave {BIAS_P 10 VR1 8 VR2 8 VR3 8 VR4 8 VR5 8}] 2 1]
    set centroids {}
    foreach net {BIAS_P VR1 VR2 VR3 VR4 VR5} {
        foreach row $row_lists {
            set x 0
            set indices [lsearch -all $row $net]
            foreach p $indices {
                incr x $p
            }
            lappend centroids [expr {double($x) / [llength $indices]}]
        }
    }
    list [llength [lindex $row_lists 0]] [lsort -unique $centroids]
} -result {27 13.0}

test cut-rows-one-to-five {the single reference unit stands next to the middle of its row} -body {
    texring::cut_rows test [texring::interleave {NMIR 1 NOUT 5}] 1 1
} -result {{{} NOUT NOUT NMIR NOUT NOUT NOUT {}}}

test cut-rows-filled {a short last row is filled with dummies} -body {
    texring::cut_rows test {A B A B A} 2 1
} -result {{{} A B A {}} {{} B A {} {}}}

# A drawn mirror

test mirror-draws {ports on metal and a box that holds them} -body {
    fresh test_mirror
    set bbox [texring::mirror -type nmos -reference {IN 1} -outputs {OUT 2} -source VSS]
    lassign $bbox x1 y1 x2 y2
    set inside 1
    foreach net {IN OUT VSS} {
        lassign [texring::port_box $net] a b c d
        set inside [expr {$inside && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2}]
    }
    list [llength $bbox] [expr {$x1 < $x2 && $y1 < $y2}] $inside
} -result {4 1 1}

test mirror-split-gate {a separate output gate gets its own port} -body {
    fresh test_split
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {VR 2} -gate BIAS_F -source VDD
    llength [texring::port_box BIAS_F]
} -result 4

# Argument errors of texring::guard

test guard-missing-box {} -body {
    texring::guard -kind ptap -port VSS
} -returnCodes error -result {texring::guard: missing option -box}

test guard-short-box {} -body {
    texring::guard -kind ptap -box {0 0 5} -port VSS
} -returnCodes error -result {texring::guard: -box must be four numbers {x1 y1 x2 y2}, got '0 0 5'}

test guard-inverted-box {} -body {
    texring::guard -kind ptap -box {5 0 0 5} -port VSS
} -returnCodes error -result {texring::guard: -box '5 0 0 5' is empty or inverted}

test guard-garbled-box {} -body {
    texring::guard -kind ptap -box {0 0 five 5} -port VSS
} -returnCodes error -result {texring::guard: -box must be a number of microns, got 'five'}

test guard-negative-space {just past zero} -body {
    texring::guard -kind ptap -box {0 0 5 5} -port VSS -space -0.005
} -returnCodes error -result {texring::guard: -space must not be negative, got '-0.005'}

test guard-narrow {just under 0.3 um} -body {
    texring::guard -kind ptap -box {0 0 5 5} -port VSS -width 0.295
} -returnCodes error -result {texring::guard: -width must be at least 0.3 um, got '0.295'}

test guard-wrong-kind {} -body {
    texring::guard -kind nokit -box {0 0 5 5} -port VSS
} -returnCodes error -result {texring::guard: -kind must be ptap or ntap, got 'nokit'}

# A drawn guard ring closes, with contact along every side

foreach kind {ptap ntap} {
    test guard-closes-$kind {} -body {
        fresh test_guard_$kind
        set outer [texring::guard -kind $kind -box {0 0 12 7} -port RING -space 0 -width 0.3]
        save test_guard_$kind
        set report [ring_report test_guard_$kind.mag $kind 60]
        set sides [dict get $report contact]
        list [dict get $report closed] [dict get $report size] \
            [expr {min([dict get $sides bottom], [dict get $sides top]) > 0.9 * 2460}] \
            [expr {min([dict get $sides left], [dict get $sides right]) > 0.8 * 1400}]
    } -result {1 {2520 1520} 1 1}
}

# The ring report itself

test ring-report-closed {} -body {
    set report [ring_report [file join $cases ring_closed.mag] ptap 60]
    list [dict get $report closed] [dict get $report contact]
} -result {1 {bottom 972 top 972 left 608 right 608}}

test ring-report-gap {} -body {
    dict get [ring_report [file join $cases ring_gap.mag] ptap 60] closed
} -result 0

test ring-report-gap-one-step {a gap of one grid step} -body {
    dict get [ring_report [file join $cases ring_gap_one_step.mag] ptap 60] closed
} -result 0

test ring-report-uncontacted {} -body {
    dict get [ring_report [file join $cases ring_left_uncontacted.mag] ptap 60] contact
} -result {bottom 972 top 972 left 0 right 608}

test ring-report-garbled {} -body {
    ring_report [file join $cases ring_garbled.mag] ptap 60
} -returnCodes error -match glob -result {ring check: unreadable line 'rect 0 740 1000' in *}

test ring-report-not-magic {} -body {
    ring_report [file join $cases ring_not_magic.mag] ptap 60
} -returnCodes error -match glob -result {ring check: * is not a Magic cell}

test ring-report-missing {} -body {
    ring_report [file join $cases nokit.mag] ptap 60
} -returnCodes error -match glob -result {ring check: no file *}

# Routing helpers

test strap-narrow {just under 0.16 um} -body {
    texring::strap metal1 {0 0 0.155 4}
} -returnCodes error -result {texring::strap: strap '0 0 0.155 4' is narrower than 0.16 um}

test strap-wrong-layer {} -body {
    texring::strap poly {0 0 1 1}
} -returnCodes error -result {texring::strap: layer must be one of metal1, metal2, metal3, metal4, metal5, got 'poly'}

test port-box-missing {} -body {
    fresh test_empty
    texring::port_box NOWHERE
} -returnCodes error -result {texring::port_box: no label 'NOWHERE' in the edit cell}

test strap-garbled-box {} -body {
    texring::strap metal2 {0 0 1}
} -returnCodes error -result {texring::strap: box must be four numbers {x1 y1 x2 y2}, got '0 0 1'}

test via1-off-grid {} -body {
    texring::via1 0.0025 0
} -returnCodes error -result {texring::via1: x 0.0025 is off the 0.005 um grid}

test via1-garbled {} -body {
    texring::via1 1.0 y
} -returnCodes error -result {texring::via1: y must be a number of microns, got 'y'}

test via1-draws {returns its Metal1 pad} -body {
    fresh test_via
    texring::via1 1.0 2.0
} -result {0.855 1.855 1.145 2.145}
