* Header current of the branch and of the ideal DIODE current over the
* supply, at the temperatures and rails that the points file of the
* including deck sets, and the same for the first landing's branch
.control
set num_threads=1
set out = build/branch/supply_{$corner}.txt
foreach index $indices
  set celsius = $temperatures[$index]
  set rail = $rails[$index]
  option temp = $celsius
  alter vrail dc = $rail
  alter videal_rail dc = $rail
  alter vfirst_rail dc = $rail
  alter vfirst_ideal_rail dc = $rail
  echo "vr_{$corner}_{$celsius} = $rail" >> $out
  foreach supply $supplies
    alter vsupply dc = $supply
    op
    let header_ua = 1e6 * i(vrail)
    let ideal_ua = 1e6 * i(videal_rail)
    let first_ua = 1e6 * i(vfirst_rail)
    let first_ideal_ua = 1e6 * i(vfirst_ideal_rail)
    echo "header_ua_{$corner}_{$celsius}_{$supply} = $&header_ua" >> $out
    echo "ideal_ua_{$corner}_{$celsius}_{$supply} = $&ideal_ua" >> $out
    echo "first_ua_{$corner}_{$celsius}_{$supply} = $&first_ua" >> $out
    echo "first_ideal_ua_{$corner}_{$celsius}_{$supply} = $&first_ideal_ua" >> $out
  end
end
.endc
