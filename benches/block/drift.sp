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
* the 27 C pass sets option temp after it. The transient fallback of the
* DC point is off, because where the other methods failed it took minutes
* and then stopped with a time step too small.
.control
set num_threads=1
optran 1 1 1 0 0 0
let room = 0

foreach pass corner nominal
  alterparam vr_hold = 0.75
  foreach stop 15 35
    reset
    if room = 1
      option temp = 27
    end
    tran 5p {$stop}n

    * VR's mean from the short run
    if $stop = 15
      meas tran vr_mean avg v(xdut.vr) from=7n to=15n
      alterparam vr_hold = $&vr_mean
    end
  end
  wrdata drift_{$pass}.txt v(clk) v(vdd)
  let room = 1
end
rusage
.endc
.end
