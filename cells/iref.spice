* iref: written by design/ringosc/schematics.tcl from params.tcl
.subckt iref VDD VSS EN BIAS_P BIAS_F
XCORE_A A PCORE VDD VDD sg13_lv_pmos w=7.5u l=1.5u ng=1 m=4
XCORE_B B PCORE VDD VDD sg13_lv_pmos w=7.5u l=1.5u ng=1 m=4
XCOPY NCOPY PCORE VDD VDD sg13_lv_pmos w=7.5u l=1.5u ng=1 m=8
XNPN A B2 VSS iref_npn
XR1 B B2 VSS iref_r1
XR2 A B VSS iref_r2
XCC PCORE VDD VSS iref_cc
XCA1 A VSS cap_cmim w=10.0u l=10.0u
XCA2 A VSS cap_cmim w=10.0u l=10.0u
XCA3 A VSS cap_cmim w=10.0u l=10.0u
XCA4 A VSS cap_cmim w=10.0u l=10.0u
XCA5 A VSS cap_cmim w=10.0u l=10.0u
XCA6 A VSS cap_cmim w=10.0u l=10.0u
XCA7 A VSS cap_cmim w=10.0u l=10.0u
XPAIR VSS TAIL A B PCORE DB iref_pair
XLOAD_A PCORE DB VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=4
XLOAD_B DB DB VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=4
XTAIL TAIL NMIR VSS VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=1
XTAIL_BOOST TAIL NMIR TAIL_SWITCH VSS sg13_lv_nmos w=4.0u l=1.0u ng=1 m=3
XTAIL_SWITCH TAIL_SWITCH BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIRROR VSS NCOPY NMIR BIAS_P core_nmirror
XEN_N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XEN_P ENB EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XOFF_PCORE PCORE EN VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XOFF_BIAS_P BIAS_P EN VDD VDD sg13_lv_pmos w=12.0u l=0.13u ng=1 m=1
XOFF_NMIR NMIR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XOFF_A A ENB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XOFF_B B ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSENSE_A SENSE_A A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XHOLD_A SENSE_A ENB VDD VDD sg13_lv_pmos w=0.15u l=10.0u ng=1 m=1
XPRESET_A SENSE_A EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XSTORE_A SENSE_A VDD cap_cmim w=6.0u l=6.0u
XSTRONG_NA STRONGB SENSE_A STRONG_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSTRONG_NB STRONG_S EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSTRONG_PA STRONGB SENSE_A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XSTRONG_PB STRONGB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XSTRONG_N STRONG STRONGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSTRONG_P STRONG STRONGB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPULL_PCORE PCORE STRONG VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XLIFT_A A STRONGB VDD VDD sg13_lv_pmos w=4.0u l=0.5u ng=1 m=1
XLIFT_B B STRONGB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XSENSE_Q SENSE_Q A VSS VSS npn13G2 Nx=1
XHOLD_Q SENSE_Q ENB VDD VDD sg13_lv_pmos w=0.15u l=10.0u ng=1 m=1
XPRESET_Q SENSE_Q EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XSTORE_Q SENSE_Q VDD cap_cmim w=6.0u l=6.0u
XNUDGE_PCORE PCORE SENSE_Q NUDGE VSS sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XNUDGE_ENABLE NUDGE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XKICK_SENSE KICK_SENSE BIAS_F VDD VDD sg13_lv_pmos w=12.0u l=1.5u ng=1 m=1
XKICK_REFERENCE KICK_SENSE NMIR VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1 m=1
XKICK_CLEAR KICK_SENSE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XKICK_NA KICK KICK_SENSE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XKICK_NB KICK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XKICK_PA KICK_S KICK_SENSE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XKICK_PB KICK ENB KICK_S VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XKICK BIAS_F KICK KICK_SOURCE VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XKICK_SOURCE_N KICK_SOURCE KICK VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XKICK_SOURCE_P KICK_SOURCE KICK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XCHARGE_NA CHARGEB EN CHARGE_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCHARGE_NB CHARGE_S STRONGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCHARGE_PA CHARGEB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCHARGE_PB CHARGEB STRONGB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRAMP_FAST RAMP_FAST CHARGEB VDD VDD sg13_lv_pmos w=0.15u l=5.0u ng=1 m=1
XRAMP_FAST_RESET RAMP_FAST STRONG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMP_FAST_CLEAR RAMP_FAST ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMP_FAST_C RAMP_FAST VSS cap_cmim w=5.0u l=5.0u
XFAST_N FASTB RAMP_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XFAST_P FASTB RAMP_FAST VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XBOOST_NA BOOSTB FASTB BOOST_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOST_NB BOOST_S EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOST_PA BOOSTB FASTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOST_PB BOOSTB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOST_N BOOST BOOSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOST_P BOOST BOOSTB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XRAMP RAMP CHARGEB VDD VDD sg13_lv_pmos w=0.15u l=20.0u ng=1 m=1
XRAMP_RESET RAMP STRONG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMP_CLEAR RAMP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMP_C RAMP VSS cap_cmim w=5.0u l=5.0u
XRAMPED_N RAMPEDB RAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMPED_P RAMPEDB RAMP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XSETTLING_NA SETTLINGB RAMPEDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSETTLING_NB SETTLINGB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSETTLING_PA SETTLING_S RAMPEDB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XSETTLING_PB SETTLINGB ENB SETTLING_S VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XSETTLING_N SETTLING SETTLINGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSETTLING_P SETTLING SETTLINGB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XBYPASS_PD_N BYPASSB SETTLING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XBYPASS_PD_P BYPASSB SETTLING VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 m=1
XBYPASS_PU_P BYPASS BYPASSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XBYPASS_PU_N BYPASS BYPASSB VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XBYPASS_SWITCH_N BIAS_F BYPASS BIAS_P VSS sg13_lv_nmos w=40.0u l=0.13u ng=1 m=1
XBYPASS_SWITCH_P BIAS_F BYPASSB BIAS_P BIAS_P sg13_lv_pmos w=40.0u l=0.13u ng=1 m=1
XRAMP2 RAMP2 BYPASS VDD VDD sg13_lv_pmos w=0.15u l=20.0u ng=1 m=1
XRAMP2_RESET RAMP2 BYPASS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMP2_C RAMP2 VSS cap_cmim w=5.0u l=5.0u
XRAMPED2_N NARROW RAMP2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRAMPED2_P NARROW RAMP2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XNARROW_N NARROWB NARROW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNARROW_P NARROWB NARROW VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XNARROW_SWITCH_N BIAS_F NARROW BIAS_P VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XNARROW_SWITCH_P BIAS_F NARROWB BIAS_P BIAS_P sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XFILTER_R_1 BIAS_P FILTER_R_1 VSS rhigh w=0.5u l=20.0u b=0
XFILTER_R_2 FILTER_R_1 FILTER_R_2 VSS rhigh w=0.5u l=20.0u b=0
XFILTER_R_3 FILTER_R_2 FILTER_R_3 VSS rhigh w=0.5u l=20.0u b=0
XFILTER_R_4 FILTER_R_3 BIAS_F VSS rhigh w=0.5u l=20.0u b=0
XCF1 BIAS_F VDD cap_cmim w=10.0u l=10.0u
XCF2 BIAS_F VDD cap_cmim w=10.0u l=10.0u
XCF3 BIAS_F VDD cap_cmim w=10.0u l=10.0u
XCF4 BIAS_F VDD cap_cmim w=10.0u l=10.0u
.ends iref
