* The reference from EN for 120 ns with nodes held at their DC values by
* ideal switches for the first nanoseconds. The deck that includes this file
* has included the reference's cells and is written by benches/iref/preset.py.
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Xiref vdd 0 en bias_p bias_f iref
Xheaders vdd bias_p bias_f vr vr vr vr vr hdr_mirror
Vdd vdd 0 {supply}
Ven en 0 dc {supply} pulse(0 {supply} 1n 100p 100p 1 2)
Vr vr 0 {rail}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let header_ua = 1e6 * i(vr)
let supply_v = v(vdd)
let vr_v = v(vr)
echo "dc_header_ua = $&header_ua"
echo "supply_v = $&supply_v"
echo "vr_v = $&vr_v"

destroy all
tran 0.1n 120n 0 0.1n
let header = i(vr)
let last = length(time) - 1
let stop_ns = 1e9 * time[last]
echo "stop_ns = $&stop_ns"
wrdata build/iref/preset/{$run}.wave v(en) header
.endc
