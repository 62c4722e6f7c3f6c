# texring::guard: closed tap ring around a box

proc texring::guard {args} {
    set command texring::guard
    set o [options $command {kind "" box "" port "" space 0.4 width 0.3} {kind box port} $args]

    set kind [dict get $o kind]
    if {$kind ni {ptap ntap}} {
        fail $command "-kind must be ptap or ntap, got '$kind'"
    }
    lassign [box_units $command -box [dict get $o box]] bx1 by1 bx2 by2
    set port [net_name $command -port [dict get $o port]]
    set space [units $command -space [dict get $o space]]
    set width [units $command -width [dict get $o width]]
    if {$space < 0} {
        fail $command "-space must not be negative, got '[dict get $o space]'"
    }
    if {$width < 60} {
        fail $command "-width must be at least 0.3 um, got '[dict get $o width]'"
    }

    # Ring edges
    set ix1 [expr {$bx1 - $space}]
    set iy1 [expr {$by1 - $space}]
    set ix2 [expr {$bx2 + $space}]
    set iy2 [expr {$by2 + $space}]
    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]

    if {$kind eq "ntap"} {
        paint_box nwell [expr {$ox1 - 48}] [expr {$oy1 - 48}] [expr {$ox2 + 48}] [expr {$oy2 + 48}]
    }

    # Diffusion and Metal1, four sides
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]
    foreach side $sides {
        paint_box $kind {*}$side
        paint_box metal1 {*}$side
    }

    # Contact strips, 0.07 um inside the diffusion
    set contact [expr {$kind eq "ptap" ? "ptapc" : "ntapc"}]
    set inset 14
    set gap 36
    paint_box $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$iy1 - $inset}]
    paint_box $contact [expr {$ox1 + $inset}] [expr {$iy2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    set low [expr {$iy1 - $inset + $gap}]
    set high [expr {$iy2 + $inset - $gap}]
    paint_box $contact [expr {$ox1 + $inset}] $low [expr {$ix1 - $inset}] $high
    paint_box $contact [expr {$ix2 + $inset}] $low [expr {$ox2 - $inset}] $high

    label_units $port metal1 $ox1 $oy1 $ox2 $iy1

    if {$kind eq "ntap"} {
        return [box_microns [list [expr {$ox1 - 48}] [expr {$oy1 - 48}] [expr {$ox2 + 48}] [expr {$oy2 + 48}]]]
    }
    return [box_microns [list $ox1 $oy1 $ox2 $oy2]]
}
