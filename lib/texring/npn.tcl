# texring::npn_array: npn13G2 1:N array in common centroid

namespace eval texring {
    # The kit's npn13G2 cell, in internal units about its origin: the
    # box that Magic reports, the pSD ring's outer edge that the grid
    # abuts, and the collector, base and emitter strips after the cell's
    # mirror
    variable npn_unit [dict create \
        magic_box {-656 -652 656 742} \
        extent {-670 -666 670 756} \
        collector {-185 202 185 250} \
        base {-195 -252 195 -204} \
        emitter {-185 -157 185 154}]
    variable kit_libraries {}
    namespace export npn_array
}

# Read the kit's GDS once, keeping its layers, unless NAME is already
# in memory. Magic's own npn generator writes GDS that the DRC deck
# refuses, so the array uses the kit's cell as it stands. LIBRARY ""
# is the kit's sg13g2_pr.gds under PDK_ROOT.
proc texring::kit_cell {command name library} {
    global env
    variable kit_libraries
    if {[cellname list exists $name] ne "0"} {
        if {[catch {cellname property $name GDS_START} start] || $start eq ""} {
            fail $command "cell '$name' is in memory but was not read from a GDS file with `gds readonly true`"
        }
        return $name
    }
    if {$library eq ""} {
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            fail $command "PDK_ROOT is not set, so the kit's GDS cannot be found"
        }
        set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    }
    if {$library ni $kit_libraries} {
        if {![file readable $library]} {
            fail $command "no kit library at $library"
        }
        set readonly [gds readonly]
        gds readonly true
        set failed [catch {gds read $library} message]
        gds readonly $readonly
        if {$failed} {
            fail $command "the kit library $library was not read: $message"
        }
        lappend kit_libraries $library
    }
    if {[cellname list exists $name] eq "0"} {
        fail $command "no cell '$name' in $library"
    }
    return $name
}

