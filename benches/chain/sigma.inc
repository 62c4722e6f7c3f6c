* The chain of reference, headers and ring5 at 27 C and 1.2 V, for the one
* mismatch sample that the including deck's seed draws

.param hold=0.75

Vdd vdd 0 1.2
Ven en vdd 0

* The chain as in ringosc without the slicer. Vsense carries the BIAS_P
* branch current, which is the diode's current in the headers.
Xiref vdd 0 en bias_p_ref bias_f iref
Vsense bias_p bias_p_ref 0
Xheaders vdd bias_p bias_f vr vr vr vr vr hdr_mirror
Xring vr 0 n1 n2 n3 n4 n5 ring5

* Each transient starts from the DC point with VR held at the ring's
* oscillating mean and the ring kicked, as the chain push bench does
.ic v(vr)={hold} v(n1)=0 v(n2)={hold} v(n3)=0 v(n4)={hold} v(n5)=0

.temp 27
.option itl1=3000 rshunt=1e11

* The seed is read again at every reset, so the sample stays the same
* across the two transients
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
optran 1 1 1 0 0 0

foreach stop 15 35
  reset
  destroy all
  tran 5p {$stop}n

  * VR's mean from the short run
  if $stop = 15
    meas tran held avg v(vr) from=7n to=15n
    alterparam hold = $&held
  end
end

wrdata {$out}/{$run}.txt v(n1) v(vr)
let bias_ua = 1e6 * i(vsense)[0]
echo "bias_ua = $&bias_ua" >> {$out}/{$run}_dc.txt
rusage
.endc
