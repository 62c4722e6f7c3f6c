# The BIAS_P branch against an ideal DIODE current, and the filter's noise (doc/branch.rst)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design ringosc sizing.tcl]

namespace eval branch {
    # Fixed VR of the headers in place of the ring, by corner and
    # temperature. A point between these takes the nearest temperature of
    # its corner.
    variable rails {
        tt {27 0.76}
        sf {27 0.76}
        fs {27 0.76}
        ss {-40 0.83}
        ff {-40 0.71 125 0.65}
    }

    variable supply_corners {tt ss ff}

    # Headroom points at the other supply end than the corner's own
    variable extra_points {ss {125 high} ff {-40 low}}

    # Slope that the branch may add to that of the ideal DIODE current, in %
    # per 100 mV
    variable slope_limit 0.5

    # Vds - Vdsat of every device, in V
    variable margin_limit 0.050

    # Change of the branch ratio from 27 C to the hot end, in %
    variable ratio_limit 1.0

    # Distance of the sizing script's noise ratio from the simulated one, in %
    variable prediction_limit 20

    # The sizing script's margins at TT against the bench's: a factor of
    # two either way is a disagreement
    variable margin_factor 2.0

    # The filter is open when both bypass switches' gate nets sit below this, in V
    variable bypass_open 0.2

    variable nmos_devices {reference cascode_in output cascode_out}
    variable pmos_devices {diode header1 header2 header3 header4 header5}
}

# Corners of the limits file by name, each with process, temp and vdd
proc branch::corners {path} {
    set limits [sizing::read_limits $path]
    set corners {}
    if {![dict exists $limits corner]} {
        sizing::fail "$path: no \[\[corner\]\]"
    }
    foreach entry [dict get $limits corner] {
        set name [sizing::field $entry $path "a corner" name]
        dict set corners $name [dict create \
            process [sizing::field $entry $path "corner $name" process] \
            temp [sizing::field $entry $path "corner $name" temp] \
            vdd [sizing::field $entry $path "corner $name" vdd]]
    }
    return $corners
}

# VR at a corner and temperature, and the temperature it was given at
proc branch::rail {corner celsius} {
    variable rails
    if {![dict exists $rails $corner]} {
        sizing::fail "no fixed VR for corner $corner"
    }
    set best {}
    foreach {anchor value} [dict get $rails $corner] {
        set distance [expr {abs($celsius - $anchor)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $value $anchor]
        }
    }
    return [lrange $best 1 2]
}

# Supplies of the sweep, from the low to the high end in push steps
proc branch::supplies {spec} {
    set low [dict get $spec supply_low]
    set high [dict get $spec supply_high]
    set steps [expr {int(round(($high - $low) / $sizing::push_step))}]
    if {$steps < 1 || abs($low + $steps * $sizing::push_step - $high) > 1e-9} {
        sizing::fail "the supply ends $low and $high V are not whole steps of $sizing::push_step V apart"
    }
    set supplies {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend supplies [sizing::name [expr {$low + $i * $sizing::push_step}]]
    }
    return $supplies
}

# Headroom points of a corner: its own supply at both temperature ends and
# at 27 C, for the ratio, with the hot end's VR; then the extra points
proc branch::headroom_points {spec corners corner} {
    variable extra_points
    set supply [sizing::name [dict get $corners $corner vdd]]
    set cold [sizing::name [dict get $spec temperature_low]]
    set hot [sizing::name [dict get $spec temperature_high]]
    set nominal [sizing::name $sizing::nominal_temperature]
    set hot_rail [lindex [rail $corner $hot] 0]
    set points [list \
        [list $cold $supply {*}[rail $corner $cold]] \
        [list $nominal $supply $hot_rail $hot] \
        [list $hot $supply {*}[rail $corner $hot]]]
    if {[dict exists $extra_points $corner]} {
        lassign [dict get $extra_points $corner] extra end
        set extra [sizing::name $extra]
        set other [sizing::name [dict get $spec supply_$end]]
        if {$other ne $supply} {
            lappend points [list $extra $other {*}[rail $corner $extra]]
        }
    }
    return $points
}

