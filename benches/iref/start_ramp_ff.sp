* Slow supply ramp of the reference, ff with best-case passives, -40 C, to 1.08 V, VR 0.71 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp -40
.param supply=1.08 rail=0.71

.control
set run = start_ramp_ff
.endc

.include benches/iref/ramp.inc
.end
