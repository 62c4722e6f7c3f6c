* Settling of the reference from EN at one point: the DC point with EN high,
* then 250 ns from the DC point with EN low, EN rising at 1 ns. The deck
* that includes this file is written by benches/iref/reference.py decks.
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
echo "dc_header_ua = $&header_ua"
echo "supply_v = $&supply_v"
echo "vr_v = $&vr_v"

destroy all
tran 0.1n 250n 0 0.1n
let header = i(vr)
let last = length(time) - 1
let stop_ns = 1e9 * time[last]
echo "stop_ns = $&stop_ns"
wrdata build/iref/settle/{$run}.wave v(en) header
.endc
