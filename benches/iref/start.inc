* Start-up of the reference at one point: the DC point with EN high, then
* 600 ns from EN rising at 1 ns, at the corner, supply and VR of the deck
* that includes this file
.include benches/iref/reference.inc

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
let dc_filter_mv = 1000 * (v(bias_f) - v(bias_p))
echo "dc_header_ua = $&header_ua"
echo "dc_filter_mv = $&dc_filter_mv"
echo "supply_v = $&supply_v"
echo "vr_v = $&vr_v"

* A time step of 0.1 ns at most from the DC point with EN low
destroy all
tran 0.1n 600n 0 0.1n
let header = i(vr)
let last = length(time) - 1
let stop_ns = 1e9 * time[last]
let end_filter_mv = 1000 * (v(bias_f)[last] - v(bias_p)[last])
echo "stop_ns = $&stop_ns"
echo "end_filter_mv = $&end_filter_mv"
wrdata build/iref/{$run}.wave v(en) v(bias_p) header
.endc
