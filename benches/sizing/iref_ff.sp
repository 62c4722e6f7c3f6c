* Reference start-up, filter and loop figures, ff corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs

.control
set corner = ff
.endc

.include build/sizing/iref_ff.inc
.include benches/sizing/iref_corner.inc
.end
