* Stand-in ring with an ideal BIAS_P current at the push points, tt corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/ring_push/push.inc

.control
set run = ring_push_tt
set corner = tt
set temperatures = ( $push_temperatures )
set supplies = ( $push_supplies )
.endc

.include benches/sizing/ring_push.inc
.end
