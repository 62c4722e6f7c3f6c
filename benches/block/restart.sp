* restart: ringosc enabled again after EN has been low for {low_ns} ns
Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Cload clk 0 100f

* EN rises at 1 ns and falls at 60 ns, as the osc bench's edge, and rises
* again low_ns later, a parameter that signoff sets from the row. The
* run ends 50 ns after that second edge, so the osc window 30 to 50 ns
* after it is whole.
Ven en 0 pulse(0 {vdd} 1n 100p 100p 58.9n {(59 + low_ns) * 1e-9})
.csparam stop = {(110 + low_ns) * 1e-9}

* The figures of the run come from benches/block/measure.py restart
.control
set num_threads=1
tran 5p $&stop
wrdata restart.txt v(clk) v(en) i(vdd)
rusage
.endc
.end
