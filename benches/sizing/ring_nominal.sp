* Stand-in ring with an ideal BIAS_P current at TT, 27 C, 1.2 V, beside the sizing script's prediction
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/ring_push/push.inc

.control
set run = ring_nominal
set corner = tt
set temperatures = ( $nominal_temperature )
set supplies = ( $nominal_supply )
.endc

.include benches/sizing/ring_push.inc
.end
