* Candidate B: the ring node AC-coupled through a cap_cmim into a PMOS pair
* whose gates sit near 0.2 V, its drain currents mirrored onto one output
* X. One branch from a PMOS diode through two rppd strings to an EN switch
* sets both the tail's gate PB and the gate bias VB at the tap.
.subckt pair_core VDD VSS EN VR IN X
XBIAS PB PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XBIAS_OFF PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR_TOP PB VB VSS rppd w=1u l=100u b=0
XR_TAP VB RB VSS rppd w=1u l=40u b=0
XBIAS_SWITCH RB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC_VB VB VSS cap_cmim w=8u l=8u

* coupling capacitor, the divider's shunt and the bias resistor of G1
XC_IN IN G1 cap_cmim w=5u l=5u
XC_SHUNT G1 VSS cap_cmim w=3u l=3u
XR_G1 G1 VB VSS rhigh w=0.5u l=20u b=0

* tail, pair, diode loads, and the two mirrors onto X
XTAIL T PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XINPUT DA G1 T VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=2
XREFERENCE DB VB T VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=2
XLOAD_A DA DA VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=2
XLOAD_B DB DB VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=2
XPULL_DOWN X DA VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=3
XTURN PM DB VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=3
XTURN_DIODE PM PM VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=3
XPULL_UP X PM VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=3

* EN low holds X low
XEN_P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XEN_N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRESET X ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends pair_core

Xcore vdd_core 0 en vr n1 x pair_core

* Headroom: the tail's least Vds over 30 to 50 ns less its Vdsat at the
* end of the run
.control
meas tran vr_mean avg v(vr) from=30n to=50n
let tail_vds = v(vdd) - v(xcore.t)
meas tran tail_vds_least min tail_vds from=30n to=50n
let vdss = abs(@n.xcore.xtail.nsg13_lv_pmos[vdss])
let margin = 1000 * (tail_vds_least - vdss)
echo "vr_mean_v = $&vr_mean" > build/slicer/{$run}.txt
echo "margin_mv_tail = $&margin" >> build/slicer/{$run}.txt
.endc
