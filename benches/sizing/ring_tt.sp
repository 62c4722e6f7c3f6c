* Stand-in ring at constant current with header and mirror figures, tt corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.control
set corner = tt
.endc

.include benches/sizing/ring_corner.inc
.end
