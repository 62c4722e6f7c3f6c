* push: ringosc frequency at the supply and 60 mV above it
Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Ven en vdd 0
Cload clk 0 100f

* Each transient starts as in the drift bench, from the DC point with the
* ring kicked and VR held at its oscillating mean (design review R3.2)
* The reference's DC point needs more iterations than the default and a
* 100 GOhm shunt on every node at some corners (FF, -40 C, 1.08 V and FS,
* 27 C, 1.08 V), as in the reference's law benches
.option itl1=3000 rshunt=1e11

.param vr_hold=0.75
.ic v(xdut.vr)={vr_hold} v(xdut.n1)=0 v(xdut.n2)={vr_hold} v(xdut.n3)=0
+ v(xdut.n4)={vr_hold} v(xdut.n5)=0

.control
set num_threads=1
* the supply
alterparam vr_hold = 0.75
reset
tran 5p 15n
meas tran vr_mean avg v(xdut.vr) from=7n to=15n
let stepped = v(vdd)[0] + 0.06
set stepped_supply = "$&stepped"
alterparam vr_hold = $&vr_mean
reset
tran 5p 35n
wrdata push_low.txt v(clk) v(vdd)

* 60 mV above it
alterparam vr_hold = 0.75
reset
alter vdd dc = $stepped_supply
tran 5p 15n
meas tran vr_mean avg v(xdut.vr) from=7n to=15n
alterparam vr_hold = $&vr_mean
reset
alter vdd dc = $stepped_supply
tran 5p 35n
wrdata push_high.txt v(clk) v(vdd)
.endc
.end
