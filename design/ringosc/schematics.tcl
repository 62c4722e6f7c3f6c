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

# A string of kit poly resistor units of DEVICE (rppd or rhigh) in series
# from FIRST to LAST, one instance a unit with the body on VSS, which LVS
# merges into one resistor
proc resistor_string {name first last units device size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set lines {}
    set from $first
    for {set i 1} {$i <= $units} {incr i} {
        set to [expr {$i == $units ? $last : "${name}_$i"}]
        lappend lines "X${name}_$i $from $to VSS $device w=${w}u l=${l}u b=0"
        set from $to
    }
    return $lines
}

proc rppd_string {name first last units} {
    global unit
    return [resistor_string $name $first $last $units rppd $unit(rppd)]
}

# iref_r1: R1 from B to B2
write_cell iref_r1 "B B2 VSS" [rppd_string R1 B B2 $iref_r1(units)]

# iref_r2: R2 from A and from B to VSS
write_cell iref_r2 "A B VSS" [concat [rppd_string R2A A VSS $iref_r2(units)] \
    [rppd_string R2B B VSS $iref_r2(units)]]

# One kit MOS device from a size dict with w, l and either fingers or
# units of a leaf
proc mos {name drain gate source body type size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set fingers [dict get $size fingers]
    return "X$name $drain $gate $source $body sg13_lv_$type w=${w}u l=${l}u ng=1 m=$fingers"
}

proc size {unit fingers} {
    return [dict replace $unit fingers $fingers]
}

# ring5: five inverters on the shared rail VR, node N1 to N2 and so on
# round to N1; the PMOS bodies sit on VR, the rail of the ring's own
# n-well
set lines {}
for {set i 1} {$i <= 5} {incr i} {
    set in N$i
    set out N[expr {$i % 5 + 1}]
    lappend lines \
        [mos P$i $out $in VR VR pmos [size $unit(ring_pmos) $ring5(fingers)]] \
        [mos N$i $out $in VSS VSS nmos [size $unit(ring_nmos) $ring5(fingers)]]
}
write_cell ring5 "VR VSS N1 N2 N3 N4 N5" $lines

# Two-input gates and inverters of the start-up and release logic, at
# minimum length
proc inverter {name in out} {
    return [list \
        "X${name}_N $out $in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" \
        "X${name}_P $out $in VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1"]
}

proc nand {name a b out} {
    return [list \
        "X${name}_NA $out $a ${name}_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" \
        "X${name}_NB ${name}_S $b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" \
        "X${name}_PA $out $a VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1" \
        "X${name}_PB $out $b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1"]
}

proc nor {name a b out} {
    return [list \
        "X${name}_NA $out $a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" \
        "X${name}_NB $out $b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" \
        "X${name}_PA ${name}_S $a VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1" \
        "X${name}_PB $out $b ${name}_S VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1"]
}

proc mim {name top bottom side} {
    return "X$name $top $bottom cap_cmim w=${side}u l=${side}u"
}

# iref: the Banba core, its opamp, the BIAS_P branch's NMOS side, the
# start-up, the kick, the filter to the headers and its release
set core [size $iref(core_unit) $iref(core_fingers)]
set load [size $unit(pmos) [dict get $unit(pmos) fingers]]
set lines [list \
    [mos CORE_A A PCORE VDD VDD pmos $core] \
    [mos CORE_B B PCORE VDD VDD pmos $core] \
    [mos COPY NCOPY PCORE VDD VDD pmos [size $iref(core_unit) $iref(copy_fingers)]] \
    "XNPN A B2 VSS iref_npn" \
    "XR1 B B2 VSS iref_r1" \
    "XR2 A B VSS iref_r2" \
    "XCC PCORE VDD VSS iref_cc"]
for {set i 1} {$i <= $iref(node_a_units)} {incr i} {
    lappend lines [mim CA$i A VSS $iref_cc(w)]
}

# opamp: output PCORE on the A side, mirror diode on DB. The load has four
# fingers a side because with two, a start with too much core current at
# FS, -40 C, 1.08 V pulled DB down onto the tail node, and the pair then
# held PCORE over 0.1 V low for tens of nanoseconds.
lappend lines \
    "XPAIR VSS TAIL A B PCORE DB iref_pair" \
    [mos LOAD_A PCORE DB VDD VDD pmos $load] \
    [mos LOAD_B DB DB VDD VDD pmos $load] \
    [mos TAIL TAIL NMIR VSS VSS nmos $iref(tail)] \
    [mos TAIL_BOOST TAIL NMIR TAIL_SWITCH VSS nmos $iref(tail_boost)] \
    [mos TAIL_SWITCH TAIL_SWITCH BOOST VSS VSS nmos $iref(switch_n)] \
    "XMIRROR VSS NCOPY NMIR BIAS_P core_nmirror"

