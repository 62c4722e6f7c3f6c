* BIAS_P branch headroom and ratio at tt (design review L4)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include benches/branch/branch.inc
.include build/branch/headroom_tt.inc

.control
set corner = tt
.endc

.include benches/branch/headroom.inc
.end
