* The drift bench's two runs stretched to 150 ns, for its window study
.include benches/block/cells.inc

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Cload clk 0 100f

.option itl1=3000 rshunt=1e11
.param vr_hold=0.75
.ic v(xdut.vr)={vr_hold} v(xdut.n1)=0 v(xdut.n2)={vr_hold} v(xdut.n3)=0
+ v(xdut.n4)={vr_hold} v(xdut.n5)=0

.control
set num_threads=1

* corner's temperature
alterparam vr_hold = 0.75
reset
tran 5p 15n
meas tran vr_mean avg v(xdut.vr) from=7n to=15n
alterparam vr_hold = $&vr_mean
reset
tran 5p 150n
wrdata {$out}/drift_corner.txt v(clk) v(vdd)

* 27 C
alterparam vr_hold = 0.75
reset
option temp = 27
tran 5p 15n
meas tran vr_mean avg v(xdut.vr) from=7n to=15n
alterparam vr_hold = $&vr_mean
reset
option temp = 27
tran 5p 150n
wrdata {$out}/drift_nominal.txt v(clk) v(vdd)
.endc
