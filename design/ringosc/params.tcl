# Sizes of the ringosc cells, provisional until the sizing script writes this file

# Leaf units of the mirrors, two fingers each
set unit(pmos) {w 2.5 l 0.5 fingers 2}
set unit(nmos) {w 2.0 l 1.0 fingers 2}

# hdr_mirror: BIAS_P diode and five ring headers, 400 uA in all
set hdr_mirror(reference) 5
set hdr_mirror(header) 8
set hdr_mirror(headers) 5
set hdr_mirror(rows) 3

# core_nmirror: core copy current into the BIAS_P diode, 1:5
set core_nmirror(reference) 2
set core_nmirror(output) 10
set core_nmirror(rows) 1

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
