* hdr_mirror: written by design/ringosc/schematics.tcl from params.tcl
.subckt hdr_mirror VDD BIAS_P BIAS_F VR1 VR2 VR3 VR4 VR5
XDIODE BIAS_P BIAS_P VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=20
XHEADER1 VR1 BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=16
XHEADER2 VR2 BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=16
XHEADER3 VR3 BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=16
XHEADER4 VR4 BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=16
XHEADER5 VR5 BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=16
.ends hdr_mirror
