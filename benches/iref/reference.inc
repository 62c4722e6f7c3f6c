* The reference from the schematics and the five headers into one rail VR,
* whose source Vr carries the header current
.include cells/iref.spice
.include cells/hdr_mirror.spice
.include cells/core_nmirror.spice
.include cells/iref_pair.spice
.include cells/iref_npn.spice
.include cells/iref_cc.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Xiref vdd 0 en bias_p bias_f iref
Xheaders vdd bias_p bias_f vr vr vr vr vr hdr_mirror
