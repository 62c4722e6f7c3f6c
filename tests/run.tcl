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

namespace import ::tcltest::test
set cases [file join $tests cases]
source [file join $tests ring.tcl]

# A cell emptied for one test
proc fresh {name} {
    load $name
    select top cell
    erase
    catch {delete}
    return $name
}

# One file of tests for each part of the library
tcltest::configure -verbose {body error}
foreach file [lsort [glob -directory [file join $tests library] *.test]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file] stopped: $message"
        incr tcltest::numTests(Failed)
    }
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set handle [open [file join $root build tests library.txt] w]
puts $handle "library: $passed passed, $failed failed"
close $handle
puts "library: $passed passed, $failed failed"
exit [expr {$failed > 0}]
