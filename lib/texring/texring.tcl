# texring: Magic layout primitives for IHP SG13G2

namespace eval texring {
    variable version 0.1

    # Magic's internal grid with the kit's magicrc (scalegrid 1 2)
    variable grid 0.005

    variable here [file dirname [file normalize [info script]]]
    variable leaf_path [file join $here leaf]

    # Routing pitch in internal units: a 0.3 um wire on a 0.6 um pitch
    variable wire 60
    variable pitch 120
    variable via 40
    variable via_pad 58

    namespace export mirror cascode pair guard rstring strap via1 port_box
}

# Options and values

proc texring::fail {command message} {
    return -code error -errorcode {TEXRING ARGUMENT} "$command: $message"
}

# Parse "-name value" pairs against a dict of defaults. A default of
# {} with the name listed in required makes the option mandatory.
proc texring::options {command defaults required arguments} {
    if {[llength $arguments] % 2} {
        fail $command "options come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            set known [lmap k [dict keys $defaults] {string cat - $k}]
            fail $command "unknown option '$name' (known: [join $known {, }])"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {[dict get $result $key] eq ""} {
            fail $command "missing option -$key"
        }
    }
    return $result
}

proc texring::count {command what value {least 1}} {
    if {![string is entier -strict $value] || $value < $least} {
        fail $command "$what must be a whole number of at least $least, got '$value'"
    }
    return $value
}

proc texring::net_name {command what value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        fail $command "$what must be a net name of letters, digits and '_', got '$value'"
    }
    return $value
}

# Microns to internal units, refusing values off the grid
proc texring::units {command what value} {
    variable grid
    if {![string is double -strict $value]} {
        fail $command "$what must be a number of microns, got '$value'"
    }
    set steps [expr {$value / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        fail $command "$what $value is off the ${grid} um grid"
    }
    return $whole
}

proc texring::microns {value} {
    variable grid
    return [format %.3f [expr {$value * $grid}]]
}

proc texring::box_units {command what box} {
    if {[llength $box] != 4} {
        fail $command "$what must be four numbers {x1 y1 x2 y2}, got '$box'"
    }
    set result [lmap value $box {units $command $what $value}]
    lassign $result x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        fail $command "$what '$box' is empty or inverted"
    }
    return $result
}

proc texring::box_microns {box} {
    return [lmap value $box {microns $value}]
}

# Drawing in internal units

