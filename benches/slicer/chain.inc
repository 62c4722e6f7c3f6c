* The reference, its headers, ring5 and one slicer candidate, CLK into
* 100 fF and EN rising at 1 ns. The including deck loads the models, sets
* the supply and includes the candidate, which places Xcore between
* vdd_core, en, vr, n1 and x. Vcore and Vbuffer carry the VDD currents of
* the candidate and of the CLK buffer.
.include benches/iref/reference.inc
.include cells/ring5.spice
.include cells/slicer.spice

Vdd vdd 0 {supply}
Ven en 0 dc 0 pulse(0 {supply} 1n 100p 100p 1 2)
Vcore vdd vdd_core 0
Vbuffer vdd vdd_buffer 0
Xring vr 0 n1 n2 n3 n4 n5 ring5
Xbuffer vdd_buffer 0 en x clk clk_buffer
Cload clk 0 100f
