* The chain's drift at -40, 27 and 125 C and at 1.08 and 1.32 V, at the
* corner of the including deck
.include benches/chain/circuit.inc

* Every figure comes from a fresh plot, so a run that stops leaves its
* figure empty or its waveform missing instead of the one before it
.control
set out = build/chain/drift/{$corner}.txt

foreach supply 1.08 1.32
  foreach celsius -40 27 125
    set point = {$corner}_{$celsius}_{$supply}
    alterparam supply = $supply
    alterparam hold = 0.75
    foreach stop 15 35
      reset
      option temp = $celsius
      destroy all
      tran 5p {$stop}n

      * VR's mean from the short run
      if $stop = 15
        meas tran vr_mean avg v(vr) from=7n to=15n
        alterparam hold = $&vr_mean
      end
    end

    wrdata build/chain/drift/{$point}.txt v(n1) v(vr)

    * ngspice's own count of the window's cycles, which the checker holds
    * against its own. A stopped ring leaves the rises at 0 and reads 0 GHz.
    let level = v(vr)[0] / 2
    let first_rise = 0
    let second_rise = 0
    let last_rise = 0
    meas tran first_rise when v(n1)=$&level rise=1 td=20n
    meas tran second_rise when v(n1)=$&level rise=2 td=20n
    meas tran last_rise when v(n1)=$&level rise=last td=20n
    let meas_ghz = 0
    if second_rise > first_rise
      let periods = floor((last_rise - first_rise) / (second_rise - first_rise) + 0.5)
      let meas_ghz = periods / (last_rise - first_rise) / 1e9
    end

    let filter_mv = 1000 * (v(bias_f)[0] - v(bias_p)[0])
    let branch_ua = 1e6 * i(vsense)[0]
    let supply_v = v(vdd)[0]
    let temperature_c = v(temperature)[0]
    echo "filter_mv_{$point} = $&filter_mv" >> $out
    echo "bias_ua_{$point} = $&branch_ua" >> $out
    echo "supply_v_{$point} = $&supply_v" >> $out
    echo "temperature_c_{$point} = $&temperature_c" >> $out
    echo "meas_ghz_{$point} = $&meas_ghz" >> $out
  end
end
rusage
.endc