proc branch::write_points {folder spec corners} {
    variable supply_corners
    file mkdir $folder
    set temperatures [list [sizing::name [dict get $spec temperature_low]] [sizing::name [dict get $spec temperature_high]]]
    foreach corner $supply_corners {
        set handle [open [file join $folder supply_$corner.inc] w]
        puts $handle "* Points of the supply sweep at $corner, written by checks/branch.tcl"
        puts $handle ".control"
        puts $handle "set indices = ( 1 2 )"
        puts $handle "set temperatures = ( $temperatures )"
        puts $handle "set rails = ( [lmap celsius $temperatures {lindex [rail $corner $celsius] 0}] )"
        puts $handle "set supplies = ( [supplies $spec] )"
        puts $handle ".endc"
        close $handle
    }
    foreach corner [dict keys $corners] {
        set points [headroom_points $spec $corners $corner]
        set handle [open [file join $folder headroom_$corner.inc] w]
        puts $handle "* Points of the headroom runs at $corner, written by checks/branch.tcl"
        puts $handle ".control"
        set indices {}
        for {set i 1} {$i <= [llength $points]} {incr i} {
            lappend indices $i
        }
        puts $handle "set indices = ( $indices )"
        puts $handle "set temperatures = ( [lmap point $points {lindex $point 0}] )"
        puts $handle "set supplies = ( [lmap point $points {lindex $point 1}] )"
        puts $handle "set rails = ( [lmap point $points {lindex $point 2}] )"
        puts $handle ".endc"
        close $handle
    }
}

# Slope in % per 100 mV from the currents at the ends of one step
proc branch::slope {before after} {
    if {$before <= 0} {
        return {}
    }
    return [expr {100 * ($after / $before - 1) * $sizing::push_scale / $sizing::push_step}]
}

# How a point's VR was chosen
proc branch::rail_note {celsius anchor} {
    if {$celsius == $anchor} {
        return ""
    }
    return " (VR of [sizing::name $anchor] C, the nearest)"
}

proc branch::supply {runs spec} {
    variable supply_corners
    variable slope_limit
    set supplies [supplies $spec]
    set steps [list [lrange $supplies 0 1] [lrange $supplies end-1 end]]
    set missed 0
    set worst {}
    set rows 0
    foreach corner $supply_corners {
        foreach end {low high} {
            set celsius [sizing::name [dict get $spec temperature_$end]]
            set file supply_$corner.txt
            set rail [sizing::figure $runs $file vr_${corner}_$celsius]
            lassign [rail $corner $celsius] expected anchor
            if {abs($rail - $expected) > 1e-6} {
                sizing::fail "[file join $runs $file]: VR $rail V at $corner, $celsius C, not $expected V"
            }
            foreach step $steps {
                lassign $step from to
                set slopes {}
                foreach kind {header ideal first first_ideal} {
                    set before [sizing::figure $runs $file ${kind}_ua_${corner}_${celsius}_$from]
                    set after [sizing::figure $runs $file ${kind}_ua_${corner}_${celsius}_$to]
                    set value [slope $before $after]
                    if {$value eq ""} {
                        sizing::fail "[file join $runs $file]: no $kind current at $corner, $celsius C, $from V"
                    }
                    lappend slopes $value
                }
                lassign $slopes branch ideal first first_ideal
                set added [expr {$branch - $ideal}]
                set where "$corner, $celsius C, VR $rail V"
                set verdict pass
                if {abs($added) > $slope_limit} {
                    set verdict MISS
                    incr missed
                }
                incr rows
                if {$worst eq "" || abs($added) > abs([lindex $worst 0])} {
                    set worst [list $added "$where, $from to $to V"]
                }
                puts [format "%-22s %s to %s V   branch %+.2f%%   ideal %+.2f%%   added %+.2f%%   limit %s%%   %s%s" \
                    $where $from $to $branch $ideal $added $slope_limit $verdict [rail_note $celsius $anchor]]
                puts [format "%-22s first landing's plain mirror   branch %+.2f%%   ideal %+.2f%%   added %+.2f%%" \
                    "" $first $first_ideal [expr {$first - $first_ideal}]]
            }
        }
    }
    puts [format "largest slope added by the branch %+.2f%% per 100 mV at %s" {*}$worst]
    puts "branch-supply: $rows steps, $missed missed"
    return $missed
}

