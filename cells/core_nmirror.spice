* core_nmirror: written by design/ringosc/schematics.tcl from params.tcl
.subckt core_nmirror VSS NCOPY NMIR BIAS_P BOOST_N
XREFERENCE NMIR NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=4
XCASCODE_IN NCOPY NCOPY NMIR VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=4
XOUTPUT NOUT NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=20
XCASCODE_OUT BIAS_P NCOPY NOUT VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=20
XBOOST NBOOST NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=80
XCASCODE_BOOST BOOST_N NCOPY NBOOST VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=80
.ends core_nmirror
