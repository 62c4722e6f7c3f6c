* Slicer comparison, candidate B at sf, 27 C, 1.2 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param supply=1.2

.control
set run = pair_sf
option temp = 27
.endc

.include benches/slicer/chain.inc
.include benches/slicer/run.inc
.include benches/slicer/candidate_pair.inc
.end
