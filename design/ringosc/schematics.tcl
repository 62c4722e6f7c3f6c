# Writes the SPICE schematics of the ringosc cells from params.tcl, into cells/ or the folder given

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
set cells [file normalize [file join $here .. .. cells]]
if {$argc > 0} {
    set cells [file normalize [lindex $argv 0]]
}
file mkdir $cells

# One kit device: units of the leaf unit(KEY), two fingers each, as m
# parallel fingers. The key's first word is the device, nmos or pmos.
proc device {name drain gate source body key units} {
    global unit
    set type [lindex [split $key _] 0]
    set w [dict get $unit($key) w]
    set l [dict get $unit($key) l]
    set fingers [expr {$units * [dict get $unit($key) fingers]}]
    return "X$name $drain $gate $source $body sg13_lv_$type w=${w}u l=${l}u ng=1 m=$fingers"
}

proc write_cell {name ports lines} {
    global cells
    set handle [open [file join $cells $name.spice] w]
    puts $handle "* $name: written by design/ringosc/schematics.tcl from params.tcl"
    puts $handle ".subckt $name $ports"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".ends $name"
    close $handle
}

# hdr_mirror: BIAS_P diode and the ring headers on the filtered gate BIAS_F
set lines [list [device DIODE BIAS_P BIAS_P VDD VDD pmos_long $hdr_mirror(reference)]]
set headers {}
for {set i 1} {$i <= $hdr_mirror(headers)} {incr i} {
    lappend headers VR$i
    lappend lines [device HEADER$i VR$i BIAS_F VDD VDD pmos_long $hdr_mirror(header)]
}
write_cell hdr_mirror "VDD BIAS_P BIAS_F $headers" $lines

# core_nmirror: copy current in on NCOPY through the stacked diode that
# sets the cascode gate, BIAS_P diode current out; NOUT is the net
# between the output and its cascode
write_cell core_nmirror "VSS NCOPY NMIR BIAS_P" [list \
    [device REFERENCE NMIR NMIR VSS VSS nmos_wide $core_nmirror(reference)] \
    [device CASCODE_IN NCOPY NCOPY NMIR VSS nmos_wide $core_nmirror(reference)] \
    [device OUTPUT NOUT NMIR VSS VSS nmos_wide $core_nmirror(output)] \
    [device CASCODE_OUT BIAS_P NCOPY NOUT VSS nmos_wide $core_nmirror(output)]]

# iref_pair: opamp input pair, A and B in, DA and DB out, sources on TAIL
write_cell iref_pair "VSS TAIL A B DA DB" [list \
    [device INPUT_A DA A TAIL VSS nmos $iref_pair(units)] \
    [device INPUT_B DB B TAIL VSS nmos $iref_pair(units)]]

# iref_npn: Q1 on A and the Q2 units on B2, each a kit npn13G2 with its
# collector tied to its base, emitters and substrate on VSS
set lines [list "XQ1 A A VSS VSS npn13G2 Nx=1"]
for {set i 1} {$i <= $iref_npn(ratio)} {incr i} {
    lappend lines "XQ2_$i B2 B2 VSS VSS npn13G2 Nx=1"
}
write_cell iref_npn "A B2 VSS" $lines

# iref_cc: compensation capacitor from PCORE to VDD, one kit device for
# each unit; VSS is the guard ring's net
set lines {}
for {set i 1} {$i <= $iref_cc(units)} {incr i} {
    lappend lines "XC$i PCORE VDD cap_cmim w=$iref_cc(w)u l=$iref_cc(l)u"
}
write_cell iref_cc "PCORE VDD VSS" $lines

# A string of kit rppd units in series from FIRST to LAST, one instance
# a unit with the body on VSS, which LVS merges into one resistor
proc rppd_string {name first last units} {
    global unit
    set w [dict get $unit(rppd) w]
    set l [dict get $unit(rppd) l]
    set lines {}
    set from $first
    for {set i 1} {$i <= $units} {incr i} {
        set to [expr {$i == $units ? $last : "${name}_$i"}]
        lappend lines "X${name}_$i $from $to VSS rppd w=${w}u l=${l}u b=0"
        set from $to
    }
    return $lines
}

# iref_r1: R1 from B to B2
write_cell iref_r1 "B B2 VSS" [rppd_string R1 B B2 $iref_r1(units)]

# iref_r2: R2 from A and from B to VSS
write_cell iref_r2 "A B VSS" [concat [rppd_string R2A A VSS $iref_r2(units)] \
    [rppd_string R2B B VSS $iref_r2(units)]]
