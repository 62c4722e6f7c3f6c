* DC point with EN high at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V,
* at the corner of the deck that includes this file. VR moves linearly
* from vr_cold at -40 C to vr_hot at 125 C.
.include benches/iref/reference.inc

Vdd vdd 0 1.2
Ven en 0 1.2
Vr vr 0 0.76


* Every figure comes from a fresh DC point, so a point that does not
* converge prints an empty value instead of the one before it
.control
set num_threads=1
* The 1:1 fault leaves a DC point that the default iteration limit and a
* shunt-free netlist do not always find; 100 GOhm from each node to ground
* moves no figure by more than a few pA
option itl1=3000 rshunt=1e11

* At fs, -40 C the direct Newton iteration of the first DC point fails on
* some sizes and ngspice's fallbacks after it do not recover, so the deck
* starts from gmin stepping
option noopiter
foreach celsius -40 27 125
  option temp = $celsius
  foreach supply 1.08 1.2 1.32
    destroy all
    let rail = $vr_cold + ($celsius + 40) * ($vr_hot - $vr_cold) / 165
    alter vr dc = $&rail
    alter vdd dc = $supply
    alter ven dc = $supply
    op
    let header_ua = 1e6 * i(vr)
    let a_v = v(xiref.a)
    let vr_v = v(vr)
    let filter_mv = 1000 * (v(bias_f) - v(bias_p))
    let copy_ua = 1e6 * @n.xiref.xcopy.nsg13_lv_pmos[ids]
    echo "header_ua_{$celsius}_{$supply} = $&header_ua"
    echo "a_v_{$celsius}_{$supply} = $&a_v"
    echo "vr_v_{$celsius}_{$supply} = $&vr_v"
    echo "filter_mv_{$celsius}_{$supply} = $&filter_mv"
    echo "copy_ua_{$celsius}_{$supply} = $&copy_ua"
  end
end
.endc
