* Stand-in ring at constant current, header test circuits and the BIAS_P
* branch's mirror stack, at the corner of the deck that includes this file
.include build/sizing/sizes.inc
.include build/sizing/stage.inc
.include benches/sizing/ring.inc

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

* Constant-current form
Xring vr 0 n1 n2 n3 n4 n5 ring5 fingers={fingers} wp={wp} wn={wn}
Iring 0 vr 400u
.ic v(n1)=0 v(n2)=0.8 v(n3)=0 v(n4)=0.8 v(n5)=0

* One header per candidate length at W/L = header_ratio, BIAS_P from the
* ideal 50 uA diode, drain held at the ring's VR
Vsupply supply 0 1.2
Vfixed fixed 0 0.8
Xheader1 supply fixed header_test w={header_ratio*header_l1} l={header_l1} diode={diode} header={header} bias={bias}
Xheader2 supply fixed header_test w={header_ratio*header_l2} l={header_l2} diode={diode} header={header} bias={bias}
Xheader3 supply fixed header_test w={header_ratio*header_l3} l={header_l3} diode={diode} header={header} bias={bias}
Xheader4 supply fixed header_test w={header_ratio*header_l4} l={header_l4} diode={diode} header={header} bias={bias}

* Input side of the cascoded NMOS mirror at the copy current
Xstack ncopy nmir 0 mirror_stack w={mirror_w} l={mirror_l} fingers={mirror_fingers}
Icopy 0 ncopy {copy}

.control
set num_threads=1
set out = build/sizing/ring_{$corner}.txt
foreach celsius $temperatures
  option temp = $celsius
  set currents = ( $header_microamps )
  if $celsius eq $nominal
    set currents = ( $probe_currents )
  end
  foreach microamps $currents
    let amps = $microamps * 1e-6
    alter iring dc = $&amps
    tran 2p 30n 10n 5p
    meas tran vr_mean avg v(vr) from=10n to=30n
    let x = v(n1) - vr_mean / 2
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
    let f_ghz = 0
    if count ge 3
      let f_ghz = (count - 1) / (last - first) / 1e9
    end
    echo "f_ghz_{$corner}_{$celsius}_{$microamps} = $&f_ghz" >> $out
    echo "vr_{$corner}_{$celsius}_{$microamps} = $&vr_mean" >> $out
    if $microamps eq $header_microamps
      let vr_header = vr_mean
    end
  end

  * Headers into the VR of the ring at the header current
  alter vfixed dc = $&vr_header
  foreach supply $supplies
    alter vsupply dc = $supply
    op
    foreach candidate 1 2 3 4
      let header_ua = 1e6 * abs(@n.xheader{$candidate}.xheader.nsg13_lv_pmos[ids])
      let header_vdss = abs(@n.xheader{$candidate}.xheader.nsg13_lv_pmos[vdss])
      let header_vgt = @n.xheader{$candidate}.xheader.nsg13_lv_pmos[vgt]
      let diode_vsg = $supply - v(xheader{$candidate}.bias_p)
      echo "header_ua_{$corner}_{$celsius}_{$supply}_{$candidate} = $&header_ua" >> $out
      echo "header_vdss_{$corner}_{$celsius}_{$supply}_{$candidate} = $&header_vdss" >> $out
      echo "header_vgt_{$corner}_{$celsius}_{$supply}_{$candidate} = $&header_vgt" >> $out
      echo "diode_vsg_{$corner}_{$celsius}_{$supply}_{$candidate} = $&diode_vsg" >> $out
    end
  end

  * Mirror stack
  let reference_vgs = v(nmir)
  let reference_vdss = @n.xstack.xreference.nsg13_lv_nmos[vdss]
  let cascode_vgs = v(ncopy) - v(nmir)
  let cascode_vdss = @n.xstack.xcascode_in.nsg13_lv_nmos[vdss]
  echo "reference_vgs_{$corner}_{$celsius} = $&reference_vgs" >> $out
  echo "reference_vdss_{$corner}_{$celsius} = $&reference_vdss" >> $out
  echo "cascode_vgs_{$corner}_{$celsius} = $&cascode_vgs" >> $out
  echo "cascode_vdss_{$corner}_{$celsius} = $&cascode_vdss" >> $out
end
.endc
