# Sizes of the ringosc cells from the specification and the sizing runs of make size

package require Tcl 8.6

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Ring current and its feed, from the current budget. BIAS_P carries a
    # quarter of the header current so that its line settles within the
    # start-up, and the copy device carries twice a core branch's current.
    variable header_current 400e-6
    variable headers 5
    variable header_fingers 16
    variable bias_current 100e-6
    variable branch_current 10e-6
    variable copy_current 20e-6

    # Header fingers keep W/L at 8 and only the length is chosen. At W/L 5
    # the overdrive was 0.131 V at ss, -40 C, and W/L 8 brings it near DR8's
    # 0.1 V and lifts BIAS_P for the BIAS_P branch's cascode. The decks hold
    # four candidate circuits, so the list has four lengths.
    variable header_ratio 8
    variable header_lengths {0.5 1.0 1.5 2.0}

    # Stand-in ring stage per finger pair, W and L in um
    variable stage_pmos {w 3.0 l 0.13}
    variable stage_nmos {w 1.5 l 0.13}
    variable stages 5

    # Fixed rails of the charge deck, in V
    variable charge_rails {0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95}

    # Ring currents at the nominal temperature for the exponent of f ~ I^alpha,
    # 10% either side of the header current
    variable probe_currents {360 400 440}
    variable nominal_temperature 27

    # Q1 currents of the reference deck, in uA
    variable q1_currents {1.0 1.5 2.0 2.5 3.0 3.5 4.0 5.0 6.0}

    # Cascoded NMOS mirror of the BIAS_P branch, 1 unit in and 5 out
    variable mirror_unit {w 4.0 l 1.0 fingers 2}
    variable mirror_input_units 1

    # L4 asks for this saturation margin on every mirror and header device
    variable headroom_margin 0.050

    # DR8 widens the headers until their overdrive is near this at the
    # slow end, which the script prints beside PSP's Vgs - Vth
    variable overdrive_plan 0.1

    # The schematic is centred this far above the specification's centre
    # frequency, for the wiring on the ring nodes and the slicer's input
    # that it lacks: about 3 fF a node against the stage's 107 fF. It
    # stands until ring5's extraction measures it (design review L7).
    variable wiring_allowance 0.03

    # R1 and R2 are rounded to whole rppd units for the law and the centre
    # together. A pair's score is the larger of its slope error over the
    # first and its frequency error over the second.
    variable slope_tolerance 50e-6
    variable centre_tolerance 0.02

    # The header takes half of the pushing row and leaves the other half
    # to the reference (design review L2)
    variable header_push_share 0.5

    # Supply step of the push bench and the step the row is scaled to, in V
    variable push_step 0.06
    variable push_scale 0.1

    # Sizes this script carries unchanged into params.tcl until it derives them
    variable carried {
        unit(pmos) {w 2.5 l 0.5 fingers 4}
        unit(nmos) {w 2.0 l 1.0 fingers 2}
        unit(rppd) {w 1.0 l 11.6}
        hdr_mirror(rows) 2
        core_nmirror(rows) 1
        iref_pair(units) 4
        iref_pair(rows) 2
        iref_npn(ratio) 8
        iref_cc(w) 10.0
        iref_cc(l) 10.0
        iref_cc(units) 10
        iref_cc(columns) 5
        iref_r1(rows) 1
        iref_r2(rows) 2
        iref(core_fingers) 4
        iref(core_unit) {w 7.5 l 1.5 fingers 1}
        iref(copy_fingers) 8
        iref(kick_sense_fingers) 1
        iref(node_a_units) 7
        iref(filter_units) 4
        iref(tail) {w 4.0 l 1.0 fingers 1}
        iref(tail_boost) {w 4.0 l 1.0 fingers 3}
        iref(switch_p) {w 1.0 l 0.13 fingers 1}
        iref(switch_n) {w 0.5 l 0.13 fingers 1}
        iref(reset_pcore) {w 4.0 l 0.13 fingers 1}
        iref(reset_bias_p) {w 12.0 l 0.13 fingers 1}
        iref(reset_a) {w 1.0 l 0.13 fingers 1}
        iref(sense_a) {w 0.5 l 0.5 fingers 1}
        iref(weak_pull_up) {w 0.15 l 10.0 fingers 1}
        iref(store_side) 6.0
        iref(pull_down) {w 1.0 l 0.5 fingers 1}
        iref(lift_a) {w 4.0 l 0.5 fingers 1}
        iref(lift_b) {w 0.5 l 0.5 fingers 1}
        iref(weak_pull_down) {w 0.15 l 4.0 fingers 1}
        iref(kick_reference) {w 1.0 l 1.0 fingers 1}
        iref(kick) {w 3.0 l 0.13 fingers 1}
        iref(ramp_fast) {w 0.15 l 5.0 fingers 1}
        iref(ramp) {w 0.15 l 20.0 fingers 1}
        iref(ramp_side) 5.0
        iref(slow_edge) {w 0.15 l 2.0 fingers 1}
        iref(bypass) {w 40.0 l 0.13 fingers 1}
        iref(bypass_narrow) {w 1.0 l 0.13 fingers 1}
        iref(filter_resistor) {w 0.5 l 20.0}
        slicer(slice_p) {w 1.5 l 0.13 fingers 1}
        slicer(slice_n) {w 0.75 l 0.13 fingers 1}
        slicer(drive_p) {w 2.0 l 0.13 fingers 1}
        slicer(drive_n) {w 1.0 l 0.13 fingers 1}
        slicer(pass_p) {w 0.8 l 0.13 fingers 1}
        slicer(pass_n) {w 0.4 l 0.13 fingers 1}
        slicer(shift_p) {w 2.0 l 0.13 fingers 1}
        slicer(shift_n) {w 2.0 l 0.13 fingers 1}
        slicer(keeper) {w 0.15 l 1.0 fingers 1}
        slicer(delay_p) {w 1.0 l 0.13 fingers 1}
        slicer(delay_n) {w 0.5 l 0.13 fingers 1}
        slicer(reset) {w 0.3 l 0.13 fingers 1}
        clk_buffer(gate_p) {w 1.0 l 0.13 fingers 1}
        clk_buffer(gate_n) {w 1.0 l 0.13 fingers 1}
        clk_buffer(stage_p) {w 2.5 l 0.13 fingers 1}
        clk_buffer(stage_n) {w 1.25 l 0.13 fingers 1}
        clk_buffer(fingers) {1 1 4}
    }

    # Slicer devices whose gates swing to VR; every other one swings to VDD
    variable slicer_rail_devices {slicer(slice_p) slicer(slice_n) slicer(drive_p) slicer(drive_n)
        slicer(pass_p) slicer(pass_n) slicer(shift_n)}

    variable boltzmann_over_charge 8.617333262e-5
    variable boltzmann 1.380649e-23

    # Offset of the header current noise that the filter's figure is taken
    # at, in Hz (design review DR6)
    variable noise_frequency 1e6
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

proc sizing::slurp {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Limits file

# The few TOML forms the limits file uses: tables of arrays, keys with
# strings, numbers, booleans, flat arrays and inline tables, one a line
proc sizing::read_limits {path} {
    set limits [dict create top {}]
    set table top
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set text [string trim [strip_comment $line]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $text -> name]} {
            dict lappend limits $name {}
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key rest]} {
            fail "$path line $number: cannot parse '$line'"
        }
        if {[catch {toml_value $rest} parsed] || [lindex $parsed 1] != [string length $rest]} {
            fail "$path line $number: cannot parse the value of $key: '$rest'"
        }
        set value [lindex $parsed 0]
        if {$table eq "top"} {
            if {[dict exists $limits top $key]} {
                fail "$path line $number: $key given twice"
            }
            dict set limits top $key $value
        } else {
            set entries [dict get $limits $table]
            set last [lindex $entries end]
            if {[dict exists $last $key]} {
                fail "$path line $number: $key given twice in one \[\[$table\]\]"
            }
            dict set last $key $value
            dict set limits $table [lreplace $entries end end $last]
        }
    }
    return $limits
}

# The line without a comment, keeping a # inside a string
proc sizing::strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# One value at the start of TEXT: returns the value and the index after it
proc sizing::toml_value {text {start 0}} {
    set i [skip_space $text $start]
    set char [string index $text $i]
    if {$char eq "\""} {
        set end [string first "\"" $text [expr {$i + 1}]]
        if {$end < 0} {
            error "unterminated string"
        }
        return [list [string range $text [expr {$i + 1}] [expr {$end - 1}]] [skip_space $text [expr {$end + 1}]]]
    }
    if {$char eq "\["} {
        set items {}
        set i [skip_space $text [expr {$i + 1}]]
        while {[string index $text $i] ne "\]"} {
            lassign [toml_value $text $i] item i
            lappend items $item
            if {[string index $text $i] eq ","} {
                set i [skip_space $text [expr {$i + 1}]]
            } elseif {[string index $text $i] ne "\]"} {
                error "expected , or \] at $i"
            }
        }
        return [list $items [skip_space $text [expr {$i + 1}]]]
    }
    if {$char eq "\{"} {
        set table {}
        set i [skip_space $text [expr {$i + 1}]]
        while {[string index $text $i] ne "\}"} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=} [string range $text $i end] match key]} {
                error "expected a key at $i"
            }
            lassign [toml_value $text [expr {$i + [string length $match]}]] item i
            dict set table $key $item
            if {[string index $text $i] eq ","} {
                set i [skip_space $text [expr {$i + 1}]]
            } elseif {[string index $text $i] ne "\}"} {
                error "expected , or \} at $i"
            }
        }
        return [list $table [skip_space $text [expr {$i + 1}]]]
    }
    if {[regexp {^(true|false)} [string range $text $i end] word]} {
        return [list [expr {$word eq "true"}] [skip_space $text [expr {$i + [string length $word]}]]]
    }
    if {[regexp {^[-+]?[0-9][0-9_]*(\.[0-9]+)?([eE][-+]?[0-9]+)?} [string range $text $i end] word]
        && [string is double -strict [string map {_ {}} $word]]} {
        return [list [string map {_ {} + {}} $word] [skip_space $text [expr {$i + [string length $word]}]]]
    }
    error "unknown value at $i"
}

