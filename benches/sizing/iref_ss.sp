* Reference start-up, filter and loop figures, ss corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs

.control
set corner = ss
.endc

.include build/sizing/iref_ss.inc
.include benches/sizing/iref_corner.inc
.end
