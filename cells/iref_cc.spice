* iref_cc: written by design/ringosc/schematics.tcl from params.tcl
.subckt iref_cc PCORE VDD VSS
XC1 PCORE VDD cap_cmim w=10.0u l=10.0u
XC2 PCORE VDD cap_cmim w=10.0u l=10.0u
XC3 PCORE VDD cap_cmim w=10.0u l=10.0u
XC4 PCORE VDD cap_cmim w=10.0u l=10.0u
XC5 PCORE VDD cap_cmim w=10.0u l=10.0u
XC6 PCORE VDD cap_cmim w=10.0u l=10.0u
XC7 PCORE VDD cap_cmim w=10.0u l=10.0u
XC8 PCORE VDD cap_cmim w=10.0u l=10.0u
XC9 PCORE VDD cap_cmim w=10.0u l=10.0u
XC10 PCORE VDD cap_cmim w=10.0u l=10.0u
.ends iref_cc
