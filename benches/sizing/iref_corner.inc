* Device figures of the reference's start-up, filter and loop at the
* corner of the deck that includes this file, one test circuit each
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Vsupply vdd 0 {supply}

* Header finger, diode connected at its share of the BIAS_P current and at
* half of it, the kick sense's trip point
Xfinger finger finger vdd vdd sg13_lv_pmos w={finger_w*1e-6} l={finger_l*1e-6} ng=1 m=1
Ifinger finger 0 dc {finger_current} ac 1
Xhalf half half vdd vdd sg13_lv_pmos w={finger_w*1e-6} l={finger_l*1e-6} ng=1 m=1
Ihalf half 0 {finger_current/2}

* Core finger on PCORE, diode connected at its share of the branch current
Xcore core core vdd vdd sg13_lv_pmos w={core_w*1e-6} l={core_l*1e-6} ng=1 m=1
Icore core 0 dc {core_current} ac 1

* Opamp pair finger, diode connected at its share of the tail current
Xpair pair pair 0 0 sg13_lv_nmos w={pair_w*1e-6} l={pair_l*1e-6} ng=1 m=1
Ipair vdd pair dc {pair_current} ac 1

* Gate capacitance of a header and of a core finger at their operating
* points, drains on VSS as at start-up
Xfinger_cgg 0 finger_gate vdd vdd sg13_lv_pmos w={finger_w*1e-6} l={finger_l*1e-6} ng=1 m=1
Vfinger_gate finger_gate 0 dc 0 ac 1
Xcore_cgg 0 core_gate vdd vdd sg13_lv_pmos w={core_w*1e-6} l={core_l*1e-6} ng=1 m=1
Vcore_gate core_gate 0 dc 0 ac 1

* Gate charge of a header finger as its gate falls from VDD to VSS in 100 ns
Xcharge 0 charge_gate vdd vdd sg13_lv_pmos w={finger_w*1e-6} l={finger_l*1e-6} ng=1 m=1
Vcharge charge_gate 0 pwl(0 {supply} 100n 0)

* MIM units of the filter and the compensation, and of the ramps
Xmim mim 0 cap_cmim w={mim_side*1e-6} l={mim_side*1e-6}
Vmim mim 0 dc 0 ac 1
Xramp_mim ramp_mim 0 cap_cmim w={ramp_side*1e-6} l={ramp_side*1e-6}
Vramp_mim ramp_mim 0 dc 0 ac 1

* Kick device on its source driver's NMOS, both gates on VDD, drain at VDD
* and at BIAS_P's operating point
Xkick_top kick_top vdd kick_top_source 0 sg13_lv_nmos w={kick_w*1e-6} l={kick_l*1e-6} ng=1 m=1
Xkick_top_source kick_top_source vdd 0 0 sg13_lv_nmos w={kick_w*1e-6} l={kick_l*1e-6} ng=1 m=1
Vkick_top kick_top 0 {supply}
Xkick_bottom kick_bottom vdd kick_bottom_source 0 sg13_lv_nmos w={kick_w*1e-6} l={kick_l*1e-6} ng=1 m=1
Xkick_bottom_source kick_bottom_source vdd 0 0 sg13_lv_nmos w={kick_w*1e-6} l={kick_l*1e-6} ng=1 m=1
Vkick_bottom kick_bottom 0 0

* One rhigh unit of the filter, both ends at BIAS_P's operating point
Xfilter filter_f filter_p 0 rhigh w={filter_w*1e-6} l={filter_l*1e-6} b=0
Vfilter_p filter_p 0 0
Vfilter_f filter_f 0 dc 0 ac 1

* Gate current of a header finger with its gate at BIAS_P's operating point
* and its drain on the ring's rail, which flows through the filter
Xleak leak_rail leak_gate vdd vdd sg13_lv_pmos w={finger_w*1e-6} l={finger_l*1e-6} ng=1 m=1
Vleak_gate leak_gate 0 0
Vleak_rail leak_rail 0 {rail}

* Wide bypass switches, both ends held at BIAS_P's operating point while
* each gate swings off in 100 ns
Xbypass_n bypass_n_f bypass_n_gate bypass_n_p 0 sg13_lv_nmos w={bypass_w*1e-6} l={bypass_l*1e-6} ng=1 m=1
Vbypass_n_gate bypass_n_gate 0 pwl(0 {supply} 100n 0)
Vbypass_n_p bypass_n_p 0 0
Vbypass_n_f bypass_n_f 0 0
Xbypass_p bypass_p_f bypass_p_gate bypass_p_p bypass_p_p sg13_lv_pmos w={bypass_w*1e-6} l={bypass_l*1e-6} ng=1 m=1
Vbypass_p_gate bypass_p_gate 0 pwl(0 0 100n {supply})
Vbypass_p_p bypass_p_p 0 0
Vbypass_p_f bypass_p_f 0 0

