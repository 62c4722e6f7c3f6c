* BIAS_P branch over the supply at tt, at -40 and 125 C (design review L1)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include benches/branch/branch.inc
.include benches/branch/first_landing.inc
.include build/branch/supply_tt.inc

.control
set corner = tt
.endc

.include benches/branch/supply.inc
.end
