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

# Ports and devices of the edit cell from Magic's flat extraction into
# the work folder: the ports in order, each device as {DRAIN GATE SOURCE}
# with drain and source sorted and its count of fingers, the body nets
# and the sizes {w W l L} found
proc extracted {cell} {
    save $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    set handle [open $cell.spice]
    set lines [split [read $handle] \n]
    close $handle
    set ports {}
    set devices [dict create]
    set bodies {}
    set sizes {}
    foreach line $lines {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> names]} {
            set ports $names
        } elseif {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_lv_[np]mos .* w=(\S+) l=(\S+)$} $line -> d g s b w l]} {
            lassign [lsort [list $d $s]] first second
            dict incr devices [list $first $g $second]
            if {$b ni $bodies} {
                lappend bodies $b
            }
            if {[list w $w l $l] ni $sizes} {
                lappend sizes [list w $w l $l]
            }
        }
    }
    return [dict create ports $ports devices [lsort -index 0 -stride 2 $devices] bodies $bodies sizes $sizes]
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
