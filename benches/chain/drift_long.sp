* Chain drift long start check, ff MOS corner with best-case passives, 125 C, 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs

.include benches/chain/circuit.inc

* The bench's 35 ns run and a 9 us run from the same held start. The filter
* is six rhigh units of 0.5 by 20 um, 233.1 kOhm at ff, 125 C, on 7.57 pF,
* an RC of 1.76 us, so 9 us is more than five RC. The long run keeps only
* its last 20 ns, since all of its 700 vectors would take about 10 GB.
.control
set out = build/chain/drift_long/dc.txt
alterparam supply = 1.32
alterparam hold = 0.75

foreach stop 15 35 9000
  reset
  option temp = 125
  destroy all
  if $stop = 9000
    tran 5p 9000n 8980n
  else
    tran 5p {$stop}n
  end

  * VR's mean from the short run
  if $stop = 15
    meas tran vr_mean avg v(vr) from=7n to=15n
    alterparam hold = $&vr_mean
  end

  if $stop = 35
    wrdata build/chain/drift_long/short.txt v(n1) v(vr)
  end
  if $stop = 9000
    wrdata build/chain/drift_long/long.txt v(n1) v(vr)
  end
end

let supply_v = v(vdd)[0]
let temperature_c = v(temperature)[0]
echo "supply_v = $&supply_v" >> $out
echo "temperature_c = $&temperature_c" >> $out
rusage
.endc
.end
