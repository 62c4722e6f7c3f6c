* DC point of the reference with EN high, printing the voltages that the
* preset study holds at EN. The deck that includes this file is written by
* benches/iref/preset.py.
.include benches/iref/reference.inc

Vdd vdd 0 {supply}
Ven en 0 {supply}
Vr vr 0 {rail}

.control
set num_threads=1
op
let header_ua = 1e6 * i(vr)
let supply_v = v(vdd)
let vr_v = v(vr)
let node_pcore = v(xiref.pcore)
let node_a = v(xiref.a)
let node_b = v(xiref.b)
let node_nmir = v(xiref.nmir)
let node_ncopy = v(xiref.ncopy)
let node_tail = v(xiref.tail)
let node_db = v(xiref.db)
let node_bias_p = v(bias_p)
let node_bias_f = v(bias_f)
echo "dc_header_ua = $&header_ua"
echo "supply_v = $&supply_v"
echo "vr_v = $&vr_v"
echo "node_pcore = $&node_pcore"
echo "node_a = $&node_a"
echo "node_b = $&node_b"
echo "node_nmir = $&node_nmir"
echo "node_ncopy = $&node_ncopy"
echo "node_tail = $&node_tail"
echo "node_db = $&node_db"
echo "node_bias_p = $&node_bias_p"
echo "node_bias_f = $&node_bias_f"
.endc
