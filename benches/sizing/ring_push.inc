* Stand-in ring fed by five headers from an ideal BIAS_P current, at the
* temperatures and supplies that the including deck sets
.include benches/sizing/ring.inc

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

Vsupply vdd 0 1.2
Xfeed vdd vr bias_p headers w={header_w} l={header_l} diode={diode} header={header} bias={bias}
Xring vr 0 n1 n2 n3 n4 n5 ring5 fingers={fingers} wp={wp} wn={wn}
.ic v(n1)=0 v(n2)=0.8 v(n3)=0 v(n4)=0.8 v(n5)=0

* The DC point with the ring nodes held sets BIAS_P and VR, then f counts
* the rising crossings of n1 at the mean VR/2 from 10 to 30 ns
.control
set num_threads=1
set out = build/ring_push/{$run}.txt
foreach celsius $temperatures
  option temp = $celsius
  foreach supply $supplies
    alter vsupply dc = $supply
    tran 2p 30n 10n 5p
    meas tran vr_mean avg v(vr) from=10n to=30n
    let x = v(n1) - vr_mean / 2
    let t = time
    let points = length(x)
    let i = 1
    let count = 0
    let first = 0
    let last = 0
    while i < points
      if x[i-1] lt 0
        if x[i] ge 0
          let last = t[i-1] + (t[i] - t[i-1]) * x[i-1] / (x[i-1] - x[i])
          if count eq 0
            let first = last
          end
          let count = count + 1
        end
      end
      let i = i + 1
    end
    let f_ghz = 0
    if count ge 3
      let f_ghz = (count - 1) / (last - first) / 1e9
    end
    echo "f_ghz_{$corner}_{$celsius}_{$supply} = $&f_ghz" >> $out
    echo "vr_{$corner}_{$celsius}_{$supply} = $&vr_mean" >> $out
  end
end
.endc
