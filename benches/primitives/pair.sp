* iref_pair: input offset sigma from mismatch samples, TT, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include build/extracted/iref_pair.spice
.temp 27

* The OSDI models must be loaded before the netlist is read. The seed is
* set once here, because a seed in .options would be set again by every
* mc_source and repeat the first sample.
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_setseed 4
.endc

* Plan's operating point, 10 uA tail with inputs and drains at Vbe, 0.71 V
Xpair 0 tail a b da db iref_pair
Itail tail 0 10u
Vcm a 0 0.71
Vdelta b a 0
Vd drain 0 0.71
Vda drain da 0
Vdb drain db 0

.control
set num_threads=1
let samples = 200
let offset = vector(samples)
let id_over_gm = vector(samples)
let k = 0

* Each sample steps B by 1 mV on either side of A. The offset is the
* input difference that balances the drain currents, found from the slope.
while k < samples
  dc Vdelta -1m 1m 1m
  let imbalance = i(vda) - i(vdb)
  let gm = (imbalance[0] - imbalance[2]) / 2m
  let offset[k] = imbalance[1] / gm
  let id_over_gm[k] = (i(vda)[1] + i(vdb)[1]) / 2 / gm
  destroy
  mc_source
  let k = k + 1
end

* Figures
let mean_offset = mean(offset)
let pair_samples = samples
let pair_offset_sigma_mv = 1000 * sqrt(mean((offset - mean_offset) ^ 2) * samples / (samples - 1))
let pair_offset_mean_mv = 1000 * mean_offset
let pair_id_over_gm_mv = 1000 * mean(id_over_gm)
print pair_samples pair_offset_sigma_mv pair_offset_mean_mv pair_id_over_gm_mv
.endc
.end
