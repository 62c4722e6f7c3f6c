# Runs the library tests inside Magic and writes build/tests/library.txt

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require texring
package require tcltest
addpath [file join $root lib texring leaf]

set work [file join $root build tests library]
file delete -force $work
file mkdir $work
cd $work

tcltest::configure -verbose {body error}
if {[catch {source [file join $tests library.test]} message]} {
    puts "library.test stopped: $message"
    incr tcltest::numTests(Failed)
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set handle [open [file join $root build tests library.txt] w]
puts $handle "library: $passed passed, $failed failed"
close $handle
puts "library: $passed passed, $failed failed"
exit [expr {$failed > 0}]
