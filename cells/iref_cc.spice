* iref_cc: written by design/ringosc/schematics.tcl from params.tcl
.subckt iref_cc PCORE VDD VSS
XC1 PCORE VDD cap_cmim w=10.0u l=10.0u
XC2 PCORE VDD cap_cmim w=10.0u l=10.0u
XC3 PCORE VDD cap_cmim w=10.0u l=10.0u
XC4 PCORE VDD cap_cmim w=10.0u l=10.0u
.ends iref_cc
