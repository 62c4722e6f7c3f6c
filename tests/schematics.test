# The committed schematics in cells/ are what design/ringosc/schematics.tcl writes now

package require tcltest
namespace import ::tcltest::test

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set work [file join $root build tests schematics]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The build rewrites cells/, so the written files are held to the commit
exec tclsh [file join $root design ringosc schematics.tcl] $work
foreach written [lsort [glob -directory $work *.spice]] {
    set name [file tail $written]
    test committed-$name {} -body {
        expr {[exec git -C $root show HEAD:cells/$name] eq [string trimright [slurp $written] \n]}
    } -result 1
}

test hdr-mirror-sizes {a header is 8 units of two 12 um fingers} -body {
    regexp -line {^XHEADER1 VR1 BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=16$} \
        [slurp [file join $work hdr_mirror.spice]]
} -result 1

test hdr-mirror-diode {the BIAS_P diode is 10 units, and no port follows BIAS_F but the headers} -body {
    set text [slurp [file join $work hdr_mirror.spice]]
    list [regexp -line {^\.subckt hdr_mirror VDD BIAS_P BIAS_F VR1 VR2 VR3 VR4 VR5$} $text] \
        [regexp -line {^XDIODE BIAS_P BIAS_P VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=20$} $text] \
        [regexp -all -line {^X} $text]
} -result {1 1 6}

test core-nmirror-cascode {each cascode sits on the device under it with as many units} -body {
    set text [slurp [file join $work core_nmirror.spice]]
    list [regexp -line {^\.subckt core_nmirror VSS NCOPY NMIR BIAS_P$} $text] \
        [regexp -line {^XREFERENCE NMIR NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=2$} $text] \
        [regexp -line {^XCASCODE_IN NCOPY NCOPY NMIR VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=2$} $text] \
        [regexp -line {^XOUTPUT NOUT NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=10$} $text] \
        [regexp -line {^XCASCODE_OUT BIAS_P NCOPY NOUT VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=10$} $text] \
        [regexp -all -line {^X} $text]
} -result {1 1 1 1 1 4}

test iref-pair-sizes {each input is 4 units of two 2.0 um fingers, sources on TAIL} -body {
    regexp -line {^XINPUT_B DB B TAIL VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=8$} \
        [slurp [file join $work iref_pair.spice]]
} -result 1

test iref-npn-units {Q1 on A and eight diode-connected Q2 units on B2} -body {
    set text [slurp [file join $work iref_npn.spice]]
    list [regexp -all -line {^XQ1 A A VSS VSS npn13G2 Nx=1$} $text] \
        [regexp -all -line {^XQ2_\d+ B2 B2 VSS VSS npn13G2 Nx=1$} $text]
} -result {1 8}

test iref-cc-units {ten 10 x 10 um cap_cmim units, top plate on PCORE} -body {
    regexp -all -line {^XC\d+ PCORE VDD cap_cmim w=10.0u l=10.0u$} \
        [slurp [file join $work iref_cc.spice]]
} -result 10

test iref-r2-units {each R2 string is 27 rppd units, ending on VSS} -body {
    set text [slurp [file join $work iref_r2.spice]]
    list [regexp -all -line {^XR2A_\d+ \S+ \S+ VSS rppd w=1.0u l=11.6u b=0$} $text] \
        [regexp -all -line {^XR2B_\d+ \S+ \S+ VSS rppd w=1.0u l=11.6u b=0$} $text] \
        [regexp -line {^XR2B_27 R2B_26 VSS VSS } $text]
} -result {27 27 1}

test ring5-stages {five inverters of eight fingers, each output the next input, round to N1} -body {
    set text [slurp [file join $work ring5.spice]]
    list [regexp -line {^\.subckt ring5 VR VSS N1 N2 N3 N4 N5$} $text] \
        [regexp -line {^XP5 N1 N5 VR VR sg13_lv_pmos w=3.0u l=0.13u ng=1 m=8$} $text] \
        [regexp -line {^XN5 N1 N5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8$} $text] \
        [regexp -all -line {^XP(\d) N(\d) N\d VR VR } $text] \
        [regexp -all -line {^XN\d N\d N\d VSS VSS } $text]
} -result {1 1 1 5 5}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set handle [open [file join $root build tests schematics.txt] w]
puts $handle "schematics: $passed passed, $failed failed"
close $handle
puts "schematics: $passed passed, $failed failed"
exit [expr {$failed > 0}]

test slicer-cells {the top cell holds the slicer core and the CLK buffer, on the ports the top cell instantiates} -body {
    set text [slurp [file join $work slicer.spice]]
    list [regexp -line {^\.subckt slicer VDD VSS EN VR IN CLK$} $text] \
        [regexp -line {^XCORE VDD VSS EN VR IN X slicer_core$} $text] \
        [regexp -line {^XBUFFER VDD VSS EN X CLK clk_buffer$} $text] \
        [regexp -all -line {^\.subckt } $text] [regexp -all -line {^\.ends } $text]
} -result {1 1 1 3 3}

test slicer-rail-devices {the inverter, drivers and pass gate sit on VR, the level shifter's pull-ups on VDD} -body {
    set text [slurp [file join $work slicer.spice]]
    list [regexp -line {^XSLICE_P T1 IN VR VR sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1$} $text] \
        [regexp -line {^XPASS_P C1 VSS IN VR sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1$} $text] \
        [regexp -line {^XCUT_PB S XD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ VR VR sg13_lv_pmos } $text]
} -result {1 1 1 3}

test slicer-buffer-fingers {the CLK buffer's inverters have 1, 1 and 4 fingers, the last driving CLK} -body {
    set text [slurp [file join $work slicer.spice]]
    list [regexp -line {^XSTAGE3_P CLK B2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=4$} $text] \
        [regexp -line {^XSTAGE1_N B1 B0 VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1$} $text]
} -result {1 1}
