* Candidate A, the slicer of cells/slicer.spice: an inverter on VR, the
* delay-balanced splitter and the level shifter
Xcore vdd_core 0 en vr n1 x slicer_core

* Headroom: the gate drive left over each device whose gate swings to VR,
* VR's mean from 30 to 50 ns less the device's threshold
.control
meas tran vr_mean avg v(vr) from=30n to=50n
echo "vr_mean_v = $&vr_mean" > build/slicer/{$run}.txt
foreach device slice_n true_n complement_n pass_n shift_n shift_nb
  let vth = @n.xcore.x{$device}.nsg13_lv_nmos[vth]
  let margin = 1000 * (vr_mean - abs(vth))
  echo "margin_mv_{$device} = $&margin" >> build/slicer/{$run}.txt
end
foreach device slice_p true_p complement_p pass_p
  let vth = @n.xcore.x{$device}.nsg13_lv_pmos[vth]
  let margin = 1000 * (vr_mean - abs(vth))
  echo "margin_mv_{$device} = $&margin" >> build/slicer/{$run}.txt
end
.endc
