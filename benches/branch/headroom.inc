* Vds and PSP's Vdsat (vdss) of every device of the branch, and the header
* current of the branch and of the ideal DIODE current, at the points that
* the points file of the including deck sets
.control
set num_threads=1
set out = build/branch/headroom_{$corner}.txt
let copy_ua = 1e6 * @icopy[dc]
echo "copy_ua = $&copy_ua" >> $out
foreach index $indices
  set celsius = $temperatures[$index]
  set supply = $supplies[$index]
  set rail = $rails[$index]
  set point = {$corner}_{$celsius}_{$supply}
  option temp = $celsius
  alter vsupply dc = $supply
  alter vrail dc = $rail
  alter videal_rail dc = $rail
  op
  echo "vr_{$point} = $rail" >> $out
  let header_ua = 1e6 * i(vrail)
  let ideal_ua = 1e6 * i(videal_rail)
  echo "header_ua_{$point} = $&header_ua" >> $out
  echo "ideal_ua_{$point} = $&ideal_ua" >> $out
  foreach device reference cascode_in output cascode_out
    let vds = abs(@n.xmirror.x{$device}.nsg13_lv_nmos[vds])
    let vdss = abs(@n.xmirror.x{$device}.nsg13_lv_nmos[vdss])
    echo "vds_{$device}_{$point} = $&vds" >> $out
    echo "vdss_{$device}_{$point} = $&vdss" >> $out
  end
  foreach device diode header1 header2 header3 header4 header5
    let vds = abs(@n.xheaders.x{$device}.nsg13_lv_pmos[vds])
    let vdss = abs(@n.xheaders.x{$device}.nsg13_lv_pmos[vdss])
    echo "vds_{$device}_{$point} = $&vds" >> $out
    echo "vdss_{$device}_{$point} = $&vdss" >> $out
  end
end
.endc
