* Stand-in ring at constant current with header and mirror figures, ff corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff

.control
set corner = ff
.endc

.include benches/sizing/ring_corner.inc
.end