# EN low: every gate line to its off rail. BIAS_F has no pull-up of its
# own, because EN low closes the bypass and OFF_BIAS_P parks both lines;
# a minimum-length device on BIAS_F would leak through the filter.
lappend lines {*}[inverter EN EN ENB] \
    [mos OFF_PCORE PCORE EN VDD VDD pmos $iref(reset_pcore)] \
    [mos OFF_BIAS_P BIAS_P EN VDD VDD pmos $iref(reset_bias_p)] \
    [mos OFF_NMIR NMIR ENB VSS VSS nmos $iref(switch_n)]

# EN low also empties nodes A and B, so that the strong start, which
# reads A, finds the state of a cold start whenever EN rises again; node
# A's MIM units would otherwise hold it near an NMOS threshold for tens
# of nanoseconds. OFF_PCORE, OFF_BIAS_P and OFF_A are wide so that all
# three lines reach their off rails within a few nanoseconds of each
# other, and a short EN low leaves a state close to the cold start's path.
lappend lines \
    [mos OFF_A A ENB VSS VSS nmos $iref(reset_a)] \
    [mos OFF_B B ENB VSS VSS nmos $iref(switch_n)]

# strong start while node A is below an NMOS threshold: pulls PCORE down
# and lifts A and B. Both sense nodes store on MIM units to VDD, so that a
# supply ramp with EN tied high carries them up with VDD and arms both
# starts, as the presets do while EN is low; the keepers alone take tens
# of nanoseconds to charge them.
lappend lines \
    [mos SENSE_A SENSE_A A VSS VSS nmos $iref(sense_a)] \
    [mos HOLD_A SENSE_A ENB VDD VDD pmos $iref(weak_pull_up)] \
    [mos PRESET_A SENSE_A EN VDD VDD pmos $iref(switch_p)] \
    [mim STORE_A SENSE_A VDD $iref(store_side)] \
    {*}[nand STRONG SENSE_A EN STRONGB] \
    {*}[inverter STRONG STRONGB STRONG] \
    [mos PULL_PCORE PCORE STRONG VSS VSS nmos $iref(pull_down)] \
    [mos LIFT_A A STRONGB VDD VDD pmos $iref(lift_a)] \
    [mos LIFT_B B STRONGB VDD VDD pmos $iref(lift_b)]

# weak start while Q1 is off: a sense npn13G2 on A against a weak pull-up
# drives the nudge directly, so that with the HBTs at 1:1 the core rests
# at a DC point rather than in a relaxation cycle of a logic gate
lappend lines \
    "XSENSE_Q SENSE_Q A VSS VSS npn13G2 Nx=1" \
    [mos HOLD_Q SENSE_Q ENB VDD VDD pmos $iref(weak_pull_up)] \
    [mos PRESET_Q SENSE_Q EN VDD VDD pmos $iref(switch_p)] \
    [mim STORE_Q SENSE_Q VDD $iref(store_side)] \
    [mos NUDGE_PCORE PCORE SENSE_Q NUDGE VSS nmos $iref(weak_pull_down)] \
    [mos NUDGE_ENABLE NUDGE EN VSS VSS nmos $iref(switch_n)]

# kick: pulls BIAS_F down while a header finger on BIAS_F carries less
# than the share of the NMIR current set by KICK_REFERENCE. Between kicks
# the kick's source is lifted to VDD, which turns it off with its gate
# below both ends; at VSS it would leak nanoamperes into BIAS_F at FF,
# 125 C, and the filter resistor turns that into an error of BIAS_F.
lappend lines \
    [mos KICK_SENSE KICK_SENSE BIAS_F VDD VDD pmos [size $unit(pmos_long) $iref(kick_sense_fingers)]] \
    [mos KICK_REFERENCE KICK_SENSE NMIR VSS VSS nmos $iref(kick_reference)] \
    [mos KICK_CLEAR KICK_SENSE ENB VSS VSS nmos $iref(switch_n)] \
    {*}[nor KICK KICK_SENSE ENB KICK] \
    [mos KICK BIAS_F KICK KICK_SOURCE VSS nmos $iref(kick)] \
    [mos KICK_SOURCE_N KICK_SOURCE KICK VSS VSS nmos $iref(kick)] \
    [mos KICK_SOURCE_P KICK_SOURCE KICK VDD VDD pmos $iref(switch_p)]

