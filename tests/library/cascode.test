# Tests of the cascoded mirror and of the mirror's outputs on the reference gate

# Argument errors of texring::cascode

test cascode-missing-type {} -body {
    texring::cascode -reference {M C 1} -outputs {N D 1} -source VSS
} -returnCodes error -result {texring::cascode: missing option -type}

test cascode-missing-reference {} -body {
    texring::cascode -type nmos -outputs {N D 1} -source VSS
} -returnCodes error -result {texring::cascode: missing option -reference}

test cascode-missing-source {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 1}
} -returnCodes error -result {texring::cascode: missing option -source}

test cascode-short-reference {a pair, as the plain mirror takes} -body {
    texring::cascode -type nmos -reference {M 1} -outputs {N D 1} -source VSS
} -returnCodes error -result {texring::cascode: -reference must be {LOWER UPPER UNITS}, got 'M 1'}

test cascode-zero-outputs {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {} -source VSS
} -returnCodes error -result {texring::cascode: a cascode mirror needs at least one output}

test cascode-pair-outputs {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N 1} -source VSS
} -returnCodes error -result {texring::cascode: -outputs must be triples {MIDDLE DRAIN UNITS ...}, got 'N 1'}

test cascode-zero-units {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 0} -source VSS
} -returnCodes error -result {texring::cascode: units of N must be a whole number of at least 1, got '0'}

test cascode-garbled-units {} -body {
    texring::cascode -type nmos -reference {M C 1x} -outputs {N D 1} -source VSS
} -returnCodes error -result {texring::cascode: units of M must be a whole number of at least 1, got '1x'}

test cascode-garbled-net {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N D-1 1} -source VSS
} -returnCodes error -result {texring::cascode: device net must be a net name of letters, digits and '_', got 'D-1'}

test cascode-middle-is-drain {an output's middle net is the reference's drain} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {C D 1} -source VSS
} -returnCodes error -result {texring::cascode: net 'C' is used twice}

test cascode-source-is-drain {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N VSS 1} -source VSS
} -returnCodes error -result {texring::cascode: net 'VSS' is used twice}

test cascode-rows-past-units {one row more than the mirror's units} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 2} -source VSS -rows 4
} -returnCodes error -result {texring::cascode: 4 rows for 3 units}

test cascode-unknown-option {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 1} -source VSS -gate G
} -returnCodes error -match glob -result {texring::cascode: unknown option '-gate' (known: -type, *}

test cascode-wrong-leaf {} -body {
    texring::cascode -type nmos -leaf pmos_long_unit -reference {M C 1} -outputs {N D 1} -source VSS
} -returnCodes error -result {texring::cascode: leaf 'pmos_long_unit' is pmos, not nmos}

test cascode-missing-leaf {} -body {
    texring::cascode -type nmos -leaf nokit_unit -reference {M C 1} -outputs {N D 1} -source VSS
} -returnCodes error -match glob -result {texring::leaf: no leaf cell 'nokit_unit' at *}

# Drawn cascoded mirrors, read back by extraction

test cascode-devices {each cascode on its own source net, the middle net no port} -body {
    fresh test_cascode
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 2} -source VSS
    set found [extracted test_cascode]
    list [dict get $found ports] [dict get $found devices]
} -result {{M C D VSS} {{C C M} 2 {D C N} 4 {M M VSS} 2 {N M VSS} 4 {VSS VSS VSS} 8}}

test cascode-rows {two rows of the mirror and two of its cascodes, each with its dummies} -body {
    fresh test_cascode_rows
    set bbox [texring::cascode -type nmos -leaf nmos_wide_unit -reference {M C 1} \
        -outputs {N D 2 P E 1} -source VSS -rows 2]
    set found [extracted test_cascode_rows]
    list [dict get $found devices] [dict get $found sizes]
} -result {{{C C M} 2 {D C N} 4 {E C P} 2 {M M VSS} 2 {N M VSS} 4 {P M VSS} 2 {VSS VSS VSS} 16} {{w 4u l 1u}}}

