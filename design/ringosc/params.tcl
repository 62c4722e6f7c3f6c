# Sizes of the ringosc cells, written by design/ringosc/sizing.tcl (make size)

# Leaf units of the mirrors. The reference's opamp load uses unit(pmos), iref_pair
# unit(nmos), hdr_mirror unit(pmos_long) and core_nmirror unit(nmos_wide).
set unit(pmos) {w 2.5 l 0.5 fingers 4}
set unit(nmos) {w 2.0 l 1.0 fingers 2}
set unit(pmos_long) {w 12.0 l 1.5 fingers 2}
set unit(nmos_wide) {w 4.0 l 1.0 fingers 2}

# Stand-in ring: one finger pair of each stage's inverter, and the fingers a stage
set unit(ring_pmos) {w 3.0 l 0.13 fingers 1}
set unit(ring_nmos) {w 1.5 l 0.13 fingers 1}
set ring5(fingers) 8

# hdr_mirror: BIAS_P diode at 100 uA and five ring headers on
# BIAS_F, in units of pmos_long. In two rows of 25 every device keeps
# one centroid in the middle of each row.
set hdr_mirror(reference) 10
set hdr_mirror(header) 8
set hdr_mirror(headers) 5
set hdr_mirror(rows) 2

# core_nmirror: the 20 uA copy on NCOPY into the BIAS_P diode, 1:5, in
# units of nmos_wide. Each cascode has the units of the device under it,
# and rows counts the rows of the mirror, which the cascodes repeat above
# it.
set core_nmirror(reference) 1
set core_nmirror(output) 5
set core_nmirror(rows) 1

# iref_pair: the opamp's NMOS input pair on nodes A and B
set iref_pair(units) 4
set iref_pair(rows) 2

# iref_npn: Q1 and the Q2 units of the reference core
set iref_npn(ratio) 8

# iref_cc: the opamp's compensation capacitor from PCORE to VDD
set iref_cc(w) 10.0
set iref_cc(l) 10.0
set iref_cc(units) 10
set iref_cc(columns) 5

# rppd unit of R1 and R2
set unit(rppd) {w 1.0 l 11.6}

# iref_r1: R1 from B to B2
set iref_r1(units) 7
set iref_r1(rows) 1

# iref_r2: the two R2 strings, A and B to VSS
set iref_r2(units) 27
set iref_r2(rows) 2

# iref: the reference's own devices, as w, l and fingers
set iref(core_fingers) 4
set iref(core_unit) {w 7.5 l 1.5 fingers 1}
set iref(copy_fingers) 8
set iref(kick_sense_fingers) 1
set iref(node_a_units) 7
set iref(filter_units) 4
set iref(tail) {w 4.0 l 1.0 fingers 1}
set iref(tail_boost) {w 4.0 l 1.0 fingers 3}
set iref(switch_p) {w 1.0 l 0.13 fingers 1}
set iref(switch_n) {w 0.5 l 0.13 fingers 1}
set iref(reset_pcore) {w 4.0 l 0.13 fingers 1}
set iref(reset_bias_p) {w 12.0 l 0.13 fingers 1}
set iref(reset_a) {w 1.0 l 0.13 fingers 1}
set iref(sense_a) {w 0.5 l 0.5 fingers 1}
set iref(weak_pull_up) {w 0.15 l 10.0 fingers 1}
set iref(store_side) 6.0
set iref(pull_down) {w 1.0 l 0.5 fingers 1}
set iref(lift_a) {w 4.0 l 0.5 fingers 1}
set iref(lift_b) {w 0.5 l 0.5 fingers 1}
set iref(weak_pull_down) {w 0.15 l 4.0 fingers 1}
set iref(kick_reference) {w 1.0 l 1.0 fingers 1}
set iref(kick) {w 3.0 l 0.13 fingers 1}
set iref(ramp_fast) {w 0.15 l 5.0 fingers 1}
set iref(ramp) {w 0.15 l 20.0 fingers 1}
set iref(ramp_side) 5.0
set iref(slow_edge) {w 0.15 l 2.0 fingers 1}
set iref(bypass) {w 40.0 l 0.13 fingers 1}
set iref(bypass_narrow) {w 1.0 l 0.13 fingers 1}
set iref(filter_resistor) {w 0.5 l 20.0 units 4}

# slicer: the VR inverter, the drivers of D and DB, the pass gate, the
# level shifter with its delay inverters, keepers and reset
set slicer(slice_p) {w 1.5 l 0.13 fingers 1}
set slicer(slice_n) {w 0.75 l 0.13 fingers 1}
set slicer(drive_p) {w 2.0 l 0.13 fingers 1}
set slicer(drive_n) {w 1.0 l 0.13 fingers 1}
set slicer(pass_p) {w 0.8 l 0.13 fingers 1}
set slicer(pass_n) {w 0.4 l 0.13 fingers 1}
set slicer(shift_p) {w 2.0 l 0.13 fingers 1}
set slicer(shift_n) {w 2.0 l 0.13 fingers 1}
set slicer(keeper) {w 0.15 l 1.0 fingers 1}
set slicer(delay_p) {w 1.0 l 0.13 fingers 1}
set slicer(delay_n) {w 0.5 l 0.13 fingers 1}
set slicer(reset) {w 0.3 l 0.13 fingers 1}

# clk_buffer: the NAND with EN, and the fingers of each inverter after it
set clk_buffer(gate_p) {w 1.0 l 0.13 fingers 1}
set clk_buffer(gate_n) {w 1.0 l 0.13 fingers 1}
set clk_buffer(stage_p) {w 2.5 l 0.13 fingers 1}
set clk_buffer(stage_n) {w 1.25 l 0.13 fingers 1}
set clk_buffer(fingers) {1 1 4}
