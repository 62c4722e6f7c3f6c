* BIAS_P branch headroom and ratio at ff (design review L4)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include benches/branch/branch.inc
.include build/branch/headroom_ff.inc

.control
set corner = ff
.endc

.include benches/branch/headroom.inc
.end
