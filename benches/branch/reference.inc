* The reference with EN high at 27 C and 1.2 V, its headers into a fixed VR
* of 0.76 V. The including deck loads the TT models and the iref netlist.
.include cells/iref_npn.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice
.include cells/iref_cc.spice
.include cells/iref_pair.spice
.include cells/core_nmirror.spice
.include cells/hdr_mirror.spice
.temp 27

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Vsupply vdd 0 1.2 ac 1
Ven en 0 1.2
Xiref vdd 0 en bias_p bias_f iref
Xheaders vdd bias_p header_gates vr vr vr vr vr hdr_mirror
Vgates bias_f header_gates 0
Vrail vr 0 0.76

* The noise output is a voltage, so a transresistance of 1 ohm carries the
* sum of the header currents
Hsense sense 0 Vrail 1
