# Draws the guard ring check's cases of tests/cases/guard into build/tests/guard

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require texring
addpath [file join $root lib texring leaf]

set work [file join $root build tests guard]
file delete -force $work
file mkdir $work
cd $work

# The small mirror of most cases, 10 gates in one row
proc case_mirror {type {origin {0 0}}} {
    set source [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    return [texring::mirror -type $type -reference {IN 1} -outputs {OUT 2} -source $source -origin $origin]
}

# Edges in internal units of a ring that texring::guard drew round BOX
# with its default space and width
proc ring_edges {box} {
    lassign [lmap value $box {texring::units ring_edges box $value}] x1 y1 x2 y2
    return [dict create \
        inner [list [expr {$x1 - 80}] [expr {$y1 - 80}] [expr {$x2 + 80}] [expr {$y2 + 80}]] \
        outer [list [expr {$x1 - 140}] [expr {$y1 - 140}] [expr {$x2 + 140}] [expr {$y2 + 140}]]]
}

# Contact strip of the left or right side of that ring, across its width
proc side_strip {box side} {
    set edges [ring_edges $box]
    lassign [dict get $edges inner] ix1 - ix2
    lassign [dict get $edges outer] ox1 - ox2
    if {$side eq "left"} {
        return [list [expr {$ox1 + 14}] [expr {$ix1 - 14}]]
    }
    return [list [expr {$ix2 + 14}] [expr {$ox2 - 14}]]
}

# Leaves an uncontacted stretch of GAP um in the middle of one side.
# Each end of the stretch is a contact strip of exactly three cuts, so
# the cuts end where the strips end, and the strip that remains keeps
# 0.2 um from them.
proc contact_gap {box side gap} {
    lassign [side_strip $box $side] sx1 sx2
    lassign [dict get [ring_edges $box] inner] - iy1 - iy2
    set stretch [texring::units contact_gap gap $gap]
    set low [expr {($iy1 + $iy2) / 2 - $stretch / 2}]
    set high [expr {$low + $stretch}]
    set strip 168
    box ${sx1}i [expr {$low - $strip - 40}]i ${sx2}i [expr {$high + $strip + 40}]i
    erase ptapc
    box ${sx1}i [expr {$low - $strip}]i ${sx2}i ${low}i
    paint ptapc
    box ${sx1}i ${high}i ${sx2}i [expr {$high + $strip}]i
    paint ptapc
}

# Box grown on the left and right by the given microns
proc widened {box left right} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $left}] $y1 [expr {$x2 + $right}] $y2]
}

proc write_case {cell} {
    global work
    load $cell
    select top cell
    gds write [file join $work $cell.gds]
}

# One cell per case, named after its file. Magic would fall back to its
# prompt on an error, so an error is printed and the case left unwritten.
set failed 0
foreach script [lsort [glob -directory [file join $tests cases guard] *.tcl]] {
    set name [file rootname [file tail $script]]
    if {[catch {load $name; source $script; write_case $name} message]} {
        puts "guard cases: $name: $message"
        incr failed
    }
}
puts "guard cases: [llength [glob -nocomplain -directory $work *.gds]] written, $failed failed"
exit [expr {$failed > 0}]