* Ramp device with its gate low, into a ramp node at 0, VDD/4 and VDD/2
Xramp_0 ramp_0 0 vdd vdd sg13_lv_pmos w={ramp_w*1e-6} l={ramp_l*1e-6} ng=1 m=1
Vramp_0 ramp_0 0 0
Xramp_1 ramp_1 0 vdd vdd sg13_lv_pmos w={ramp_w*1e-6} l={ramp_l*1e-6} ng=1 m=1
Vramp_1 ramp_1 0 {supply/4}
Xramp_2 ramp_2 0 vdd vdd sg13_lv_pmos w={ramp_w*1e-6} l={ramp_l*1e-6} ng=1 m=1
Vramp_2 ramp_2 0 {supply/2}

.control
set num_threads=1
set out = build/sizing/iref_{$corner}.txt

* Operating points of the diodes
op
let top = v(vdd)
let finger_vsg = top - v(finger)
let half_vsg = top - v(half)
let core_vsg = top - v(core)
let bias_p = v(finger)
let gate_time = 100e-9 * finger_vsg / top
set gate_stop = $&gate_time
echo "finger_vsg_v_{$corner} = $&finger_vsg" > $out
echo "finger_half_vsg_v_{$corner} = $&half_vsg" >> $out
echo "core_vsg_v_{$corner} = $&core_vsg" >> $out

* Currents with BIAS_P's operating point on the test circuits
let finger_gate = v(finger)
let core_gate = v(core)
alter vfinger_gate dc = $&finger_gate
alter vcore_gate dc = $&core_gate
alter vkick_bottom dc = $&bias_p
alter vfilter_p dc = $&bias_p
alter vfilter_f dc = $&bias_p
alter vleak_gate dc = $&bias_p
alter vbypass_n_p dc = $&bias_p
alter vbypass_n_f dc = $&bias_p
alter vbypass_p_p dc = $&bias_p
alter vbypass_p_f dc = $&bias_p
op
let kick_top = -1e6 * i(vkick_top)
let kick_bottom = -1e6 * i(vkick_bottom)
let ramp_0 = 1e9 * i(vramp_0)
let ramp_1 = 1e9 * i(vramp_1)
let ramp_2 = 1e9 * i(vramp_2)
echo "kick_top_ua_{$corner} = $&kick_top" >> $out
echo "kick_bottom_ua_{$corner} = $&kick_bottom" >> $out
let finger_gate = 1e12 * i(vleak_gate)
echo "finger_gate_pa_{$corner} = $&finger_gate" >> $out
echo "ramp_na_0_{$corner} = $&ramp_0" >> $out
echo "ramp_na_1_{$corner} = $&ramp_1" >> $out
echo "ramp_na_2_{$corner} = $&ramp_2" >> $out

* Small-signal conductances at 1 kHz
ac lin 1 1k 1k
let finger_g = 1e6 * abs(real(1 / v(finger)))
let core_g = 1e6 * abs(real(1 / v(core)))
let pair_g = 1e6 * abs(real(1 / v(pair)))
let filter_r = 1e-3 / abs(real(i(vfilter_f)))
echo "finger_gm_us_{$corner} = $&finger_g" >> $out
echo "core_gm_us_{$corner} = $&core_g" >> $out
echo "pair_gm_us_{$corner} = $&pair_g" >> $out
echo "filter_unit_kohm_{$corner} = $&filter_r" >> $out

* Capacitances at 1 MHz
ac lin 1 1meg 1meg
let finger_c = 1e15 * abs(imag(i(vfinger_gate))) / (2 * pi * 1e6)
let core_c = 1e15 * abs(imag(i(vcore_gate))) / (2 * pi * 1e6)
let mim_c = 1e15 * abs(imag(i(vmim))) / (2 * pi * 1e6)
let ramp_c = 1e15 * abs(imag(i(vramp_mim))) / (2 * pi * 1e6)
echo "finger_cgg_ff_{$corner} = $&finger_c" >> $out
echo "core_cgg_ff_{$corner} = $&core_c" >> $out
echo "mim_ff_{$corner} = $&mim_c" >> $out
echo "ramp_mim_ff_{$corner} = $&ramp_c" >> $out

* Gate charge of a header finger from VDD to its operating point, and the
* charge each bypass switch gives its BIAS_F end as it opens, which flows
* into the + end of the source that holds that end
tran 0.05n 100n 0 0.05n
meas tran gate_charge integ i(vcharge) from=0 to=$gate_stop
meas tran n_charge integ i(vbypass_n_f) from=0 to=100n
meas tran p_charge integ i(vbypass_p_f) from=0 to=100n
let finger_q = 1e15 * abs(gate_charge)
let n_q = 1e15 * n_charge
let p_q = 1e15 * p_charge
echo "finger_charge_fc_{$corner} = $&finger_q" >> $out
echo "bypass_n_fc_{$corner} = $&n_q" >> $out
echo "bypass_p_fc_{$corner} = $&p_q" >> $out
.endc
