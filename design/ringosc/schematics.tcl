# Writes the SPICE schematics of the ringosc cells from params.tcl, into cells/ or the folder given

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
set cells [file normalize [file join $here .. .. cells]]
if {$argc > 0} {
    set cells [file normalize [lindex $argv 0]]
}
file mkdir $cells

# One kit device: units of the leaf, two fingers each, as m parallel fingers
proc device {name drain gate source body type units} {
    global unit
    set w [dict get $unit($type) w]
    set l [dict get $unit($type) l]
    set fingers [expr {$units * [dict get $unit($type) fingers]}]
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
set lines [list [device DIODE BIAS_P BIAS_P VDD VDD pmos $hdr_mirror(reference)]]
set headers {}
for {set i 1} {$i <= $hdr_mirror(headers)} {incr i} {
    lappend headers VR$i
    lappend lines [device HEADER$i VR$i BIAS_F VDD VDD pmos $hdr_mirror(header)]
}
write_cell hdr_mirror "VDD BIAS_P BIAS_F $headers" $lines

# core_nmirror: copy current in on NCOPY, BIAS_P diode current out
write_cell core_nmirror "VSS NCOPY BIAS_P" [list \
    [device REFERENCE NCOPY NCOPY VSS VSS nmos $core_nmirror(reference)] \
    [device OUTPUT BIAS_P NCOPY VSS VSS nmos $core_nmirror(output)]]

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
