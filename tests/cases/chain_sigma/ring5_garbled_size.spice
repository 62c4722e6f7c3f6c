* ring5: written by design/ringosc/schematics.tcl from params.tcl
.subckt ring5 VR VSS N1 N2 N3 N4 N5
XP1 N2 N1 VR VR sg13_lv_pmos w=3.0u l=0.13u ng=1 m=8
XN1 N2 N1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8
XP2 N3 N2 VR VR sg13_lv_pmos w=3.0u l=0.13u ng=1 m=8
XN2 N3 N2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8
XP3 N4 N3 VR VR sg13_lv_pmos w=3.0u l=0.13u ng=1 m=8
XN3 N4 N3 VSS VSS sg13_lv_nmos w=1.5x l=0.13u ng=1 m=8
XP4 N5 N4 VR VR sg13_lv_pmos w=3.0u l=0.13u ng=1 m=8
XN4 N5 N4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8
XP5 N1 N5 VR VR sg13_lv_pmos w=3.0u l=0.13u ng=1 m=8
XN5 N1 N5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8
.ends ring5
