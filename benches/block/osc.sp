* osc: ringosc frequency, duty, current and start-up from EN
Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Cload clk 0 100f

* The DC point has EN low, so it gives the shutdown current. The
* figures of the run come from benches/block/measure.py.
.control
set num_threads=1
op
let off_current = -i(vdd) * 1e6
echo "idd_off_ua = $&off_current"
tran 5p 50n
wrdata osc.txt v(clk) v(en) i(vdd)
rusage
.endc
.end
