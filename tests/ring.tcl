# Closure of a drawn tap ring, read from a saved .mag file

# Rectangles of the given layers in a .mag file, in internal units of
# 5 nm. A file without magscale is in lambda, two internal units.
proc mag_rects {path layers} {
    if {![file readable $path]} {
        error "ring check: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "magic\n*" $text]} {
        error "ring check: $path is not a Magic cell"
    }
    set rects {}
    set layer ""
    set scale 2
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in $layers} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "ring check: unreadable line '$line' in $path"
            }
            lappend rects [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $rects
}

proc covered {rects x y} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

# Report on a ring of kind ptap or ntap and its width (internal units):
# whether its diffusion runs unbroken along the centre line, and the
# length of contact on each side. Magic saves the long layer names.
proc ring_report {path kind width} {
    set tap [list $kind ${kind}diff]
    set contact [list ${kind}c ${kind}diffcont]
    set diffusion [mag_rects $path [concat $tap $contact]]
    set cuts [mag_rects $path $contact]
    if {![llength $diffusion]} {
        error "ring check: no $tap in $path"
    }
    set x1 [tcl::mathfunc::min {*}[lmap r $diffusion {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $diffusion {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $diffusion {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $diffusion {lindex $r 3}]]
    set half [expr {$width / 2}]
    set cx1 [expr {$x1 + $half}]
    set cy1 [expr {$y1 + $half}]
    set cx2 [expr {$x2 - $half}]
    set cy2 [expr {$y2 - $half}]

    # Samples fall between grid points, so a gap of one grid step shows
    set gaps 0
    for {set x $cx1} {$x < $cx2} {incr x} {
        set at [expr {$x + 0.5}]
        incr gaps [expr {![covered $diffusion $at $cy1] + ![covered $diffusion $at $cy2]}]
    }
    for {set y $cy1} {$y < $cy2} {incr y} {
        set at [expr {$y + 0.5}]
        incr gaps [expr {![covered $diffusion $cx1 $at] + ![covered $diffusion $cx2 $at]}]
    }

    set sides [dict create bottom 0 top 0 left 0 right 0]
    foreach cut $cuts {
        lassign $cut a b c d
        set mx [expr {($a + $c) / 2.0}]
        set my [expr {($b + $d) / 2.0}]
        if {$my < $y1 + $width} {
            dict incr sides bottom [expr {$c - $a}]
        } elseif {$my > $y2 - $width} {
            dict incr sides top [expr {$c - $a}]
        } elseif {$mx < $x1 + $width} {
            dict incr sides left [expr {$d - $b}]
        } elseif {$mx > $x2 - $width} {
            dict incr sides right [expr {$d - $b}]
        }
    }
    return [dict create closed [expr {$gaps == 0}] gaps $gaps contact $sides \
        size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
}
