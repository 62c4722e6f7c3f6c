* powerup: ringosc started by a supply ramp of {ramp_ns} ns, EN tied to VDD
Xdut vdd 0 en clk ringosc
Cload clk 0 100f

* VDD rises linearly from 0 V, a parameter that signoff sets from the row
* giving the ramp's length, and EN comes from a kit buffer on VDD whose
* input is VDD, as a chip that ties EN high would drive it. The run ends
* 120 ns after the ramp, so a start-up several times the row's 20 ns is
* still read.
Vdd vdd 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
Xtie en vdd vdd 0 sg13g2_buf_2
.csparam stop = {(ramp_ns + 120) * 1e-9}

* The figures of the run come from benches/block/measure.py powerup. The
* step is 20 ps, a fiftieth of a cycle, which keeps the 1 us ramp's run
* under three minutes and reads the same start-up as 5 ps within a cycle.
.control
set num_threads=1
tran 20p $&stop
wrdata powerup.txt v(clk) v(en) v(vdd)
rusage
.endc
.end
