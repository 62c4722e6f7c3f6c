* BIAS_P branch headroom and ratio at sf (design review L4)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.include benches/branch/branch.inc
.include build/branch/headroom_sf.inc

.control
set corner = sf
.endc

.include benches/branch/headroom.inc
.end
