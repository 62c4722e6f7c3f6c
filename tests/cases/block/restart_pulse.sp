* A clock that stops while EN is low and starts again after EN's second edge, as wrdata writes it, with ngspice's own figures
Ven en 0 pwl(0 0 1n 0 1.1n 1.2 60n 1.2 60.1n 0 90n 0 90.1n 1.2)
Vfirst first 0 pulse(0 1.2 5n 50p 50p 0.5n 1n)
Vsecond second 0 pulse(0 1.2 92n 0.2n 0.3n 0.4n 1.05n)
Bclock clock 0 v = (time < 59.9n ? v(first) : 0) + v(second)
Vsupply current 0 -0.8m
.control
tran 5p 145n
meas tran ten_periods trig v(clock) val=0.6 td=125n rise=1 targ v(clock) val=0.6 td=125n rise=11
meas tran high trig v(clock) val=0.6 td=125.5n rise=1 targ v(clock) val=0.6 td=125.5n fall=1
meas tran start trig v(en) val=0.6 rise=2 targ v(clock) val=0.6 td=91n rise=1
meas tran low trig v(en) val=0.6 fall=1 targ v(en) val=0.6 rise=2
let period = ten_periods / 10
let duty = 100 * high / period
echo "period = $&period"
echo "duty = $&duty"
echo "start = $&start"
echo "low = $&low"
wrdata restart.txt v(clock) v(en) v(current)
.endc
.end
