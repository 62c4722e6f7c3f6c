* iref_r1: written by design/ringosc/schematics.tcl from params.tcl
.subckt iref_r1 B B2 VSS
XR1_1 B R1_1 VSS rppd w=1.0u l=11.6u b=0
XR1_2 R1_1 R1_2 VSS rppd w=1.0u l=11.6u b=0
XR1_3 R1_2 R1_3 VSS rppd w=1.0u l=11.6u b=0
XR1_4 R1_3 R1_4 VSS rppd w=1.0u l=11.6u b=0
XR1_5 R1_4 R1_5 VSS rppd w=1.0u l=11.6u b=0
XR1_6 R1_5 R1_6 VSS rppd w=1.0u l=11.6u b=0
XR1_7 R1_6 B2 VSS rppd w=1.0u l=11.6u b=0
.ends iref_r1
