* Chain drift long start check, ff MOS corner with best-case passives, 125 C, 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs

* The filter is six rhigh units of 0.5 by 20 um, 233.1 kOhm at ff, 125 C, on
* 7.57 pF (make size), an RC of 1.76 us, so 9 us is more than five RC
.control
set celsius = 125
set long_ns = 9000
set kept_ns = 8980
.endc

.include benches/chain/drift_long.inc
.end
