* iref_cc, made up for the tests
.subckt iref_cc PCORE VDD VSS
X0 PCORE VDD cap_cmim l=10u w=20u
X1 PCORE VDD cap_cmim l=10u w=20u
Cw0 PCORE VDD 1e-14
Cw1 VDD PCORE 2e-15
Cw2 PCORE VSS 5e-15
.ends iref_cc
