* iref_npn: dVbe of Q1 against the Q2 array at equal currents, 27 C and 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include build/extracted/iref_npn.spice
.temp 27

* Equal currents into A and B2, the PTAT share Vt ln 8 / R1 of the plan's branch
Xnpn a b2 0 iref_npn
Ia 0 a 2.5u
Ib2 0 b2 2.5u

.control
set num_threads=1
op
let npn_dvbe_27_mv = 1000 * (v(a) - v(b2))
let npn_vbe_27_mv = 1000 * v(a)
print npn_dvbe_27_mv npn_vbe_27_mv
option temp=125
op
let npn_dvbe_125_mv = 1000 * (v(a) - v(b2))
print npn_dvbe_125_mv
.endc
.end
