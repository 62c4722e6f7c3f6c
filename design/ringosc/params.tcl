# Sizes of the ringosc cells, provisional until the sizing script writes this file

# Leaf units of the mirrors, two fingers each. iref_pair uses unit(nmos),
# hdr_mirror unit(pmos_long) and core_nmirror unit(nmos_wide).
set unit(pmos) {w 2.5 l 0.5 fingers 2}
set unit(nmos) {w 2.0 l 1.0 fingers 2}
set unit(pmos_long) {w 7.5 l 1.5 fingers 2}
set unit(nmos_wide) {w 4.0 l 1.0 fingers 2}

# hdr_mirror: BIAS_P diode at 100 uA and five ring headers of 80 uA on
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

# iref_pair: the opamp's NMOS input pair on nodes A and B, 4 units a side in 2 rows
set iref_pair(units) 4
set iref_pair(rows) 2

# iref_npn: Q1 and the Q2 units of the reference core, 1:8 in a 3 x 3 common centroid
set iref_npn(ratio) 8

# iref_cc: the opamp's compensation capacitor from PCORE to VDD, about
# 1.5 pF in ten cap_cmim units (doc/library.rst gives the arithmetic),
# provisional until the sizing script sets it
set iref_cc(w) 10.0
set iref_cc(l) 10.0
set iref_cc(units) 10
set iref_cc(columns) 5

# rppd unit of R1 and R2, provisional like the rest of this file: the
# architecture's probe used R1 = 21.4 kOhm and R2 = 92 kOhm. At res_typ a
# unit is 260 ohm/sq over l / (w + 0.012 um), the subcircuit's and the
# model's 6 nm each, plus 35 ohm um / w at each head, so 1 x 11.6 um
# gives 260 * 11.6 / 1.012 + 2 * 35 = 3050 ohm. R1 is then 7 units,
# 21.35 kOhm, and R2 30 units, 91.5 kOhm, a ratio of 4.29 for 4.30.
set unit(rppd) {w 1.0 l 11.6}

# iref_r1: R1 from B to B2
set iref_r1(units) 7
set iref_r1(rows) 1

# iref_r2: the two R2 strings, A and B to VSS, interleaved
set iref_r2(units) 30
set iref_r2(rows) 2
