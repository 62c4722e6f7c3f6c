* The long start check of design review R3.2 at ff, 1.32 V and the
* temperature of the including deck: the bench's 35 ns run and a run of
* long_ns from the same held start, which keeps it from kept_ns on
.include benches/chain/circuit.inc

* The long run keeps only its end, since all of its 700 vectors would take
* about 10 GB
.control
set folder = build/chain/drift_long/{$celsius}
set out = {$folder}/dc.txt
alterparam supply = 1.32
alterparam hold = 0.75

foreach stop 15 35 $long_ns
  reset
  option temp = $celsius
  destroy all
  if $stop = $long_ns
    tran 5p {$long_ns}n {$kept_ns}n
  else
    tran 5p {$stop}n
  end

  * VR's mean from the short run
  if $stop = 15
    meas tran vr_mean avg v(vr) from=7n to=15n
    alterparam hold = $&vr_mean
  end

  if $stop = 35
    wrdata {$folder}/short.txt v(n1) v(vr)
  end
  if $stop = $long_ns
    wrdata {$folder}/long.txt v(n1) v(vr)
  end
end

let supply_v = v(vdd)[0]
let temperature_c = v(temperature)[0]
echo "supply_v = $&supply_v" >> $out
echo "temperature_c = $&temperature_c" >> $out
echo "long_ns = $long_ns" >> $out
rusage
.endc
