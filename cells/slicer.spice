* slicer: written by design/ringosc/schematics.tcl from params.tcl
.subckt slicer_core VDD VSS EN VR IN X
XSLICE_P T1 IN VR VR sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XSLICE_N T1 IN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XTRUE_P D T1 VR VR sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XTRUE_N D T1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XPASS_N C1 VR IN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XPASS_P C1 VSS IN VR sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XCOMPLEMENT_P DB C1 VR VR sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XCOMPLEMENT_N DB C1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSHIFT_N XB D VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XSHIFT_NB X DB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XSHIFT_P XB X SB VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XCUT_P SB XBD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XSHIFT_PB X XB S VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XCUT_PB S XD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XKEEP XB X VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XKEEP_B X XB VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XX_DELAY_P X1 X VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XX_DELAY_N X1 X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XXD_P XD X1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XXD_N XD X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XXB_DELAY_P XB1 XB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XXB_DELAY_N XB1 XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XXBD_P XBD XB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XXBD_N XBD XB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XEN_N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XEN_P ENB EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XRESET X ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends slicer_core
.subckt clk_buffer VDD VSS EN IN CLK
XGATE_NA B0 IN GATE_S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XGATE_NB GATE_S EN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XGATE_PA B0 IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XGATE_PB B0 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XSTAGE1_P B1 B0 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XSTAGE1_N B1 B0 VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XSTAGE2_P B2 B1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XSTAGE2_N B2 B1 VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XSTAGE3_P CLK B2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=4
XSTAGE3_N CLK B2 VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 m=4
.ends clk_buffer
.subckt slicer VDD VSS EN VR IN CLK
XCORE VDD VSS EN VR IN X slicer_core
XBUFFER VDD VSS EN X CLK clk_buffer
.ends slicer