test cascode-box {the box holds every port} -body {
    fresh test_cascode_box
    lassign [texring::cascode -type nmos -reference {M C 2} -outputs {N D 4} -source VSS -rows 2 \
        -origin {1.0 2.0}] x1 y1 x2 y2
    set inside 1
    foreach net {M C D VSS} {
        lassign [texring::port_box $net] a b c d
        set inside [expr {$inside && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2}]
    }
    list $x1 $y1 $inside
} -result {1.000 2.000 1}

# Outputs of texring::mirror on the reference's gate

test mirror-reference-gate-not-output {} -body {
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {VR 2} -gate BIAS_F \
        -reference_gate BOOST -source VDD
} -returnCodes error -result {texring::mirror: -reference_gate names 'BOOST', which is not an output}

test mirror-reference-gate-reference {} -body {
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {VR 2} -gate BIAS_F \
        -reference_gate BIAS_P -source VDD
} -returnCodes error -result {texring::mirror: -reference_gate names 'BIAS_P', which is not an output}

test mirror-reference-gate {the boost output on BIAS_P, the header on BIAS_F} -body {
    fresh test_reference_gate
    texring::mirror -type pmos -leaf pmos_long_unit -reference {BIAS_P 1} -outputs {BOOST 2 VR 2} \
        -gate BIAS_F -reference_gate BOOST -source VDD
    set found [extracted test_reference_gate]
    list [dict get $found ports] [dict get $found devices] [dict get $found sizes]
} -result {{BIAS_P BOOST VR BIAS_F VDD} {{BIAS_P BIAS_P VDD} 2 {BOOST BIAS_P VDD} 4 {VDD BIAS_F VR} 4 {VDD VDD VDD} 4} {{w 12u l 1.5u}}}

test mirror-split-gate-devices {without -reference_gate every output is on -gate} -body {
    fresh test_split_devices
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {BOOST 2 VR 2} -gate BIAS_F -source VDD
    dict get [extracted test_split_devices] devices
} -result {{BIAS_P BIAS_P VDD} 2 {BOOST BIAS_F VDD} 4 {VDD BIAS_F VR} 4 {VDD VDD VDD} 4}

# Ties under the source rails

test mirror-ties-garbled {} -body {
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {VR 2} -source VDD -ties 2
} -returnCodes error -result {texring::mirror: -ties must be 0 or 1, got '2'}

test cascode-ties-garbled {} -body {
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 1} -source VSS -ties yes
} -returnCodes error -result {texring::cascode: -ties must be 0 or 1, got 'yes'}

test mirror-ties-pmos {the ties put the n-well on the source net} -body {
    fresh test_ties_pmos
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {VR 2} -source VDD -rows 2 -ties 1
    set found [extracted test_ties_pmos]
    list [dict get $found ports] [dict get $found bodies]
} -result {{BIAS_P VR VDD} VDD}

test mirror-no-ties-pmos {without ties the n-well of each row is a net of its own} -body {
    fresh test_no_ties_pmos
    texring::mirror -type pmos -reference {BIAS_P 1} -outputs {VR 2} -source VDD -rows 2
    set bodies [dict get [extracted test_no_ties_pmos] bodies]
    list [llength $bodies] [expr {"VDD" in $bodies}]
} -result {2 0}

test cascode-ties-nmos {the ties put the substrate on the source net, one tie a row} -body {
    fresh test_ties_nmos
    texring::cascode -type nmos -reference {M C 1} -outputs {N D 2} -source VSS -rows 2 -ties 1
    set found [extracted test_ties_nmos]
    set handle [open test_ties_nmos.mag]
    set text [read $handle]
    close $handle
    regexp {<< ptapdiffcont >>\n((?:rect [^\n]*\n)*)} $text -> contacts
    list [dict get $found bodies] [llength [split [string trim $contacts] \n]]
} -result {VSS 4}