proc sizing::skip_space {text i} {
    while {[string is space -strict [string index $text $i]]} {
        incr i
    }
    return $i
}

# The entry of an array of tables with the given name
proc sizing::entry {limits path table name} {
    if {[dict exists $limits $table]} {
        foreach entry [dict get $limits $table] {
            if {[dict exists $entry name] && [dict get $entry name] eq $name} {
                return $entry
            }
        }
    }
    fail "$path: no \[\[$table\]\] named $name"
}

proc sizing::field {entry path what args} {
    if {![dict exists $entry {*}$args]} {
        fail "$path: $what has no [join $args .]"
    }
    return [dict get $entry {*}$args]
}

proc sizing::numbers {values path what} {
    if {[llength $values] == 0} {
        fail "$path: $what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$path: $what holds '$value', not a number"
        }
    }
    return $values
}

# What the sizing needs from the specification
proc sizing::specification {path} {
    set limits [read_limits $path]

    set frequency [entry $limits $path spec frequency]
    set low [field $frequency $path "spec frequency" min]
    set high [field $frequency $path "spec frequency" max]
    set supplies [numbers [field $frequency $path "spec frequency" at vdd] $path "spec frequency's at.vdd"]
    numbers [list $low $high] $path "spec frequency's min and max"

    set drift [entry $limits $path spec drift]
    set temperatures [numbers [field $drift $path "spec drift" at temp] $path "spec drift's at.temp"]
    set drift_max [numbers [field $drift $path "spec drift" max] $path "spec drift's max"]

    set pushing [entry $limits $path spec pushing]
    set push_max [numbers [field $pushing $path "spec pushing" max] $path "spec pushing's max"]
    set points {}
    foreach name [field $pushing $path "spec pushing" corners] {
        set corner [entry $limits $path corner $name]
        set process [field $corner $path "corner $name" process]
        foreach celsius [numbers [field $pushing $path "spec pushing" at temp] $path "spec pushing's at.temp"] {
            foreach supply [numbers [field $pushing $path "spec pushing" at vdd] $path "spec pushing's at.vdd"] {
                lappend points [list $process $celsius $supply]
            }
        }
    }

    set corners {}
    foreach name {tt ss ff} {
        set corner [entry $limits $path corner $name]
        dict set corners $name [dict create \
            process [field $corner $path "corner $name" process] \
            temp [numbers [field $corner $path "corner $name" temp] $path "corner $name's temp"] \
            vdd [numbers [field $corner $path "corner $name" vdd] $path "corner $name's vdd"]]
    }

    return [dict create \
        frequency_min $low frequency_max $high \
        centre [expr {($low + $high) / 2.0}] \
        supply_low [tcl::mathfunc::min {*}$supplies] supply_high [tcl::mathfunc::max {*}$supplies] \
        temperature_low [tcl::mathfunc::min {*}$temperatures] \
        temperature_high [tcl::mathfunc::max {*}$temperatures] \
        drift_max $drift_max push_max $push_max push_points $points corners $corners]
}

# Figures of the runs

# Every line of a run's figure file is NAME = NUMBER
proc sizing::read_figures {path} {
    if {![file isfile $path]} {
        fail "$path: no such file (make size runs the decks that write it)"
    }
    set figures [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z0-9_.+-]*) = (\S+)$} $line -> name value]
            || ![string is double -strict $value] || [string is alpha [string trimleft $value -+]]} {
            fail "$path line $number: cannot parse '$line'"
        }
        if {[dict exists $figures $name]} {
            fail "$path line $number: $name given twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        fail "$path: no figures"
    }
    return $figures
}

proc sizing::figure {runs file name} {
    variable figures
    set path [file join $runs $file]
    if {![info exists figures($path)]} {
        set figures($path) [read_figures $path]
    }
    if {![dict exists $figures($path) $name]} {
        fail "$path: no figure $name"
    }
    return [expr {double([dict get $figures($path) $name])}]
}

# Linear interpolation of Y at X over points sorted by X
proc sizing::interpolate {xs ys x what} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    fail "$what: [format %.4g $x] lies outside [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs end]]"
}

# A number as the decks' names print it: ngspice reads the loop values as
# numbers and prints them back in %g form, so 0.60 becomes 0.6
proc sizing::name {value} {
    return [format %g $value]
}

# a. Stage size from the switched charge of one finger pair

# Rising frequency and current with the rail, one finger pair an inverter
proc sizing::charge_table {runs} {
    variable charge_rails
    set frequencies {}
    set currents {}
    foreach rail $charge_rails {
        lappend frequencies [figure $runs charge.txt f_ghz_[name $rail]]
        lappend currents [figure $runs charge.txt i_ua_[name $rail]]
    }
    for {set i 1} {$i < [llength $charge_rails]} {incr i} {
        if {[lindex $frequencies $i] <= [lindex $frequencies $i-1]
            || [lindex $currents $i] <= [lindex $currents $i-1]} {
            fail "[file join $runs charge.txt]: frequency and current do not rise with the rail\
                between [lindex $charge_rails $i-1] and [lindex $charge_rails $i] V"
        }
    }
    return [list $charge_rails $frequencies $currents]
}

proc sizing::stage {runs spec} {
    variable header_current
    variable stages
    lassign [charge_table $runs] rails frequencies currents
    set path [file join $runs charge.txt]
    set centre [dict get $spec centre]

    # Rail and finger-pair current at the centre frequency
    set rail [interpolate $frequencies $rails $centre "$path, the rail for $centre GHz"]
    set pair_ua [interpolate $rails $currents $rail "$path, the pair current"]
    set capacitance [expr {$header_current / ($stages * $rail * $centre * 1e9)}]
    set pair_charge [expr {$pair_ua * 1e-6 / ($stages * $centre * 1e9)}]
    set pair_capacitance [expr {$pair_charge / $rail}]
    set exact [expr {$capacitance / $pair_capacitance}]

    # Of the two whole finger counts either side, the one nearer the centre
    set best {}
    foreach fingers [whole_either_side $exact] {
        set share [expr {$header_current * 1e6 / $fingers}]
        set predicted_rail [interpolate $currents $rails $share "$path, the rail at $share uA a pair"]
        set predicted [interpolate $rails $frequencies $predicted_rail "$path, the frequency"]
        set miss [expr {abs($predicted - $centre)}]
        if {$best eq "" || $miss < [dict get $best miss]} {
            set best [dict create fingers $fingers rail $predicted_rail frequency $predicted miss $miss]
        }
    }
    return [dict merge $best [dict create exact $exact capacitance $capacitance \
        pair_charge $pair_charge pair_capacitance $pair_capacitance centre_rail $rail]]
}

# b. Ring exponent and the header current for the centre frequency

proc sizing::alpha {runs corner} {
    variable probe_currents
    variable nominal_temperature
    set low [lindex $probe_currents 0]
    set high [lindex $probe_currents end]
    set file ring_$corner.txt
    set f_low [figure $runs $file f_ghz_${corner}_${nominal_temperature}_$low]
    set f_high [figure $runs $file f_ghz_${corner}_${nominal_temperature}_$high]
    if {$f_low <= 0 || $f_high <= $f_low} {
        fail "[file join $runs $file]: the ring at $corner does not speed up from $low to $high uA\
            ($f_low and $f_high GHz)"
    }
    return [expr {log($f_high / $f_low) / log(double($high) / $low)}]
}

proc sizing::ring_frequency {runs corner celsius} {
    variable header_current
    set microamps [expr {int(round($header_current * 1e6))}]
    set celsius [name $celsius]
    set f [figure $runs ring_$corner.txt f_ghz_${corner}_${celsius}_$microamps]
    if {$f <= 0} {
        fail "[file join $runs ring_$corner.txt]: the ring stopped at $corner, $celsius C, $microamps uA"
    }
    return $f
}

proc sizing::ring_rail {runs corner celsius} {
    variable header_current
    set microamps [expr {int(round($header_current * 1e6))}]
    return [figure $runs ring_$corner.txt vr_${corner}_[name $celsius]_$microamps]
}

proc sizing::current {runs spec} {
    variable header_current
    variable branch_current
    variable nominal_temperature
    variable wiring_allowance
    set alpha [alpha $runs tt]
    set f [ring_frequency $runs tt $nominal_temperature]
    set needed [expr {$header_current * pow([dict get $spec centre] / $f, 1.0 / $alpha)}]
    set target [expr {[dict get $spec centre] * (1 + $wiring_allowance)}]
    set allowed [expr {$header_current * pow($target / $f, 1.0 / $alpha)}]
    return [dict create alpha $alpha frequency $f rail [ring_rail $runs tt $nominal_temperature] current $needed \
        target $target target_current $allowed branch [expr {$allowed * $branch_current / $header_current}]]
}

# The ring at TT with the rounded design's header current: the frequency
# scaled from the stage's by f ~ I^alpha, and VR where a finger pair of the
# charge deck draws its share of that current
proc sizing::ring_prediction {runs stage current mix} {
    variable header_current
    variable branch_current
    set header [expr {$header_current * [dict get $mix branch] / $branch_current}]
    set frequency [expr {[dict get $stage frequency] * pow([dict get $mix branch] / $branch_current, [dict get $current alpha])}]
    lassign [charge_table $runs] rails frequencies currents
    set share [expr {$header * 1e6 / [dict get $stage fingers]}]
    set rail [interpolate $currents $rails $share "[file join $runs charge.txt], the rail at $share uA a pair"]
    return [dict create header $header frequency $frequency rail $rail]
}