# A ramp: a long PMOS charges the MIM node NAME while CHARGE is low, and
# an NMOS resets it while RESET is high (and another while CLEAR is high)
proc ramp {name charge reset size {clear ""}} {
    global iref
    set lines [list \
        [mos $name $name $charge VDD VDD pmos $size] \
        [mos ${name}_RESET $name $reset VSS VSS nmos $iref(switch_n)]]
    if {$clear ne ""} {
        lappend lines [mos ${name}_CLEAR $name $clear VSS VSS nmos $iref(switch_n)]
    }
    lappend lines [mim ${name}_C $name VSS $iref(ramp_side)]
    return $lines
}

# The ramps charge only while EN is high and the strong start has ended;
# with EN low their clearing devices are on, and a charging device on as
# well would draw current from VDD
lappend lines {*}[nand CHARGE EN STRONGB CHARGEB]

# tail boost: the opamp runs at several times its tail current from EN
# until a fast ramp started at the strong start's end has crossed
lappend lines \
    {*}[ramp RAMP_FAST CHARGEB STRONG $iref(ramp_fast) ENB] \
    {*}[inverter FAST RAMP_FAST FASTB] \
    {*}[nand BOOST FASTB EN BOOSTB] \
    {*}[inverter BOOST BOOSTB BOOST]

# release: a ramp from the strong start's end opens the wide bypass,
# and a second ramp from there the narrow one. EN low closes both.
lappend lines \
    {*}[ramp RAMP CHARGEB STRONG $iref(ramp) ENB] \
    {*}[inverter RAMPED RAMP RAMPEDB] \
    {*}[nor SETTLING RAMPEDB ENB SETTLINGB] \
    {*}[inverter SETTLING SETTLINGB SETTLING] \
    "XBYPASS_PD_N BYPASSB SETTLING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
    [mos BYPASS_PD_P BYPASSB SETTLING VDD VDD pmos $iref(slow_edge)] \
    "XBYPASS_PU_P BYPASS BYPASSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1" \
    [mos BYPASS_PU_N BYPASS BYPASSB VSS VSS nmos $iref(slow_edge)] \
    [mos BYPASS_SWITCH_N BIAS_F BYPASS BIAS_P VSS nmos $iref(bypass)] \
    [mos BYPASS_SWITCH_P BIAS_F BYPASSB BIAS_P BIAS_P pmos $iref(bypass)] \
    {*}[ramp RAMP2 BYPASS BYPASS $iref(ramp)] \
    {*}[inverter RAMPED2 RAMP2 NARROW] \
    {*}[inverter NARROW NARROW NARROWB] \
    [mos NARROW_SWITCH_N BIAS_F NARROW BIAS_P VSS nmos $iref(bypass_narrow)] \
    [mos NARROW_SWITCH_P BIAS_F NARROWB BIAS_P BIAS_P pmos $iref(bypass_narrow)]

# filter: rhigh string from BIAS_P to BIAS_F and MIM from BIAS_F to VDD
lappend lines {*}[resistor_string FILTER_R BIAS_P BIAS_F [dict get $iref(filter_resistor) units] \
    rhigh $iref(filter_resistor)]
for {set i 1} {$i <= $iref(filter_units)} {incr i} {
    lappend lines [mim CF$i BIAS_F VDD $iref_cc(w)]
}
write_cell iref "VDD VSS EN BIAS_P BIAS_F" $lines

