# Tests of design/ringosc/sizing.tcl and checks/ring_push.tcl; writes build/tests/sizing.txt

package require tcltest
namespace import ::tcltest::test

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set limits [file join $root signoff texring.limits.toml]
set script [file join $root design ringosc sizing.tcl]
set checker [file join $root checks ring_push.tcl]
set work [file join $root build tests sizing]
file delete -force $work
file mkdir $work
source $script

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A copy of one folder of tests/cases for one test
proc copy_case {from name} {
    global tests work
    set folder [file join $work $name]
    file delete -force $folder
    file copy [file join $tests cases $from] $folder
    return $folder
}

# Sets one figure of a run file in FOLDER to VALUE, or removes it
proc set_figure {folder file name {value {}}} {
    set path [file join $folder $file]
    set lines {}
    set found 0
    foreach line [split [string trimright [slurp $path] \n] \n] {
        if {[string match "$name = *" $line]} {
            set found 1
            if {$value eq ""} {
                continue
            }
            set line "$name = $value"
        }
        lappend lines $line
    }
    if {!$found} {
        error "$path has no $name"
    }
    spill $path [join $lines \n]\n
}

# Exit status and output of a script
proc run {args} {
    set status [catch {exec tclsh {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list crash $output]
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

proc sizing_run {folder} {
    global script work
    return [run $script --runs $folder --params [file join $folder params.tcl]]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set spec [sizing::specification $limits]

# Limits file

test limits-specification {the keys the sizing reads from the locked limits file} -body {
    list [dict get $spec centre] [dict get $spec supply_low] [dict get $spec supply_high] \
        [dict get $spec temperature_low] [dict get $spec temperature_high] \
        [dict get $spec push_max] [llength [dict get $spec push_points]] \
        [lindex [dict get $spec push_points] 0] [dict get $spec corners ss]
} -result {1.0 1.08 1.32 -40 125 3 12 {tt -40 1.08} {process ss temp -40 vdd 1.08}}

test limits-forms {strings with #, inline tables, arrays, booleans and comments} -body {
    set path [file join $work forms.toml]
    spill $path "kind = \"a # b\"  # comment\n\n\[\[spec\]\]\nname = \"x\"\nat = {temp = \[-40, 125\], vdd = \[1.08\]}\nstretch = true\nmax = 1e-3\n"
    set parsed [sizing::read_limits $path]
    list [dict get $parsed top kind] [dict get [lindex [dict get $parsed spec] 0] at] \
        [dict get [lindex [dict get $parsed spec] 0] stretch] [dict get [lindex [dict get $parsed spec] 0] max]
} -result {{a # b} {temp {-40 125} vdd 1.08} 1 1e-3}

test limits-garbled-line {a line that is not a key, a table or a comment} -body {
    set path [file join $work garbled.toml]
    spill $path "kind = \"analog\"\nfrequency 1.0\n"
    sizing::read_limits $path
} -returnCodes error -match glob -result "*garbled.toml line 2: cannot parse 'frequency 1.0'"

test limits-unterminated-array {an inline table whose array is not closed} -body {
    set path [file join $work unterminated.toml]
    spill $path "\[\[spec\]\]\nat = {vdd = \[1.08, 1.2}\n"
    sizing::read_limits $path
} -returnCodes error -match glob -result "*unterminated.toml line 2: cannot parse the value of at*"

test limits-key-twice {one key given twice in a table} -body {
    set path [file join $work twice.toml]
    spill $path "\[\[spec\]\]\nname = \"frequency\"\nmax = 1.1\nmax = 1.2\n"
    sizing::read_limits $path
} -returnCodes error -match glob -result "*twice.toml line 4: max given twice in one \\\[\\\[spec\\\]\\\]"

test limits-missing-file {} -body {
    sizing::specification [file join $work nokit.toml]
} -returnCodes error -match glob -result "*nokit.toml: no such file"

test limits-missing-spec {a limits file without the frequency row} -body {
    set path [file join $work no_frequency.toml]
    spill $path [string map {{name = "frequency"} {name = "frequencies"}} [slurp $limits]]
    sizing::specification $path
} -returnCodes error -match glob -result "*no_frequency.toml: no \\\[\\\[spec\\\]\\\] named frequency"

test limits-push-points-missing-vdd {the pushing row without its supplies} -body {
    set path [file join $work no_push_vdd.toml]
    spill $path [string map {{at = {temp = [-40, 125], vdd = [1.08, 1.26]}} {at = {temp = [-40, 125]}}} [slurp $limits]]
    sizing::specification $path
} -returnCodes error -match glob -result "*no_push_vdd.toml: spec pushing has no at.vdd"

# Run files

test figures-garbled {a figure whose value is not a number} -body {
    set folder [copy_case sizing figures_garbled]
    set_figure $folder charge.txt f_ghz_0.6 fast
    sizing::read_figures [file join $folder charge.txt]
} -returnCodes error -match glob -result "*charge.txt line 1: cannot parse 'f_ghz_0.6 = fast'"

test figures-not-a-number {ngspice's nan is refused} -body {
    set folder [copy_case sizing figures_nan]
    set_figure $folder charge.txt f_ghz_0.6 nan
    sizing::read_figures [file join $folder charge.txt]
} -returnCodes error -match glob -result "*charge.txt line 1: cannot parse 'f_ghz_0.6 = nan'"

test figures-twice {one figure given twice} -body {
    set folder [copy_case sizing figures_twice]
    set path [file join $folder charge.txt]
    spill $path "[slurp $path]f_ghz_0.6 = 0.4\n"
    sizing::read_figures $path
} -returnCodes error -match glob -result "*charge.txt line 17: f_ghz_0.6 given twice"

test figures-empty {} -body {
    set path [file join $work empty.txt]
    spill $path "\n"
    sizing::read_figures $path
} -returnCodes error -match glob -result "*empty.txt: no figures"

# Derived values of tests/cases/sizing. Its charge file has f = 4 (VR - 0.5)
# GHz and 11 fC a finger pair, so 1.0 GHz falls at VR = 0.75 V, where a
# stage needs 400 uA / (5 x 0.75 V x 1 GHz) = 106.67 fF and a pair holds
# 11 fC / 0.75 V = 14.67 fF: 7.27 fingers. Seven fingers draw 57.14 uA a
# pair, so f = 57.14 / 55 = 1.039 GHz, nearer the centre than eight (0.909).
set nominal [file join $tests cases sizing]

test stage-capacitance {} -body {
    set stage [sizing::stage $nominal $spec]
    list [within [dict get $stage capacitance] 106.67e-15 0.001] \
        [within [dict get $stage pair_capacitance] 14.667e-15 0.001] \
        [dict get $stage fingers] [within [dict get $stage frequency] 1.0390 0.001] \
        [within [dict get $stage rail] 0.75974 0.001]
} -result {1 1 7 1 1}

test stage-ceiling-nearer {at 10.5 fC a pair, eight fingers (0.952 GHz) beat seven (1.088 GHz)} -body {
    set folder [copy_case sizing stage_ceiling]
    foreach rail {0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95} {
        set_figure $folder charge.txt i_ua_$rail [expr {5 * 4 * ($rail - 0.5) * 10.5}]
    }
    set stage [sizing::stage $folder $spec]
    list [dict get $stage fingers] [within [dict get $stage frequency] [expr {50.0 / 52.5}] 0.001]
} -result {8 1}

test stage-outside-rails {a centre frequency beyond the rails swept fails} -body {
    set folder [copy_case sizing stage_outside]
    foreach rail {0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95} {
        set_figure $folder charge.txt f_ghz_$rail [expr {0.2 * $rail}]
    }
    sizing::stage $folder $spec
} -returnCodes error -match glob -result "*charge.txt, the rail for 1.0 GHz: 1 lies outside 0.12 to 0.19"

# The ring files hold f ~ I^0.8 at every corner and 0.95 GHz at 400 uA at
# TT, so 1.0 GHz needs 400 uA x (1 / 0.95)^(1 / 0.8) = 426.49 uA, and
# 1.03 GHz with the wiring allowance 400 uA x (1.03 / 0.95)^1.25 = 442.54 uA,
# a branch of 11.064 uA
test header-current {} -body {
    set current [sizing::current $nominal $spec]
    list [within [dict get $current alpha] 0.8 0.0001] [within [dict get $current current] 426.49e-6 0.001] \
        [within [dict get $current target] 1.03 1e-9] [within [dict get $current target_current] 442.54e-6 0.001] \
        [within [dict get $current branch] 11.064e-6 0.001]
} -result {1 1 1 1 1}

# TT moves by -4% and +6% from -40 to 125 C: 0.10 / 165 K = +606.1 ppm/K,
# and the current must fall by 606.1 / 0.8 = 757.6 ppm/K
test temperature-law {} -body {
    set law [sizing::temperature_law $nominal $spec tt]
    list [within [dict get $law slope] 606.06e-6 0.001] [within [dict get $law current_slope] -757.58e-6 0.001]
} -result {1 1}

# With Vbe = V0 + Vt ln(I / 2.5 uA), V0 of 0.78, 0.69 and 0.56 V at -40, 27
# and 125 C, and rppd 2990, 3000 and 3050 ohm, 10 uA at 27 C and -757.6 ppm/K
# need R1 = 23.47 kOhm and R2 = 89.22 kOhm (7.82 and 29.74 units, worked
# with a separate Newton solve of the same two equations). Of 7 or 8 and
# 29 or 30 units, 8 and 30 give -772.6 ppm/K at 9.876 uA, which at
# alpha 0.8 puts the frequency 0.98763^0.8 - 1 = -0.99% off.
test reference-mix {} -body {
    set mix [sizing::mix $nominal $spec -757.58e-6 10e-6 0.8]
    list [within [dict get $mix r1] 23467 0.002] [within [dict get $mix r2] 89225 0.002] \
        [dict get $mix r1_units] [dict get $mix r2_units] \
        [within [dict get $mix slope] -772.57e-6 0.002] [within [dict get $mix branch] 9.8763e-6 0.002] \
        [within [dict get $mix frequency_error] -0.0099 0.01]
} -result {1 1 8 30 1 1 1}

# At -650 ppm/K the exact counts are 7.23 and 30.58 units. 7 and 30 give
# -634.0 ppm/K at 10.235 uA (score 1.87 / 2 = 0.94), 7 and 31 -602.4 ppm/K
# at 9.987 uA (score 47.6 / 50 = 0.95): the slope decides against the
# nearer current.
test reference-units-slope-decides {} -body {
    set mix [sizing::mix $nominal $spec -650e-6 10e-6 0.8]
    list [dict get $mix r1_units] [dict get $mix r2_units] [within [dict get $mix score] 0.937 0.002]
} -result {7 30 1}

# At -700 ppm/K the exact counts are 7.49 and 30.18. 8 and 31 come nearest
# the slope (-742.9 ppm/K, score 0.86) but 9.630 uA puts the frequency
# 2.97% low (score 1.49), so 7 and 30 (-634.0 ppm/K, score 1.32) win: the
# current decides against the nearer slope.
test reference-units-current-decides {} -body {
    set mix [sizing::mix $nominal $spec -700e-6 10e-6 0.8]
    list [dict get $mix r1_units] [dict get $mix r2_units] [within [dict get $mix slope] -633.98e-6 0.002]
} -result {7 30 1}

# Asked for 11 uA at -757.58 ppm/K, the counts fall to 7.11 and 27.04, and
# 7 and 27 give 11.087 uA and -732.0 ppm/K
test reference-units-follow-current {} -body {
    set mix [sizing::mix $nominal $spec -757.58e-6 11e-6 0.8]
    list [dict get $mix r1_units] [dict get $mix r2_units] [within [dict get $mix branch] 11.087e-6 0.002] \
        [within [dict get $mix asked] 11e-6 1e-9]
} -result {7 27 1 1}

test centre-verdict-just-past {a rounding 2.01% off the target in either sense is outside} -body {
    lmap error {0.0199 0.0201 -0.0199 -0.0201} {sizing::centre_verdict [dict create frequency_error $error]}
} -result {within outside within outside}

test reference-q1-outside {a Q1 current beyond the deck's currents fails} -body {
    sizing::vbe $nominal 27 20e-6
} -returnCodes error -match glob -result "*reference.txt, log of the Q1 current at 27 C: *lies outside*"

# The header files give a worst pushing of 3.0, 2.0, 1.4 and 1.0% per
# 100 mV at ss, -40 C, 1.08 V and 0.6 of that elsewhere
test header-length {the shortest length within 1.5%} -body {
    set length [sizing::header_length $nominal $spec]
    list [dict get $length length] [dict get $length limit] \
        [lmap row [dict get $length candidates] {format %.2f [lindex $row 1]}]
} -result {1.5 1.5 {3.00 2.00 1.40 1.00}}

# Header current after the step for a pushing of PERCENT at alpha 0.8
proc stepped {percent} {
    return [expr {78 * (1 + $percent / 100.0 / 0.8 * 0.06 / 0.1)}]
}

test header-length-just-past {1.51% at 1.5 um moves the choice to 2.0 um} -body {
    set folder [copy_case sizing header_past]
    set_figure $folder ring_ss.txt header_ua_ss_-40_1.14_3 [stepped 1.51]
    dict get [sizing::header_length $folder $spec] length
} -result 2.0

test header-length-just-inside {1.49% at 1.5 um keeps it} -body {
    set folder [copy_case sizing header_inside]
    set_figure $folder ring_ss.txt header_ua_ss_-40_1.14_3 [stepped 1.49]
    dict get [sizing::header_length $folder $spec] length
} -result 1.5

test header-length-worst-first {of 1.45% at tt, 125 C, 1.26 V and 1.40% at ss, the tt point is the worst} -body {
    set folder [copy_case sizing worst_first]
    set_figure $folder ring_tt.txt header_ua_tt_125_1.32_3 [stepped 1.45]
    lassign [lindex [dict get [sizing::header_length $folder $spec] candidates] 2] length worst process celsius supply
    list [format %.2f $worst] $process $celsius $supply
} -result {1.45 tt 125 1.26}

test header-length-worst-second {of 1.35% at tt and 1.40% at ss, the ss point is the worst} -body {
    set folder [copy_case sizing worst_second]
    set_figure $folder ring_tt.txt header_ua_tt_125_1.32_3 [stepped 1.35]
    lassign [lindex [dict get [sizing::header_length $folder $spec] candidates] 2] length worst process celsius supply
    list [format %.2f $worst] $process $celsius $supply
} -result {1.40 ss -40 1.08}

test header-length-none {no candidate within the limit fails} -body {
    set folder [copy_case sizing header_none]
    set_figure $folder ring_ss.txt header_ua_ss_-40_1.14_3 [stepped 1.6]
    set_figure $folder ring_ss.txt header_ua_ss_-40_1.14_4 [stepped 1.6]
    sizing::header_length $folder $spec
} -returnCodes error -result "no candidate header length (0.5, 1.0, 1.5, 2.0 um) pushes at most 1.5% per 100 mV"

# CASCODE_OUT at ss, -40 C, 1.08 V has 1.08 - 0.56 - 0.355 = 0.165 V
proc cascode_out_margin {vdss} {
    global spec
    set folder [copy_case sizing margin_$vdss]
    set_figure $folder ring_ss.txt cascode_vdss_ss_-40 $vdss
    set rows [dict get [sizing::headroom $folder $spec slow 3] rows]
    set margin [lindex [lsearch -index 0 -inline $rows CASCODE_OUT] 3]
    return [list [format %.3f $margin] [sizing::verdict $margin $sizing::headroom_margin {}]]
}

test headroom-just-past {49 mV of margin is outside the 50 mV} -body {
    cascode_out_margin 0.116
} -result {0.049 outside}

test headroom-just-inside {51 mV of margin is within} -body {
    cascode_out_margin 0.114
} -result {0.051 within}

# At ff, 125 C, 1.32 V the case has Vgs 0.25 and 0.27 V, Vdsat 0.15 V, a
# diode Vsg of 0.40 V and VR 0.68 V
test headroom-fast {every device at the fast end} -body {
    set rows [dict get [sizing::headroom $nominal $spec fast 3] rows]
    lmap row $rows {list [lindex $row 0] [format %.3f [lindex $row 1]] [format %.3f [lindex $row 3]]}
} -result {{HEADER 0.640 0.440} {REFERENCE 0.250 0.100} {CASCODE_IN 0.270 0.120} {OUTPUT 0.250 0.100} {CASCODE_OUT 0.670 0.520}}

# At tt, 27 C, 1.2 V the case has VR 0.74 V, a header Vdsat of 0.14 V, a
# diode Vsg of 0.52 V, Vgs 0.30 and 0.33 V and Vdsat 0.12 V, so CASCODE_OUT
# has 1.2 - 0.52 - 0.30 = 0.38 V
test headroom-typical {every device at the typical point} -body {
    set rows [dict get [sizing::headroom $nominal $spec typical 3] rows]
    lmap row $rows {list [lindex $row 0] [format %.3f [lindex $row 1]] [format %.3f [lindex $row 3]]}
} -result {{HEADER 0.460 0.320} {REFERENCE 0.300 0.180} {CASCODE_IN 0.330 0.210} {OUTPUT 0.300 0.180} {CASCODE_OUT 0.380 0.260}}

# The case's header overdrive is 0.13, 0.11 and 0.16 V at tt, ss and ff,
# 0.01 V more at -40 C and 2 mV less for each candidate
test header-overdrive {Vgs - Vth of the chosen header at the three ends} -body {
    lmap end {typical slow fast} {
        format %.3f [dict get [sizing::headroom $nominal $spec $end 3] overdrive]
    }
} -result {0.124 0.114 0.154}

test header-overdrive-missing {a ring run without the header's Vgs - Vth} -body {
    set folder [copy_case sizing overdrive_missing]
    set_figure $folder ring_ss.txt header_vgt_ss_-40_1.08_3
    sizing::headroom $folder $spec slow 3
} -returnCodes error -match glob -result "*ring_ss.txt: no figure header_vgt_ss_-40_1.08_3"

# Slicer gate drive at ss, -40 C, 1.08 V: the case's VR there is 0.84 V
proc slicer_margin {key threshold} {
    global spec
    set folder [copy_case sizing slicer_$threshold]
    set_figure $folder slicer.txt vth_[sizing::device_name $key] $threshold
    set rows [dict get [sizing::slicer_headroom $folder $spec] rows]
    set row [lsearch -index 0 -inline $rows $key]
    return [list [lindex $row 1] [format %.3f [lindex $row 4]] [sizing::verdict [lindex $row 4] $sizing::headroom_margin {}]]
}

test slicer-margin-just-past {a VR device with 49 mV over its threshold is outside the 50 mV} -body {
    slicer_margin slicer(shift_n) 0.791
} -result {VR 0.049 outside}

test slicer-margin-just-inside {51 mV is within} -body {
    slicer_margin slicer(shift_n) 0.789
} -result {VR 0.051 within}

test slicer-margin-supply {a device whose gate swings to VDD counts from 1.08 V, a PMOS threshold by its size} -body {
    slicer_margin slicer(keeper) -0.5
} -result {VDD 0.580 within}

test slicer-margin-every-device {one row for every slicer and buffer device with a size} -body {
    llength [dict get [sizing::slicer_headroom $nominal $spec] rows]
} -result 16

test slicer-margin-missing {a slicer run without one device's threshold fails} -body {
    set folder [copy_case sizing slicer_missing]
    set_figure $folder slicer.txt vth_clk_buffer_stage_n
    list [catch {sizing::slicer_headroom $folder $spec} message] [string match "*slicer.txt: no figure vth_clk_buffer_stage_n" $message]
} -result {1 1}

test slicer-margin-no-run {} -body {
    set folder [copy_case sizing slicer_no_run]
    file delete [file join $folder slicer.txt]
    list [catch {sizing::slicer_headroom $folder $spec} message] [string match "*slicer.txt: no such file*" $message]
} -result {1 1}

test verdict-frequency {either side of the frequency row} -body {
    list [sizing::verdict 1.1001 0.9 1.1] [sizing::verdict 1.0999 0.9 1.1] \
        [sizing::verdict 0.8999 0.9 1.1] [sizing::verdict 0.9001 0.9 1.1]
} -result {outside within outside within}

# Filter and header noise, with R = 4 MOhm and tests/cases/sizing/filter.txt:
# 0.8 pF of MIM and 7.2 pF of header gates, gm 4 mS, 10 pA/rtHz of the
# headers' own noise and 40 nV/rtHz on BIAS_P. The corner is
# 1 / (2 pi 4 MOhm 8 pF) = 4.974 kHz, so at 1 MHz the filter passes
# |H|^2 = 2.4736e-5. The resistor adds 4 mS x sqrt(4kTR |H|^2) = 5.123 pA
# at 300.15 K and BIAS_P 160 pA, so the headers carry
# sqrt(10^2 + 160^2) = 160.31 pA without the filter and
# sqrt(10^2 + 5.123^2 + 160^2 |H|^2) = 11.264 pA with it, a ratio of
# 0.07026 (worked separately from the same terms).
test filter-ratio {} -body {
    set filter [sizing::filter $nominal 4e6]
    list [within [dict get $filter corner] 4973.59 0.001] [within [dict get $filter resistor] 5.1227e-12 0.001] \
        [within [dict get $filter unfiltered] 160.312e-12 0.001] [within [dict get $filter filtered] 11.2639e-12 0.001] \
        [within [dict get $filter ratio] 0.070262 0.001]
} -result {1 1 1 1 1}

test filter-quiet-bias-p {with no noise on BIAS_P the filter only adds the resistor's: sqrt(10^2 + 5.123^2) / 10} -body {
    set folder [copy_case sizing filter_quiet]
    set_figure $folder filter.txt bias_p_nv 0
    within [dict get [sizing::filter $folder 4e6] ratio] 1.12359 0.001
} -result 1

test filter-frequency {a filter run at another frequency} -body {
    set folder [copy_case sizing filter_frequency]
    set_figure $folder filter.txt frequency_hz 1e+05
    sizing::filter $folder 4e6
} -returnCodes error -match glob -result "*filter.txt: noise at 1e+05 Hz, not 1e+06 Hz"

test filter-not-positive {} -body {
    set folder [copy_case sizing filter_zero]
    set_figure $folder filter.txt header_cgg_f 0
    sizing::filter $folder 4e6
} -returnCodes error -match glob -result "*filter.txt: header_cgg_f is 0, not positive"

test filter-resistance-not-positive {} -body {
    sizing::filter $nominal 0
} -returnCodes error -result "the filter's resistance is 0 ohm, not positive"

test filter-missing-figure {} -body {
    set folder [copy_case sizing filter_missing]
    set_figure $folder filter.txt header_own_pa
    sizing::filter $folder 4e6
} -returnCodes error -match glob -result "*filter.txt: no figure header_own_pa"

# Start-up, filter and loop of the reference from the iref files of
# tests/cases/sizing, with R1 of 8 and R2 of 30 units of 3000 ohm at 27 C
set case_mix [sizing::mix $nominal $spec -757.58e-6 10e-6 0.8]

proc startup_at {folder corner} {
    global spec case_mix
    return [sizing::startup_corner $folder $spec $case_mix $corner]
}

# The 9.876 uA branch doubled by the copy and multiplied by five in the
# mirror feeds 20 diode fingers: 4.938 uA a finger, 79.01 uA a header of
# 16 fingers, 395.05 uA for five
test startup-currents {} -body {
    set currents [sizing::startup_currents $nominal 27 $case_mix]
    list [within [dict get $currents finger] 4.9382e-6 0.002] [within [dict get $currents header] 79.010e-6 0.002] \
        [within [dict get $currents pair] [expr {9.8763e-6 / 16}] 0.002] [dict get $currents pair_fingers]
} -result {1 1 1 8}

test startup-tail-not-a-unit {a TAIL of another length than the mirror's unit} -setup {
    set carried $sizing::carried
    dict set sizing::carried iref(tail) {w 4.0 l 2.0 fingers 1}
} -body {
    sizing::startup_currents $nominal 27 $case_mix
} -cleanup {
    set sizing::carried $carried
} -returnCodes error -match glob -result "iref(tail) is not a unit of the BIAS_P mirror*"

# At tt BIAS_F holds 81 fingers of 25 fC and four 150 fF units at 0.5 V,
# 2025 + 300 = 2325 fC. The kick passes 400 and 360 uA at the two ends of
# the swing: 2.325 pC x (1/400 + 1/360) / 2 per uA = 6.135 ns.
test startup-kick {} -body {
    set figures [startup_at $nominal tt]
    list [within [dict get $figures charge] 2.325e-12 0.001] [within [dict get $figures kick_time] 6.1354e-9 0.001]
} -result {1 1}

# The joined lines hold 101 fingers of 90 fF and 600 fF of MIM, 9.69 pF,
# against 20 x 50 uS: 9.69 ns. The kick stops 50 mV short, so BIAS_P is
# within 5 mV after another 9.69 ns x ln 10 = 22.31 ns, 28.45 ns after EN.
test startup-settling {} -body {
    set figures [startup_at $nominal tt]
    list [within [dict get $figures bias_tau] 9.69e-9 0.001] [within [dict get $figures error] 0.05 0.001] \
        [within [dict get $figures settle] 28.447e-9 0.001]
} -result {1 1 1}

test startup-half-not-below {a Vsg at half current that is not below the full one} -body {
    set folder [copy_case sizing startup_half]
    set_figure $folder iref_tt.txt finger_half_vsg_v_tt 0.5
    startup_at $folder tt
} -returnCodes error -match glob -result "*iref_tt.txt: a header finger's Vsg at half current is not below its Vsg"

# At 27 C, r_e = R1 / ln 8 = 11.54 kOhm, so Z(A) = r_e || R2 = 10.23 kOhm
# and Z(B) = (R1 + r_e) || R2 = 25.48 kOhm, 15.25 kOhm apart. 8 x 15 uS and
# 4 x 40 uS on 10 x 150 fF + 16 x 80 fF = 2.78 pF cross at 16.76 MHz, 9.495
# ns without node A. Node A's seven units of 150 fF on 10.23 kOhm give
# tau_A = 10.74 ns, and the quadratic's poles are 23.01 and 4.432 ns
# (worked separately from the same terms).
test startup-loop {} -body {
    set figures [startup_at $nominal tt]
    list [within [expr {[dict get $figures node_b] - [dict get $figures node_a]}] 15249.8 0.001] \
        [within [dict get $figures pcore] 2.78e-12 0.001] [within [dict get $figures crossing] 16.763e6 0.001] \
        [within [dict get $figures single_tau] 9.4946e-9 0.001] [within [dict get $figures node_a_tau] 10.741e-9 0.001] \
        [within [dict get $figures loop_tau] 23.009e-9 0.001] [within [dict get $figures fast_tau] 4.4324e-9 0.001]
} -result {1 1 1 1 1 1 1}

test loop-poles-without-node-a {no capacitor on node A leaves the single pole C / (G (Z(B) - Z(A)))} -body {
    lmap tau [sizing::loop_poles 2.78e-12 19.2e-9 10230.0 25480.0 0.0] {format %.4g $tau}
} -result {9.495e-09 0}

test loop-poles-no-gain {Z(B) equal to Z(A) leaves the loop without a restoring gain} -body {
    sizing::loop_poles 2.78e-12 19.2e-9 25480.0 25480.0 10e-9
} -returnCodes error -match glob -result "the reference loop has no restoring gain*"

test loop-poles-complex {a negative Z(A) gives complex poles, which the model does not cover} -body {
    sizing::loop_poles 1.0 1.0 -1.5 0.5 1.0
} -returnCodes error -match glob -result "the reference loop's poles are complex*"

# ss gives 23.18 ns and ff 27.30 ns, so ff sets the window at 136.51 ns
test startup-window-first {of ss 23.18 ns and ff 27.30 ns, ff is the slowest} -body {
    set startup [sizing::startup $nominal $spec $case_mix]
    list [dict get $startup slowest] [within [dict get $startup window] 136.513e-9 0.001]
} -result {ff 1}

# An ss pair of 5 uS a finger gives 38.45 ns, above ff's 27.30 ns
test startup-window-second {of ss 38.45 ns and ff 27.30 ns, ss is the slowest} -body {
    set folder [copy_case sizing startup_window]
    set_figure $folder iref_ss.txt pair_gm_us_ss 5
    set startup [sizing::startup $folder $spec $case_mix]
    list [dict get $startup slowest] [within [dict get $startup window] 192.266e-9 0.001]
} -result {ss 1}

# One rhigh unit is 60, 90 and 35 kOhm at tt, ss and ff, against 7.89,
# 7.95 and 7.587 pF on BIAS_F (81 fingers and four units). For a corner of
# 100 kHz ff needs 1 / (2 pi 100 kHz 7.587 pF 35 kOhm) = 5.99 units, tt
# 3.36 and ss 2.22, so the filter takes 6: 360 kOhm and 56.03 kHz at tt,
# 210 kOhm and 99.89 kHz at ff. The 81 fingers' gate current of 11 pA
# each at tt puts BIAS_F 0.891 nA x 360 kOhm = 0.3208 mV above BIAS_P.
test startup-filter {} -body {
    set startup [sizing::startup $nominal $spec $case_mix]
    set tt [dict get $startup corners tt]
    set ff [dict get $startup corners ff]
    list [dict get $startup filter_units] [within [dict get $tt bias_f] 7.89e-12 0.001] \
        [within [dict get $tt resistance] 360e3 0.001] [within [dict get $tt corner_frequency] 56032.6 0.001] \
        [within [dict get $tt filter_error] 0.32076e-3 0.001] [within [dict get $ff corner_frequency] 99892.0 0.001]
} -result {6 1 1 1 1 1}

test startup-filter-just-past {34.9 kOhm at ff needs 6.01 units, so the filter takes 7} -body {
    set folder [copy_case sizing startup_filter]
    set_figure $folder iref_ff.txt filter_unit_kohm_ff 34.9
    dict get [sizing::startup $folder $spec $case_mix] filter_units
} -result 7

test filter-units-largest-need {the corner that needs most units sets them, in either order} -body {
    set ff {bias_f 7.587e-12 unit_resistance 35e3}
    set tt {bias_f 7.89e-12 unit_resistance 20e3}
    list [sizing::filter_units [dict create tt $tt ff $ff]] [sizing::filter_units [dict create ff $ff tt $tt]]
} -result {11 11}

# 58.8 pA a finger at ff is 81 x 58.8 pA x 210 kOhm = 1.0002 mV, and 58.7 pA 0.9985 mV
test startup-filter-error-limit {an error of BIAS_F just past 1 mV either way is outside} -body {
    set verdicts {}
    foreach gate {58.7 58.8 -58.8} {
        set folder [copy_case sizing startup_error_[string map {- minus} $gate]]
        set_figure $folder iref_ff.txt finger_gate_pa_ff $gate
        set error [dict get [sizing::startup $folder $spec $case_mix] corners ff filter_error]
        lappend verdicts [sizing::verdict [expr {abs($error)}] {} $sizing::filter_error_limit]
    }
    set verdicts
} -result {within outside outside}

# -30 + 25 fC over 7.89 pF is -0.634 mV, and 50 uS over 4.938 uA turns it
# into 0.642% of the header current
test startup-injection {} -body {
    set figures [startup_at $nominal tt]
    list [within [dict get $figures step] -0.63371e-3 0.001] [within [dict get $figures injection] 0.64165 0.002]
} -result {1 1}

test startup-injection-just-past {a charge that moves the header current by 1.01% is outside} -body {
    set folder [copy_case sizing startup_injection]
    set finger [dict get [sizing::startup_currents $folder 27 $case_mix] finger]
    set charge [expr {0.0101 * $finger / 50e-6 * 7.89e-12 * 1e15}]
    set_figure $folder iref_tt.txt bypass_n_fc_tt [expr {-$charge}]
    set_figure $folder iref_tt.txt bypass_p_fc_tt 0
    set figures [startup_at $folder tt]
    list [format %.3f [dict get $figures injection]] \
        [sizing::verdict [dict get $figures injection] {} $sizing::injection_limit]
} -result {1.010 outside}

# tt ramp: 40 fF x 0.6 V / 6 x (1/300 + 4/300 + 1/240) per nA = 83.33 ns.
# ff ramp: 36 fF x 0.66 V / 330 nA = 72.0 ns, and the narrow one twice that.
test startup-ramps {} -body {
    set typical [startup_at $nominal tt]
    set fast [startup_at $nominal ff]
    list [within [dict get $typical wide] 83.333e-9 0.001] [within [dict get $fast wide] 72.0e-9 0.001] \
        [within [dict get $fast narrow] 144.0e-9 0.001]
} -result {1 1 1}

test startup-bypass-just-past {476.15 nA of ramp current opens the wide bypass at 49.9 ns at ff} -body {
    set folder [copy_case sizing startup_bypass]
    foreach point {0 1 2} {
        set_figure $folder iref_ff.txt ramp_na_${point}_ff 476.1523
    }
    set figures [startup_at $folder ff]
    list [format %.2f [expr {[dict get $figures wide] * 1e9}]] \
        [sizing::verdict [dict get $figures wide] $sizing::osc_window_end {}]
} -result {49.90 outside}

# 2.325 pC at 231.34 uA is a 10.05 ns kick
test startup-kick-just-past {a kick of 10.05 ns is outside the 10 ns budget} -body {
    set folder [copy_case sizing startup_kick]
    set_figure $folder iref_tt.txt kick_top_ua_tt 231.3433
    set_figure $folder iref_tt.txt kick_bottom_ua_tt 231.3433
    set figures [startup_at $folder tt]
    list [format %.2f [expr {[dict get $figures kick_time] * 1e9}]] \
        [sizing::verdict [dict get $figures kick_time] {} $sizing::kick_budget]
} -result {10.05 outside}

# A 9.95 ns kick, and BIAS_P 5.0519 mV short when it stops: another
# 9.69 ns x ln(5.0519 / 5) = 0.10 ns
test startup-settling-just-past {a kick of 9.95 ns is within and 10.05 ns of settling is outside} -body {
    set folder [copy_case sizing startup_settling]
    set_figure $folder iref_tt.txt kick_top_ua_tt 233.6683
    set_figure $folder iref_tt.txt kick_bottom_ua_tt 233.6683
    set_figure $folder iref_tt.txt finger_half_vsg_v_tt 0.4949481
    set figures [startup_at $folder tt]
    list [format %.2f [expr {[dict get $figures kick_time] * 1e9}]] \
        [sizing::verdict [dict get $figures kick_time] {} $sizing::kick_budget] \
        [format %.2f [expr {[dict get $figures settle] * 1e9}]] \
        [sizing::verdict [dict get $figures settle] {} $sizing::settle_limit]
} -result {9.95 within 10.05 outside}

test startup-not-above-zero {a kick that passes no current} -body {
    set folder [copy_case sizing startup_zero]
    set_figure $folder iref_tt.txt kick_bottom_ua_tt 0
    startup_at $folder tt
} -returnCodes error -match glob -result "*iref_tt.txt: kick_bottom_ua_tt is 0.0, not above zero"

# Whole runs of the script

test run-nominal {the script on tests/cases/sizing writes the derived sizes} -body {
    set folder [copy_case sizing run_nominal]
    lassign [sizing_run $folder] status output
    set params [slurp [file join $folder params.tcl]]
    list $status [regexp {fingers a stage +7 } $output] \
        [regexp {ratio 0.1350 \(-17.4 dB\)} $output] \
        [regexp {ss, -40 C, 1.08 V   0.114 V   plan near 0.1 V} $output] \
        [regexp -line {^set ring5\(fingers\) 7$} $params] \
        [regexp -line {^set iref_r1\(units\) 7$} $params] \
        [regexp -line {^set iref_r2\(units\) 27$} $params] \
        [regexp -line {^set unit\(pmos_long\) \{w 12.0 l 1.5 fingers 2\}$} $params] \
        [regexp -line {^set hdr_mirror\(reference\) 10$} $params] \
        [regexp -line {^set core_nmirror\(output\) 5$} $params]
} -result {0 1 1 1 1 1 1 1 1 1}

test run-every-key {the written file keeps every key of the hand-written one and adds the agreed ones} -body {
    set sizes [interp create]
    $sizes eval [slurp [file join $work run_nominal params.tcl]]
    set missing {}
    foreach key {unit(pmos) unit(nmos) unit(rppd) unit(pmos_long) unit(nmos_wide)
        hdr_mirror(reference) hdr_mirror(header) hdr_mirror(headers) hdr_mirror(rows)
        core_nmirror(reference) core_nmirror(output) core_nmirror(rows) iref(core_fingers) iref(tail)
        iref_pair(units) iref_pair(rows) iref_npn(ratio) iref_cc(w) iref_cc(l) iref_cc(units)
        iref_cc(columns) iref_r1(units) iref_r1(rows) iref_r2(units) iref_r2(rows)} {
        if {![$sizes eval [list info exists $key]]} {
            lappend missing $key
        }
    }
    list $missing [$sizes eval {set unit(nmos_wide)}] [$sizes eval {set core_nmirror(output)}]
} -cleanup {
    interp delete $sizes
} -result {{} {w 4.0 l 1.0 fingers 2} 5}

# The law of tests/cases/sizing's rounded mix for the 11.064 uA that the
# wiring allowance asks. Of 7 or 8 and 26 or 27 units, 7 and 27 score
# 0.51 (the next, 7 and 26, 1.27): 11.087 uA, so 400 uA x 1.1087 = 443.50 uA
# of header current, -731.97 ppm/K against the -757.58 ppm/K asked at TT
test run-law {the rounded design's law for the reference's benches} -body {
    set folder [copy_case sizing run_law]
    lassign [run $script --runs $folder --params [file join $folder params.tcl] \
        --law [file join $folder law.txt]] status output
    set law [sizing::read_figures [file join $folder law.txt]]
    list $status [dict keys $law] [within [dict get $law branch_ua] 11.087 0.002] \
        [within [dict get $law header_ua] 443.50 0.002] [within [dict get $law slope_ppm_k] -731.97 0.002] \
        [within [dict get $law target_ppm_k] -757.58 0.001]
} -result {0 {branch_ua header_ua slope_ppm_k target_ppm_k} 1 1 1 1}

test run-law-not-written {a failed run writes no law} -body {
    set folder [copy_case sizing run_law_missing]
    file delete [file join $folder reference.txt]
    lassign [run $script --runs $folder --params [file join $folder params.tcl] \
        --law [file join $folder law.txt]] status output
    list $status [string match "*reference.txt: no such file*" $output] [file exists [file join $folder law.txt]]
} -result {1 1 0}

test run-header-past {1.51% at 1.5 um writes 16/2 um header fingers} -body {
    set folder [copy_case sizing run_header_past]
    set_figure $folder ring_ss.txt header_ua_ss_-40_1.14_3 [stepped 1.51]
    lassign [sizing_run $folder] status output
    list $status [regexp -line {^set unit\(pmos_long\) \{w 16.0 l 2.0 fingers 2\}$} [slurp [file join $folder params.tcl]]]
} -result {0 1}

test run-missing-file {a missing run file is named and nothing is written} -body {
    set folder [copy_case sizing run_missing]
    file delete [file join $folder ring_ff.txt]
    lassign [sizing_run $folder] status output
    list $status [string match "*ring_ff.txt: no such file*" $output] [file exists [file join $folder params.tcl]]
} -result {1 1 0}

test run-garbled-line {a garbled line is named with its file and line} -body {
    set folder [copy_case sizing run_garbled]
    set path [file join $folder ring_tt.txt]
    spill $path [string map {"vr_tt_-40_400 = 0.76" "vr_tt_-40_400 = 0.76 V"} [slurp $path]]
    lassign [sizing_run $folder] status output
    list $status [string match "*ring_tt.txt line 2: cannot parse 'vr_tt_-40_400 = 0.76 V'*" $output]
} -result {1 1}

test run-missing-figure {a figure the script needs and the run did not print} -body {
    set folder [copy_case sizing run_missing_figure]
    set_figure $folder ring_tt.txt f_ghz_tt_27_440
    lassign [sizing_run $folder] status output
    list $status [string match "*ring_tt.txt: no figure f_ghz_tt_27_440*" $output]
} -result {1 1}

test run-stopped-ring {a ring that stopped at a corner fails by name} -body {
    set folder [copy_case sizing run_stopped]
    set_figure $folder ring_ss.txt f_ghz_ss_125_400 0
    lassign [sizing_run $folder] status output
    list $status [string match "*the ring stopped at ss, 125 C, 400 uA*" $output]
} -result {1 1}

test run-sizes {the deck sizes and points need no run} -body {
    set path [file join $work sizes.inc]
    lassign [run $script --sizes $path] status output
    set text [slurp $path]
    list $status [regexp -line {^set supplies = \( 1.08 1.14 1.2 1.26 1.32 \)$} $text] \
        [regexp -line {^set temperatures = \( -40 27 125 \)$} $text] [regexp -line {^\.param wp=3.0 wn=1.5$} $text]
} -result {0 1 1 1}

test run-stage {the stage include of the ring decks} -body {
    set path [file join $work stage.inc]
    lassign [run $script --runs $nominal --stage $path] status output
    set text [slurp $path]
    list $status [regexp -line {^\.param fingers=7$} $text] \
        [regexp -line {^\.param header_ratio=8 header_l1=0.5 header_l2=1.0 header_l3=1.5 header_l4=2.0$} $text]
} -result {0 1 1}

test run-startup-missing-figure {a figure of the start-up deck that the run did not print} -body {
    set folder [copy_case sizing run_startup_missing]
    set_figure $folder iref_ss.txt finger_charge_fc_ss
    lassign [sizing_run $folder] status output
    list $status [string match "*iref_ss.txt: no figure finger_charge_fc_ss*" $output] \
        [file exists [file join $folder params.tcl]] [file exists [file join $folder predictions.txt]]
} -result {1 1 0 0}

# A meas that failed leaves ngspice's echo with nothing after the =
test run-startup-garbled {a start-up figure without its value} -body {
    set folder [copy_case sizing run_startup_garbled]
    set path [file join $folder iref_tt.txt]
    spill $path [string map {"kick_top_ua_tt = 400" "kick_top_ua_tt = "} [slurp $path]]
    lassign [sizing_run $folder] status output
    list $status [string match "*iref_tt.txt line 4: cannot parse 'kick_top_ua_tt = '*" $output]
} -result {1 1}

test run-startup-missing-file {} -body {
    set folder [copy_case sizing run_startup_no_file]
    file delete [file join $folder iref_ff.txt]
    lassign [sizing_run $folder] status output
    list $status [string match "*iref_ff.txt: no such file*" $output]
} -result {1 1}

# The ring at the rounded 443.50 uA: 1.0390 GHz x 1.1087^0.8 = 1.1284 GHz,
# and a finger pair at 63.36 uA sits at VR = 0.5 + 63.36 / 220 = 0.7880 V.
# The smaller R1 and R2 move the loop's time constant, and the window
# with it, from 136.51 ns to 137.86 ns.
test run-predictions {the printout and predictions.txt of tests/cases/sizing} -body {
    set folder [copy_case sizing run_predictions]
    lassign [sizing_run $folder] status output
    set predictions [sizing::read_figures [file join $folder predictions.txt]]
    list $status [within [dict get $predictions header_ua_tt] 88.699 0.002] \
        [within [dict get $predictions headers_ua_tt] 443.50 0.002] \
        [within [dict get $predictions ring_ghz_tt] 1.1284 0.002] \
        [within [dict get $predictions ring_vr_tt] 0.7880 0.001] \
        [regexp {predicted header current and VR at TT +443.\d uA, VR 0.788 V} $output] \
        [within [dict get $predictions settling_ns_tt] 28.447 0.001] \
        [within [dict get $predictions kick_ns_tt] 6.1354 0.001] \
        [within [dict get $predictions window_ns] 137.864 0.001] \
        [within [dict get $predictions bypass_ns_ff] 72.0 0.001] \
        [regexp {kick time +6.14 ns   budget 10 ns   within} $output] \
        [regexp {tt  360.0 kOhm, 7.89 pF on BIAS_F   corner 56.03 kHz   limit 100 kHz   within} $output] \
        [regexp {gate current \+2.106 nA, BIAS_F - BIAS_P \+0.442 mV   limit 1 mV   within} $output] \
        [within [dict get $predictions filter_kohm_tt] 360.0 0.001] \
        [within [dict get $predictions filter_mv_ff] 0.44226 0.001] \
        [regexp {wide   bypass opens at ff   72.0 ns after EN   after the osc window at 50 ns   within} $output]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test run-startup-include {the start-up decks' sizes and currents} -body {
    set folder [file join $work startup]
    file mkdir $folder
    lassign [run $script --runs $nominal --startup $folder] status output
    set text [slurp [file join $folder iref_ss.inc]]
    list $status [regexp -line {^\.param supply=1.08 rail=0.8400$} $text] [regexp -line {^option temp = -40$} $text] \
        [regexp -line {^\.param finger_w=12.0 finger_l=1.5$} $text] [regexp -line {^\.param core_w=7.5 core_l=1.5$} $text] \
        [regexp -line {^\.param finger_current=[0-9.e-]+ core_current=[0-9.e-]+$} $text] \
        [regexp -line {^\.param kick_w=3.0 kick_l=0.13 filter_w=0.5 filter_l=20.0$} $text] \
        [lsort [glob -tails -directory $folder *.inc]]
} -result {0 1 1 1 1 1 1 {iref_ff.inc iref_ss.inc iref_tt.inc}}

# The committed params.tcl is what make size wrote from the simulations
test params-committed {build/sizing/params.tcl against design/ringosc/params.tcl at HEAD} -body {
    set written [file join $root build sizing params.tcl]
    if {![file isfile $written]} {
        error "$written: no such file (make size writes it)"
    }
    expr {[exec git -C $root show HEAD:design/ringosc/params.tcl] eq [string trimright [slurp $written] \n]}
} -result 1

# Pushing checker

proc push_run {folder} {
    global checker
    return [run $checker --runs $folder]
}

# f before each step is 1 GHz, so a pushing of P needs 1 + 0.006 P after it
proc after_step {percent} {
    return [expr {1 + $percent * 0.6 / 100}]
}

test push-nominal {twelve points within the limit} -body {
    lassign [push_run [copy_case ring_push push_nominal]] status output
    list $status [regexp {ring-push: 12 points, 0 failed} $output] \
        [regexp {worst pushing 1.20% per 100 mV at ss, -40 C, 1.08 V} $output]
} -result {0 1 1}

test push-just-past {1.51% per 100 mV fails} -body {
    set folder [copy_case ring_push push_past]
    set_figure $folder ring_push_ss.txt f_ghz_ss_-40_1.14 [after_step 1.51]
    lassign [push_run $folder] status output
    list $status [regexp {ss, -40 C, 1.08 V +f 1.0000 and 1.0091 GHz   pushing 1.51% per 100 mV   limit 1.5%   FAIL} $output]
} -result {1 1}

test push-just-inside {1.49% per 100 mV passes} -body {
    set folder [copy_case ring_push push_inside]
    set_figure $folder ring_push_ss.txt f_ghz_ss_-40_1.14 [after_step 1.49]
    lindex [push_run $folder] 0
} -result 0

test push-falling {a frequency that falls by 1.51% per 100 mV fails too} -body {
    set folder [copy_case ring_push push_falling]
    set_figure $folder ring_push_ss.txt f_ghz_ss_-40_1.14 [after_step -1.51]
    lassign [push_run $folder] status output
    list $status [regexp {pushing 1.51% per 100 mV   limit 1.5%   FAIL} $output]
} -result {1 1}

test push-worst-first {1.2% at ss beats 1.0% at tt} -body {
    lassign [push_run [copy_case ring_push push_worst_first]] status output
    regexp -inline {worst pushing [^\n]*} $output
} -result {{worst pushing 1.20% per 100 mV at ss, -40 C, 1.08 V}}

test push-worst-second {1.3% at tt beats 1.2% at ss} -body {
    set folder [copy_case ring_push push_worst_second]
    set_figure $folder ring_push_tt.txt f_ghz_tt_-40_1.14 [after_step 1.3]
    lassign [push_run $folder] status output
    regexp -inline {worst pushing [^\n]*} $output
} -result {{worst pushing 1.30% per 100 mV at tt, -40 C, 1.08 V}}

test push-stopped-before {a ring stopped before the step fails without dividing by zero} -body {
    set folder [copy_case ring_push push_stopped]
    set_figure $folder ring_push_ff.txt f_ghz_ff_125_1.26 0
    lassign [push_run $folder] status output
    list $status [regexp {ff, 125 C, 1.26 V +f 0.0000 and 1.0030 GHz   ring stopped   FAIL} $output] \
        [regexp {12 points, 1 failed} $output]
} -result {1 1 1}

test push-stopped-after {a ring stopped after the step fails} -body {
    set folder [copy_case ring_push push_stopped_after]
    set_figure $folder ring_push_ff.txt f_ghz_ff_125_1.32 0
    lassign [push_run $folder] status output
    list $status [regexp {ring stopped   FAIL} $output]
} -result {1 1}

test push-missing-file {} -body {
    set folder [copy_case ring_push push_missing]
    file delete [file join $folder ring_push_ff.txt]
    lassign [push_run $folder] status output
    list $status [string match "*ring_push_ff.txt: no such file*" $output]
} -result {1 1}

test push-missing-point {a push point the run did not print} -body {
    set folder [copy_case ring_push push_missing_point]
    set_figure $folder ring_push_tt.txt f_ghz_tt_125_1.32
    lassign [push_run $folder] status output
    list $status [string match "*ring_push_tt.txt: no figure f_ghz_tt_125_1.32*" $output]
} -result {1 1}

test push-garbled {} -body {
    set folder [copy_case ring_push push_garbled]
    set path [file join $folder ring_push_ss.txt]
    spill $path "[slurp $path]Error: no such vector f_ghz\n"
    lassign [push_run $folder] status output
    list $status [string match "*ring_push_ss.txt line 17: cannot parse 'Error: no such vector f_ghz'*" $output]
} -result {1 1}

test push-include {the decks' sizes from the committed params.tcl} -body {
    set path [file join $work push.inc]
    lassign [run $checker --include $path] status output
    set text [slurp $path]
    list $status [regexp -line {^\.param fingers=\d+ wp=3.0 wn=1.5$} $text] \
        [regexp -line {^\.param header_w=12.0 header_l=1.5 diode=20 header=16 bias=100e-6$} $text] \
        [regexp -line {^set push_supplies = \( 1.08 1.14 1.26 1.32 \)$} $text]
} -result {0 1 1 1}

test push-include-missing-key {a params.tcl without the ring's keys} -body {
    set params [file join $work old_params.tcl]
    spill $params "set unit(pmos) {w 2.5 l 0.5 fingers 2}\n"
    lassign [run $checker --include [file join $work push_old.inc] --params $params] status output
    list $status [string match "*old_params.tcl: no unit(ring_pmos)*" $output]
} -result {1 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set handle [open [file join $root build tests sizing.txt] w]
puts $handle "sizing: $passed passed, $failed failed"
close $handle
puts "sizing: $passed passed, $failed failed"
exit [expr {$failed > 0}]