# c. Temperature law of the ring at constant current

proc sizing::temperature_law {runs spec corner} {
    variable nominal_temperature
    set low [dict get $spec temperature_low]
    set high [dict get $spec temperature_high]
    set f_low [ring_frequency $runs $corner $low]
    set f_nominal [ring_frequency $runs $corner $nominal_temperature]
    set f_high [ring_frequency $runs $corner $high]
    set slope [expr {($f_high - $f_low) / ($f_nominal * ($high - $low))}]
    set alpha [alpha $runs $corner]
    return [dict create low [expr {$f_low / $f_nominal - 1}] high [expr {$f_high / $f_nominal - 1}] \
        slope $slope alpha $alpha current_slope [expr {-$slope / $alpha}]]
}

# d. R2/R1 mix of the reference

proc sizing::thermal_voltage {celsius} {
    variable boltzmann_over_charge
    return [expr {$boltzmann_over_charge * ($celsius + 273.15)}]
}

# Vbe of Q1 at its current, linear in log current between the deck's points
proc sizing::vbe {runs celsius amps} {
    variable q1_currents
    set logs {}
    set values {}
    foreach microamps $q1_currents {
        lappend logs [expr {log($microamps * 1e-6)}]
        lappend values [expr {[figure $runs reference.txt vbe_mv_[name $celsius]_[name $microamps]] / 1000.0}]
    }
    return [interpolate $logs $values [expr {log($amps)}] \
        "[file join $runs reference.txt], log of the Q1 current at $celsius C"]
}

# rppd unit at CELSIUS over the unit at the nominal temperature
proc sizing::resistance_ratio {runs celsius} {
    variable nominal_temperature
    set unit [figure $runs reference.txt rppd_ohm_[name $celsius]]
    set nominal [figure $runs reference.txt rppd_ohm_$nominal_temperature]
    if {$unit <= 0 || $nominal <= 0} {
        fail "[file join $runs reference.txt]: rppd unit of $unit ohm at $celsius C"
    }
    return [expr {$unit / $nominal}]
}

# Branch current and Q1 current at CELSIUS for R1 and R2 at the nominal temperature
proc sizing::branch {runs celsius r1 r2} {
    variable carried
    set ratio [dict get $carried iref_npn(ratio)]
    set scale [resistance_ratio $runs $celsius]
    set q1 [expr {[thermal_voltage $celsius] * log($ratio) / ($r1 * $scale)}]
    set current [expr {$q1 + [vbe $runs $celsius $q1] / ($r2 * $scale)}]
    return [list $current $q1]
}

proc sizing::mix {runs spec slope branch_current alpha} {
    variable carried
    variable nominal_temperature
    variable slope_tolerance
    variable centre_tolerance
    set ratio [dict get $carried iref_npn(ratio)]
    set low [dict get $spec temperature_low]
    set high [dict get $spec temperature_high]

    # Linear in 1/R1 and 1/R2 once Vbe is known; Vbe follows Q1's current
    set q1 [dict create $low 2.5e-6 $nominal_temperature 2.5e-6 $high 2.5e-6]
    for {set pass 0} {$pass < 30} {incr pass} {
        foreach celsius [list $low $nominal_temperature $high] {
            set scale($celsius) [resistance_ratio $runs $celsius]
            set ptat($celsius) [expr {[thermal_voltage $celsius] * log($ratio) / $scale($celsius)}]
            set ctat($celsius) [expr {[vbe $runs $celsius [dict get $q1 $celsius]] / $scale($celsius)}]
        }
        set a11 $ptat($nominal_temperature)
        set a12 $ctat($nominal_temperature)
        set a21 [expr {$ptat($high) - $ptat($low)}]
        set a22 [expr {$ctat($high) - $ctat($low)}]
        set b1 $branch_current
        set b2 [expr {$slope * ($high - $low) * $branch_current}]
        set determinant [expr {$a11 * $a22 - $a12 * $a21}]
        set x [expr {($b1 * $a22 - $a12 * $b2) / $determinant}]
        set y [expr {($a11 * $b2 - $a21 * $b1) / $determinant}]
        if {$x <= 0 || $y <= 0} {
            fail "no positive R1 and R2 give [format %.0f [expr {$slope * 1e6}]] ppm/K\
                at [format %.1f [expr {$branch_current * 1e6}]] uA"
        }
        foreach celsius [list $low $nominal_temperature $high] {
            dict set q1 $celsius [expr {$ptat($celsius) * $x}]
        }
    }
    set r1 [expr {1.0 / $x}]
    set r2 [expr {1.0 / $y}]

    # Of the whole rppd unit counts either side of R1 and R2, the pair of
    # the least score, the first of equals
    set unit [figure $runs reference.txt rppd_ohm_$nominal_temperature]
    set best {}
    foreach r1_units [whole_either_side [expr {$r1 / $unit}]] {
        foreach r2_units [whole_either_side [expr {$r2 / $unit}]] {
            set rounded {}
            foreach celsius [list $low $nominal_temperature $high] {
                dict set rounded $celsius [lindex [branch $runs $celsius \
                    [expr {$r1_units * $unit}] [expr {$r2_units * $unit}]] 0]
            }
            set nominal [dict get $rounded $nominal_temperature]
            set rounded_slope [expr {([dict get $rounded $high] - [dict get $rounded $low]) / ($nominal * ($high - $low))}]
            set frequency_error [expr {pow($nominal / $branch_current, $alpha) - 1}]
            set score [expr {max(abs($rounded_slope - $slope) / $slope_tolerance,
                abs($frequency_error) / $centre_tolerance)}]
            if {$best eq "" || $score < [dict get $best score]} {
                set best [dict create r1_units $r1_units r2_units $r2_units branch $nominal \
                    currents $rounded slope $rounded_slope frequency_error $frequency_error score $score]
            }
        }
    }
    return [dict merge $best [dict create r1 $r1 r2 $r2 unit $unit asked $branch_current \
        ptat_share [expr {$ptat($nominal_temperature) * $x / $branch_current}] \
        q1 [dict get $q1 $nominal_temperature]]]
}

# Whether the rounded R1 and R2 keep the frequency within the centre tolerance
proc sizing::centre_verdict {mix} {
    variable centre_tolerance
    return [verdict [expr {abs([dict get $mix frequency_error])}] {} $centre_tolerance]
}

proc sizing::whole_either_side {value} {
    return [lsort -unique -integer [list [expr {max(1, int(floor($value)))}] [expr {max(1, int(ceil($value)))}]]]
}

# e. Header length from the pushing with an ideal BIAS_P current

# Pushing in % per 100 mV of the ring at one point for one candidate
proc sizing::pushing {runs process celsius supply candidate alpha} {
    variable push_step
    variable push_scale
    set celsius [name $celsius]
    set file ring_$process.txt
    set stepped [name [expr {$supply + $push_step}]]
    set supply [name $supply]
    set before [figure $runs $file header_ua_${process}_${celsius}_${supply}_$candidate]
    set after [figure $runs $file header_ua_${process}_${celsius}_${stepped}_$candidate]
    if {$before <= 0} {
        fail "[file join $runs $file]: no header current at $process, $celsius C, $supply V"
    }
    return [expr {100 * $alpha * abs($after / $before - 1) * $push_scale / $push_step}]
}

proc sizing::header_length {runs spec} {
    variable header_lengths
    variable header_push_share
    set limit [expr {$header_push_share * [dict get $spec push_max]}]
    set candidates {}
    set chosen {}
    foreach length $header_lengths candidate {1 2 3 4} {
        set worst {}
        foreach point [dict get $spec push_points] {
            lassign $point process celsius supply
            set value [pushing $runs $process $celsius $supply $candidate [alpha $runs $process]]
            if {$worst eq "" || $value > [lindex $worst 0]} {
                set worst [list $value $process $celsius $supply]
            }
        }
        lappend candidates [list $length {*}$worst]
        if {$chosen eq "" && [lindex $worst 0] <= $limit} {
            set chosen $length
        }
    }
    if {$chosen eq ""} {
        fail "no candidate header length ([join $header_lengths {, }] um) pushes at most $limit% per 100 mV"
    }
    return [dict create length $chosen candidate [expr {[lsearch -exact $header_lengths $chosen] + 1}] \
        limit $limit candidates $candidates]
}

# f. Headroom of the headers and of the BIAS_P branch's mirror

# At the typical point (tt, 27 C, its supply), the slow end (ss, coldest,
# lowest supply) or the fast end (ff, hottest, highest)
proc sizing::headroom {runs spec end candidate} {
    variable nominal_temperature
    if {$end eq "typical"} {
        set process [dict get $spec corners tt process]
        set celsius [name $nominal_temperature]
        set supply [name [dict get $spec corners tt vdd]]
    } elseif {$end eq "slow"} {
        set process [dict get $spec corners ss process]
        set celsius [name [dict get $spec temperature_low]]
        set supply [name [dict get $spec supply_low]]
    } else {
        set process [dict get $spec corners ff process]
        set celsius [name [dict get $spec temperature_high]]
        set supply [name [dict get $spec supply_high]]
    }
    set file ring_$process.txt
    set rail [ring_rail $runs $process $celsius]
    set header_vdss [figure $runs $file header_vdss_${process}_${celsius}_${supply}_$candidate]
    set overdrive [figure $runs $file header_vgt_${process}_${celsius}_${supply}_$candidate]
    set diode_vsg [figure $runs $file diode_vsg_${process}_${celsius}_${supply}_$candidate]
    set reference_vgs [figure $runs $file reference_vgs_${process}_$celsius]
    set reference_vdss [figure $runs $file reference_vdss_${process}_$celsius]
    set cascode_vgs [figure $runs $file cascode_vgs_${process}_$celsius]
    set cascode_vdss [figure $runs $file cascode_vdss_${process}_$celsius]

    # Both sides of the mirror run at one current density, so OUTPUT sits
    # at REFERENCE's Vgs and CASCODE_OUT drops the rest to BIAS_P
    set bias_p [expr {$supply - $diode_vsg}]
    set devices [list \
        HEADER [expr {$supply - $rail}] $header_vdss \
        REFERENCE $reference_vgs $reference_vdss \
        CASCODE_IN $cascode_vgs $cascode_vdss \
        OUTPUT $reference_vgs $reference_vdss \
        CASCODE_OUT [expr {$bias_p - $reference_vgs}] $cascode_vdss]
    set rows {}
    foreach {device vds vdsat} $devices {
        lappend rows [list $device $vds $vdsat [expr {$vds - $vdsat}]]
    }
    return [dict create process $process celsius $celsius supply $supply rows $rows overdrive $overdrive]
}