# slicer: the ring node IN sliced by an inverter on VR, split into D and
# DB with equal delay, shifted to VDD and buffered onto CLK. Each edge of
# D and DB passes one NMOS and one PMOS transition, the pass gate's fall
# being the NMOS one, so skewed corners move both alike.
set lines [list \
    [mos SLICE_P T1 IN VR VR pmos $slicer(slice_p)] \
    [mos SLICE_N T1 IN VSS VSS nmos $slicer(slice_n)] \
    [mos TRUE_P D T1 VR VR pmos $slicer(drive_p)] \
    [mos TRUE_N D T1 VSS VSS nmos $slicer(drive_n)] \
    [mos PASS_N C1 VR IN VSS nmos $slicer(pass_n)] \
    [mos PASS_P C1 VSS IN VR pmos $slicer(pass_p)] \
    [mos COMPLEMENT_P DB C1 VR VR pmos $slicer(drive_p)] \
    [mos COMPLEMENT_N DB C1 VSS VSS nmos $slicer(drive_n)]]

# level shifter: each pull-up is cut two gate delays after its node has
# risen, so a pull-down never fights it, and a weak keeper holds the node
lappend lines \
    [mos SHIFT_N XB D VSS VSS nmos $slicer(shift_n)] \
    [mos SHIFT_NB X DB VSS VSS nmos $slicer(shift_n)] \
    [mos SHIFT_P XB X SB VDD pmos $slicer(shift_p)] \
    [mos CUT_P SB XBD VDD VDD pmos $slicer(shift_p)] \
    [mos SHIFT_PB X XB S VDD pmos $slicer(shift_p)] \
    [mos CUT_PB S XD VDD VDD pmos $slicer(shift_p)] \
    [mos KEEP XB X VDD VDD pmos $slicer(keeper)] \
    [mos KEEP_B X XB VDD VDD pmos $slicer(keeper)]
foreach {node delayed} {X XD XB XBD} {
    lappend lines \
        [mos ${node}_DELAY_P ${node}1 $node VDD VDD pmos $slicer(delay_p)] \
        [mos ${node}_DELAY_N ${node}1 $node VSS VSS nmos $slicer(delay_n)] \
        [mos ${delayed}_P $delayed ${node}1 VDD VDD pmos $slicer(delay_p)] \
        [mos ${delayed}_N $delayed ${node}1 VSS VSS nmos $slicer(delay_n)]
}

# EN low holds X low
lappend lines {*}[inverter EN EN ENB] \
    [mos RESET X ENB VSS VSS nmos $slicer(reset)]
set core [list slicer_core "VDD VSS EN VR IN X" $lines]

# CLK buffer: a NAND with EN, then inverters of growing fingers
set lines [list \
    [mos GATE_NA B0 IN GATE_S VSS nmos $clk_buffer(gate_n)] \
    [mos GATE_NB GATE_S EN VSS VSS nmos $clk_buffer(gate_n)] \
    [mos GATE_PA B0 IN VDD VDD pmos $clk_buffer(gate_p)] \
    [mos GATE_PB B0 EN VDD VDD pmos $clk_buffer(gate_p)]]
set stages [llength $clk_buffer(fingers)]
set from B0
set stage 0
foreach fingers $clk_buffer(fingers) {
    incr stage
    set to [expr {$stage == $stages ? "CLK" : "B$stage"}]
    lappend lines \
        [mos STAGE${stage}_P $to $from VDD VDD pmos [size $clk_buffer(stage_p) $fingers]] \
        [mos STAGE${stage}_N $to $from VSS VSS nmos [size $clk_buffer(stage_n) $fingers]]
    set from $to
}
set buffer [list clk_buffer "VDD VSS EN IN CLK" $lines]

set top [list slicer "VDD VSS EN VR IN CLK" [list \
    "XCORE VDD VSS EN VR IN X slicer_core" \
    "XBUFFER VDD VSS EN X CLK clk_buffer"]]

# The three cells share one file, so that the top cell brings its parts
set handle [open [file join $cells slicer.spice] w]
puts $handle "* slicer: written by design/ringosc/schematics.tcl from params.tcl"
foreach cell [list $core $buffer $top] {
    lassign $cell name ports body
    puts $handle ".subckt $name $ports"
    foreach line $body {
        puts $handle $line
    }
    puts $handle ".ends $name"
}
close $handle

# ringosc: the reference, its headers on the shared rail, the ring and
# the slicer on node N1
write_cell ringosc "VDD VSS EN CLK" [list \
    "XIREF VDD VSS EN BIAS_P BIAS_F iref" \
    "XHEADERS VDD BIAS_P BIAS_F VR VR VR VR VR hdr_mirror" \
    "XRING VR VSS N1 N2 N3 N4 N5 ring5" \
    "XSLICER VDD VSS EN VR N1 CLK slicer"]
