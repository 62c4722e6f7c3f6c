# Layout of the ringosc cells, run inside Magic with the kit's magicrc

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
lappend auto_path [file join $root lib]
package require texring
source [file join $here params.tcl]
set build [file join $root build]

# Magic's load would read a cell saved by an earlier run and draw over it
file delete -force [file join $build mag]
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
addpath [file join $root lib texring leaf]

# Guard ring around a mirror, with the mirror's source column strapped
# across the ring's right side
set ring(space) 0.4
set ring(width) 0.3
proc ring_and_tie {kind net mirror_box} {
    global ring
    set column [texring::port_box $net]
    texring::guard -kind $kind -box $mirror_box -port $net -space $ring(space) -width $ring(width)
    lassign $column x1 y1 x2 y2
    lassign $mirror_box - - mx2
    texring::strap metal1 [list $x1 $y1 [expr {$mx2 + $ring(space) + $ring(width)}] $y2]
}

proc finish {cell} {
    global build
    select top cell
    save $cell
    gds write [file join $build gds $cell.gds]
}

# BIAS_P diode and the five ring headers on BIAS_F, in an n-well ring
proc hdr_mirror {} {
    global hdr_mirror unit
    texring::check_leaf pmos_long_unit $unit(pmos_long)
    load hdr_mirror
    set outputs {}
    for {set i 1} {$i <= $hdr_mirror(headers)} {incr i} {
        lappend outputs VR$i $hdr_mirror(header)
    }
    set mirror [texring::mirror -type pmos -leaf pmos_long_unit \
        -reference [list BIAS_P $hdr_mirror(reference)] -outputs $outputs \
        -gate BIAS_F -source VDD -rows $hdr_mirror(rows)]
    ring_and_tie ntap VDD $mirror
    finish hdr_mirror
}

# Core copy current into the BIAS_P diode, a cascoded mirror whose
# cascode gate is the stacked diode on NCOPY, in a substrate ring
proc core_nmirror {} {
    global core_nmirror unit
    texring::check_leaf nmos_wide_unit $unit(nmos_wide)
    load core_nmirror
    set mirror [texring::cascode -type nmos -leaf nmos_wide_unit \
        -reference [list NMIR NCOPY $core_nmirror(reference)] \
        -outputs [list NOUT BIAS_P $core_nmirror(output)] -source VSS -rows $core_nmirror(rows)]
    ring_and_tie ptap VSS $mirror
    finish core_nmirror
}

# Opamp input pair, sources on TAIL, in a substrate ring of its own
proc iref_pair {} {
    global iref_pair unit ring
    texring::check_leaf nmos_unit $unit(nmos)
    load iref_pair
    set pair [texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL \
        -units $iref_pair(units) -rows $iref_pair(rows)]
    texring::guard -kind ptap -box $pair -port VSS -space $ring(space) -width $ring(width)
    finish iref_pair
}

# Q1 and the Q2 units of the reference core, in a substrate ring. The
# array reads the kit's npn13G2 cell from the kit's GDS itself.
proc iref_npn {} {
    global iref_npn
    load iref_npn
    set array [texring::npn_array -reference A -array B2 -emitter VSS -ratio $iref_npn(ratio)]
    ring_and_tie ptap VSS $array
    finish iref_npn
}

# Compensation capacitor on the core's gate line, in a substrate ring
proc iref_cc {} {
    global iref_cc ring
    load iref_cc
    set array [texring::mim_array -w $iref_cc(w) -l $iref_cc(l) \
        -devices [list PCORE VDD $iref_cc(units)] -columns $iref_cc(columns)]
    texring::guard -kind ptap -box $array -port VSS -space $ring(space) -width $ring(width)
    finish iref_cc
}

# R1 from B to B2, in a substrate ring
proc iref_r1 {} {
    global iref_r1 unit
    load iref_r1
    set string [texring::rstring -w [dict get $unit(rppd) w] -l [dict get $unit(rppd) l] \
        -strings [list [list B $iref_r1(units) B2]] -dummy VSS -rows $iref_r1(rows)]
    ring_and_tie ptap VSS $string
    finish iref_r1
}

# The two R2 strings from A and B to VSS, interleaved, in a substrate ring
proc iref_r2 {} {
    global iref_r2 unit
    load iref_r2
    set strings [list [list A $iref_r2(units) VSS] [list B $iref_r2(units) VSS]]
    set string [texring::rstring -w [dict get $unit(rppd) w] -l [dict get $unit(rppd) l] \
        -strings $strings -dummy VSS -rows $iref_r2(rows)]
    ring_and_tie ptap VSS $string
    finish iref_r2
}

# Magic would fall back to its prompt on an error, so fail here
set cells {hdr_mirror core_nmirror iref_pair iref_npn iref_cc iref_r1 iref_r2}
if {[catch {foreach cell $cells {$cell}} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
