# Tests of the cap_cmim array

# Argument errors of texring::mim_array

test mim-missing-w {} -body {
    texring::mim_array -l 10 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: missing option -w}

test mim-missing-l {} -body {
    texring::mim_array -w 10 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: missing option -l}

test mim-missing-devices {} -body {
    texring::mim_array -w 10 -l 10
} -returnCodes error -result {texring::mim_array: missing option -devices}

test mim-garbled-w {} -body {
    texring::mim_array -w ten -l 10 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: -w must be a number of microns, got 'ten'}

test mim-l-off-grid {} -body {
    texring::mim_array -w 10 -l 10.002 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: -l 10.002 is off the 0.005 um grid}

test mim-unknown-option {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 1} -rows 2
} -returnCodes error -match glob -result {texring::mim_array: unknown option '-rows' (known: -w, *}

test mim-unpaired-option {} -body {
    texring::mim_array -w 10 -l
} -returnCodes error -match glob -result {texring::mim_array: options come in pairs, *}

# The kit's least and largest MIM

test mim-narrow {one grid step under 1.14 um} -body {
    texring::mim_array -w 1.135 -l 2 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: -w 1.135 is under the kit's least MIM side of 1.14 um (MIM.a)}

test mim-short {one grid step under 1.14 um} -body {
    texring::mim_array -w 2 -l 1.135 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: -l 1.135 is under the kit's least MIM side of 1.14 um (MIM.a)}

test mim-least-sides-too-small {1.14 by 1.14 um is under 1.3 um2} -body {
    texring::mim_array -w 1.14 -l 1.14 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: unit 1.140 x 1.140 um is 1.2996 um2, under the kit's least MIM area of 1.3 um2 (MIM.f)}

test mim-too-large {one grid step over 5625 um2} -body {
    texring::mim_array -w 75 -l 75.005 -devices {A B 1}
} -returnCodes error -result {texring::mim_array: unit 75.000 x 75.005 um is 5625.3750 um2, over the kit's largest MIM area of 5625 um2 (MIM.g)}

test mim-largest {75 by 75 um is allowed} -body {
    fresh test_mim_largest
    llength [texring::mim_array -w 75 -l 75 -devices {A B 1}]
} -result 4

# Devices, counts and columns

test mim-devices-not-triples {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B}
} -returnCodes error -result {texring::mim_array: -devices must be triples {TOP BOTTOM UNITS ...}, got 'A B'}

test mim-zero-units {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 0}
} -returnCodes error -result {texring::mim_array: units of A must be a whole number of at least 1, got '0'}

test mim-negative-units {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 2 C B -1}
} -returnCodes error -result {texring::mim_array: units of C must be a whole number of at least 1, got '-1'}

test mim-garbled-units {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 2x}
} -returnCodes error -result {texring::mim_array: units of A must be a whole number of at least 1, got '2x'}

test mim-garbled-top {} -body {
    texring::mim_array -w 10 -l 10 -devices {1A B 1}
} -returnCodes error -result {texring::mim_array: top net must be a net name of letters, digits and '_', got '1A'}

test mim-garbled-bottom {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B-1 1}
} -returnCodes error -result {texring::mim_array: bottom net must be a net name of letters, digits and '_', got 'B-1'}

test mim-repeated-top {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 1 A C 1}
} -returnCodes error -result {texring::mim_array: top net 'A' names two devices}

test mim-plates-shorted {} -body {
    texring::mim_array -w 10 -l 10 -devices {A A 1}
} -returnCodes error -result {texring::mim_array: device A has both plates on one net}

test mim-zero-columns {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -columns 0
} -returnCodes error -result {texring::mim_array: -columns must be a whole number of at least 1, got '0'}

test mim-rows-not-full {five units in rows of two} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 5} -columns 2
} -returnCodes error -result {texring::mim_array: 5 units do not fill whole rows of 2 columns}

test mim-columns-past-units {one column more than units} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -columns 5
} -returnCodes error -result {texring::mim_array: 4 units do not fill whole rows of 5 columns}

test mim-dummies-two {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -dummies 2 -dummy VSS
} -returnCodes error -result {texring::mim_array: -dummies must be 0 or 1, got '2'}

test mim-dummies-no-net {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -dummies 1
} -returnCodes error -result {texring::mim_array: -dummies 1 needs a -dummy net}

test mim-garbled-dummy {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -dummies 1 -dummy {V SS}
} -returnCodes error -result {texring::mim_array: -dummy must be a net name of letters, digits and '_', got 'V SS'}

test mim-origin-off-grid {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -origin {0 0.001}
} -returnCodes error -result {texring::mim_array: -origin y 0.001 is off the 0.005 um grid}

