* iref_cc: capacitance from PCORE to VDD at 1 MHz, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/extracted/iref_cc.spice
.temp 27

* PCORE driven, VDD's own source senses the current, so the coupling to VSS stays out
Xcc pcore vdd vss iref_cc
Vpcore pcore 0 dc 0 ac 1
Vvdd vdd 0 0
Vvss vss 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let mim_c_ff = imag(i(vvdd)) / (2 * pi * 1meg) / 1f
let mim_c_total_ff = -imag(i(vpcore)) / (2 * pi * 1meg) / 1f
print mim_c_ff mim_c_total_ff
.endc
.end
