* Twenty 50 ns runs, one a mismatch sample, each as run.inc writes it, to
* build/slicer/RUN_K.wave
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option itl1=1000
let sample = 1
while sample le 20
  set k = "$&sample"
  tran 2p 50n 0 5p
  wrdata build/slicer/{$run}_{$k}.wave v(en) v(n1) v(vr) v(clk) i(vcore) i(vbuffer)
  if sample lt 20
    destroy all
    mc_source
  end
  let sample = sample + 1
end
.endc