proc branch::headroom {runs spec corners sizing} {
    variable margin_limit
    variable ratio_limit
    variable margin_factor
    variable nmos_devices
    variable pmos_devices
    set missed 0
    set checked 0
    set worst {}
    set hot [sizing::name [dict get $spec temperature_high]]
    set nominal [sizing::name $sizing::nominal_temperature]
    foreach corner [dict keys $corners] {
        set file headroom_$corner.txt
        set path [file join $runs $file]
        set copy [sizing::figure $runs $file copy_ua]
        if {$copy <= 0} {
            sizing::fail [format "%s: copy current %g uA" $path $copy]
        }
        foreach point [headroom_points $spec $corners $corner] {
            lassign $point celsius supply expected anchor
            set key ${corner}_${celsius}_$supply
            set rail [sizing::figure $runs $file vr_$key]
            if {abs($rail - $expected) > 1e-6} {
                sizing::fail "$path: VR $rail V at $corner, $celsius C, $supply V, not $expected V"
            }
            set header [sizing::figure $runs $file header_ua_$key]
            set margins {}
            set misses {}
            foreach device [concat $nmos_devices $pmos_devices] {
                set vds [sizing::figure $runs $file vds_${device}_$key]
                set vdss [sizing::figure $runs $file vdss_${device}_$key]
                set margin [expr {$vds - $vdss}]
                lappend margins [format "%s %.0f" [string toupper $device] [expr {1000 * $margin}]]
                incr checked
                if {$margin < $margin_limit} {
                    incr missed
                    lappend misses [format "    MISS %s at %s, %s C, %s V: Vds %.3f V, Vdsat %.3f V, margin %.0f mV, limit %.0f mV" \
                        [string toupper $device] $corner $celsius $supply $vds $vdss [expr {1000 * $margin}] \
                        [expr {1000 * $margin_limit}]]
                }
                if {$worst eq "" || $margin < [lindex $worst 0]} {
                    set worst [list $margin [string toupper $device] "$corner, $celsius C, $supply V"]
                }
            }
            set note ""
            if {$celsius eq $nominal} {
                set note " (VR of the hot end, for the ratio)"
            } else {
                set note [rail_note $celsius $anchor]
            }
            puts [format "%-18s VR %.2f V%s   header current %.1f uA, %.2f times the copy current" \
                "$corner, $celsius C, $supply V" $rail $note $header [expr {$header / $copy}]]
            puts "    margins in mV: [join $margins {, }]"
            foreach line $misses {
                puts $line
            }
        }
    }
    puts [format "least margin %.0f mV on %s at %s   limit %.0f mV" \
        [expr {1000 * [lindex $worst 0]}] [lindex $worst 1] [lindex $worst 2] [expr {1000 * $margin_limit}]]

    # Branch ratio at the hot end over 27 C, at each corner's supply and hot VR
    set ratios 0
    set widest {}
    foreach corner [dict keys $corners] {
        set file headroom_$corner.txt
        set supply [sizing::name [dict get $corners $corner vdd]]
        set changes {}
        foreach kind {header ideal} {
            set warm [sizing::figure $runs $file ${kind}_ua_${corner}_${nominal}_$supply]
            set hot_value [sizing::figure $runs $file ${kind}_ua_${corner}_${hot}_$supply]
            if {$warm <= 0} {
                sizing::fail "[file join $runs $file]: no $kind current at $corner, $nominal C, $supply V"
            }
            lappend changes [expr {100 * ($hot_value / $warm - 1)}]
        }
        lassign $changes change ideal
        set verdict pass
        if {abs($change) > $ratio_limit} {
            set verdict MISS
            incr missed
        }
        incr ratios
        if {$widest eq "" || abs($change) > abs([lindex $widest 0])} {
            set widest [list $change $corner]
        }
        puts [format "branch ratio %s C over %s C at %s, %s V   %+.2f%%   ideal DIODE current %+.2f%%   limit %s%%   %s" \
            $hot $nominal $corner $supply $change $ideal $ratio_limit $verdict]
    }
    puts [format "widest change of the branch ratio %+.2f%% at %s" {*}$widest]

    # The sizing script's margins at TT, 27 C and the corner's supply
    set predictions [file join $sizing predictions.txt]
    set supply [sizing::name [dict get $corners tt vdd]]
    set compared 0
    foreach {device bench} {reference reference cascode_in cascode_in output output cascode_out cascode_out header header1} {
        set predicted [expr {[sizing::figure $sizing predictions.txt margin_mv_tt_$device] / 1000.0}]
        set key tt_${nominal}_$supply
        set simulated [expr {[sizing::figure $runs headroom_tt.txt vds_${bench}_$key] - [sizing::figure $runs headroom_tt.txt vdss_${bench}_$key]}]
        set verdict pass
        if {$predicted <= 0 || $simulated <= 0 || $simulated / $predicted > $margin_factor || $predicted / $simulated > $margin_factor} {
            set verdict MISS
            incr missed
        }
        incr compared
        puts [format "margin of %s at tt, %s C, %s V   bench %.0f mV   sizing script %.0f mV   allowed a factor of %g   %s" \
            [string toupper $device] $nominal $supply [expr {1000 * $simulated}] [expr {1000 * $predicted}] $margin_factor $verdict]
    }
    puts "branch-headroom: $checked margins, $ratios ratios and $compared predictions, $missed missed"
    return $missed
}