# Via1 and Via2 centred at (x, y), with pads on Metal1 to Metal3. The
# Metal2 pad is stretched to 0.55 um because it stands alone (M2.d).
proc texring::npn_stack {x y} {
    variable via
    variable via_pad
    via_units $x $y
    set half [expr {$via / 2}]
    set pad [expr {$via_pad / 2}]
    paint_box metal2 [expr {$x - $pad}] [expr {$y - 55}] [expr {$x + $pad}] [expr {$y + 55}]
    paint_box metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc texring::npn_array {args} {
    variable grid
    variable wire
    variable pitch
    variable via_pad
    variable npn_unit
    set command texring::npn_array
    set o [options $command \
        {reference "" array "" emitter "" ratio "" origin {0 0} unit npn13G2 library ""} \
        {reference array emitter ratio} $args]

    # Arguments
    set reference [net_name $command -reference [dict get $o reference]]
    set array [net_name $command -array [dict get $o array]]
    set emitter [net_name $command -emitter [dict get $o emitter]]
    if {[llength [lsort -unique [list $reference $array $emitter]]] != 3} {
        fail $command "-reference, -array and -emitter must be three different nets, got '$reference', '$array' and '$emitter'"
    }
    set ratio [count $command -ratio [dict get $o ratio]]
    set side [expr {int(round(sqrt($ratio + 1)))}]
    if {$side * $side != $ratio + 1 || $side % 2 == 0} {
        fail $command "ratio 1:$ratio cannot be placed in common centroid, it must be k*k - 1 for an odd k of 3 or more (8, 24, 48, ...)"
    }
    lassign [origin_units $command [dict get $o origin]] x0 y0
    set unit [kit_cell $command [dict get $o unit] [dict get $o library]]

    # Grid of units, abutting at the pSD rings, and the unit's strips
    lassign [dict get $npn_unit extent] ex1 ey1 ex2 ey2
    set step_x [expr {$ex2 - $ex1}]
    set step_y [expr {$ey2 - $ey1}]
    set middle [expr {($side - 1) / 2}]
    set centre_x {}
    set centre_y {}
    for {set i 0} {$i < $side} {incr i} {
        lappend centre_x [expr {$x0 - $ex1 + $i * $step_x}]
        lappend centre_y [expr {$y0 - $ey1 + $i * $step_y}]
    }
    lassign [dict get $npn_unit collector] - cy1 cx2 cy2
    lassign [dict get $npn_unit base] - by1 bx2 by2
    lassign [dict get $npn_unit emitter] emx1 - emx2 -
    set half [expr {$wire / 2}]

    # Diode bar on Metal1 at the right of each unit's emitter, placed so
    # that the via pads on it keep 0.28 um from the emitter's Metal2
    set bar_x [expr {$emx2 + 56 + $via_pad / 2}]
    set bar_left [expr {$bar_x - $half}]
    set bar_right [expr {$bar_x + $half}]
    set upper [expr {($cy1 + $cy2) / 2}]
    set lower [expr {($by1 + $by2) / 2}]

    # Columns at the right: reference, array, emitter
    set array_right [expr {$x0 + $side * $step_x}]
    set column_x [dict create]
    set c 0
    foreach net [list $reference $array $emitter] {
        dict set column_x $net [expr {$array_right + $wire + $pitch * $c}]
        incr c
    }
    set right [expr {[dict get $column_x $emitter] + $wire}]
    set bottom $y0
    set top [expr {$y0 + $side * $step_y}]

    # Units, Q1 in the middle
    set number 0
    for {set j 0} {$j < $side} {incr j} {
        for {set i 0} {$i < $side} {incr i} {
            set ux [lindex $centre_x $i]
            set uy [lindex $centre_y $j]
            box ${ux}i ${uy}i ${ux}i ${uy}i
            getcell $unit child 0 0
            if {$i == $middle && $j == $middle} {
                identify Q1
            } else {
                identify Q2_[incr number]
            }
            if {$i == 0 && $j == 0} {
                set found [lmap value [box values] {expr {round($value / $grid)}}]
                set expected [lmap value [dict get $npn_unit magic_box] offset [list $ux $uy $ux $uy] {expr {$value + $offset}}]
                if {$found ne $expected} {
                    delete
                    fail $command "cell '$unit' is not the kit's npn13G2 unit, its box is [box_microns $found] at the origin [microns $ux] [microns $uy]"
                }
            }

            # Collector tied to base
            paint_box metal1 [expr {$ux + $cx2 - $wire}] [expr {$uy + $cy1}] [expr {$ux + $bar_right}] [expr {$uy + $cy2}]
            paint_box metal1 [expr {$ux + $bx2 - $wire}] [expr {$uy + $by1}] [expr {$ux + $bar_right}] [expr {$uy + $by2}]
            paint_box metal1 [expr {$ux + $bar_left}] [expr {$uy + $by1}] [expr {$ux + $bar_right}] [expr {$uy + $cy2}]
            set y [expr {$i == $middle && $j == $middle ? $lower : $upper}]
            npn_stack [expr {$ux + $bar_x}] [expr {$uy + $y}]
        }
    }

    # Emitter rows on Metal2 into the emitter column
    set xe [dict get $column_x $emitter]
    foreach uy $centre_y {
        paint_box metal2 [expr {[lindex $centre_x 0] + $emx1}] [expr {$uy - $half}] [expr {$xe + $wire}] [expr {$uy + $half}]
        via_units [expr {$xe + $half}] $uy
    }

    # Q2 on Metal3: every row but the middle one runs to the array
    # column, the first column joins all rows, and the middle row's
    # right half climbs to the row above, leaving the way out for Q1
    set xa [dict get $column_x $array]
    set first_x [expr {[lindex $centre_x 0] + $bar_x}]
    set last_x [expr {[lindex $centre_x end] + $bar_x}]
    set middle_y [expr {[lindex $centre_y $middle] + $upper}]
    for {set j 0} {$j < $side} {incr j} {
        if {$j != $middle} {
            set y [expr {[lindex $centre_y $j] + $upper}]
            paint_box metal3 [expr {$first_x - $half}] [expr {$y - $half}] [expr {$xa + $wire}] [expr {$y + $half}]
        }
    }
    set low_y [expr {[lindex $centre_y 0] + $upper}]
    set high_y [expr {[lindex $centre_y end] + $upper}]
    paint_box metal3 [expr {$first_x - $half}] [expr {$low_y - $half}] [expr {$first_x + $half}] [expr {$high_y + $half}]
    set left_end [expr {[lindex $centre_x [expr {$middle - 1}]] + $bar_x}]
    paint_box metal3 [expr {$first_x - $half}] [expr {$middle_y - $half}] [expr {$left_end + $half}] [expr {$middle_y + $half}]
    set right_start [expr {[lindex $centre_x [expr {$middle + 1}]] + $bar_x}]
    paint_box metal3 [expr {$right_start - $half}] [expr {$middle_y - $half}] [expr {$last_x + $half}] [expr {$middle_y + $half}]
    set above_y [expr {[lindex $centre_y [expr {$middle + 1}]] + $upper}]
    paint_box metal3 [expr {$last_x - $half}] [expr {$middle_y - $half}] [expr {$last_x + $half}] [expr {$above_y + $half}]
    paint_box metal3 $xa [expr {$low_y - $half}] [expr {$xa + $wire}] [expr {$high_y + $half}]
    label_units $array metal3 $xa [expr {$low_y - $half}] [expr {$xa + $wire}] [expr {$high_y + $half}]

    # Q1 out on Metal3 below the middle row's Q2 wiring
    set xr [dict get $column_x $reference]
    set q1_x [expr {[lindex $centre_x $middle] + $bar_x}]
    set q1_y [expr {[lindex $centre_y $middle] + $lower}]
    paint_box metal3 [expr {$q1_x - $half}] [expr {$q1_y - $half}] [expr {$xr + $wire}] [expr {$q1_y + $half}]
    set unit_bottom [expr {[lindex $centre_y $middle] + $ey1}]
    set unit_top [expr {[lindex $centre_y $middle] + $ey2}]
    paint_box metal3 $xr $unit_bottom [expr {$xr + $wire}] $unit_top
    label_units $reference metal3 $xr $unit_bottom [expr {$xr + $wire}] $unit_top

    # Emitter column
    paint_box metal1 $xe $bottom [expr {$xe + $wire}] $top
    label_units $emitter metal1 $xe $bottom [expr {$xe + $wire}] $top

    return [box_microns [list $x0 $bottom $right $top]]
}
