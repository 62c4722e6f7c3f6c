* core_nmirror: written by design/ringosc/schematics.tcl from params.tcl
.subckt core_nmirror VSS NCOPY NMIR BIAS_P
XREFERENCE NMIR NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=2
XCASCODE_IN NCOPY NCOPY NMIR VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=2
XOUTPUT NOUT NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=10
XCASCODE_OUT BIAS_P NCOPY NOUT VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=10
.ends core_nmirror
