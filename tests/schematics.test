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

test hdr-mirror-sizes {a header is 8 units of two 2.5 um fingers} -body {
    regexp -line {^XHEADER1 VR1 BIAS_F VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=16$} \
        [slurp [file join $work hdr_mirror.spice]]
} -result 1

test iref-r2-units {each R2 string is 30 rppd units, ending on VSS} -body {
    set text [slurp [file join $work iref_r2.spice]]
    list [regexp -all -line {^XR2A_\d+ \S+ \S+ VSS rppd w=1.0u l=11.6u b=0$} $text] \
        [regexp -all -line {^XR2B_\d+ \S+ \S+ VSS rppd w=1.0u l=11.6u b=0$} $text] \
        [regexp -line {^XR2B_30 R2B_29 VSS VSS } $text]
} -result {30 30 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set handle [open [file join $root build tests schematics.txt] w]
puts $handle "schematics: $passed passed, $failed failed"
close $handle
puts "schematics: $passed passed, $failed failed"
exit [expr {$failed > 0}]
