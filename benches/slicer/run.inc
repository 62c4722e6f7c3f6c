* One 50 ns run from the DC point with EN low, at most 5 ps a step; the
* wave goes to build/slicer/RUN.wave
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option itl1=1000
tran 2p 50n 0 5p
wrdata build/slicer/{$run}.wave v(en) v(n1) v(vr) v(clk) i(vcore) i(vbuffer)
.endc
