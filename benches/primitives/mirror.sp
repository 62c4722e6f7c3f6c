* core_nmirror: mirror ratio at equal drain voltages and near BIAS_P's own voltage, TT, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/core_nmirror.spice
.temp 27

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

* Equal drain voltages, BIAS_P following NCOPY through a unity buffer,
* at the copy current of 20 uA. NMIR is left to the cell.
Xequal 0 ncopy_equal nmir_equal bias_p_equal core_nmirror
Iequal 0 ncopy_equal 20u
Eequal follow 0 ncopy_equal 0 1
Vequal follow bias_p_equal 0

* BIAS_P at 0.6 V, its voltage at 1.2 V, TT, 27 C (design review L1)
Xplan 0 ncopy_plan nmir_plan bias_p_plan core_nmirror
Iplan 0 ncopy_plan 20u
Vplan bias_p_plan 0 0.6

* BIAS_P 100 mV higher, for the output's rise with the supply
Xstep 0 ncopy_step nmir_step bias_p_step core_nmirror
Istep 0 ncopy_step 20u
Vstep bias_p_step 0 0.7

.control
set num_threads=1
op
let mirror_ratio = i(vequal) / 20u
let mirror_ratio_bias_p = -i(vplan) / 20u
let mirror_vgs_mv = 1000 * v(nmir_equal)
let mirror_ncopy_mv = 1000 * v(ncopy_equal)
let mirror_slope_pct = 100 * (i(vstep) / i(vplan) - 1)
print mirror_ratio mirror_ratio_bias_p mirror_slope_pct mirror_vgs_mv mirror_ncopy_mv
.endc
.end
