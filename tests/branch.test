# Tests of checks/branch.tcl and the sizing script's noise ratio; writes build/tests/branch.txt

package require tcltest
namespace import ::tcltest::test

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set checker [file join $root checks branch.tcl]
set work [file join $root build tests branch]
file delete -force $work
file mkdir $work
source $checker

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

# One figure of a run file
proc get_figure {folder file name} {
    return [dict get [sizing::read_figures [file join $folder $file]] $name]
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

# Exit status and output of the checker
proc check {args} {
    global checker
    # The headroom runs of a case come with the sizing predictions of the
    # same folder unless a test names others
    set at [lsearch -exact $args --headroom]
    if {$at >= 0 && [lsearch -exact $args --sizing] < 0} {
        lappend args --sizing [lindex $args [expr {$at + 1}]]
    }
    set status [catch {exec tclsh $checker {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list crash $output]
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Points of the decks

test points-supply {the supply sweep at ss: both temperature ends, the ss VR, five supplies} -body {
    set folder [file join $work points]
    lassign [check --points $folder] status output
    set text [slurp [file join $folder supply_ss.inc]]
    list $status [regexp -line {^set temperatures = \( -40 125 \)$} $text] \
        [regexp -line {^set rails = \( 0.83 0.83 \)$} $text] \
        [regexp -line {^set supplies = \( 1.08 1.14 1.2 1.26 1.32 \)$} $text]
} -result {0 1 1 1}

test points-headroom-ff {ff at its supply, 27 C at the hot VR, and -40 C at the low supply} -body {
    set text [slurp [file join $work points headroom_ff.inc]]
    list [regexp -line {^set temperatures = \( -40 27 125 -40 \)$} $text] \
        [regexp -line {^set supplies = \( 1.32 1.32 1.32 1.08 \)$} $text] \
        [regexp -line {^set rails = \( 0.71 0.65 0.65 0.71 \)$} $text] \
        [file exists [file join $work points headroom_fs.inc]]
} -result {1 1 1 1}

test rail-nearest {a point between two given temperatures takes the nearer} -body {
    list [branch::rail ff 27] [branch::rail ff 50] [branch::rail ss 125] [branch::rail tt -40]
} -result {{0.71 -40} {0.65 125} {0.83 -40} {0.76 27}}

test rail-unknown-corner {} -body {
    branch::rail nokit 27
} -returnCodes error -result "no fixed VR for corner nokit"

# Supply runs. In tests/cases/branch every step raises the branch's header
# current by 1.2% per 100 mV and the ideal one by 1.0%, except the first step
# at ss, -40 C, where the branch rises by 1.3%. The first landing's branch
# rises by 6% and its ideal current by 2%.

# Sets the branch current after the last step at ff, 125 C for a slope of PERCENT
proc last_step {folder percent} {
    set before [get_figure $folder supply_ff.txt header_ua_ff_125_1.26]
    set_figure $folder supply_ff.txt header_ua_ff_125_1.32 [expr {$before * (1 + $percent / 100.0 * 0.6)}]
}

test supply-nominal {} -body {
    lassign [check --supply [copy_case branch supply_nominal]] status output
    list $status [regexp {branch-supply: 12 steps, 0 missed} $output] \
        [regexp {ss, -40 C, VR 0.83 V +1.08 to 1.14 V   branch \+1.30%   ideal \+1.00%   added \+0.30%   limit 0.5%   pass\n} $output] \
        [regexp {tt, 125 C, VR 0.76 V +1.26 to 1.32 V [^\n]* pass \(VR of 27 C, the nearest\)} $output]
} -result {0 1 1 1}

test supply-first-landing {the first landing's slopes beside, without a limit} -body {
    lassign [check --supply [copy_case branch supply_first_landing]] status output
    list $status [regexp {\n +first landing's plain mirror   branch \+6.00%   ideal \+2.00%   added \+4.00%\n} $output]
} -result {0 1}

test supply-first-landing-missing {the first landing's figure the run did not print} -body {
    set folder [copy_case branch supply_first_missing]
    set_figure $folder supply_ff.txt first_ideal_ua_ff_-40_1.26
    lassign [check --supply $folder] status output
    list $status [string match "*supply_ff.txt: no figure first_ideal_ua_ff_-40_1.26*" $output]
} -result {1 1}

test supply-just-past {0.51% per 100 mV added is a listed miss} -body {
    set folder [copy_case branch supply_past]
    last_step $folder 1.51
    lassign [check --supply $folder] status output
    list $status [regexp {ff, 125 C, VR 0.65 V +1.26 to 1.32 V   branch \+1.51%   ideal \+1.00%   added \+0.51%   limit 0.5%   MISS} $output] \
        [regexp {12 steps, 1 missed} $output]
} -result {2 1 1}

test supply-just-inside {0.49% per 100 mV added passes} -body {
    set folder [copy_case branch supply_inside]
    last_step $folder 1.49
    lindex [check --supply $folder] 0
} -result 0

test supply-falling {a branch 0.51% per 100 mV below the ideal slope misses too} -body {
    set folder [copy_case branch supply_falling]
    last_step $folder 0.49
    lassign [check --supply $folder] status output
    list $status [regexp {added -0.51%   limit 0.5%   MISS} $output]
} -result {2 1}

test supply-largest-first {of 0.30% at ss and then 0.25% at ff, ss is the largest} -body {
    set folder [copy_case branch supply_first]
    last_step $folder 1.25
    regexp -inline {largest slope [^\n]*} [lindex [check --supply $folder] 1]
} -result {{largest slope added by the branch +0.30% per 100 mV at ss, -40 C, VR 0.83 V, 1.08 to 1.14 V}}

test supply-largest-second {of 0.30% at ss and then 0.35% at ff, ff is the largest} -body {
    set folder [copy_case branch supply_second]
    last_step $folder 1.35
    regexp -inline {largest slope [^\n]*} [lindex [check --supply $folder] 1]
} -result {{largest slope added by the branch +0.35% per 100 mV at ff, 125 C, VR 0.65 V, 1.26 to 1.32 V}}

test supply-wrong-rail {a run at another VR than the point's} -body {
    set folder [copy_case branch supply_rail]
    set_figure $folder supply_ss.txt vr_ss_125 0.76
    lassign [check --supply $folder] status output
    list $status [string match "*supply_ss.txt: VR 0.76 V at ss, 125 C, not 0.83 V*" $output]
} -result {1 1}

test supply-no-current {a zero current before a step fails without dividing by zero} -body {
    set folder [copy_case branch supply_zero]
    set_figure $folder supply_tt.txt ideal_ua_tt_-40_1.08 0
    lassign [check --supply $folder] status output
    list $status [string match "*supply_tt.txt: no ideal current at tt, -40 C, 1.08 V*" $output]
} -result {1 1}

test supply-missing-file {} -body {
    set folder [copy_case branch supply_missing]
    file delete [file join $folder supply_ff.txt]
    lassign [check --supply $folder] status output
    list $status [string match "*supply_ff.txt: no such file*" $output]
} -result {1 1}

test supply-missing-figure {a supply the run did not print} -body {
    set folder [copy_case branch supply_missing_figure]
    set_figure $folder supply_ss.txt header_ua_ss_125_1.32
    lassign [check --supply $folder] status output
    list $status [string match "*supply_ss.txt: no figure header_ua_ss_125_1.32*" $output]
} -result {1 1}

test supply-garbled {ngspice's empty value after a failed measure} -body {
    set folder [copy_case branch supply_garbled]
    set path [file join $folder supply_tt.txt]
    spill $path "[slurp $path]ideal_ua_tt_125_1.4 = \n"
    lassign [check --supply $folder] status output
    list $status [string match "*supply_tt.txt line 43: cannot parse 'ideal_ua_tt_125_1.4 = '*" $output]
} -result {1 1}

# Headroom runs. Every NMOS keeps 180 mV, the DIODE 350 mV and the headers
# Vds - 0.15 V, except CASCODE_OUT at ss, -40 C, 1.08 V (80 mV) and the
# headers at ss, 125 C, 1.08 V (90 mV). The header current rises 0.5% from 27
# to 125 C at every corner but ss (0.7%), the ideal one 0.3%.

test headroom-nominal {} -body {
    lassign [check --headroom [copy_case branch headroom_nominal]] status output
    list $status [regexp {branch-headroom: 170 margins, 5 ratios and 5 predictions, 0 missed} $output] \
        [regexp {least margin 80 mV on CASCODE_OUT at ss, -40 C, 1.08 V   limit 50 mV} $output] \
        [regexp {branch ratio 125 C over 27 C at ss, 1.08 V   \+0.70%   ideal DIODE current \+0.30%   limit 1.0%   pass} $output] \
        [regexp {ff, 27 C, 1.32 V +VR 0.65 V \(VR of the hot end, for the ratio\)} $output]
} -result {0 1 1 1 1}


# The case's margins at tt, 27 C, 1.2 V are 180 mV on the mirror and 290 mV
# on the headers, and tests/cases/branch/predictions.txt predicts the same
proc predict {folder device millivolts} {
    set path [file join $folder predictions.txt]
    set text [slurp $path]
    regsub -line "^margin_mv_tt_$device = .*$" $text "margin_mv_tt_$device = $millivolts" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test headroom-prediction-just-past {a factor of 2.002 either way misses, once for each device} -body {
    set folder [copy_case branch headroom_prediction_past]
    predict $folder reference 89.9
    predict $folder cascode_out 360.1
    lassign [check --headroom $folder] status output
    list $status [regexp {margin of REFERENCE at tt, 27 C, 1.2 V   bench 180 mV   sizing script 90 mV   allowed a factor of 2   MISS} $output] \
        [regexp {margin of CASCODE_OUT at tt, 27 C, 1.2 V   bench 180 mV   sizing script 360 mV   allowed a factor of 2   MISS} $output] \
        [regexp {and 5 predictions, 2 missed} $output]
} -result {2 1 1 1}

test headroom-prediction-just-inside {a factor of 1.998 either way passes} -body {
    set folder [copy_case branch headroom_prediction_inside]
    predict $folder reference 90.1
    predict $folder cascode_out 359.9
    lindex [check --headroom $folder] 0
} -result 0

test headroom-prediction-missing {} -body {
    set folder [copy_case branch headroom_prediction_missing]
    file delete [file join $folder predictions.txt]
    lassign [check --headroom $folder] status output
    list $status [string match "*predictions.txt*" $output]
} -result {1 1}

test margin-just-past {49 mV is a listed miss} -body {
    set folder [copy_case branch margin_past]
    set_figure $folder headroom_ss.txt vdss_cascode_out_ss_-40_1.08 0.151
    lassign [check --headroom $folder] status output
    list $status [regexp {MISS CASCODE_OUT at ss, -40 C, 1.08 V: Vds 0.200 V, Vdsat 0.151 V, margin 49 mV, limit 50 mV} $output] \
        [regexp {170 margins, 5 ratios and 5 predictions, 1 missed} $output]
} -result {2 1 1}

test margin-just-inside {51 mV passes} -body {
    set folder [copy_case branch margin_inside]
    set_figure $folder headroom_ss.txt vdss_cascode_out_ss_-40_1.08 0.149
    lindex [check --headroom $folder] 0
} -result 0

test margin-extra-point {the headers at ff, -40 C, 1.08 V are held too} -body {
    set folder [copy_case branch margin_extra]
    set_figure $folder headroom_ff.txt vdss_header3_ff_-40_1.08 0.321
    lassign [check --headroom $folder] status output
    list $status [regexp {MISS HEADER3 at ff, -40 C, 1.08 V: Vds 0.370 V, Vdsat 0.321 V, margin 49 mV} $output]
} -result {2 1}

test margin-least-first {of 80 mV at ss and then 90 mV at ff, ss is the least} -body {
    set folder [copy_case branch least_first]
    set_figure $folder headroom_ff.txt vdss_reference_ff_125_1.32 0.21
    regexp -inline {least margin [^\n]*} [lindex [check --headroom $folder] 1]
} -result {{least margin 80 mV on CASCODE_OUT at ss, -40 C, 1.08 V   limit 50 mV}}

test margin-least-second {of 80 mV at ss and then 70 mV at ff, ff is the least} -body {
    set folder [copy_case branch least_second]
    set_figure $folder headroom_ff.txt vdss_reference_ff_125_1.32 0.23
    regexp -inline {least margin [^\n]*} [lindex [check --headroom $folder] 1]
} -result {{least margin 70 mV on REFERENCE at ff, 125 C, 1.32 V   limit 50 mV}}

test ratio-just-past {+1.01% from 27 to 125 C is a listed miss} -body {
    set folder [copy_case branch ratio_past]
    set_figure $folder headroom_ff.txt header_ua_ff_125_1.32 404.04
    lassign [check --headroom $folder] status output
    list $status [regexp {at ff, 1.32 V   \+1.01%   ideal DIODE current \+0.30%   limit 1.0%   MISS} $output]
} -result {2 1}

test ratio-just-inside {+0.99% passes} -body {
    set folder [copy_case branch ratio_inside]
    set_figure $folder headroom_ff.txt header_ua_ff_125_1.32 403.96
    lindex [check --headroom $folder] 0
} -result 0

test ratio-falling {-1.01% is a listed miss} -body {
    set folder [copy_case branch ratio_falling]
    set_figure $folder headroom_ff.txt header_ua_ff_125_1.32 395.96
    lassign [check --headroom $folder] status output
    list $status [regexp -- {at ff, 1.32 V   -1.01%[^\n]*MISS} $output]
} -result {2 1}

test ratio-widest-first {of +0.70% at ss and then +0.60% at ff, ss is the widest} -body {
    set folder [copy_case branch widest_first]
    set_figure $folder headroom_ff.txt header_ua_ff_125_1.32 402.4
    regexp -inline {widest change [^\n]*} [lindex [check --headroom $folder] 1]
} -result {{widest change of the branch ratio +0.70% at ss}}

test ratio-widest-second {of +0.70% at ss and then +0.80% at ff, ff is the widest} -body {
    set folder [copy_case branch widest_second]
    set_figure $folder headroom_ff.txt header_ua_ff_125_1.32 403.2
    regexp -inline {widest change [^\n]*} [lindex [check --headroom $folder] 1]
} -result {{widest change of the branch ratio +0.80% at ff}}

test headroom-wrong-rail {the 27 C point at another VR than the hot end's} -body {
    set folder [copy_case branch headroom_rail]
    set_figure $folder headroom_ff.txt vr_ff_27_1.32 0.71
    lassign [check --headroom $folder] status output
    list $status [string match "*headroom_ff.txt: VR 0.71 V at ff, 27 C, 1.32 V, not 0.65 V*" $output]
} -result {1 1}

test headroom-no-copy-current {a zero copy current fails without dividing by zero} -body {
    set folder [copy_case branch headroom_no_copy]
    set_figure $folder headroom_tt.txt copy_ua 0
    lassign [check --headroom $folder] status output
    list $status [string match "*headroom_tt.txt: copy current 0 uA*" $output]
} -result {1 1}

test headroom-missing-file {} -body {
    set folder [copy_case branch headroom_missing]
    file delete [file join $folder headroom_fs.txt]
    lassign [check --headroom $folder] status output
    list $status [string match "*headroom_fs.txt: no such file*" $output]
} -result {1 1}

test headroom-missing-figure {a device the run did not print} -body {
    set folder [copy_case branch headroom_missing_figure]
    set_figure $folder headroom_sf.txt vdss_header5_sf_125_1.2
    lassign [check --headroom $folder] status output
    list $status [string match "*headroom_sf.txt: no figure vdss_header5_sf_125_1.2*" $output]
} -result {1 1}

test headroom-garbled {} -body {
    set folder [copy_case branch headroom_garbled]
    set path [file join $folder headroom_tt.txt]
    spill $path [string map {"vds_diode_tt_27_1.2 = 0.5" "vds_diode_tt_27_1.2 = 0.5 V"} [slurp $path]]
    lassign [check --headroom $folder] status output
    list $status [string match "*headroom_tt.txt line 36: cannot parse 'vds_diode_tt_27_1.2 = 0.5 V'*" $output]
} -result {1 1}

# Noise runs. The case's densities, 11.2639 and 160.312 pA/rtHz, are those
# that tests/cases/sizing/filter.txt and 4 MOhm predict (see tests/sizing.test), so the
# simulated ratio equals the predicted 0.070262.

# Sets the filtered density for a simulated ratio FACTOR times the predicted one
proc filtered {folder factor} {
    set_figure $folder noise.txt noise_pa [expr {160.312 * 0.0702621 * $factor}]
}

# The sizing runs of tests/cases/sizing with the filter's 4 MOhm at TT in
# their predictions
proc noise_check {folder} {
    global tests
    set sizing [file join $folder sizing]
    file copy [file join $tests cases sizing] $sizing
    set handle [open [file join $sizing predictions.txt] w]
    puts $handle "filter_kohm_tt = 4000"
    close $handle
    return [check --noise $folder --sizing $sizing]
}

test noise-nominal {} -body {
    lassign [noise_check [copy_case branch noise_nominal]] status output
    list $status \
        [regexp {ratio filtered over unfiltered   simulated 0.0703 \(-23.1 dB\)   sizing script 0.0703 \(-23.1 dB\)   [-+]0.0%   limit 20%   pass} $output] \
        [regexp {with the filter +header current 374.0 uA   BIAS_P 0.7091 V   BIAS_F 0.7125 V   header gate current 0.90 nA   noise at 1 MHz 11.26 pA/rtHz} $output] \
        [regexp {branch-noise: 1 ratio, 0 missed} $output]
} -result {0 1 1 1}

test noise-dc-error {the header current with the filter against BIAS_F tied, at each temperature} -body {
    lassign [noise_check [copy_case branch noise_dc]] status output
    regexp -inline {DC header current [^\n]*} $output
} -result {{DC header current with the filter against BIAS_F tied: -2.11% at -40 C (BIAS_F +2.50 mV from BIAS_P), -3.86% at 27 C (BIAS_F +3.40 mV from BIAS_P), -5.05% at 125 C (BIAS_F +4.50 mV from BIAS_P)}}

test noise-dc-missing {a temperature end the run did not print} -body {
    set folder [copy_case branch noise_dc_missing]
    set_figure $folder noise_unfiltered.txt header_ua_125
    lassign [noise_check $folder] status output
    list $status [string match "*noise_unfiltered.txt: no figure header_ua_125*" $output]
} -result {1 1}

test noise-prediction-past {a prediction 21% above the simulated ratio is a listed miss} -body {
    set folder [copy_case branch noise_past]
    filtered $folder [expr {1 / 1.21}]
    lassign [noise_check $folder] status output
    list $status [regexp {\+21.0%   limit 20%   MISS} $output]
} -result {2 1}

test noise-prediction-inside {19% above passes} -body {
    set folder [copy_case branch noise_inside]
    filtered $folder [expr {1 / 1.19}]
    lindex [noise_check $folder] 0
} -result 0

test noise-prediction-below {a prediction half the simulated ratio misses} -body {
    set folder [copy_case branch noise_half]
    filtered $folder 2
    lassign [noise_check $folder] status output
    list $status [regexp -- {-50.0%   limit 20%   MISS} $output]
} -result {2 1}

test noise-bypassed {a DC point with the bypass closed measures no filter} -body {
    set folder [copy_case branch noise_bypassed]
    set_figure $folder noise.txt bypass_v 1.2
    lassign [noise_check $folder] status output
    list $status [string match "*noise.txt: BYPASS at 1.2 V, so the filter is bypassed at the DC point*" $output]
} -result {1 1}

test noise-not-tied {a run meant to have BIAS_F tied to BIAS_P that has not} -body {
    set folder [copy_case branch noise_not_tied]
    set_figure $folder noise_unfiltered.txt bias_f_v 0.7125
    lassign [noise_check $folder] status output
    list $status [string match "*noise_unfiltered.txt: BIAS_F 0.7125 V and BIAS_P 0.7091 V, so they are not tied*" $output]
} -result {1 1}

test noise-frequency {a run at another frequency} -body {
    set folder [copy_case branch noise_frequency]
    set_figure $folder noise_unfiltered.txt frequency_hz 1e+05
    lassign [noise_check $folder] status output
    list $status [string match "*noise_unfiltered.txt: noise at 1e+05 Hz, not 1e+06 Hz*" $output]
} -result {1 1}

test noise-zero {a zero density fails without dividing by zero} -body {
    set folder [copy_case branch noise_zero]
    set_figure $folder noise_unfiltered.txt noise_pa 0
    lassign [noise_check $folder] status output
    list $status [string match "*noise_unfiltered.txt: noise density 0 pA/rtHz*" $output]
} -result {1 1}

test noise-missing-file {} -body {
    set folder [copy_case branch noise_missing]
    file delete [file join $folder noise_unfiltered.txt]
    lassign [noise_check $folder] status output
    list $status [string match "*noise_unfiltered.txt: no such file*" $output]
} -result {1 1}

test noise-garbled {ngspice's empty value after a failed noise analysis} -body {
    set folder [copy_case branch noise_garbled]
    set_figure $folder noise.txt noise_pa {}
    spill [file join $folder noise.txt] "[slurp [file join $folder noise.txt]]noise_pa = \n"
    lassign [noise_check $folder] status output
    list $status [string match "*noise.txt line 12: cannot parse 'noise_pa = '*" $output]
} -result {1 1}

test noise-missing-sizing {the sizing script's filter run is missing} -body {
    lassign [check --noise [copy_case branch noise_no_sizing] --sizing [file join $work nokit]] status output
    list $status [string match "*nokit/predictions.txt: no such file*" $output]
} -result {1 1}

test options-none {} -body {
    lassign [check] status output
    list $status [string match "*give --points, --supply, --headroom or --noise*" $output]
} -result {1 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set handle [open [file join $root build tests branch.txt] w]
puts $handle "branch: $passed passed, $failed failed"
close $handle
puts "branch: $passed passed, $failed failed"
exit [expr {$failed > 0}]
