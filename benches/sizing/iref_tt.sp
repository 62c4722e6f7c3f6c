* Reference start-up, filter and loop figures, tt corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.control
set corner = tt
.endc

.include build/sizing/iref_tt.inc
.include benches/sizing/iref_corner.inc
.end
