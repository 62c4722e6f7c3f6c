* The BIAS_P branch of the first landing, for the history of design review
* L1: cells/core_nmirror.spice and cells/hdr_mirror.spice as commit d907c61
* wrote them, renamed. A plain 1:5 mirror of 2/1 um units at 10 uA into a
* 50 uA DIODE and headers of 2.5/0.5 um fingers.
.subckt core_nmirror_first VSS NCOPY BIAS_P
XREFERENCE NCOPY NCOPY VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=4
XOUTPUT BIAS_P NCOPY VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=20
.ends core_nmirror_first

.subckt hdr_mirror_first VDD BIAS_P BIAS_F VR1 VR2 VR3 VR4 VR5
XDIODE BIAS_P BIAS_P VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=10
XHEADER1 VR1 BIAS_F VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=16
XHEADER2 VR2 BIAS_F VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=16
XHEADER3 VR3 BIAS_F VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=16
XHEADER4 VR4 BIAS_F VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=16
XHEADER5 VR5 BIAS_F VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=16
.ends hdr_mirror_first

.param first_copy=10u first_bias=50u

Xfirst 0 first_ncopy first_bias_p core_nmirror_first
Ifirst_copy 0 first_ncopy {first_copy}
Xfirst_headers vdd first_bias_p first_bias_p vr_first vr_first vr_first vr_first vr_first hdr_mirror_first
Vfirst_rail vr_first 0 0.76

Ifirst_ideal first_bias_ideal 0 {first_bias}
Xfirst_ideal vdd first_bias_ideal first_bias_ideal vr_first_ideal vr_first_ideal vr_first_ideal vr_first_ideal vr_first_ideal hdr_mirror_first
Vfirst_ideal_rail vr_first_ideal 0 0.76
