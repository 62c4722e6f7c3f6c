* BIAS_P branch over the supply at ff, at -40 and 125 C (design review L1)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include benches/branch/branch.inc
.include benches/branch/first_landing.inc
.include build/branch/supply_ff.inc

.control
set corner = ff
.endc

.include benches/branch/supply.inc
.end
