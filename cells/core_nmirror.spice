* core_nmirror: written by design/ringosc/schematics.tcl from params.tcl
.subckt core_nmirror VSS NCOPY BIAS_P
XREFERENCE NCOPY NCOPY VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=4
XOUTPUT BIAS_P NCOPY VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=20
.ends core_nmirror
