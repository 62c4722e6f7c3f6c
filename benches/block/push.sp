* push: ringosc frequency at the supply and 60 mV above it
Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Ven en vdd 0
Cload clk 0 100f

* Each transient starts as in the drift bench, from the DC point with the
* ring kicked and VR held at its oscillating mean (design review R3.2)
* The reference's DC point needs more iterations than the default and a
* 100 GOhm shunt on every node at some corners (FF, -40 C, 1.08 V and FS,
* 27 C, 1.08 V), as in the reference's law benches. The transient
* fallback of the DC point is off, as in the drift bench.
.option itl1=3000 rshunt=1e11

.param vr_hold=0.75
.ic v(xdut.vr)={vr_hold} v(xdut.n1)=0 v(xdut.n2)={vr_hold} v(xdut.n3)=0
+ v(xdut.n4)={vr_hold} v(xdut.n5)=0

.control
set num_threads=1
optran 1 1 1 0 0 0
let raised = 0

foreach pass low high
  alterparam vr_hold = 0.75
  foreach stop 15 35
    reset
    if raised = 1
      alter vdd dc = $stepped_supply
    end
    tran 5p {$stop}n

    * VR's mean from the short run
    if $stop = 15
      meas tran vr_mean avg v(xdut.vr) from=7n to=15n
      alterparam vr_hold = $&vr_mean
      if raised = 0
        let stepped = v(vdd)[0] + 0.06
        set stepped_supply = "$&stepped"
      end
    end
  end
  wrdata push_{$pass}.txt v(clk) v(vdd)
  let raised = 1
end
rusage
.endc
.end
