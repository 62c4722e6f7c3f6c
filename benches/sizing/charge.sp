* Switched charge of one finger pair: the stand-in ring of one finger per inverter fed from a fixed VR, TT, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/sizing/sizes.inc
.include benches/sizing/ring.inc
.temp 27

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

Xring vr 0 n1 n2 n3 n4 n5 ring5 fingers=1 wp={wp} wn={wn}
Vring vr 0 0.75
.ic v(n1)=0 v(n2)=0.8 v(n3)=0 v(n4)=0.8 v(n5)=0

* Each point counts the rising crossings of n1 at VR/2 in the window from
* 10 to 30 ns, so a ring that stops prints f = 0
.control
set num_threads=1
set out = build/sizing/charge.txt
foreach vr $rails
  alter vring dc = $vr
  tran 2p 30n 10n 5p
  meas tran ring_ua avg i(vring) from=10n to=30n
  let x = v(n1) - $vr / 2
  let t = time
  let points = length(x)
  let i = 1
  let count = 0
  let first = 0
  let last = 0
  while i < points
    if x[i-1] lt 0
      if x[i] ge 0
        let last = t[i-1] + (t[i] - t[i-1]) * x[i-1] / (x[i-1] - x[i])
        if count eq 0
          let first = last
        end
        let count = count + 1
      end
    end
    let i = i + 1
  end
  let f = 0
  if count ge 3
    let f = (count - 1) / (last - first)
  end
  let f_ghz = f / 1e9
  let i_ua = -ring_ua * 1e6
  echo "f_ghz_$vr = $&f_ghz" >> $out
  echo "i_ua_$vr = $&i_ua" >> $out
end
.endc
.end
