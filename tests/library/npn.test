# Tests of the npn13G2 array

# Instances of a saved cell as {name x y}, the translation of each use
proc npn_uses {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set uses {}
    foreach {- name x y} [regexp -all -inline {use npn13G2 +(\S+)\n[^\n]*\ntransform 1 0 (-?\d+) 0 1 (-?\d+)} $text] {
        lappend uses [list $name $x $y]
    }
    return $uses
}

# Port labels of a saved cell as {net layer}
proc npn_labels {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [lsort -unique [lmap {- layer net} [regexp -all -inline -line {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $text] {list $net $layer}]]
}

# Argument errors

test npn-missing-reference {} -body {
    texring::npn_array -array B2 -emitter VSS -ratio 8
} -returnCodes error -result {texring::npn_array: missing option -reference}

test npn-missing-ratio {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS
} -returnCodes error -result {texring::npn_array: missing option -ratio}

test npn-garbled-ratio {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio eight
} -returnCodes error -result {texring::npn_array: -ratio must be a whole number of at least 1, got 'eight'}

test npn-zero-ratio {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 0
} -returnCodes error -result {texring::npn_array: -ratio must be a whole number of at least 1, got '0'}

test npn-ratio-seven {one unit short of 3 x 3} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 7
} -returnCodes error -result {texring::npn_array: ratio 1:7 cannot be placed in common centroid, it must be k*k - 1 for an odd k of 3 or more (8, 24, 48, ...)}

test npn-ratio-nine {just past 1:8} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 9
} -returnCodes error -result {texring::npn_array: ratio 1:9 cannot be placed in common centroid, it must be k*k - 1 for an odd k of 3 or more (8, 24, 48, ...)}

test npn-ratio-three {a 2 x 2 grid has no middle} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 3
} -returnCodes error -result {texring::npn_array: ratio 1:3 cannot be placed in common centroid, it must be k*k - 1 for an odd k of 3 or more (8, 24, 48, ...)}

test npn-garbled-net {} -body {
    texring::npn_array -reference A -array B-2 -emitter VSS -ratio 8
} -returnCodes error -result {texring::npn_array: -array must be a net name of letters, digits and '_', got 'B-2'}

test npn-same-nets {} -body {
    texring::npn_array -reference A -array A -emitter VSS -ratio 8
} -returnCodes error -result {texring::npn_array: -reference, -array and -emitter must be three different nets, got 'A', 'A' and 'VSS'}

test npn-unknown-option {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -rows 3
} -returnCodes error -match glob -result {texring::npn_array: unknown option '-rows' (known: -reference, *}

test npn-unpaired-option {} -body {
    texring::npn_array -reference A -array B2 -emitter
} -returnCodes error -match glob -result {texring::npn_array: options come in pairs, *}

test npn-origin-short {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -origin {5}
} -returnCodes error -result {texring::npn_array: -origin must be {X Y} in microns, got '5'}

test npn-origin-off-grid {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -origin {0 1.0025}
} -returnCodes error -result {texring::npn_array: -origin y 1.0025 is off the 0.005 um grid}

# The kit cell

test npn-missing-library {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 \
        -unit nokit -library [file join $cases nokit.gds]
} -returnCodes error -match glob -result {texring::npn_array: no kit library at */tests/cases/nokit.gds}

test npn-missing-kit-cell {} -body {
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -unit nokit
} -returnCodes error -match glob -result {texring::npn_array: no cell 'nokit' in */libs.ref/sg13g2_pr/gds/sg13g2_pr.gds}

test npn-no-pdk-root {} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    catch {texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -unit nokit} message
    set env(PDK_ROOT) $saved
    set message
} -result {texring::npn_array: PDK_ROOT is not set, so the kit's GDS cannot be found}

test npn-cell-not-from-gds {a drawn cell of that name is refused} -body {
    fresh test_npn_drawn
    texring::strap metal1 {0 0 1 1}
    fresh test_npn_host
    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -unit test_npn_drawn
} -returnCodes error -result {texring::npn_array: cell 'test_npn_drawn' is in memory but was not read from a GDS file with `gds readonly true`}

test npn-wrong-kit-cell {a kit cell that is not npn13G2} -body {
    fresh test_npn_ptap
    list [catch {texring::npn_array -reference A -array B2 -emitter VSS -ratio 8 -unit ptap} message] $message
} -match glob -result {1 {texring::npn_array: cell 'ptap' is not the kit's npn13G2 unit, its box is *}}

# A drawn 1:8 array

test npn-draws {ports on metal inside the returned box} -body {
    fresh test_npn
    set bbox [texring::npn_array -reference A -array B2 -emitter VSS -ratio 8]
    lassign $bbox x1 y1 x2 y2
    set inside 1
    foreach net {A B2 VSS} {
        lassign [texring::port_box $net] a b c d
        set inside [expr {$inside && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2}]
    }
    save test_npn
    list $bbox $inside [npn_labels test_npn.mag]
} -result {{0.000 0.000 21.900 21.330} 1 {{A metal3} {B2 metal3} {VSS metal1}}}

test npn-units {nine units, Q1 in the middle} -body {
    set uses [npn_uses test_npn.mag]
    set names [lsort [lmap use $uses {lindex $use 0}]]
    set sum_x 0
    set sum_y 0
    foreach use $uses {
        lassign $use name x y
        incr sum_x $x
        incr sum_y $y
        if {$name eq "Q1"} {
            set q1 [list $x $y]
        }
    }
    set count [llength $uses]
    list $names [expr {[list [expr {$sum_x / double($count)}] [expr {$sum_y / double($count)}]] eq [lmap v $q1 {expr {double($v)}}]}]
} -result {{Q1 Q2_1 Q2_2 Q2_3 Q2_4 Q2_5 Q2_6 Q2_7 Q2_8} 1}

# A drawn 1:24 array, wired as Magic extracts it flat. Magic alone
# leaves the npn13G2 emitter unconnected, so only collectors and bases
# are counted here. The emitters are covered by signoff's LVS of iref_npn.

test npn-wiring-24 {Q1 alone on A, 24 units on B2, each diode connected} -body {
    fresh test_npn24
    set bbox [texring::npn_array -reference A -array B2 -emitter VSS -ratio 24 -origin {10 5}]
    save test_npn24
    set units [llength [npn_uses test_npn24.mag]]
    flatten test_npn24_flat
    load test_npn24_flat
    extract all
    ext2spice -o test_npn24_flat.spice
    set handle [open test_npn24_flat.spice]
    set text [read $handle]
    close $handle
    set terminals {}
    foreach {- collector base} [regexp -all -inline -line {^X\S* (\S+) (\S+) \S+ \S+ npn13g2 } $text] {
        dict incr terminals "$collector $base"
    }
    list $bbox $units [lsort -stride 2 -index 0 $terminals]
} -result {{10.000 5.000 45.300 40.550} 25 {{A A} 1 {B2 B2} 24}}
