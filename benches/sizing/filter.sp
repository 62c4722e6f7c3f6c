* Filter and header figures of the reference at TT, 27 C, 1.2 V, for the noise ratio of the sizing script
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include benches/branch/reference.inc
.include cells/iref.spice

* The same headers with their gate on a quiet source at the gate voltage of
* the reference's headers, for their own noise
Iquiet quiet_diode 0 100u
Vquiet_gate vdd quiet_gate 0.5
Xquiet vdd quiet_diode quiet_gate quiet_rail quiet_rail quiet_rail quiet_rail quiet_rail hdr_mirror
Vquiet_rail quiet_rail 0 0.76
Hquiet quiet_sense 0 Vquiet_rail 1

.control
set num_threads=1
set out = build/sizing/filter.txt

* The noise analysis's own DC solve does not converge in the default 100
* iterations, though op alone does
option itl1=1000

* Filter capacitors and header gates at the DC point
op
let filter_mim_f = @c.xiref.xcf1.c1[capacitance] + @c.xiref.xcf2.c1[capacitance] + @c.xiref.xcf3.c1[capacitance] + @c.xiref.xcf4.c1[capacitance]
let header_cgg_f = 0
let header_gm_s = 0
foreach header 1 2 3 4 5
  let header_cgg_f = header_cgg_f + @n.xheaders.xheader{$header}.nsg13_lv_pmos[cgg]
  let header_gm_s = header_gm_s + @n.xheaders.xheader{$header}.nsg13_lv_pmos[gm]
end
echo "filter_mim_f = $&filter_mim_f" >> $out
echo "header_cgg_f = $&header_cgg_f" >> $out
echo "header_gm_s = $&header_gm_s" >> $out
let gate = v(vdd) - v(bias_f)
alter vquiet_gate dc = $&gate

* Noise on BIAS_P, then the quiet headers' own noise
noise v(bias_p) vsupply lin 1 1meg 1meg
let frequency_hz = frequency
let bias_p_nv = 1e9 * onoise_spectrum
echo "frequency_hz = $&frequency_hz" >> $out
echo "bias_p_nv = $&bias_p_nv" >> $out
noise v(quiet_sense) vsupply lin 1 1meg 1meg
let header_own_pa = 1e12 * onoise_spectrum
echo "header_own_pa = $&header_own_pa" >> $out
.endc
.end
