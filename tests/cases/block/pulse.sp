* A 1.05 ns clock and a slower one as wrdata writes them, and ngspice's period of the first
Vclock clock 0 pulse(0 1.2 0.3n 0.2n 0.3n 0.4n 1.05n)
Vslow slow 0 pulse(0 1.2 0.3n 0.2n 0.3n 0.5n 1.25n)
Vsupply supply 0 1.2
.control
tran 5p 35n
meas tran ten_periods trig v(clock) val=0.6 rise=20 targ v(clock) val=0.6 rise=30
let one = ten_periods / 10
echo "period = $&one"
wrdata drift_corner.txt v(clock) v(supply)
wrdata drift_nominal.txt v(slow) v(supply)
.endc
.end
