* Slicer comparison, candidate A under 20 mismatch samples at tt, 27 C, 1.2 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.param supply=1.2

* The seed is set once here, before the netlist is read, and mc_source
* draws the next sample
.control
pre_setseed 11
set run = inverter_mismatch
option temp = 27
.endc

.include benches/slicer/chain.inc
.include benches/slicer/mismatch.inc
.include benches/slicer/candidate_inverter.inc
.end
