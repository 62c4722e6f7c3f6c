* BIAS_P branch headroom and ratio at ss (design review L4)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include benches/branch/branch.inc
.include build/branch/headroom_ss.inc

.control
set corner = ss
.endc

.include benches/branch/headroom.inc
.end