# Slicer devices of the carried sizes, KEY SIZE pairs, and their deck names
proc sizing::slicer_devices {} {
    variable carried
    set devices {}
    dict for {key value} $carried {
        if {[regexp {^(slicer|clk_buffer)\(} $key] && [dict exists $value w]} {
            lappend devices $key $value
        }
    }
    return $devices
}

proc sizing::device_name {key} {
    return [string map {( _ ) {}} $key]
}

# Gate drive left over each slicer device at the slow end (design review
# DR2): VR or VDD, whichever its gate swings to, less the device's
# threshold from the slicer deck
proc sizing::slicer_headroom {runs spec} {
    variable slicer_rail_devices
    set process [dict get $spec corners ss process]
    set celsius [name [dict get $spec temperature_low]]
    set supply [dict get $spec supply_low]
    set rail [ring_rail $runs $process $celsius]
    set rows {}
    foreach {key size} [slicer_devices] {
        set threshold [figure $runs slicer.txt vth_[device_name $key]]
        set drive [expr {$key in $slicer_rail_devices ? $rail : $supply}]
        set gate [expr {$key in $slicer_rail_devices ? "VR" : "VDD"}]
        lappend rows [list $key $gate $drive [expr {abs($threshold)}] [expr {$drive - abs($threshold)}]]
    }
    return [dict create process $process celsius $celsius supply $supply rail $rail rows $rows]
}

# g. The BIAS_P filter and the header current noise

# Header current noise at the noise frequency with the filter and with
# BIAS_F tied to BIAS_P, from the filter's RESISTANCE at TT and the
# capacitance on BIAS_F (the MIM units and the header gates). The headers' own noise
# passes either way. The noise on BIAS_P reaches the header current through
# the headers' gm, low-passed by the filter, and the resistor adds its own
# thermal noise 4kTR through the same low pass.
proc sizing::filter {runs resistance} {
    variable noise_frequency
    variable boltzmann
    variable nominal_temperature
    set file filter.txt
    set path [file join $runs $file]
    set frequency [figure $runs $file frequency_hz]
    if {abs($frequency - $noise_frequency) > 1e-6 * $noise_frequency} {
        fail [format "%s: noise at %.3g Hz, not %.3g Hz" $path $frequency $noise_frequency]
    }
    set mim [figure $runs $file filter_mim_f]
    set gates [figure $runs $file header_cgg_f]
    set gm [figure $runs $file header_gm_s]
    set own [expr {[figure $runs $file header_own_pa] * 1e-12}]
    set bias_p [expr {[figure $runs $file bias_p_nv] * 1e-9}]
    foreach {name value} [list filter_mim_f $mim header_cgg_f $gates header_gm_s $gm] {
        if {$value <= 0} {
            fail [format "%s: %s is %g, not positive" $path $name $value]
        }
    }
    if {$resistance <= 0} {
        fail [format "the filter's resistance is %g ohm, not positive" $resistance]
    }
    set capacitance [expr {$mim + $gates}]
    set corner [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance)}]
    set pass [expr {1.0 / (1 + pow($noise_frequency / $corner, 2))}]
    set kelvin [expr {$nominal_temperature + 273.15}]
    set resistor [expr {$gm * sqrt(4 * $boltzmann * $kelvin * $resistance * $pass)}]
    set carried [expr {$gm * $bias_p}]
    set unfiltered [expr {sqrt($own ** 2 + $carried ** 2)}]
    set filtered [expr {sqrt($own ** 2 + $resistor ** 2 + $carried ** 2 * $pass)}]
    return [dict create resistance $resistance capacitance $capacitance mim $mim gates $gates \
        corner $corner gm $gm own $own resistor $resistor carried $carried \
        passed [expr {$carried * sqrt($pass)}] unfiltered $unfiltered filtered $filtered \
        ratio [expr {$filtered / $unfiltered}]]
}

# Output

proc sizing::verdict {value low high} {
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        return outside
    }
    return within
}

# Writes the deck sizes that need no run
proc sizing::write_sizes {path spec} {
    variable header_current
    variable stage_pmos
    variable stage_nmos
    variable carried
    variable charge_rails
    variable probe_currents
    variable nominal_temperature
    variable q1_currents
    variable push_step
    set supplies {}
    foreach point [dict get $spec push_points] {
        set supply [lindex $point 2]
        lappend supplies [format %.2f $supply] [format %.2f [expr {$supply + $push_step}]]
    }
    lappend supplies [format %.2f [dict get $spec supply_low]] [format %.2f [dict get $spec supply_high]] \
        [name [dict get $spec corners tt vdd]]
    set temperatures [lsort -real -unique [list [dict get $spec temperature_low] \
        $nominal_temperature [dict get $spec temperature_high]]]
    set handle [open $path w]
    puts $handle "* Deck sizes and points, written by design/ringosc/sizing.tcl"
    puts $handle ".param wp=[dict get $stage_pmos w] wn=[dict get $stage_nmos w]"
    puts $handle ".param rppd_w=[dict get [dict get $carried unit(rppd)] w] rppd_l=[dict get [dict get $carried unit(rppd)] l]"
    foreach {key size} [slicer_devices] {
        puts $handle ".param [device_name $key]_w=[dict get $size w] [device_name $key]_l=[dict get $size l]"
    }
    puts $handle ".control"
    puts $handle "set rails = ( $charge_rails )"
    puts $handle "set probe_currents = ( $probe_currents )"
    puts $handle "set header_microamps = [expr {int(round($header_current * 1e6))}]"
    puts $handle "set nominal = $nominal_temperature"
    puts $handle "set temperatures = ( [lmap t $temperatures {name $t}] )"
    puts $handle "set supplies = ( [lsort -real -unique $supplies] )"
    puts $handle "set q1_currents = ( $q1_currents )"
    puts $handle ".endc"
    close $handle
}

# Writes the stage and the candidates for the ring decks
proc sizing::write_stage {path stage} {
    variable header_ratio
    variable header_lengths
    variable header_fingers
    variable bias_current
    variable mirror_unit
    variable mirror_input_units
    variable copy_current
    set diode [diode_fingers]
    set handle [open $path w]
    puts $handle "* Stage and candidate sizes, written by design/ringosc/sizing.tcl"
    puts $handle ".param fingers=[dict get $stage fingers]"
    set lengths {}
    foreach length $header_lengths candidate {1 2 3 4} {
        lappend lengths header_l$candidate=$length
    }
    puts $handle ".param header_ratio=$header_ratio [join $lengths]"
    puts $handle ".param diode=$diode header=$header_fingers bias=$bias_current"
    puts $handle ".param mirror_w=[dict get $mirror_unit w] mirror_l=[dict get $mirror_unit l]\
        mirror_fingers=[expr {$mirror_input_units * [dict get $mirror_unit fingers]}] copy=$copy_current"
    close $handle
}

# Fingers of the BIAS_P diode at the header's current density
proc sizing::diode_fingers {} {
    variable header_fingers
    variable bias_current
    variable header_current
    variable headers
    set exact [expr {$header_fingers * $bias_current / ($header_current / $headers)}]
    if {abs($exact - round($exact)) > 1e-9 || round($exact) % 2} {
        fail "the BIAS_P diode would have $exact fingers, not a whole number of two-finger units"
    }
    return [expr {int(round($exact))}]
}

