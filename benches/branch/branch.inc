* The BIAS_P branch alone: an ideal copy current into core_nmirror's NCOPY,
* core_nmirror into hdr_mirror's DIODE, BIAS_F tied to BIAS_P and the five
* headers into a fixed VR. Beside it the same hdr_mirror with an ideal
* current into the DIODE.
.include cells/core_nmirror.spice
.include cells/hdr_mirror.spice

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

* Copy current of the reference and the DIODE current it gives (iref)
.param copy=20u bias=100u

Vsupply vdd 0 1.2

* Branch
Icopy 0 ncopy {copy}
Xmirror 0 ncopy nmir bias_p core_nmirror
Xheaders vdd bias_p bias_p vr vr vr vr vr hdr_mirror
Vrail vr 0 0.76

* Ideal current into the DIODE
Iideal bias_ideal 0 {bias}
Xideal vdd bias_ideal bias_ideal vr_ideal vr_ideal vr_ideal vr_ideal vr_ideal hdr_mirror
Videal_rail vr_ideal 0 0.76
