* Start-up of the reference at one point: the DC point with EN high, then
* 600 ns from EN rising at 1 ns, at the corner, supply and VR of the deck
* that includes this file
.include benches/iref/reference.inc

Vdd vdd 0 {supply}
Ven en 0 dc {supply} pulse(0 {supply} 1n 100p 100p 1u 2u)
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

* A time step of 0.1 ns at most from the DC point with EN low
destroy all
tran 0.1n 600n 0 0.1n
let header = i(vr)
let stop_ns = 1e9 * time[length(time) - 1]
echo "stop_ns = $&stop_ns"
wrdata build/iref/{$run}.wave v(en) v(bias_p) header
.endc
