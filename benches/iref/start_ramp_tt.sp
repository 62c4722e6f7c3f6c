* Slow supply ramp of the reference, tt, -40 C, to 1.08 V, VR 0.76 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp -40
.param supply=1.08 rail=0.76

.control
set run = start_ramp_tt
.endc

.include benches/iref/ramp.inc
.end
