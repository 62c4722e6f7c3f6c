* Slicer comparison, candidate B at ss with worst-case passives, -40 C, 1.08 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.param supply=1.08

.control
set run = pair_ss
option temp = -40
.endc

.include benches/slicer/chain.inc
.include benches/slicer/run.inc
.include benches/slicer/candidate_pair.inc
.end
