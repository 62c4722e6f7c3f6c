* Slow supply ramp at one point: VDD and EN rise together from 0 to the
* supply in 10 us, and the run goes on 5 us after the ramp, at the corner,
* supply and VR of the deck that includes this file. VR, which stands in
* for the ring, ramps with the supply so that it never rises above VDD
.include benches/iref/reference.inc

Vdd vdd 0 dc {supply} pwl(0 0 10u {supply})
Ven en 0 dc {supply} pwl(0 0 10u {supply})
Vr vr 0 dc {rail} pwl(0 0 10u {rail})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The direct Newton iteration of this DC point fails on some sizes, so
* the deck starts from gmin stepping, as the law deck does
option noopiter
op
let header_ua = 1e6 * i(vr)
let supply_v = v(vdd)
let vr_v = v(vr)
let dc_filter_mv = 1000 * (v(bias_f) - v(bias_p))
echo "dc_header_ua = $&header_ua"
echo "dc_filter_mv = $&dc_filter_mv"
echo "supply_v = $&supply_v"
echo "vr_v = $&vr_v"

* The transient starts from everything at 0 V, so uic
destroy all
tran 1n 15u 0 1n uic
let header = i(vr)
let last = length(time) - 1
let stop_ns = 1e9 * time[last]
let end_filter_mv = 1000 * (v(bias_f)[last] - v(bias_p)[last])
echo "stop_ns = $&stop_ns"
echo "end_filter_mv = $&end_filter_mv"
wrdata build/iref/{$run}.wave v(en) v(bias_p) header
.endc
