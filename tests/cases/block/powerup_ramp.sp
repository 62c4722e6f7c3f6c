* A supply ramp of 30 ns with a clock that rises to 89% of VDD until 42.5 ns and fully after it, as wrdata writes it, with ngspice's own figures
Vsupply supply 0 pwl(0 0 30n 1.2)
Ven en 0 pwl(0 0 30n 1.2)
Vpartial partial 0 pulse(0 1.068 33n 50p 50p 0.45n 1n)
Vfull full 0 pulse(0 1.2 43n 50p 50p 0.45n 1n)
Bclock clock 0 v = time < 42.5n ? v(partial) : v(full)
.control
tran 5p 155n
meas tran ramp when v(supply)=1.2 rise=1
meas tran start trig at=30n targ v(clock) val=0.6 td=42.5n rise=1
echo "ramp = $&ramp"
echo "start = $&start"
wrdata powerup.txt v(clock) v(en) v(supply)
.endc
.end