test mim-origin-short {} -body {
    texring::mim_array -w 10 -l 10 -devices {A B 4} -origin 0
} -returnCodes error -result {texring::mim_array: -origin must be {X Y} in microns, got '0'}

# Placement of the units

# Centroid {row column} of each net in an order of rows by columns
proc mim_centroids {order columns} {
    set result {}
    foreach net [lsort -unique $order] {
        set rows 0.0
        set cols 0.0
        set indices [lsearch -all -exact $order $net]
        foreach i $indices {
            set rows [expr {$rows + $i / $columns}]
            set cols [expr {$cols + $i % $columns}]
        }
        set n [llength $indices]
        lappend result $net [list [format %.3f [expr {$rows / $n}]] [format %.3f [expr {$cols / $n}]]]
    }
    return $result
}

test mim-order-one-device {} -body {
    texring::mim_order {PCORE 4} 2
} -result {PCORE PCORE PCORE PCORE}

test mim-order-even {two devices of even count share the centre} -body {
    set order [texring::mim_order {CA 6 CB 6} 3]
    list $order [mim_centroids $order 3]
} -result {{CA CB CB CA CA CB CB CA CA CB CB CA} {CA {1.500 1.000} CB {1.500 1.000}}}

test mim-order-odd-total {the centre cell takes the odd unit} -body {
    texring::mim_order {A 1 B 1 C 1} 3
} -result {B A C}

test mim-order-odd-counts {two leftover units share the pair nearest the centre} -body {
    set order [texring::mim_order {A 3 B 5} 4]
    list $order [mim_centroids $order 4]
} -result {{B A A B B A B B} {A {0.333 1.333} B {0.600 1.600}}}

# Drawn arrays

# Rectangles of one layer and the port label layers in a saved cell
proc mim_layers {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^[fr]label (\S+) .* (\S+)$} $line -> layer net]} {
            dict set labels $net $layer
        }
    }
    return $labels
}

# Devices of the cell's Magic extraction as {top bottom} pairs
proc mim_devices {cell} {
    extract all
    ext2spice lvs
    ext2spice -o $cell.extracted.spice
    set handle [open $cell.extracted.spice]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) cap_cmim (.*)$} $line -> top bottom size]} {
            lappend devices [list $top $bottom $size]
        }
    }
    return $devices
}

proc mim_inside {bbox nets} {
    lassign $bbox x1 y1 x2 y2
    set inside 1
    foreach net $nets {
        lassign [texring::port_box $net] a b c d
        set inside [expr {$inside && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2}]
    }
    return $inside
}

test mim-draws-four {the compensation capacitor's array, ports on Metal3 inside the box} -body {
    fresh test_mim_four
    set bbox [texring::mim_array -w 10 -l 10 -devices {PCORE VDD 4} -columns 2]
    set inside [mim_inside $bbox {PCORE VDD}]
    save test_mim_four
    set units [mag_rects test_mim_four.mag mimcapcontact]
    set sizes [lsort -unique [lmap r $units {expr {([lindex $r 2] - [lindex $r 0]) * 0.005}}]]
    set devices [mim_devices test_mim_four]
    list $inside [mim_layers test_mim_four] [llength $units] $sizes \
        [lsort -unique [lmap d $devices {lrange $d 0 1}]] [llength $devices]
} -result {1 {PCORE metal3 VDD metal3} 4 10.0 {{PCORE VDD}} 4}

test mim-draws-dummies {a two-device array in a ring of dummies on VSS} -body {
    fresh test_mim_dummies
    set bbox [texring::mim_array -w 2 -l 2 -devices {CA VSS 2 CB VSS 2} -columns 2 \
        -dummies 1 -dummy VSS -origin {5 -3}]
    set inside [mim_inside $bbox {CA CB VSS}]
    save test_mim_dummies
    set units [mag_rects test_mim_dummies.mag mimcapcontact]
    set devices [mim_devices test_mim_dummies]
    set count [dict create]
    foreach device $devices {
        dict incr count [join [lrange $device 0 1] /]
    }
    list [lrange $bbox 0 1] $inside [mim_layers test_mim_dummies] [llength $units] \
        [lsort -stride 2 $count]
} -result {{5.000 -3.000} 1 {CA metal3 VSS metal3 CB metal3} 16 {CA/VSS 2 CB/VSS 2 VSS/VSS 12}}

test mim-draws-least {the least unit, 1.14 by 1.145 um} -body {
    fresh test_mim_least
    texring::mim_array -w 1.14 -l 1.145 -devices {A B 1}
    save test_mim_least
    lmap r [mag_rects test_mim_least.mag mimcapcontact] {
        list [expr {[lindex $r 2] - [lindex $r 0]}] [expr {[lindex $r 3] - [lindex $r 1]}]
    }
} -result {{228 229}}