proc texring::paint_box {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Via1 centred at (x, y) with its Metal1 and Metal2 pads
proc texring::via_units {x y} {
    variable via
    variable via_pad
    set half [expr {$via / 2}]
    set pad [expr {$via_pad / 2}]
    paint_box metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc texring::label_units {net layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    label $net c $layer
    port make
}

# Routing helpers in microns

proc texring::strap {layer box} {
    set allowed {metal1 metal2 metal3 metal4 metal5}
    if {$layer ni $allowed} {
        fail texring::strap "layer must be one of [join $allowed {, }], got '$layer'"
    }
    lassign [box_units texring::strap box $box] x1 y1 x2 y2
    if {min($x2 - $x1, $y2 - $y1) < 32} {
        fail texring::strap "strap '$box' is narrower than 0.16 um"
    }
    paint_box $layer $x1 $y1 $x2 $y2
    return [box_microns [list $x1 $y1 $x2 $y2]]
}

proc texring::via1 {x y} {
    variable via_pad
    set xu [units texring::via1 x $x]
    set yu [units texring::via1 y $y]
    via_units $xu $yu
    set pad [expr {$via_pad / 2}]
    return [box_microns [list [expr {$xu - $pad}] [expr {$yu - $pad}] [expr {$xu + $pad}] [expr {$yu + $pad}]]]
}

# Box of the port label NET in the edit cell, in microns. findlabel
# leaves the box alone when it finds nothing, so a far sentinel box
# shows a miss.
proc texring::port_box {net} {
    box -999990i -999990i -999980i -999980i
    set sentinel [box values]
    if {[catch {findlabel $net}] || [box values] eq $sentinel} {
        fail texring::port_box "no label '$net' in the edit cell"
    }
    set found [box values]
    if {[lindex $found 0] == [lindex $found 2] || [lindex $found 1] == [lindex $found 3]} {
        fail texring::port_box "label '$net' is a point or a line, not a box"
    }
    return $found
}

# Leaf cells

# Geometry of a two-finger MOS leaf, read from its .mag file: pitch,
# device kind, gate width and length in microns, and in internal units
# the diffusion's height and horizontal extent, the contact strips
# (source, drain, source) and the gate contact. NAME
# is a leaf of the package or the path of a .mag file.
proc texring::leaf {name} {
    variable leaf_path
    if {[file extension $name] eq ".mag"} {
        set path $name
        set name [file rootname [file tail $name]]
    } else {
        set path [file join $leaf_path $name.mag]
    }
    if {![file readable $path]} {
        fail texring::leaf "no leaf cell '$name' at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set layer ""
    set rects [dict create]
    set fixed {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set fixed [list $x1 $y1 $x2 $y2]
        }
    }

    if {[dict exists $rects nfet]} {
        set kind nmos
        set contact ndiffc
    } elseif {[dict exists $rects pfet]} {
        set kind pmos
        set contact pdiffc
    } else {
        fail texring::leaf "leaf '$name' has no nfet or pfet gate"
    }
    if {![llength $fixed]} {
        fail texring::leaf "leaf '$name' has no FIXED_BBOX property"
    }
    set gates [lsort -integer -index 0 [dict get $rects [expr {$kind eq "nmos" ? "nfet" : "pfet"}]]]
    set strips [lsort -integer -index 0 [expr {[dict exists $rects $contact] ? [dict get $rects $contact] : {}}]]
    set pads [expr {[dict exists $rects polycont] ? [dict get $rects polycont] : {}}]
    if {[llength $gates] != 2 || [llength $strips] != 3 || [llength $pads] != 1} {
        fail texring::leaf "leaf '$name' is not two fingers with three contact strips and one gate contact"
    }
    lassign [lindex $gates 0] gx1 gy1 gx2 gy2
    set lengths [lmap g $gates {expr {[lindex $g 2] - [lindex $g 0]}}]
    set widths [lmap g $gates {expr {[lindex $g 3] - [lindex $g 1]}}]
    if {[lindex $lengths 0] != [lindex $lengths 1] || [lindex $widths 0] != [lindex $widths 1]} {
        fail texring::leaf "leaf '$name' has unequal fingers"
    }
    set island {}
    foreach layer [list [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}] $contact] {
        if {[dict exists $rects $layer]} {
            lappend island {*}[dict get $rects $layer]
        }
    }
    lappend island {*}$gates
    set island_left [tcl::mathfunc::min {*}[lmap r $island {lindex $r 0}]]
    set island_right [tcl::mathfunc::max {*}[lmap r $island {lindex $r 2}]]
    return [dict create name $name kind $kind fixed $fixed \
        pitch [expr {[lindex $fixed 2] - [lindex $fixed 0]}] \
        w [microns [lindex $widths 0]] l [microns [lindex $lengths 0]] fingers 2 \
        diff [list $gy1 $gy2] island [list $island_left $island_right] \
        strips $strips gate [lindex $pads 0]]
}

# Refuse a leaf whose unit differs from the sizes {w W l L fingers N}
# that a parameter file gives
proc texring::check_leaf {name sizes} {
    set leaf [leaf $name]
    if {[llength $sizes] % 2} {
        fail texring::check_leaf "sizes must be pairs {w W l L fingers N}, got '$sizes'"
    }
    foreach key {w l fingers} {
        if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
            fail texring::check_leaf "sizes '$sizes' give no number for $key"
        }
        if {abs([dict get $leaf $key] - [dict get $sizes $key]) > 1e-9} {
            fail texring::check_leaf "leaf '$name' has $key [dict get $leaf $key], the sizes say [dict get $sizes $key]"
        }
    }
    return $leaf
}

# Place a leaf with its origin at (x, y), internal units
proc texring::place {leaf x y} {
    lassign [dict get $leaf fixed] fx1 fy1
    box [expr {$x + $fx1}]i [expr {$y + $fy1}]i [expr {$x + $fx1}]i [expr {$y + $fy1}]i
    getcell [dict get $leaf name]
}

foreach texring::part {rows mirror guard pair npn mim rstring} {
    source [file join $texring::here $texring::part.tcl]
}

package provide texring $texring::version