proc branch::noise {runs spec sizing_runs} {
    variable prediction_limit
    variable bypass_open
    set cold [dict get $spec temperature_low]
    set hot [dict get $spec temperature_high]
    set rows {}
    foreach run {noise noise_unfiltered} {
        set path [file join $runs $run.txt]
        set frequency [sizing::figure $runs $run.txt frequency_hz]
        if {abs($frequency - $sizing::noise_frequency) > 1e-6 * $sizing::noise_frequency} {
            sizing::fail [format "%s: noise at %.3g Hz, not %.3g Hz" $path $frequency $sizing::noise_frequency]
        }
        set density [sizing::figure $runs $run.txt noise_pa]
        if {$density <= 0} {
            sizing::fail [format "%s: noise density %g pA/rtHz" $path $density]
        }
        foreach net {bypass narrow} {
            set level [sizing::figure $runs $run.txt ${net}_v]
            if {$run eq "noise" && $level > $bypass_open} {
                sizing::fail "$path: [string toupper $net] at $level V, so the filter is bypassed at the DC point"
            }
        }
        set bias_p [sizing::figure $runs $run.txt bias_p_v]
        set bias_f [sizing::figure $runs $run.txt bias_f_v]
        if {$run eq "noise_unfiltered" && abs($bias_f - $bias_p) > 1e-6} {
            sizing::fail [format "%s: BIAS_F %.4f V and BIAS_P %.4f V, so they are not tied" $path $bias_f $bias_p]
        }
        dict set rows $run [dict create density $density \
            header [sizing::figure $runs $run.txt header_ua] \
            gate [sizing::figure $runs $run.txt gate_na] \
            bias_p $bias_p bias_f $bias_f]
    }
    foreach run {noise noise_unfiltered} label {"with the filter" "BIAS_F tied to BIAS_P"} {
        set row [dict get $rows $run]
        puts [format "%-22s header current %.1f uA   BIAS_P %.4f V   BIAS_F %.4f V   header gate current %.2f nA   noise at 1 MHz %.2f pA/rtHz (%.3g /rtHz of the current)" \
            $label [dict get $row header] [dict get $row bias_p] [dict get $row bias_f] [dict get $row gate] \
            [dict get $row density] [expr {[dict get $row density] * 1e-12 / ([dict get $row header] * 1e-6)}]]
    }

    # DC error of the filter: its resistor carries the header gates' current
    set shifts {}
    set nominal [sizing::name $sizing::nominal_temperature]
    foreach celsius [list [sizing::name $cold] $nominal [sizing::name $hot]] {
        if {$celsius eq $nominal} {
            set filtered [dict get $rows noise header]
            set tied [dict get $rows noise_unfiltered header]
            set offset [expr {1000 * ([dict get $rows noise bias_f] - [dict get $rows noise bias_p])}]
        } else {
            set filtered [sizing::figure $runs noise.txt header_ua_$celsius]
            set tied [sizing::figure $runs noise_unfiltered.txt header_ua_$celsius]
            set offset [sizing::figure $runs noise.txt offset_mv_$celsius]
        }
        if {$tied <= 0} {
            sizing::fail "[file join $runs noise_unfiltered.txt]: no header current at $celsius C"
        }
        lappend shifts [format "%+.2f%% at %s C (BIAS_F %+.2f mV from BIAS_P)" [expr {100 * ($filtered / $tied - 1)}] $celsius $offset]
    }
    puts "DC header current with the filter against BIAS_F tied: [join $shifts {, }]"

    set simulated [expr {[dict get $rows noise density] / [dict get $rows noise_unfiltered density]}]
    set resistance [expr {[sizing::figure $sizing_runs predictions.txt filter_kohm_tt] * 1e3}]
    set filter [sizing::filter $sizing_runs $resistance]
    set predicted [dict get $filter ratio]
    set distance [expr {100 * ($predicted / $simulated - 1)}]
    set verdict pass
    set missed 0
    if {abs($distance) > $prediction_limit} {
        set verdict MISS
        set missed 1
    }
    puts [format "ratio filtered over unfiltered   simulated %.4f (%.1f dB)   sizing script %.4f (%.1f dB)   %+.1f%%   limit %s%%   %s" \
        $simulated [expr {20 * log10($simulated)}] $predicted [expr {20 * log10($predicted)}] \
        $distance $prediction_limit $verdict]
    puts "branch-noise: 1 ratio, $missed missed"
    return $missed
}

proc branch::main {arguments} {
    global root
    set options [dict create \
        --limits [file join $root signoff texring.limits.toml] \
        --points {} --supply {} --headroom {} --noise {} \
        --sizing [file join $root build sizing]]
    set options [sizing::options $options $arguments]
    set limits [dict get $options --limits]
    set spec [sizing::specification $limits]
    set corners [corners $limits]
    if {[dict get $options --points] ne ""} {
        write_points [dict get $options --points] $spec $corners
        return 0
    }
    if {[dict get $options --supply] ne ""} {
        return [supply [dict get $options --supply] $spec]
    }
    if {[dict get $options --headroom] ne ""} {
        return [headroom [dict get $options --headroom] $spec $corners [dict get $options --sizing]]
    }
    if {[dict get $options --noise] ne ""} {
        return [noise [dict get $options --noise] $spec [dict get $options --sizing]]
    }
    sizing::fail "give --points, --supply, --headroom or --noise"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {branch::main $argv} status options]} {
        if {[dict get $options -errorcode] eq "SIZING"} {
            puts stderr "branch: $status"
            exit 1
        }
        return -options $options $status
    }
    exit [expr {$status > 0 ? 2 : 0}]
}
