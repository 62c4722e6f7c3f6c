* Chain drift long start check, ff MOS corner with best-case passives, 27 C, 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs

* rhigh's tc1 of -2300 ppm/K and tc2 of 2.1 ppm/K2 in the kit's model put
* the filter at 1.258 times its 125 C value, 293.3 kOhm, an RC of 2.22 us
* on the same 7.57 pF, so 12 us is more than five RC
.control
set celsius = 27
set long_ns = 12000
set kept_ns = 11980
.endc

.include benches/chain/drift_long.inc
.end
