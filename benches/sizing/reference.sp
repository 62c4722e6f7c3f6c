* Reference parts at the typical corner: Vbe of one npn13G2 unit and the resistance of one rppd unit, at -40, 27 and 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include build/sizing/sizes.inc
.temp 27

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc

* Q1, diode connected like node A
XQ1 a a 0 0 npn13G2 Nx=1
Iq1 0 a 2.5u

* One rppd unit from a 0.1 V source
Xunit r 0 0 rppd w={rppd_w*1e-6} l={rppd_l*1e-6} b=0
Vunit r 0 0.1

.control
set num_threads=1
set out = build/sizing/reference.txt
foreach celsius $temperatures
  option temp = $celsius
  foreach microamps $q1_currents
    let amps = $microamps * 1e-6
    alter iq1 dc = $&amps
    op
    let vbe_mv = 1000 * v(a)
    echo "vbe_mv_{$celsius}_{$microamps} = $&vbe_mv" >> $out
  end
  let rppd_ohm = -0.1 / i(vunit)
  echo "rppd_ohm_{$celsius} = $&rppd_ohm" >> $out
end
.endc
.end
