* The whole block from EN for 400 ns, as the osc bench runs it for 50 ns.
* The deck that includes this file is written by benches/block/measure.py.
.include benches/block/cells.inc

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Xdut vdd 0 en clk ringosc
Vdd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Cload clk 0 100f

.control
set num_threads=1
tran 5p 400n
wrdata {$out}/osc.txt v(clk) v(en) i(vdd)
.endc