proc sizing::write_params {path stage length mix filter_units} {
    variable carried
    variable header_ratio
    variable header_fingers
    variable headers
    variable mirror_unit
    variable mirror_input_units
    variable bias_current
    variable copy_current
    variable stage_pmos
    variable stage_nmos
    set reference [expr {[diode_fingers] / 2}]
    set output [expr {$mirror_input_units * round($bias_current / $copy_current)}]
    set w [format %.1f [expr {$header_ratio * $length}]]
    set l [format %.1f $length]
    set lines [list \
        "# Sizes of the ringosc cells, written by design/ringosc/sizing.tcl (make size)" \
        "" \
        "# Leaf units of the mirrors. The reference's opamp load uses unit(pmos), iref_pair" \
        "# unit(nmos), hdr_mirror unit(pmos_long) and core_nmirror unit(nmos_wide)." \
        "set unit(pmos) [list [dict get $carried unit(pmos)]]" \
        "set unit(nmos) [list [dict get $carried unit(nmos)]]" \
        "set unit(pmos_long) {w $w l $l fingers 2}" \
        "set unit(nmos_wide) [list $mirror_unit]" \
        "" \
        "# Stand-in ring: one finger pair of each stage's inverter, and the fingers a stage" \
        "set unit(ring_pmos) {w [dict get $stage_pmos w] l [dict get $stage_pmos l] fingers 1}" \
        "set unit(ring_nmos) {w [dict get $stage_nmos w] l [dict get $stage_nmos l] fingers 1}" \
        "set ring5(fingers) [dict get $stage fingers]" \
        "" \
        "# hdr_mirror: BIAS_P diode at [expr {round($bias_current * 1e6)}] uA and five ring headers on" \
        "# BIAS_F, in units of pmos_long. In two rows of 25 every device keeps" \
        "# one centroid in the middle of each row." \
        "set hdr_mirror(reference) $reference" \
        "set hdr_mirror(header) [expr {$header_fingers / 2}]" \
        "set hdr_mirror(headers) $headers" \
        "set hdr_mirror(rows) [dict get $carried hdr_mirror(rows)]" \
        "" \
        "# core_nmirror: the [expr {round($copy_current * 1e6)}] uA copy on NCOPY into the BIAS_P diode, 1:[expr {$output / $mirror_input_units}], in" \
        "# units of nmos_wide. Each cascode has the units of the device under it," \
        "# and rows counts the rows of the mirror, which the cascodes repeat above" \
        "# it." \
        "set core_nmirror(reference) $mirror_input_units" \
        "set core_nmirror(output) $output" \
        "set core_nmirror(rows) [dict get $carried core_nmirror(rows)]" \
        "" \
        "# iref_pair: the opamp's NMOS input pair on nodes A and B" \
        "set iref_pair(units) [dict get $carried iref_pair(units)]" \
        "set iref_pair(rows) [dict get $carried iref_pair(rows)]" \
        "" \
        "# iref_npn: Q1 and the Q2 units of the reference core" \
        "set iref_npn(ratio) [dict get $carried iref_npn(ratio)]" \
        "" \
        "# iref_cc: the opamp's compensation capacitor from PCORE to VDD" \
        "set iref_cc(w) [dict get $carried iref_cc(w)]" \
        "set iref_cc(l) [dict get $carried iref_cc(l)]" \
        "set iref_cc(units) [dict get $carried iref_cc(units)]" \
        "set iref_cc(columns) [dict get $carried iref_cc(columns)]" \
        "" \
        "# rppd unit of R1 and R2" \
        "set unit(rppd) [list [dict get $carried unit(rppd)]]" \
        "" \
        "# iref_r1: R1 from B to B2" \
        "set iref_r1(units) [dict get $mix r1_units]" \
        "set iref_r1(rows) [dict get $carried iref_r1(rows)]" \
        "" \
        "# iref_r2: the two R2 strings, A and B to VSS" \
        "set iref_r2(units) [dict get $mix r2_units]" \
        "set iref_r2(rows) [dict get $carried iref_r2(rows)]" \
        "" \
        "# iref: the reference's own devices, as w, l and fingers"]
    dict for {key value} $carried {
        if {$key eq "iref(filter_resistor)"} {
            dict set value units $filter_units
        }
        if {[string match iref(*) $key]} {
            lappend lines "set $key [list $value]"
        }
    }
    lappend lines "" \
        "# slicer: the VR inverter, the drivers of D and DB, the pass gate, the" \
        "# level shifter with its delay inverters, keepers and reset"
    dict for {key value} $carried {
        if {[string match slicer(*) $key]} {
            lappend lines "set $key [list $value]"
        }
    }
    lappend lines "" "# clk_buffer: the NAND with EN, and the fingers of each inverter after it"
    dict for {key value} $carried {
        if {[string match clk_buffer(*) $key]} {
            lappend lines "set $key [list $value]"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Writes the rounded design's branch current and temperature law, which the
# reference's benches compare with simulation
proc sizing::write_law {path mix laws} {
    variable header_current
    variable branch_current
    set branch [dict get $mix branch]
    set handle [open $path w]
    puts $handle [format "branch_ua = %.4f" [expr {$branch * 1e6}]]
    puts $handle [format "header_ua = %.3f" [expr {$header_current * 1e6 * $branch / $branch_current}]]
    puts $handle [format "slope_ppm_k = %.2f" [expr {1e6 * [dict get $mix slope]}]]
    puts $handle [format "target_ppm_k = %.2f" [expr {1e6 * [dict get [dict get $laws tt] current_slope]}]]
    close $handle
}

proc sizing::report {spec stage current laws mix length headroom filter ring slicer} {
    variable header_current
    variable header_ratio
    variable wiring_allowance
    variable centre_tolerance
    variable nominal_temperature
    variable headroom_margin
    set low [dict get $spec temperature_low]
    set high [dict get $spec temperature_high]
    set centre [dict get $spec centre]
    set fmin [dict get $spec frequency_min]
    set fmax [dict get $spec frequency_max]

    puts "Stage"
    puts [format "  stage capacitance for %.2f GHz at %.0f uA   %.1f fF (VR %.3f V)" \
        $centre [expr {$header_current * 1e6}] [expr {[dict get $stage capacitance] * 1e15}] \
        [dict get $stage centre_rail]]
    puts [format "  switched charge per finger pair            %.2f fC, %.2f fF" \
        [expr {[dict get $stage pair_charge] * 1e15}] [expr {[dict get $stage pair_capacitance] * 1e15}]]
    puts [format "  fingers a stage                            %d (%.2f exact)" \
        [dict get $stage fingers] [dict get $stage exact]]
    puts [format "  predicted frequency at TT                  %.3f GHz, VR %.3f V   limit %s to %s GHz   %s" \
        [dict get $stage frequency] [dict get $stage rail] $fmin $fmax \
        [verdict [dict get $stage frequency] $fmin $fmax]]
    puts [format "  constant-current ring at TT, %.0f uA       %.3f GHz, VR %.3f V" \
        [expr {$header_current * 1e6}] [dict get $current frequency] [dict get $current rail]]
    puts ""

    puts "Header current"
    puts [format "  exponent alpha of f ~ I^alpha at TT        %.3f" [dict get $current alpha]]
    puts [format "  header current for %.2f GHz                %.1f uA (design %.0f uA)" \
        $centre [expr {[dict get $current current] * 1e6}] [expr {$header_current * 1e6}]]
    puts [format "  wiring allowance %.0f%%, header current for %.3f GHz   %.1f uA, branch %.2f uA" \
        [expr {100 * $wiring_allowance}] [dict get $current target] \
        [expr {[dict get $current target_current] * 1e6}] [expr {[dict get $current branch] * 1e6}]]
    puts ""

    puts "Temperature law of the ring at constant current"
    foreach corner {tt ss ff} {
        set law [dict get $laws $corner]
        puts [format "  %s  f(%s C) %+.2f%%  f(%s C) %+.2f%%  slope %+.0f ppm/K  alpha %.3f  current slope to cancel %+.0f ppm/K" \
            $corner [name $low] [expr {100 * [dict get $law low]}] [name $high] \
            [expr {100 * [dict get $law high]}] [expr {1e6 * [dict get $law slope]}] \
            [dict get $law alpha] [expr {1e6 * [dict get $law current_slope]}]]
    }
    puts ""

    puts "Reference mix at TT"
    puts [format "  R1 %.2f kOhm, R2 %.2f kOhm, R2/R1 %.3f, PTAT share %.0f%%, Q1 at %.2f uA" \
        [expr {[dict get $mix r1] / 1e3}] [expr {[dict get $mix r2] / 1e3}] \
        [expr {[dict get $mix r2] / [dict get $mix r1]}] [expr {100 * [dict get $mix ptat_share]}] \
        [expr {[dict get $mix q1] * 1e6}]]
    puts [format "  rppd unit %.1f ohm: R1 %d units, R2 %d units" \
        [dict get $mix unit] [dict get $mix r1_units] [dict get $mix r2_units]]
    puts [format "  rounded design: branch %.2f uA at %s C (asked %.2f uA), slope %+.0f ppm/K (target %+.0f)" \
        [expr {[dict get $mix branch] * 1e6}] $nominal_temperature [expr {[dict get $mix asked] * 1e6}] \
        [expr {1e6 * [dict get $mix slope]}] [expr {1e6 * [dict get [dict get $laws tt] current_slope]}]]
    set error [dict get $mix frequency_error]
    puts [format "  frequency against %.3f GHz from the rounding      %+.2f%%   limit %.0f%%   %s" \
        [dict get $current target] [expr {100 * $error}] [expr {100 * $centre_tolerance}] [centre_verdict $mix]]
    set with_reference [dict get $ring frequency]
    puts [format "  predicted frequency at TT with this branch current   %.3f GHz   limit %s to %s GHz   %s" \
        $with_reference $fmin $fmax [verdict $with_reference $fmin $fmax]]
    puts [format "  predicted header current and VR at TT                 %.1f uA, VR %.3f V" \
        [expr {[dict get $ring header] * 1e6}] [dict get $ring rail]]
    set currents [dict get $mix currents]
    foreach corner {tt ss ff} {
        set law [dict get $laws $corner]
        set alpha [dict get $law alpha]
        set drifts {}
        foreach celsius [list $low $high] side {low high} {
            set ratio [expr {[dict get $currents $celsius] / [dict get $currents $nominal_temperature]}]
            lappend drifts [expr {100 * ((1 + [dict get $law $side]) * pow($ratio, $alpha) - 1)}]
        }
        set worst [tcl::mathfunc::max {*}[lmap d $drifts {expr {abs($d)}}]]
        puts [format "  predicted drift, %s ring with the TT reference   %+.2f%% at %s C, %+.2f%% at %s C   limit %s%%   %s" \
            $corner [lindex $drifts 0] [name $low] [lindex $drifts 1] [name $high] \
            [dict get $spec drift_max] [verdict $worst {} [dict get $spec drift_max]]]
    }
    puts ""

    puts "Header length (ideal BIAS_P current, header fingers at W/L $header_ratio)"
    foreach row [dict get $length candidates] {
        lassign $row candidate worst process celsius supply
        puts [format "  %.1f um   worst pushing %.2f%% per 100 mV at %s, %s C, %s V   limit %s%%   %s" \
            $candidate $worst $process [name $celsius] $supply [dict get $length limit] \
            [verdict $worst {} [dict get $length limit]]]
    }
    puts [format "  chosen: %.1f um, fingers of %.1f/%.1f um" [dict get $length length] \
        [expr {$header_ratio * [dict get $length length]}] [dict get $length length]]
    puts ""

    puts "Headroom, Vds - Vdsat"
    foreach end {typical slow fast} {
        set point [dict get $headroom $end]
        puts [format "  %s, %s C, %s V" [dict get $point process] [dict get $point celsius] [dict get $point supply]]
        foreach row [dict get $point rows] {
            lassign $row device vds vdsat margin
            puts [format "    %-12s Vds %.3f V  Vdsat %.3f V  margin %3.0f mV   limit %.0f mV   %s" \
                $device $vds $vdsat [expr {1000 * $margin}] [expr {1000 * $headroom_margin}] \
                [verdict $margin $headroom_margin {}]]
        }
    }
    puts ""

    puts "Header overdrive, Vgs - Vth from PSP's operating point (design review DR8)"
    foreach end {typical slow fast} {
        set point [dict get $headroom $end]
        set text [format "  %s, %s C, %s V   %.3f V" [dict get $point process] [dict get $point celsius] \
            [dict get $point supply] [dict get $point overdrive]]
        if {$end eq "slow"} {
            append text [format "   plan near %.1f V" $sizing::overdrive_plan]
        }
        puts $text
    }
    puts ""
    puts [format "Slicer gate drive over threshold at %s, %s C, %s V, VR %.3f V (design review DR2)" \
        [dict get $slicer process] [dict get $slicer celsius] [dict get $slicer supply] [dict get $slicer rail]]
    foreach row [dict get $slicer rows] {
        lassign $row key gate drive threshold margin
        puts [format "  %-20s gate to %-3s %.3f V  Vth %.3f V  margin %3.0f mV   limit %.0f mV   %s" \
            $key $gate $drive $threshold [expr {1000 * $margin}] [expr {1000 * $headroom_margin}] \
            [verdict $margin $headroom_margin {}]]
    }
    puts ""
    puts [format "Filter and header current noise at %.0f MHz, TT, %s C (design review DR6)" \
        [expr {$sizing::noise_frequency / 1e6}] $nominal_temperature]
    puts [format "  filter resistor %.3f MOhm, BIAS_F %.2f pF (MIM %.2f pF, header gates %.2f pF), corner %.2f kHz" \
        [expr {[dict get $filter resistance] / 1e6}] [expr {[dict get $filter capacitance] * 1e12}] \
        [expr {[dict get $filter mim] * 1e12}] [expr {[dict get $filter gates] * 1e12}] \
        [expr {[dict get $filter corner] / 1e3}]]
    puts [format "  in pA/rtHz: headers' own %.2f, from BIAS_P %.2f unfiltered and %.2f filtered, filter resistor %.2f" \
        [expr {[dict get $filter own] * 1e12}] [expr {[dict get $filter carried] * 1e12}] \
        [expr {[dict get $filter passed] * 1e12}] [expr {[dict get $filter resistor] * 1e12}]]
    puts [format "  header current noise %.2f pA/rtHz with the filter, %.2f without, ratio %.4f (%.1f dB)" \
        [expr {[dict get $filter filtered] * 1e12}] [expr {[dict get $filter unfiltered] * 1e12}] \
        [dict get $filter ratio] [expr {20 * log10([dict get $filter ratio])}]]
    puts ""
}

# g. Reference start-up, filter and loop

namespace eval sizing {
    # Corners of the start-up deck, and the band that counts as settled
    variable startup_corners {tt ss ff}
    variable settle_band 0.005

    # DR1 gives the kick and the settling of BIAS_P 10 ns. The plan puts the
    # loop's time constant at 3.2 ns or more (DR5) and the filter corner at
    # or below 100 kHz, and the bypass must move the header current by well
    # under 1%, which we hold to 1%.
    variable kick_budget 10e-9
    variable settle_limit 10e-9
    variable loop_plan 3.2e-9
    variable window_constants 5
    variable filter_limit 100e3

    # BIAS_F may sit at most this far from BIAS_P (design review L6)
    variable filter_error_limit 1e-3
    variable injection_limit 1.0

    # The osc bench averages CLK from 30 to 50 ns after EN (the frequency
    # row of the limits file), so neither bypass may open before 50 ns
    variable osc_window_end 50e-9
}

# Currents of the reference at one corner's temperature, with the rounded
# R1 and R2 and the copy, mirror and tail ratios of the carried sizes
proc sizing::startup_currents {runs celsius mix} {
    variable carried
    variable mirror_unit
    variable mirror_input_units
    variable bias_current
    variable copy_current
    variable header_fingers
    set unit [dict get $mix unit]
    lassign [branch $runs $celsius [expr {[dict get $mix r1_units] * $unit}] \
        [expr {[dict get $mix r2_units] * $unit}]] branch q1
    set core_fingers [dict get $carried iref(core_fingers)]
    set copy_ratio [expr {double([dict get $carried iref(copy_fingers)]) / $core_fingers}]
    set mirror_ratio [expr {round($bias_current / $copy_current)}]
    set copy [expr {$branch * $copy_ratio}]
    set finger [expr {$copy * $mirror_ratio / [diode_fingers]}]

    # TAIL is a unit of the mirror's NMOS, so it takes its share of the copy
    set tail [dict get $carried iref(tail)]
    if {[dict get $tail w] != [dict get $mirror_unit w] || [dict get $tail l] != [dict get $mirror_unit l]} {
        fail "iref(tail) is not a unit of the BIAS_P mirror ($tail against $mirror_unit)"
    }
    set tail_current [expr {$copy * [dict get $tail fingers] / ($mirror_input_units * [dict get $mirror_unit fingers])}]
    set pair_fingers [expr {[dict get $carried iref_pair(units)] * [dict get $carried unit(nmos) fingers]}]
    return [dict create branch $branch q1 $q1 copy_ratio $copy_ratio mirror_ratio $mirror_ratio \
        finger $finger header [expr {$finger * $header_fingers}] \
        core [expr {$branch / $core_fingers}] tail $tail_current \
        pair [expr {$tail_current / 2 / $pair_fingers}] pair_fingers $pair_fingers]
}

# Writes iref_CORNER.inc for the start-up decks into FOLDER
proc sizing::write_startup {folder runs spec mix length} {
    variable startup_corners
    variable header_ratio
    variable carried
    foreach corner $startup_corners {
        set celsius [dict get $spec corners $corner temp]
        set currents [startup_currents $runs $celsius $mix]
        set kick [dict get $carried iref(kick)]
        set filter [dict get $carried iref(filter_resistor)]
        set bypass [dict get $carried iref(bypass)]
        set ramp [dict get $carried iref(ramp)]
        set rail [ring_rail $runs $corner [name $celsius]]
        set handle [open [file join $folder iref_$corner.inc] w]
        puts $handle "* Start-up deck sizes and currents at $corner, written by design/ringosc/sizing.tcl"
        puts $handle ".param supply=[dict get $spec corners $corner vdd] rail=[format %.4f $rail]"
        puts $handle ".param finger_w=[format %.1f [expr {$header_ratio * $length}]] finger_l=[format %.1f $length]"
        puts $handle ".param core_w=[dict get $carried iref(core_unit) w] core_l=[dict get $carried iref(core_unit) l]"
        puts $handle ".param finger_current=[format %.5g [dict get $currents finger]]\
            core_current=[format %.5g [dict get $currents core]]"
        puts $handle ".param pair_w=[dict get $carried unit(nmos) w] pair_l=[dict get $carried unit(nmos) l]\
            pair_current=[format %.5g [dict get $currents pair]]"
        puts $handle ".param mim_side=[dict get $carried iref_cc(w)] ramp_side=[dict get $carried iref(ramp_side)]"
        puts $handle ".param kick_w=[dict get $kick w] kick_l=[dict get $kick l]\
            filter_w=[dict get $filter w] filter_l=[dict get $filter l]"
        puts $handle ".param bypass_w=[dict get $bypass w] bypass_l=[dict get $bypass l]\
            ramp_w=[dict get $ramp w] ramp_l=[dict get $ramp l]"
        puts $handle ".control"
        puts $handle "option temp = [name $celsius]"
        puts $handle ".endc"
        close $handle
    }
}

# One figure of the start-up deck at CORNER, which must be above zero
proc sizing::startup_figure {runs corner name} {
    set value [figure $runs iref_$corner.txt ${name}_$corner]
    if {$value <= 0} {
        fail "[file join $runs iref_$corner.txt]: ${name}_$corner is $value, not above zero"
    }
    return $value
}

proc sizing::startup_corner {runs spec mix corner} {
    variable carried
    variable headers
    variable header_fingers
    variable settle_band
    set celsius [dict get $spec corners $corner temp]
    set supply [dict get $spec corners $corner vdd]
    set currents [startup_currents $runs $celsius $mix]
    foreach name {finger_vsg_v finger_half_vsg_v finger_gm_us finger_cgg_ff finger_charge_fc
            core_gm_us core_cgg_ff pair_gm_us mim_ff ramp_mim_ff kick_top_ua kick_bottom_ua
            filter_unit_kohm ramp_na_0 ramp_na_1 ramp_na_2} {
        set $name [startup_figure $runs $corner $name]
    }
    foreach name {bypass_n_fc bypass_p_fc finger_gate_pa} {
        set $name [figure $runs iref_$corner.txt ${name}_$corner]
    }

    # Capacitance on BIAS_F and on the lines joined by the bypass
    set line_fingers [expr {$headers * $header_fingers + [dict get $carried iref(kick_sense_fingers)]}]
    set diode [diode_fingers]
    set filter_capacitance [expr {[dict get $carried iref(filter_units)] * $mim_ff * 1e-15}]
    set bias_f [expr {$line_fingers * $finger_cgg_ff * 1e-15 + $filter_capacitance}]
    set joined [expr {$bias_f + $diode * $finger_cgg_ff * 1e-15}]

    # 1. Kick: charge from VDD to the operating point over the kick's
    # current, averaged as 1/I over the two ends of the swing
    set charge [expr {$line_fingers * $finger_charge_fc * 1e-15 + $filter_capacitance * $finger_vsg_v}]
    set kick_fingers [dict get $carried iref(kick) fingers]
    set kick_time [expr {$charge * (1e6 / $kick_top_ua + 1e6 / $kick_bottom_ua) / 2 / $kick_fingers}]

    # 2. Settling of BIAS_P after the kick, which stops at half a finger's
    # current, so BIAS_P has the Vsg difference of full and half current left
    set conductance [expr {$diode * $finger_gm_us * 1e-6}]
    set bias_tau [expr {$joined / $conductance}]
    set error [expr {$finger_vsg_v - $finger_half_vsg_v}]
    if {$error <= 0} {
        fail "[file join $runs iref_$corner.txt]: a header finger's Vsg at half current is not below its Vsg"
    }
    set square_law [expr {(1 - 1 / sqrt(2)) * 2 * [dict get $currents finger] / ($finger_gm_us * 1e-6)}]
    set settle [expr {$kick_time + $bias_tau * max(0.0, log($error / $settle_band))}]

    # 3. Reference loop: the opamp's gm into PCORE, the core devices' gm
    # into the difference of the impedances at B and A
    set scale [resistance_ratio $runs $celsius]
    set unit [dict get $mix unit]
    set r1 [expr {[dict get $mix r1_units] * $unit * $scale}]
    set r2 [expr {[dict get $mix r2_units] * $unit * $scale}]
    set emitter [expr {[thermal_voltage $celsius] / [dict get $currents q1]}]
    set node_a [expr {$emitter * $r2 / ($emitter + $r2)}]
    set node_b [expr {($r1 + $emitter) * $r2 / ($r1 + $emitter + $r2)}]
    set core_fingers [dict get $carried iref(core_fingers)]
    set pcore_fingers [expr {2 * $core_fingers + [dict get $carried iref(copy_fingers)]}]
    set pcore [expr {[dict get $carried iref_cc(units)] * $mim_ff * 1e-15 + $pcore_fingers * $core_cgg_ff * 1e-15}]
    set pair_gm [expr {[dict get $currents pair_fingers] * $pair_gm_us * 1e-6}]
    set core_gm [expr {$core_fingers * $core_gm_us * 1e-6}]
    set crossing [expr {$pair_gm * $core_gm * ($node_b - $node_a) / $pcore / (2 * acos(-1))}]

    # Node A's capacitor delays the core's positive feedback through Z(A),
    # which puts a slow pole below the crossover. The closed loop's poles
    # solve s^2 C tau_A + s (C + G Z(B) tau_A) + G (Z(B) - Z(A)) = 0 with
    # G = gm_pair gm_core and tau_A = Z(A) C_A, and the slower one is the
    # loop's time constant.
    set node_a_capacitance [expr {[dict get $carried iref(node_a_units)] * $mim_ff * 1e-15}]
    set node_a_tau [expr {$node_a * $node_a_capacitance}]
    set loop_poles [loop_poles $pcore [expr {$pair_gm * $core_gm}] $node_a $node_b $node_a_tau]

    # 4. Filter: one rhigh unit, and the gate current of the lines on
    # BIAS_F, which flows through the resistor (sized in sizing::startup)
    set unit_resistance [expr {$filter_unit_kohm * 1e3}]
    set gate_current [expr {$line_fingers * $finger_gate_pa * 1e-12}]

    # 5. Bypass release: each switch gives BIAS_F half its channel charge
    # and its overlap's share, NMOS negative and PMOS positive
    set bypass_fingers [dict get $carried iref(bypass) fingers]
    set injected [expr {$bypass_fingers * ($bypass_n_fc + $bypass_p_fc) * 1e-15}]
    set step [expr {$injected / $bias_f}]
    set injection [expr {100 * $finger_gm_us * 1e-6 / [dict get $currents finger] * abs($step)}]

    # Ramp to an inverter's threshold at VDD/2, Simpson's rule over the
    # ramp device's current at 0, VDD/4 and VDD/2, from the end of the strong
    # start, which we take at EN. The narrow bypass's ramp starts when the
    # wide one opens and has the same device and capacitor.
    set ramp [expr {$ramp_mim_ff * 1e-15 * $supply / 2 / 6 \
        * (1 / $ramp_na_0 + 4 / $ramp_na_1 + 1 / $ramp_na_2) * 1e9 / [dict get $carried iref(ramp) fingers]}]

    return [dict create celsius $celsius supply $supply currents $currents \
        line_fingers $line_fingers charge $charge \
        kick_top [expr {$kick_fingers * $kick_top_ua * 1e-6}] kick_bottom [expr {$kick_fingers * $kick_bottom_ua * 1e-6}] \
        kick_time $kick_time joined $joined conductance $conductance bias_tau $bias_tau error $error \
        square_law $square_law settle $settle \
        node_a $node_a node_b $node_b pcore $pcore pair_gm $pair_gm core_gm $core_gm \
        crossing $crossing single_tau [expr {1 / (2 * acos(-1) * $crossing)}] \
        node_a_capacitance $node_a_capacitance node_a_tau $node_a_tau \
        loop_tau [lindex $loop_poles 0] fast_tau [lindex $loop_poles 1] \
        unit_resistance $unit_resistance gate_current $gate_current bias_f $bias_f \
        injected_n [expr {$bypass_fingers * $bypass_n_fc * 1e-15}] \
        injected_p [expr {$bypass_fingers * $bypass_p_fc * 1e-15}] \
        step $step injection $injection wide $ramp narrow [expr {2 * $ramp}]]
}

# Time constants of the reference loop's two closed-loop poles, slow first
proc sizing::loop_poles {capacitance gain node_a node_b node_a_tau} {
    set a [expr {$capacitance * $node_a_tau}]
    set b [expr {$capacitance + $gain * $node_b * $node_a_tau}]
    set c [expr {$gain * ($node_b - $node_a)}]
    if {$c <= 0} {
        fail "the reference loop has no restoring gain: Z(B) - Z(A) is [format %.4g [expr {$node_b - $node_a}]] ohm"
    }
    if {$a == 0} {
        return [list [expr {$b / $c}] 0.0]
    }
    # With Z(A) at or above zero the poles are real: b^2 >= 4 C tau_A G Z(B) >= 4 a c
    set discriminant [expr {$b * $b - 4 * $a * $c}]
    if {$discriminant < 0} {
        fail "the reference loop's poles are complex with Z(A) of [format %.4g $node_a] ohm"
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {2 * $a / ($b - $root)}] [expr {2 * $a / ($b + $root)}]]
}

proc sizing::startup {runs spec mix} {
    variable startup_corners
    variable window_constants
    set corners {}
    set slowest {}
    foreach corner $startup_corners {
        set figures [startup_corner $runs $spec $mix $corner]
        dict set corners $corner $figures
        if {$slowest eq "" || [dict get $figures loop_tau] > [dict get $corners $slowest loop_tau]} {
            set slowest $corner
        }
    }
    set units [filter_units $corners]
    dict for {corner figures} $corners {
        set resistance [expr {$units * [dict get $figures unit_resistance]}]
        dict set corners $corner resistance $resistance
        dict set corners $corner corner_frequency [expr {1 / (2 * acos(-1) * $resistance * [dict get $figures bias_f])}]
        dict set corners $corner filter_error [expr {$resistance * [dict get $figures gate_current]}]
    }
    return [dict create corners $corners slowest $slowest filter_units $units \
        window [expr {$window_constants * [dict get $corners $slowest loop_tau]}]]
}

# Fewest rhigh units of the filter that keep its corner at or below the
# limit at every start-up corner. The fewest serve best, because the
# error of BIAS_F and the time a stored value lasts both grow with R.
proc sizing::filter_units {corners} {
    variable filter_limit
    set units 1
    dict for {corner figures} $corners {
        set needed [expr {1 / (2 * acos(-1) * $filter_limit * [dict get $figures bias_f] * [dict get $figures unit_resistance])}]
        set units [expr {max($units, int(ceil($needed)))}]
    }
    return $units
}

proc sizing::report_startup {startup} {
    variable carried
    variable kick_budget
    variable settle_limit
    variable settle_band
    variable loop_plan
    variable window_constants
    variable filter_limit
    variable filter_error_limit
    variable injection_limit
    variable osc_window_end
    set corners [dict get $startup corners]

    puts "Reference start-up, filter and loop"
    foreach corner {ss tt} {
        set c [dict get $corners $corner]
        puts [format "  %s, %s C, %s V" $corner [name [dict get $c celsius]] [dict get $c supply]]
        puts [format "    charge on BIAS_F, %d fingers and %d MIM units   %.2f pC" \
            [dict get $c line_fingers] [dict get $carried iref(filter_units)] [expr {[dict get $c charge] * 1e12}]]
        puts [format "    kick current, BIAS_F at VDD and at its point   %.0f and %.0f uA" \
            [expr {[dict get $c kick_top] * 1e6}] [expr {[dict get $c kick_bottom] * 1e6}]]
        puts [format "    kick time                                %.2f ns   budget %.0f ns   %s" \
            [expr {[dict get $c kick_time] * 1e9}] [expr {$kick_budget * 1e9}] \
            [verdict [dict get $c kick_time] {} $kick_budget]]
        puts [format "    BIAS_P time constant                     %.2f ns (%.2f pF over %.2f mS)" \
            [expr {[dict get $c bias_tau] * 1e9}] [expr {[dict get $c joined] * 1e12}] \
            [expr {[dict get $c conductance] * 1e3}]]
        puts [format "    error when the kick stops                %.1f mV (square law %.1f mV)" \
            [expr {[dict get $c error] * 1e3}] [expr {[dict get $c square_law] * 1e3}]]
        puts [format "    BIAS_P within %.0f mV after EN             %.2f ns   limit %.0f ns   %s" \
            [expr {$settle_band * 1e3}] [expr {[dict get $c settle] * 1e9}] [expr {$settle_limit * 1e9}] \
            [verdict [dict get $c settle] {} $settle_limit]]
    }
    puts "  reference loop (opamp gm, core gm, Z(B) - Z(A), C on PCORE)"
    foreach corner {tt ss ff} {
        set c [dict get $corners $corner]
        puts [format "    %s, %s C  %.1f uS, %.1f uS, %.2f kOhm, %.2f pF   crossover %.2f MHz, %.2f ns without node A" \
            $corner [name [dict get $c celsius]] [expr {[dict get $c pair_gm] * 1e6}] \
            [expr {[dict get $c core_gm] * 1e6}] [expr {([dict get $c node_b] - [dict get $c node_a]) / 1e3}] \
            [expr {[dict get $c pcore] * 1e12}] [expr {[dict get $c crossing] / 1e6}] \
            [expr {[dict get $c single_tau] * 1e9}]]
        puts [format "          node A %.2f pF on %.2f kOhm (%.2f ns)   poles %.2f and %.2f ns, time constant %.2f ns (plan %.1f ns or more)" \
            [expr {[dict get $c node_a_capacitance] * 1e12}] [expr {[dict get $c node_a] / 1e3}] \
            [expr {[dict get $c node_a_tau] * 1e9}] [expr {[dict get $c loop_tau] * 1e9}] \
            [expr {[dict get $c fast_tau] * 1e9}] [expr {[dict get $c loop_tau] * 1e9}] [expr {$loop_plan * 1e9}]]
    }
    puts [format "    earliest start of the drift and push windows, %d time constants at %s   %.1f ns" \
        $window_constants [dict get $startup slowest] [expr {[dict get $startup window] * 1e9}]]
    set filter [dict get $carried iref(filter_resistor)]
    puts [format "  filter, %d rhigh units of %s by %s um" [dict get $startup filter_units] \
        [dict get $filter w] [dict get $filter l]]
    foreach corner {tt ss ff} {
        set c [dict get $corners $corner]
        puts [format "    %s  %.1f kOhm, %.2f pF on BIAS_F   corner %.2f kHz   limit %.0f kHz   %s" \
            $corner [expr {[dict get $c resistance] / 1e3}] [expr {[dict get $c bias_f] * 1e12}] \
            [expr {[dict get $c corner_frequency] / 1e3}] [expr {$filter_limit / 1e3}] \
            [verdict [dict get $c corner_frequency] {} $filter_limit]]
        puts [format "        gate current %+.3f nA, BIAS_F - BIAS_P %+.3f mV   limit %.0f mV   %s" \
            [expr {[dict get $c gate_current] * 1e9}] [expr {[dict get $c filter_error] * 1e3}] \
            [expr {$filter_error_limit * 1e3}] [verdict [expr {abs([dict get $c filter_error])}] {} $filter_error_limit]]
    }
    puts "  bypass release"
    foreach corner {tt ss ff} {
        set c [dict get $corners $corner]
        puts [format "    %s  charge on BIAS_F %+.2f fC (NMOS %+.2f, PMOS %+.2f), step %+.3f mV   header current %.2f%%   limit %.0f%%   %s" \
            $corner [expr {([dict get $c injected_n] + [dict get $c injected_p]) * 1e15}] \
            [expr {[dict get $c injected_n] * 1e15}] [expr {[dict get $c injected_p] * 1e15}] \
            [expr {[dict get $c step] * 1e3}] [dict get $c injection] $injection_limit \
            [verdict [dict get $c injection] {} $injection_limit]]
    }
    foreach corner {ff ss} {
        set c [dict get $corners $corner]
        set limit [expr {$corner eq "ff" ? $osc_window_end : ""}]
        foreach which {wide narrow} {
            set text [format "    %-6s bypass opens at %s   %.1f ns after EN" $which $corner [expr {[dict get $c $which] * 1e9}]]
            if {$limit ne ""} {
                append text [format "   after the osc window at %.0f ns   %s" [expr {$limit * 1e9}] \
                    [verdict [dict get $c $which] $limit {}]]
            }
            puts $text
        }
    }
}

# Predictions for the reference benches, NAME = VALUE a line
proc sizing::write_predictions {path startup headroom ring} {
    variable headers
    set corners [dict get $startup corners]
    set typical [dict get $corners tt]
    set lines [list \
        [format "header_ua_tt = %.3f" [expr {[dict get $typical currents header] * 1e6}]] \
        [format "headers_ua_tt = %.3f" [expr {$headers * [dict get $typical currents header] * 1e6}]] \
        [format "ring_ghz_tt = %.4f" [dict get $ring frequency]] \
        [format "ring_vr_tt = %.4f" [dict get $ring rail]]]
    foreach corner {tt ss} {
        set c [dict get $corners $corner]
        lappend lines [format "kick_ns_$corner = %.3f" [expr {[dict get $c kick_time] * 1e9}]]
        lappend lines [format "bias_tau_ns_$corner = %.3f" [expr {[dict get $c bias_tau] * 1e9}]]
        lappend lines [format "settling_ns_$corner = %.3f" [expr {[dict get $c settle] * 1e9}]]
    }
    foreach corner {tt ss ff} {
        set c [dict get $corners $corner]
        lappend lines [format "loop_tau_ns_$corner = %.3f" [expr {[dict get $c loop_tau] * 1e9}]]
        lappend lines [format "filter_khz_$corner = %.4g" [expr {[dict get $c corner_frequency] / 1e3}]]
        lappend lines [format "filter_kohm_$corner = %.4f" [expr {[dict get $c resistance] / 1e3}]]
        lappend lines [format "filter_mv_$corner = %.4f" [expr {[dict get $c filter_error] * 1e3}]]
        lappend lines [format "injection_percent_$corner = %.4f" [dict get $c injection]]
    }
    lappend lines [format "window_ns = %.3f" [expr {[dict get $startup window] * 1e9}]]
    foreach corner {ff ss} {
        set c [dict get $corners $corner]
        lappend lines [format "bypass_ns_$corner = %.2f" [expr {[dict get $c wide] * 1e9}]]
        lappend lines [format "narrow_ns_$corner = %.2f" [expr {[dict get $c narrow] * 1e9}]]
    }
    foreach row [dict get $headroom typical rows] {
        lassign $row device vds vdsat margin
        lappend lines [format "margin_mv_tt_%s = %.1f" [string tolower $device] [expr {1000 * $margin}]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# OPTIONS, a dict of each option's default, with the NAME VALUE pairs of
# ARGUMENTS set over it
proc sizing::options {options arguments} {
    if {[llength $arguments] % 2} {
        fail "options come in pairs, got '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            fail "unknown option '$name' (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

proc sizing::main {arguments} {
    variable root
    set options [dict create \
        --limits [file join $root signoff texring.limits.toml] \
        --runs [file join $root build sizing] \
        --params [file join $root design ringosc params.tcl] \
        --sizes {} --stage {} --startup {} --predictions {} --law {}]
    set options [options $options $arguments]
    set runs [dict get $options --runs]
    set spec [specification [dict get $options --limits]]

    if {[dict get $options --sizes] ne ""} {
        write_sizes [dict get $options --sizes] $spec
        return
    }
    set stage [stage $runs $spec]
    if {[dict get $options --stage] ne ""} {
        write_stage [dict get $options --stage] $stage
        return
    }

    set current [current $runs $spec]
    set laws {}
    foreach corner {tt ss ff} {
        dict set laws $corner [temperature_law $runs $spec $corner]
    }
    set mix [mix $runs $spec [dict get $laws tt current_slope] [dict get $current branch] [dict get $current alpha]]
    set length [header_length $runs $spec]
    if {[dict get $options --startup] ne ""} {
        write_startup [dict get $options --startup] $runs $spec $mix [dict get $length length]
        return
    }
    set headroom {}
    foreach end {typical slow fast} {
        dict set headroom $end [headroom $runs $spec $end [dict get $length candidate]]
    }
    set startup [startup $runs $spec $mix]
    set ring [ring_prediction $runs $stage $current $mix]
    set filter [filter $runs [dict get $startup corners tt resistance]]
    report $spec $stage $current $laws $mix $length $headroom $filter $ring [slicer_headroom $runs $spec]
    report_startup $startup
    write_params [dict get $options --params] $stage [dict get $length length] $mix [dict get $startup filter_units]
    set predictions [dict get $options --predictions]
    if {$predictions eq ""} {
        set predictions [file join $runs predictions.txt]
    }
    write_predictions $predictions $startup $headroom $ring
    puts "\nwrote [dict get $options --params] and $predictions"
    if {[dict get $options --law] ne ""} {
        write_law [dict get $options --law] $mix $laws
        puts "wrote [dict get $options --law]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "SIZING"} {
            puts stderr "sizing: $message"
            exit 1
        }
        return -options $options $message
    }
}
