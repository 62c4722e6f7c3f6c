* iref_pair: written by design/ringosc/schematics.tcl from params.tcl
.subckt iref_pair VSS TAIL A B DA DB
XINPUT_A DA A TAIL VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=8
XINPUT_B DB B TAIL VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=8
.ends iref_pair
