* iref_r2: written by design/ringosc/schematics.tcl from params.tcl
.subckt iref_r2 A B VSS
XR2A_1 A R2A_1 VSS rppd w=1.0u l=11.6u b=0
XR2A_2 R2A_1 R2A_2 VSS rppd w=1.0u l=11.6u b=0
XR2A_3 R2A_2 R2A_3 VSS rppd w=1.0u l=11.6u b=0
XR2A_4 R2A_3 R2A_4 VSS rppd w=1.0u l=11.6u b=0
XR2A_5 R2A_4 R2A_5 VSS rppd w=1.0u l=11.6u b=0
XR2A_6 R2A_5 R2A_6 VSS rppd w=1.0u l=11.6u b=0
XR2A_7 R2A_6 R2A_7 VSS rppd w=1.0u l=11.6u b=0
XR2A_8 R2A_7 R2A_8 VSS rppd w=1.0u l=11.6u b=0
XR2A_9 R2A_8 R2A_9 VSS rppd w=1.0u l=11.6u b=0
XR2A_10 R2A_9 R2A_10 VSS rppd w=1.0u l=11.6u b=0
XR2A_11 R2A_10 R2A_11 VSS rppd w=1.0u l=11.6u b=0
XR2A_12 R2A_11 R2A_12 VSS rppd w=1.0u l=11.6u b=0
XR2A_13 R2A_12 R2A_13 VSS rppd w=1.0u l=11.6u b=0
XR2A_14 R2A_13 R2A_14 VSS rppd w=1.0u l=11.6u b=0
XR2A_15 R2A_14 R2A_15 VSS rppd w=1.0u l=11.6u b=0
XR2A_16 R2A_15 R2A_16 VSS rppd w=1.0u l=11.6u b=0
XR2A_17 R2A_16 R2A_17 VSS rppd w=1.0u l=11.6u b=0
XR2A_18 R2A_17 R2A_18 VSS rppd w=1.0u l=11.6u b=0
XR2A_19 R2A_18 R2A_19 VSS rppd w=1.0u l=11.6u b=0
XR2A_20 R2A_19 R2A_20 VSS rppd w=1.0u l=11.6u b=0
XR2A_21 R2A_20 R2A_21 VSS rppd w=1.0u l=11.6u b=0
XR2A_22 R2A_21 R2A_22 VSS rppd w=1.0u l=11.6u b=0
XR2A_23 R2A_22 R2A_23 VSS rppd w=1.0u l=11.6u b=0
XR2A_24 R2A_23 R2A_24 VSS rppd w=1.0u l=11.6u b=0
XR2A_25 R2A_24 R2A_25 VSS rppd w=1.0u l=11.6u b=0
XR2A_26 R2A_25 R2A_26 VSS rppd w=1.0u l=11.6u b=0
XR2A_27 R2A_26 VSS VSS rppd w=1.0u l=11.6u b=0
XR2B_1 B R2B_1 VSS rppd w=1.0u l=11.6u b=0
XR2B_2 R2B_1 R2B_2 VSS rppd w=1.0u l=11.6u b=0
XR2B_3 R2B_2 R2B_3 VSS rppd w=1.0u l=11.6u b=0
XR2B_4 R2B_3 R2B_4 VSS rppd w=1.0u l=11.6u b=0
XR2B_5 R2B_4 R2B_5 VSS rppd w=1.0u l=11.6u b=0
XR2B_6 R2B_5 R2B_6 VSS rppd w=1.0u l=11.6u b=0
XR2B_7 R2B_6 R2B_7 VSS rppd w=1.0u l=11.6u b=0
XR2B_8 R2B_7 R2B_8 VSS rppd w=1.0u l=11.6u b=0
XR2B_9 R2B_8 R2B_9 VSS rppd w=1.0u l=11.6u b=0
XR2B_10 R2B_9 R2B_10 VSS rppd w=1.0u l=11.6u b=0
XR2B_11 R2B_10 R2B_11 VSS rppd w=1.0u l=11.6u b=0
XR2B_12 R2B_11 R2B_12 VSS rppd w=1.0u l=11.6u b=0
XR2B_13 R2B_12 R2B_13 VSS rppd w=1.0u l=11.6u b=0
XR2B_14 R2B_13 R2B_14 VSS rppd w=1.0u l=11.6u b=0
XR2B_15 R2B_14 R2B_15 VSS rppd w=1.0u l=11.6u b=0
XR2B_16 R2B_15 R2B_16 VSS rppd w=1.0u l=11.6u b=0
XR2B_17 R2B_16 R2B_17 VSS rppd w=1.0u l=11.6u b=0
XR2B_18 R2B_17 R2B_18 VSS rppd w=1.0u l=11.6u b=0
XR2B_19 R2B_18 R2B_19 VSS rppd w=1.0u l=11.6u b=0
XR2B_20 R2B_19 R2B_20 VSS rppd w=1.0u l=11.6u b=0
XR2B_21 R2B_20 R2B_21 VSS rppd w=1.0u l=11.6u b=0
XR2B_22 R2B_21 R2B_22 VSS rppd w=1.0u l=11.6u b=0
XR2B_23 R2B_22 R2B_23 VSS rppd w=1.0u l=11.6u b=0
XR2B_24 R2B_23 R2B_24 VSS rppd w=1.0u l=11.6u b=0
XR2B_25 R2B_24 R2B_25 VSS rppd w=1.0u l=11.6u b=0
XR2B_26 R2B_25 R2B_26 VSS rppd w=1.0u l=11.6u b=0
XR2B_27 R2B_26 VSS VSS rppd w=1.0u l=11.6u b=0
.ends iref_r2
