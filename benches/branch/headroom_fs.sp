* BIAS_P branch headroom and ratio at fs (design review L4)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs
.include benches/branch/branch.inc
.include build/branch/headroom_fs.inc

.control
set corner = fs
.endc

.include benches/branch/headroom.inc
.end
