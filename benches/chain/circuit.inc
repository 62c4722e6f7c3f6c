* The chain of reference, headers and ring5 as in ringosc without the slicer
.include cells/iref.spice
.include cells/hdr_mirror.spice
.include cells/ring5.spice
.include cells/core_nmirror.spice
.include cells/iref_pair.spice
.include cells/iref_npn.spice
.include cells/iref_cc.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice

.param supply=1.2 hold=0.75

Vdd vdd 0 {supply}
Ven en vdd 0

* Vsense carries the BIAS_P branch current, which is the diode's current
* in the headers
Xiref vdd 0 en bias_p_ref bias_f iref
Vsense bias_p bias_p_ref 0
Xheaders vdd bias_p bias_f vr vr vr vr vr hdr_mirror
Xring vr 0 n1 n2 n3 n4 n5 ring5

* The simulator's own temperature on a node, so that a run can show the
* temperature it ran at
Btemperature temperature 0 v=temper

* Each transient starts from the DC point with VR held at the ring's
* oscillating mean and the ring kicked, released at t = 0 (design review
* R3.2)
.ic v(vr)={hold} v(n1)=0 v(n2)={hold} v(n3)=0 v(n4)={hold} v(n5)=0

* The reference's DC point needs more iterations than the default and a
* 100 GOhm shunt on every node at some corners, as in the push bench
.option itl1=3000 rshunt=1e11

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
optran 1 1 1 0 0 0
.endc
