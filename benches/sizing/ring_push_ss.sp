* Stand-in ring with an ideal BIAS_P current at the push points, ss corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include build/ring_push/push.inc

.control
set run = ring_push_ss
set corner = ss
set temperatures = ( $push_temperatures )
set supplies = ( $push_supplies )
.endc

.include benches/sizing/ring_push.inc
.end
