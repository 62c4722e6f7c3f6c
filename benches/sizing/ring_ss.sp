* Stand-in ring at constant current with header and mirror figures, ss corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss

.control
set corner = ss
.endc

.include benches/sizing/ring_corner.inc
.end
