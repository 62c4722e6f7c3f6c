* drift: ringosc frequency at the corner's temperature against 27 C
Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Cload clk 0 100f

* Each transient starts from the DC point with the ring kicked and VR
* held at the ring's oscillating mean, both released at t = 0, so that
* the step of VR does not reach BIAS_F through the headers (design
* review R3.2). A first 15 ns run finds the mean from a guess.
* The reference's DC point needs more iterations than the default and a
* 100 GOhm shunt on every node at some corners (FF, -40 C, 1.08 V and FS,
* 27 C, 1.08 V), as in the reference's law benches
.option itl1=3000 rshunt=1e11

.param vr_hold=0.75
.ic v(xdut.vr)={vr_hold} v(xdut.n1)=0 v(xdut.n2)={vr_hold} v(xdut.n3)=0
+ v(xdut.n4)={vr_hold} v(xdut.n5)=0

* reset returns the run to the deck's own temperature, the corner's, so
* the 27 C runs set option temp after it
.control
set num_threads=1

* corner's temperature
alterparam vr_hold = 0.75
reset
tran 5p 15n
meas tran vr_mean avg v(xdut.vr) from=7n to=15n
alterparam vr_hold = $&vr_mean
reset
tran 5p 35n
wrdata drift_corner.txt v(clk) v(vdd)

* 27 C
alterparam vr_hold = 0.75
reset
option temp = 27
tran 5p 15n
meas tran vr_mean avg v(xdut.vr) from=7n to=15n
alterparam vr_hold = $&vr_mean
reset
option temp = 27
tran 5p 35n
wrdata drift_nominal.txt v(clk) v(vdd)
.endc
.end
