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

# iref_pair: the opamp's NMOS input pair on nodes A and B, 4 units a side in 2 rows
set iref_pair(units) 4
set iref_pair(rows) 2

# iref_npn: Q1 and the Q2 units of the reference core, 1:8 in a 3 x 3 common centroid
set iref_npn(ratio) 8

# iref_cc: the opamp's compensation capacitor from PCORE to VDD, about
# 0.6 pF in four cap_cmim units (doc/library.rst gives the arithmetic),
# provisional until the sizing script sets it
set iref_cc(w) 10.0
set iref_cc(l) 10.0
set iref_cc(units) 4
set iref_cc(columns) 2
