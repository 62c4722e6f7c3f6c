* iref_r1, iref_r2: resistance of each rppd string from a DC source, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include build/extracted/iref_r1.spice
.include build/extracted/iref_r2.spice
.temp 27

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

* R1 from B to B2
Xr1 b1 0 0 iref_r1
Vr1 b1 0 0.1

* Each R2 string alone, the other string's top left open
Xr2a a2 open_b 0 iref_r2
Vr2a a2 0 0.1
Xr2b open_a b2 0 iref_r2
Vr2b b2 0 0.1

.control
set num_threads=1
op
let r1_kohm = -0.1 / i(vr1) / 1k
let r2a_kohm = -0.1 / i(vr2a) / 1k
let r2b_kohm = -0.1 / i(vr2b) / 1k
print r1_kohm r2a_kohm r2b_kohm
.endc
.end
