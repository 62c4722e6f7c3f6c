* Header current noise at 1 MHz from the DC point, into build/branch/RUN.txt,
* then the DC point at the temperature ends
.control
set num_threads=1
set out = build/branch/{$run}.txt

* The noise analysis's own DC solve does not converge in the default 100
* iterations, though op alone does
option itl1=1000

op
let header_ua = 1e6 * i(vrail)
let bias_p_v = v(bias_p)
let bias_f_v = v(bias_f)
let bypass_v = v(xiref.bypass)
let narrow_v = v(xiref.narrow)
let gate_na = -1e9 * i(vgates)
echo "header_ua = $&header_ua" >> $out
echo "bias_p_v = $&bias_p_v" >> $out
echo "bias_f_v = $&bias_f_v" >> $out
echo "bypass_v = $&bypass_v" >> $out
echo "narrow_v = $&narrow_v" >> $out
echo "gate_na = $&gate_na" >> $out

noise v(sense) vsupply lin 1 1meg 1meg
let frequency_hz = noise1.frequency
let noise_pa = 1e12 * noise1.onoise_spectrum
echo "frequency_hz = $&frequency_hz" >> $out
echo "noise_pa = $&noise_pa" >> $out

foreach celsius -40 125
  option temp = $celsius
  op
  let header_ua = 1e6 * i(vrail)
  let offset_mv = 1000 * (v(bias_f) - v(bias_p))
  echo "header_ua_{$celsius} = $&header_ua" >> $out
  echo "offset_mv_{$celsius} = $&offset_mv" >> $out
end
.endc
