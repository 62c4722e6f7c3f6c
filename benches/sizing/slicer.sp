* Thresholds of the slicer's devices at the carried sizes, ss, -40 C, 1.08 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include build/sizing/sizes.inc

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

* Each device alone, on at half its drain swing: the gate of a VR device
* swings to 0.85 V, near VR at this corner, and any other to VDD
Vdd vdd 0 1.08
Vhalf_vdd half_vdd 0 0.54
Vrail rail 0 0.85
Vhalf_rail half_rail 0 0.425
Xslicer_slice_n half_rail rail 0 0 sg13_lv_nmos w={slicer_slice_n_w*1e-6} l={slicer_slice_n_l*1e-6} ng=1 m=1
Xslicer_drive_n half_rail rail 0 0 sg13_lv_nmos w={slicer_drive_n_w*1e-6} l={slicer_drive_n_l*1e-6} ng=1 m=1
Xslicer_pass_n half_rail rail 0 0 sg13_lv_nmos w={slicer_pass_n_w*1e-6} l={slicer_pass_n_l*1e-6} ng=1 m=1
Xslicer_shift_n half_vdd rail 0 0 sg13_lv_nmos w={slicer_shift_n_w*1e-6} l={slicer_shift_n_l*1e-6} ng=1 m=1
Xslicer_slice_p half_rail 0 rail rail sg13_lv_pmos w={slicer_slice_p_w*1e-6} l={slicer_slice_p_l*1e-6} ng=1 m=1
Xslicer_drive_p half_rail 0 rail rail sg13_lv_pmos w={slicer_drive_p_w*1e-6} l={slicer_drive_p_l*1e-6} ng=1 m=1
Xslicer_pass_p half_rail 0 rail rail sg13_lv_pmos w={slicer_pass_p_w*1e-6} l={slicer_pass_p_l*1e-6} ng=1 m=1
Xslicer_shift_p half_vdd 0 vdd vdd sg13_lv_pmos w={slicer_shift_p_w*1e-6} l={slicer_shift_p_l*1e-6} ng=1 m=1
Xslicer_keeper half_vdd 0 vdd vdd sg13_lv_pmos w={slicer_keeper_w*1e-6} l={slicer_keeper_l*1e-6} ng=1 m=1
Xslicer_delay_p half_vdd 0 vdd vdd sg13_lv_pmos w={slicer_delay_p_w*1e-6} l={slicer_delay_p_l*1e-6} ng=1 m=1
Xslicer_delay_n half_vdd vdd 0 0 sg13_lv_nmos w={slicer_delay_n_w*1e-6} l={slicer_delay_n_l*1e-6} ng=1 m=1
Xslicer_reset half_vdd vdd 0 0 sg13_lv_nmos w={slicer_reset_w*1e-6} l={slicer_reset_l*1e-6} ng=1 m=1
Xclk_buffer_gate_p half_vdd 0 vdd vdd sg13_lv_pmos w={clk_buffer_gate_p_w*1e-6} l={clk_buffer_gate_p_l*1e-6} ng=1 m=1
Xclk_buffer_gate_n half_vdd vdd 0 0 sg13_lv_nmos w={clk_buffer_gate_n_w*1e-6} l={clk_buffer_gate_n_l*1e-6} ng=1 m=1
Xclk_buffer_stage_p half_vdd 0 vdd vdd sg13_lv_pmos w={clk_buffer_stage_p_w*1e-6} l={clk_buffer_stage_p_l*1e-6} ng=1 m=1
Xclk_buffer_stage_n half_vdd vdd 0 0 sg13_lv_nmos w={clk_buffer_stage_n_w*1e-6} l={clk_buffer_stage_n_l*1e-6} ng=1 m=1

.control
set num_threads=1
option temp = -40
op
set out = build/sizing/slicer.txt
echo "" > $out
foreach device slicer_slice_n slicer_drive_n slicer_pass_n slicer_shift_n slicer_delay_n slicer_reset clk_buffer_gate_n clk_buffer_stage_n
  let vth = @n.x{$device}.nsg13_lv_nmos[vth]
  echo "vth_{$device} = $&vth" >> $out
end
foreach device slicer_slice_p slicer_drive_p slicer_pass_p slicer_shift_p slicer_keeper slicer_delay_p clk_buffer_gate_p clk_buffer_stage_p
  let vth = @n.x{$device}.nsg13_lv_pmos[vth]
  echo "vth_{$device} = $&vth" >> $out
end
.endc
.end
