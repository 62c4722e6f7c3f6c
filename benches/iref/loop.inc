* Settling of the reference loop at one corner. Two copies of the reference
* run side by side from the DC point with EN high, their headers into a
* fixed VR. A charge of 1 fC goes into PCORE of one copy at 20 ns, and the
* difference of the two copies' CORE_A currents is the loop's response,
* free of the slow drift from the DC point to the transient's own rest.
.include build/iref/iref_loop.spice
.include cells/hdr_mirror.spice
.include cells/core_nmirror.spice
.include cells/iref_pair.spice
.include cells/iref_npn.spice
.include cells/iref_cc.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Vdd vdd 0 {supply}
Ven en 0 {supply}
Vr vr 0 {rail}
Xinjected vdd 0 en bias_p bias_f iref_loop inject=1u
Xheaders vdd bias_p bias_f vr vr vr vr vr hdr_mirror
Xquiet vdd 0 en quiet_p quiet_f iref_loop inject=0
Xquiet_headers vdd quiet_p quiet_f vr vr vr vr vr hdr_mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let core_ua = 1e6 * i(v.xinjected.vcore_a)
let supply_v = v(vdd)
let vr_v = v(vr)
echo "core_ua = $&core_ua"
echo "supply_v = $&supply_v"
echo "vr_v = $&vr_v"

destroy all
tran 0.05n 320n 0 0.05n
let injected = i(v.xinjected.vcore_a)
let quiet = i(v.xquiet.vcore_a)
let last = length(time) - 1
let stop_ns = 1e9 * time[last]
* The Makefile's copy holds the pulse, from 20 ns with edges of 0.1 ns and 1 ns on top
echo "pulse_end_ns = 21.2"
echo "stop_ns = $&stop_ns"
wrdata build/iref/{$run}.wave injected quiet
.endc
