* The chain of reference, headers and ring5 beside the same headers and ring
* fed by an ideal BIAS_P current, at the push points of the including deck
.include cells/iref.spice
.include cells/hdr_mirror.spice
.include cells/ring5.spice
.include cells/core_nmirror.spice
.include cells/iref_pair.spice
.include cells/iref_npn.spice
.include cells/iref_cc.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice

.param supply=1.2 chain_hold=0.75 ideal_hold=0.75 ideal_current=100u

Vdd vdd 0 {supply}
Ven en vdd 0

* The chain as in ringosc without the slicer. Vsense carries the BIAS_P
* branch current, which is the diode's current in the headers.
Xiref vdd 0 en bias_p_ref bias_f iref
Vsense bias_p bias_p_ref 0
Xheaders vdd bias_p bias_f vr vr vr vr vr hdr_mirror
Xring vr 0 n1 n2 n3 n4 n5 ring5

Iideal ideal_bias 0 {ideal_current}
Xideal_headers vdd ideal_bias ideal_bias ideal_vr ideal_vr ideal_vr ideal_vr ideal_vr hdr_mirror
Xideal_ring ideal_vr 0 ideal_n1 ideal_n2 ideal_n3 ideal_n4 ideal_n5 ring5

* Each transient starts from the DC point with VR held at the ring's
* oscillating mean and the ring kicked, released at t = 0, as the block's
* push bench does (design review R3.2)
.ic v(vr)={chain_hold} v(n1)=0 v(n2)={chain_hold} v(n3)=0 v(n4)={chain_hold} v(n5)=0
.ic v(ideal_vr)={ideal_hold} v(ideal_n1)=0 v(ideal_n2)={ideal_hold} v(ideal_n3)=0
+ v(ideal_n4)={ideal_hold} v(ideal_n5)=0

* The reference's DC point needs more iterations than the default and a
* 100 GOhm shunt on every node at some corners, as in the block's push bench
.option itl1=3000 rshunt=1e11

* Every figure comes from a fresh plot, so a run that stops leaves its
* figure empty or its waveform missing instead of the one before it
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
optran 1 1 1 0 0 0
set out = build/chain/{$corner}.txt

foreach celsius -40 125
  foreach supply 1.08 1.26
    set point = {$corner}_{$celsius}_{$supply}
    let stepped = $supply + 0.06
    set stepped_supply = "$&stepped"

    * BIAS_P current at the chain's DC point
    alterparam supply = $supply
    alterparam chain_hold = 0.75
    reset
    option temp = $celsius
    destroy all
    tran 5p 10p
    let bias = i(vsense)[0]
    alterparam ideal_current = $&bias
    let ideal_ua = 1e6 * bias
    echo "ideal_ua_{$point} = $&ideal_ua" >> $out

    let raised = 0
    foreach pass low high
      if raised = 1
        alterparam supply = $stepped_supply
      end
      alterparam chain_hold = 0.75
      alterparam ideal_hold = 0.75
      foreach stop 15 35
        reset
        option temp = $celsius
        destroy all
        tran 5p {$stop}n

        * VR's means from the short run
        if $stop = 15
          meas tran chain_mean avg v(vr) from=7n to=15n
          meas tran ideal_mean avg v(ideal_vr) from=7n to=15n
          alterparam chain_hold = $&chain_mean
          alterparam ideal_hold = $&ideal_mean
        end
      end

      wrdata build/chain/{$point}_chain_{$pass}.txt v(n1) v(vr)
      wrdata build/chain/{$point}_ideal_{$pass}.txt v(ideal_n1) v(ideal_vr)
      let filter_mv = 1000 * (v(bias_f)[0] - v(bias_p)[0])
      let branch_ua = 1e6 * i(vsense)[0]
      let supply_v = v(vdd)[0]
      echo "filter_{$pass}_mv_{$point} = $&filter_mv" >> $out
      echo "bias_{$pass}_ua_{$point} = $&branch_ua" >> $out
      echo "supply_{$pass}_v_{$point} = $&supply_v" >> $out
      let raised = 1
    end
  end
end
rusage
.endc
