* The chain at TT, 27 C, 1.2 V: the reference, the headers and ring5 from the schematics
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include cells/iref.spice
.include cells/hdr_mirror.spice
.include cells/core_nmirror.spice
.include cells/iref_pair.spice
.include cells/iref_npn.spice
.include cells/iref_cc.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice
.include cells/ring5.spice

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

Vdd vdd 0 1.2
Ven en 0 1.2
Xiref vdd 0 en bias_p bias_f iref
Xheaders vdd bias_p bias_f headers headers headers headers headers hdr_mirror
Vheaders headers vr 0
Xring vr 0 n1 n2 n3 n4 n5 ring5
.ic v(n1)=0 v(n2)=0.8 v(n3)=0 v(n4)=0.8 v(n5)=0

* The DC point with EN high and the ring nodes held sets the reference and
* VR, then f counts the rising crossings of n1 at the mean VR/2 from 20 to
* 60 ns. The loop has settled by 20 ns, and the filter's offset moves by
* under 0.1 mV over the window.
.control
set num_threads=1
set out = build/ring_check/ring_check.txt
tran 2p 60n 0 5p
meas tran vr_mean avg v(vr) from=20n to=60n
meas tran headers_mean avg i(vheaders) from=20n to=60n
meas tran bias_f_mean avg v(bias_f) from=20n to=60n
meas tran bias_p_mean avg v(bias_p) from=20n to=60n
let x = v(n1) - vr_mean / 2
let t = time
let points = length(x)
let i = 1
let count = 0
let first = 0
let last = 0
while i < points
  if t[i] ge 20n
    if x[i-1] lt 0
      if x[i] ge 0
        let last = t[i-1] + (t[i] - t[i-1]) * x[i-1] / (x[i-1] - x[i])
        if count eq 0
          let first = last
        end
        let count = count + 1
      end
    end
  end
  let i = i + 1
end
let f_ghz = 0
if count ge 3
  let f_ghz = (count - 1) / (last - first) / 1e9
end
let headers_ua = 1e6 * headers_mean
let filter_mv = 1000 * (bias_f_mean - bias_p_mean)
echo "f_ghz = $&f_ghz" > $out
echo "headers_ua = $&headers_ua" >> $out
echo "vr_v = $&vr_mean" >> $out
echo "filter_mv = $&filter_mv" >> $out
echo "crossings = $&count" >> $out
.endc
.end
