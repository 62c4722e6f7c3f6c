* core_nmirror: mirror ratio at equal drain voltages and at BIAS_P's own voltage, TT, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/core_nmirror.spice
.temp 27

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

* Equal drain voltages, BIAS_P following NCOPY through a unity buffer,
* at the plan's copy current of 10 uA
Xequal 0 ncopy_equal bias_p_equal core_nmirror
Iequal 0 ncopy_equal 10u
Eequal follow 0 ncopy_equal 0 1
Vequal follow bias_p_equal 0

* BIAS_P at 0.6 V, its voltage at 1.2 V, TT, 27 C (design review L1)
Xplan 0 ncopy_plan bias_p_plan core_nmirror
Iplan 0 ncopy_plan 10u
Vplan bias_p_plan 0 0.6

.control
set num_threads=1
op
let mirror_ratio = i(vequal) / 10u
let mirror_ratio_bias_p = -i(vplan) / 10u
let mirror_vgs_mv = 1000 * v(ncopy_equal)
print mirror_ratio mirror_ratio_bias_p mirror_vgs_mv
.endc
.end
