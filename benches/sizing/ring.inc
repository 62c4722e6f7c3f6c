* Stand-in ring and its header test circuits, included by the sizing decks

* Five inverters on the shared rail VR, each a PMOS of FINGERS fingers of
* WP/0.13 um from VR and an NMOS of FINGERS fingers of WN/0.13 um to VSS.
* The PMOS bodies sit on VR, the rail of the ring's own n-well.
.subckt ring5 vr vss n1 n2 n3 n4 n5 fingers=1 wp=3.0 wn=1.5
XP1 n2 n1 vr vr sg13_lv_pmos w={wp*1e-6} l=0.13e-6 ng=1 m={fingers}
XN1 n2 n1 vss vss sg13_lv_nmos w={wn*1e-6} l=0.13e-6 ng=1 m={fingers}
XP2 n3 n2 vr vr sg13_lv_pmos w={wp*1e-6} l=0.13e-6 ng=1 m={fingers}
XN2 n3 n2 vss vss sg13_lv_nmos w={wn*1e-6} l=0.13e-6 ng=1 m={fingers}
XP3 n4 n3 vr vr sg13_lv_pmos w={wp*1e-6} l=0.13e-6 ng=1 m={fingers}
XN3 n4 n3 vss vss sg13_lv_nmos w={wn*1e-6} l=0.13e-6 ng=1 m={fingers}
XP4 n5 n4 vr vr sg13_lv_pmos w={wp*1e-6} l=0.13e-6 ng=1 m={fingers}
XN4 n5 n4 vss vss sg13_lv_nmos w={wn*1e-6} l=0.13e-6 ng=1 m={fingers}
XP5 n1 n5 vr vr sg13_lv_pmos w={wp*1e-6} l=0.13e-6 ng=1 m={fingers}
XN5 n1 n5 vss vss sg13_lv_nmos w={wn*1e-6} l=0.13e-6 ng=1 m={fingers}
.ends ring5

* Ideal-bias feed: a diode-connected PMOS of DIODE fingers carries BIAS
* and sets the gate of five headers of HEADER fingers each, all W/L um
.subckt headers vdd vr bias_p w=5.0 l=1.0 diode=10 header=16 bias=50u
Ibias bias_p 0 {bias}
XDIODE bias_p bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={diode}
XHEADER1 vr bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={header}
XHEADER2 vr bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={header}
XHEADER3 vr bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={header}
XHEADER4 vr bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={header}
XHEADER5 vr bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={header}
.ends headers

* One header of the ideal-bias feed into a fixed VR, for its current
.subckt header_test vdd vr w=5.0 l=1.0 diode=10 header=16 bias=50u
Ibias bias_p 0 {bias}
XDIODE bias_p bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={diode}
XHEADER vr bias_p vdd vdd sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m={header}
.ends header_test

* Input side of the BIAS_P branch's cascoded NMOS mirror: the copy
* current through CASCODE_IN, diode-connected from NCOPY to NMIR, and
* REFERENCE, diode-connected from NMIR to VSS
.subckt mirror_stack ncopy nmir vss w=4.0 l=1.0 fingers=4
XCASCODE_IN ncopy ncopy nmir vss sg13_lv_nmos w={w*1e-6} l={l*1e-6} ng=1 m={fingers}
XREFERENCE nmir nmir vss vss sg13_lv_nmos w={w*1e-6} l={l*1e-6} ng=1 m={fingers}
.ends mirror_stack
