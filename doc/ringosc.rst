The oscillator on schematic
===========================

``cells/ringosc.spice`` is the whole oscillator on schematic. It joins the reference ``iref``, the headers of ``hdr_mirror`` on the shared rail VR, the ring ``ring5`` and the slicer, and the schematic writer writes it with the other cells. None of the four new cells is laid out yet, so signoff holds the schematic to the specification and lists every row as open for the layout. This page describes the ring, the benches that signoff runs, and the figures of the first run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - ground and substrate
   * - EN
     - input
     - a logic input, to be driven from a CMOS gate on VDD such as a standard-cell buffer. High runs the oscillator, low powers it down and holds CLK low. The start-up figures hold for such an edge, and for EN tied to VDD while the supply comes up
   * - CLK
     - output
     - rail-to-rail clock, specified into 100 fF

The ring
--------

``ring5`` has five inverters on VR, node N1 driving N2 and so on round to N1. Each inverter has the sizing script's stage, eight fingers of a 3/0.13 um PMOS and a 1.5/0.13 um NMOS, and the PMOS bodies sit on VR. The five headers of ``hdr_mirror`` all feed VR, and the slicer reads N1. The slicer's load on N1 is the only asymmetry of the ring, and it is enough. In every run of the first sign-off the ring started from the all-equal state after EN. ``doc/slicer.rst`` describes the slicer and why it was kept.

The headers have an overdrive of 0.131 V at SS, -40 C, 1.08 V, where design review DR8 asks for about 0.1 V (``make size``, ``doc/sizing.rst``).

Benches
-------

The five decks are in ``benches/block/`` and listed in ``signoff/texring.toml``. Each writes its waveforms with ``wrdata`` into its run folder, and ``benches/block/measure.py`` reads them there and prints the figures. The script counts rising crossings of CLK at VDD/2 in a fixed window and interpolates each one. If CLK runs fewer than three whole cycles in the window, or its first or last crossing is more than two periods from the window's edge, the frequency is 0 and the drift or pushing that follows is 100%. A missing, short or garbled waveform file fails the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - osc
     - The DC point with EN low, then 50 ns with EN rising at 1 ns
     - ``idd_off_ua`` from the DC point. ``f_ghz``, ``duty_pct`` and ``idd_ma`` over the whole cycles from the first rising crossing after 30 ns. ``tstart_ns`` from EN at VDD/2 to the first rising crossing after which every cycle swings below 10% and above 90% of VDD. ``window_start_ns`` beside it (DR9)
   * - restart
     - From the DC point with EN low, EN rises at 1 ns, falls at 60 ns and rises again ``low_ns`` later, and the run ends 50 ns after that second edge
     - ``f_ghz``, ``duty_pct``, ``idd_ma`` and ``tstart_ns`` as the osc bench reads them, but counted from EN's second rising edge. ``en_low_ns`` as measured, and ``f_first_ghz`` from the window after the first edge
   * - powerup
     - VDD ramps from 0 V to its value in ``ramp_ns``, EN comes from the kit's ``sg13g2_buf_2`` on VDD with its input on VDD, and the run ends 120 ns after the ramp
     - ``tstart_ns`` from the ramp's end to the first rising crossing after which every cycle swings below 10% and above 90% of the final VDD. ``ramp_ns`` as measured
   * - drift
     - Two pairs of runs with EN high, at the corner's temperature and at 27 C
     - ``drift_pct`` and both frequencies, from the window of 20 to 35 ns
   * - push
     - The same pairs at the supply and 60 mV above it
     - ``push_pct``, scaled to 100 mV, and both frequencies

Each drift and push run starts from a DC point in which ``.ic`` holds VR at the ring's oscillating mean and the ring nodes at alternate rails, and ngspice releases them at t = 0 (design review R3.2). A first 15 ns run from a guess of 0.75 V measures the mean of VR from 7 to 15 ns, and the 35 ns run then starts from it. The hold value is a parameter, so the deck changes it with ``alterparam`` and ``reset``. A ``reset`` returns the run to the deck's own temperature, which is the corner's, so the 27 C runs set ``option temp`` after it. The reference's DC point failed to converge at FF, -40 C, 1.08 V and at FS, 27 C, 1.08 V with the default options, so the drift and push decks run with ``itl1=3000`` and a 100 GOhm shunt on every node, as the reference's law benches do. They also switch off ngspice's transient fallback for the DC point (``optran 1 1 1 0 0 0``). Where the other methods failed, that fallback ran for minutes and then stopped with a time step too small, and where it did finish, in a probe with a 1 ns step, it left BIAS_F 20 mV off BIAS_P, which is no DC point.

Window of the drift and push runs
---------------------------------

Design review DR5 asks for 35 ns runs whose window starts five loop time constants after the kick. The sizing script now puts the reference loop's slow pole at 21 to 25 ns (``doc/sizing.rst``), so five of them are 125 ns, and a 35 ns run cannot hold such a window. Because each run starts from the held DC point, the loop hardly moves. ``make drift-window`` runs the drift bench's two runs stretched to 150 ns at FF, 125 C, 1.32 V and SS, -40 C, 1.08 V, and compares the drift in the window of a 12 ns run (6 to 12 ns) and in the bench's window with the drift from 120 to 150 ns. On commit 78d7bc2 both errors were 0.002% or less at both points, and on commit d245d92, with the frequency centred and the headers at W/L 8, at most 0.008% (ff) and 0.004% (ss), against DR5's 0.2%. The rule of five time constants is still not met and is listed as ``miss:drift_window:five_time_constants``.

The osc window against the settled block
----------------------------------------

Design review L11 found that the osc bench's window reads a reference that has not settled. ``make window-settle`` runs the whole ``ringosc`` schematic as the osc bench does, with EN rising at 1 ns and 100 fF on CLK, but for 400 ns, and ``benches/block/measure.py settle`` prints the frequency, duty and VDD current over the whole cycles inside 30 to 50 ns beside those inside 350 to 400 ns. A frequency more than 1% off the settled one is a listed miss. The points are those of the current row and tt at 27 C, 1.2 V, 21 runs of about 200 CPU seconds each, so the target stays outside ``make test``. ``make window-settle-two`` runs fs, -40 C, 1.08 V and ss, 125 C, 1.08 V inside it. These figures come from ``make window-settle`` on commit 04a7978's schematic.

.. list-table::
   :header-rows: 1

   * - Point
     - Window (GHz)
     - Settled (GHz)
     - Window over settled
     - Duty in the window and settled (%)
     - VDD current in the window and settled (mA)
   * - tt, 27 C, 1.2 V
     - 1.0293
     - 0.9615
     - +7.05%
     - 48.3, 49.1
     - 0.938, 0.867
   * - tt, -40 C, 1.08 V
     - 1.0094
     - 0.9426
     - +7.09%
     - 46.9, 47.9
     - 0.917, 0.853
   * - tt, -40 C, 1.32 V
     - 1.0325
     - 0.9676
     - +6.70%
     - 51.0, 51.7
     - 0.992, 0.931
   * - tt, 125 C, 1.08 V
     - 0.9555
     - 0.9579
     - -0.25%
     - 46.7, 46.6
     - 0.826, 0.796
   * - tt, 125 C, 1.32 V
     - 1.0830
     - 0.9743
     - +11.16%
     - 48.9, 50.2
     - 0.989, 0.866
   * - ss, -40 C, 1.08 V
     - 0.8692
     - 0.8075
     - +7.63%
     - 46.2, 47.4
     - 0.817, 0.749
   * - ss, -40 C, 1.32 V
     - 0.9305
     - 0.8387
     - +10.94%
     - 50.5, 51.6
     - 0.915, 0.826
   * - ss, 125 C, 1.08 V
     - 0.7830
     - 0.8175
     - -4.21%
     - 46.8, 46.1
     - 0.706, 0.701
   * - ss, 125 C, 1.32 V
     - 0.9559
     - 0.8336
     - +14.68%
     - 48.2, 49.9
     - 0.907, 0.777
   * - ff, -40 C, 1.08 V
     - 1.1527
     - 1.1105
     - +3.80%
     - 47.4, 47.9
     - 1.014, 0.977
   * - ff, -40 C, 1.32 V
     - 1.1673
     - 1.1320
     - +3.11%
     - 51.1, 51.5
     - 1.095, 1.063
   * - ff, 125 C, 1.08 V
     - 1.1427
     - 1.1322
     - +0.92%
     - 46.7, 46.8
     - 0.945, 0.911
   * - ff, 125 C, 1.32 V
     - 1.2375
     - 1.1488
     - +7.73%
     - 49.6, 50.5
     - 1.085, 0.994
   * - sf, -40 C, 1.08 V
     - 0.9829
     - 0.9322
     - +5.44%
     - 50.0, 50.8
     - 0.895, 0.846
   * - sf, -40 C, 1.32 V
     - 1.0148
     - 0.9613
     - +5.57%
     - 53.8, 54.4
     - 0.979, 0.928
   * - sf, 125 C, 1.08 V
     - 0.9215
     - 0.9500
     - -3.01%
     - 49.5, 49.0
     - 0.801, 0.794
   * - sf, 125 C, 1.32 V
     - 1.0770
     - 0.9678
     - +11.29%
     - 51.2, 52.7
     - 0.988, 0.865
   * - fs, -40 C, 1.08 V
     - 1.0308
     - 0.9477
     - +8.77%
     - 43.2, 44.4
     - 0.930, 0.857
   * - fs, -40 C, 1.32 V
     - 1.0219
     - 0.9693
     - +5.42%
     - 47.9, 48.4
     - 0.982, 0.932
   * - fs, 125 C, 1.08 V
     - 0.9719
     - 0.9568
     - +1.57%
     - 43.4, 43.6
     - 0.839, 0.795
   * - fs, 125 C, 1.32 V
     - 1.0784
     - 0.9724
     - +10.90%
     - 46.1, 47.2
     - 0.986, 0.865

Nineteen of the 21 points miss, from -4.21% at ss, 125 C, 1.08 V to +14.68% at ss, 125 C, 1.32 V, and only tt and ff at 125 C, 1.08 V are within 1%. The settled block meets the current row everywhere, with 1.063 mA at ff, -40 C, 1.32 V the highest, and its duty at fs, -40 C, 1.08 V is 44.4% where the window reads 43.2%. The settled frequency at tt, 27 C, 1.2 V is 0.962 GHz, 6.6% under the window's 1.029 GHz and 6% under the 1.023 GHz of the chain without the slicer from its DC point (``make ring-check`` on commit d245d92, ``doc/sizing.rst``). In 25 ns windows of the same run the frequency is 0.974 GHz from 55 to 80 ns and between 0.953 and 0.965 GHz from 80 ns on. So the centre of 1.03 GHz that the sizing script asks for holds only in the unsettled window, and its later centring on the extracted ring must start from the settled figure.

Results of the sign-off run
---------------------------

These figures come from the sign-off run of ``make test`` on commit 04a7978, on the schematic, with 20 mismatch samples for the frequency and duty rows and 10 for drift. That commit has the reference's repaired filter (design review L6 and R3.1), the frequency centred 3% above 1.0 GHz (L7), the headers at W/L 8 (``doc/sizing.rst``), the reference's EN-low reset, its sense nodes stored to VDD and its opamp's load at four fingers a side (``doc/iref.rst``). Its spec check took 1118 s on this 8-core machine while other runs shared it. The restart and power-up rows are in the next sections.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - frequency
     - 0.9 to 1.1 GHz
     - 0.9911 to 1.0463 GHz over the three supplies
     - tt, 1.08 and 1.32 V
   * - frequency under mismatch
     - 0.9 to 1.1 GHz
     - 0.9946 to 1.0614 GHz over 20 samples
     - tt, 1.2 V
   * - drift
     - at most 4%
     - 1.36%
     - ff, 125 C, 1.08 V
   * - drift under mismatch
     - at most 4%
     - 1.63%
     - tt, 125 C, 1.2 V
   * - pushing
     - at most 3% per 100 mV
     - 2.323%
     - ss, -40 C, 1.08 V
   * - current
     - at most 1.2 mA
     - 1.095 mA
     - ff, -40 C, 1.32 V
   * - start-up
     - at most 20 ns
     - 12.50 ns
     - ss, -40 C, 1.08 V
   * - duty
     - 45 to 55%
     - 43.23% and 43.44%, misses. The duty fails at fs at 1.08 V at every temperature from -40 to 125 C and at 1.14 V from 0 to 125 C (window-settle and probes on commit ec80dc4's schematic, not run again since), settled as well as in the window, because the open-loop slicer does not track fs (``doc/slicer.rst``)
     - fs, -40 C and 125 C, 1.08 V
   * - duty under mismatch
     - 45 to 55%
     - 42.43% at the least, 3 of 20 samples under 45%
     - tt, 1.2 V
   * - shutdown current (stretch)
     - at most 1 uA
     - 1.90 uA, a miss
     - ff, 125 C, 1.32 V

The duty's mismatch samples moved with commit 04a7978's changes to the reference, from 2 of 20 under 45% on commit ec80dc4 to 3 of 20, and we did not look into which draws moved. The frequency rows are met on the schematic now. On commit 2584fe1, before the centre moved, the block gave 0.8948 GHz at tt, 1.08 V and 3 of 20 mismatch samples under 0.9 GHz, the least at 0.8915 GHz. On commit 2584fe1 the block pushed 2.065% per 100 mV at SS, -40 C, 1.08 V and drew at most 0.979 mA outside FS, -40 C, 1.08 V, so the larger current costs some pushing and supply current. The first sign-off run, on commit 9b46970 with the MOS filter resistor, gave 3.33% per 100 mV of pushing there, a miss, and 2.32% of drift at FS, 125 C, 1.08 V.

The current row holds at every point. At FS, -40 C, 1.08 V the block drew 1.570 mA in the window on commit ec80dc4, because the reference's opamp fell into triode after the strong start and the ring ran at 1.61 GHz. With the opamp's load at four fingers a side it draws 0.930 mA there and runs at 1.031 GHz (``doc/iref.rst``). ``signoff/pending`` lists each miss with its figure.

Enabled again after EN low
--------------------------

The specification limits no EN-low time, so a block that is enabled again after a short power-down must meet its rows as after its first enable. The restart bench (``benches/block/restart.sp``) runs the whole schematic with EN rising at 1 ns, falling at 60 ns and rising again ``low_ns`` later, and reads the osc bench's figures from that second edge. Seven rows of ``signoff/texring.toml`` hold it to the specification's limits. The frequency row applies at tt with 30 and 100 ns of EN low. The start-up, current and duty rows apply at tt, ss and ff at their own temperature and supply with both lows, and at fs, -40 C, 1.08 V with 30 ns, the point of the current row where the opamp of the reference has the least headroom. The reference's EN-low reset makes this work (``doc/iref.rst``).

These figures come from the same sign-off run on commit 04a7978. The first edge's frequency is the same run's window 30 to 50 ns after EN first rises.

.. list-table::
   :header-rows: 1

   * - Point
     - EN low
     - Frequency after the second edge (GHz)
     - After the first edge (GHz)
     - Duty (%)
     - VDD current (mA)
     - Start-up (ns)
   * - tt, 27 C, 1.2 V
     - 30 ns
     - 1.0324
     - 1.0293
     - 48.24
     - 0.938
     - 6.69
   * - tt, 27 C, 1.2 V
     - 100 ns
     - 1.0310
     - 1.0293
     - 48.26
     - 0.937
     - 7.44
   * - ss, -40 C, 1.08 V
     - 30 ns
     - 0.8711
     - 0.8692
     - 46.22
     - 0.819
     - 10.50
   * - ss, -40 C, 1.08 V
     - 100 ns
     - 0.8685
     - 0.8692
     - 46.27
     - 0.816
     - 10.44
   * - ff, 125 C, 1.32 V
     - 30 ns
     - 1.2350
     - 1.2375
     - 49.58
     - 1.081
     - 5.56
   * - ff, 125 C, 1.32 V
     - 100 ns
     - 1.2353
     - 1.2375
     - 49.58
     - 1.082
     - 5.26
   * - fs, -40 C, 1.08 V
     - 30 ns
     - 1.0268
     - 1.0308
     - 43.30, a miss
     - 0.929
     - 8.20

Every row holds but the duty at fs, -40 C, 1.08 V, which misses there after the first edge too (43.23%), because the open-loop slicer does not track fs. The frequency after the second edge is within 0.4% of the first edge's at every point. The seven runs took 99 to 140 s each by their logs, while other runs shared the machine.

A short EN low leaves the reference part of the way to its off state. ``signoff sim signoff/texring.toml restart --corner tt --schematic --samples 0 --at low_ns=1,2,3,5,10,300`` on commit 04a7978 ran these lows at tt, 27 C, 1.2 V and, because the fs rows set their own temperature and supply, at tt, -40 C, 1.08 V as well.

.. list-table::
   :header-rows: 1

   * - EN low
     - tt, 27 C, 1.2 V (GHz)
     - tt, -40 C, 1.08 V (GHz)
   * - 1 ns
     - 1.0228
     - 0.9808
   * - 2 ns
     - 1.0209
     - 0.9514
   * - 3 ns
     - 1.0287
     - 0.9731
   * - 5 ns
     - 1.0347
     - 1.0075
   * - 10 ns
     - 1.0328
     - 1.0180
   * - 300 ns
     - 1.0299
     - 1.0136
   * - after the first edge
     - 1.0293
     - 1.0094

At tt, 27 C, where the frequency row applies, every low reads 1.021 to 1.035 GHz. At -40 C and 1.08 V the block restarts up to 5.7% slow after 1 to 3 ns of EN low, because PCORE and BIAS_F are still on their way to VDD when EN rises again, so the start begins off the cold start's path. In a probe on commit ec80dc4 after 2 ns of EN low (not committed) PCORE was at 0.93 V and BIAS_F at 0.70 V when EN rose. The current, duty and start-up of these runs are within their rows, with 46.8 to 48.4% of duty and at most 9.4 ns of start-up.

Powered up with EN tied high
----------------------------

A chip may tie EN to its supply, so the block must also start within the start-up row when the supply itself comes up. The powerup bench (``benches/block/powerup.sp``) ramps VDD linearly from 0 V and drives EN from the kit's two-stage buffer ``sg13g2_buf_2`` on VDD, whose input is VDD, so EN follows the supply once the buffer's devices conduct. It reads the start-up from the end of the ramp with the osc bench's test of each cycle's swing. Three rows of ``signoff/texring.toml`` hold it to the 20 ns of the start-up row after ramps of 20, 100 and 200 ns and 1 us. They apply at tt, ff and fs at -40 C, 1.08 V, at tt, 0 C, 1.08 V and at fs, -40 C, 1.32 V, the cold points where the start-up is slowest. The deck steps at 20 ps. At tt, -40 C, 1.08 V on commit c9447e6 that read the same first full cycle as 5 ps to within one period, after ramps of 20 ns and 1 us, and it keeps the 1 us ramp's run under three minutes.

The block starts during the ramp because the reference's starts are armed by the supply itself (``doc/iref.rst``). These figures come from the sign-off run of ``make test`` on commit 04a7978.

.. list-table::
   :header-rows: 1

   * - Point
     - 20 ns ramp (ns)
     - 100 ns ramp (ns)
     - 200 ns ramp (ns)
     - 1 us ramp (ns)
   * - tt, -40 C, 1.08 V
     - 11.17
     - 0.23
     - 0.14
     - 0.69
   * - ff, -40 C, 1.08 V
     - 7.36
     - 0.10
     - 0.57
     - 0.17
   * - fs, -40 C, 1.08 V
     - 17.14
     - 0.39
     - 0.09
     - 1.16
   * - tt, 0 C, 1.08 V
     - 12.52
     - 0.30
     - 0.32
     - 0.79
   * - fs, -40 C, 1.32 V
     - 4.40
     - 0.23
     - 0.18
     - 0.39

Every point meets the row. After ramps of 100 ns and more the first cycle after the ramp already swings fully, so the figure is under one period. After a 20 ns ramp the reference is still settling, and fs, -40 C, 1.08 V comes closest to the limit. The rows read only the start-up. The filter's release runs during the ramp, as in the slow ramps of ``make iref-start``, so the frequency after a power-up can be far from the settled one (the special cases of ``doc/iref.rst``). The 20 runs took 29 to 178 s each by their logs, 26 CPU minutes in all.

The HBT 1:1 fault
-----------------

Design review DR4 asks that the drift row fail by a measured figure when the reference's HBT ratio is 1:1. We apply ``tests/faults/hbt_ratio_1to1.patch`` to a copy, rebuild its schematics and run the drift bench on it with ``signoff sim signoff/texring.toml drift --schematic --samples 0``. On commit 7967555, with the frequency centred and the headers at W/L 8, all 20 drift points ran and every one missed the 4% row. The drift read 7.22% at the least and 13.99% at the most (SS, 125 C, 1.08 V). The 20 runs took 1036 s of ngspice time in all. On commit 2584fe1, the first with the repaired filter, the same run had read 7.24 to 13.92% in 1109 s.

The fault is not a ``[[fault]]`` entry of ``signoff/texring.toml``, because those 17 CPU minutes do not fit into what CI's 60 minutes on two cores leave. ``build:fault:hbt_ratio_1to1`` stays on the pending list with this figure.

The first sign-off with the fault, on commit 9b46970 with the MOS filter resistor, read 7.3 to 13.8% at 18 of the 20 points. At FF and FS, -40 C, 1.08 V the patched reference had no DC point that ngspice could find, so those runs failed and signoff counted the fault as not caught. We then tried to give the bench a DC point at those two points without moving any figure. ``signoff sim`` of the drift bench on the patched copy and of the drift and push benches (with the 20 drift samples) on the block gave these results.

.. list-table::
   :header-rows: 1

   * - Change to the drift and push decks
     - Patched copy
     - Block
   * - None
     - fails at ff and fs, -40 C, 1.08 V
     - every point runs
   * - KLU in place of the sparse solver
     - fails at ff, -40 C, 1.08 V and fs, 125 C, 1.08 V
     - drift fails at ff, -40 C, 1.08 V and ss, 125 C, 1.08 V, push at ff, -40 C, 1.08 V
   * - gmin 1e-13 S
     - fails at fs, -40 C, 1.08 V, reads 7.48% at ff
     - push fails at ss, -40 C, 1.26 V
   * - gmin 1e-11 S
     - every point runs, 7.48% at ff and 8.20% at fs
     - drift fails at ss, -40 C, 1.08 V, push at ss, -40 C, 1.08 V and 1.26 V

No single setting served both circuits, and a probe with a linear 220 kOhm resistor in place of the MOS filter resistor failed at the same two points. Commit 2584fe1 brought the rhigh filter resistor, the EN-low pull-up and the kick on BIAS_P and the source-lifted kick together, and with them the patched copy found its DC point everywhere with the bench's own options. We did not run these changes one at a time, so we do not know which of them made the difference.

Run time
--------

Each bench deck ends with ngspice's ``rusage``, so every run's log gives its elapsed time. Each run uses one thread and signoff runs no more of them than there are cores, so the elapsed time is the run's CPU time. In a probe that shared one core with a busy loop, ngspice's analysis time rose with the wall time, so ngspice itself reports no CPU time. In the signoff run made with these decks as committed, the logs' elapsed times add up to 3605 s, and ``time`` measured 3607 s of user CPU time for the whole run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Elapsed time of a run (median, least to greatest)
     - All runs
   * - osc
     - 43
     - 21.0 s, 19.8 to 23.2 s
     - 903 s
   * - drift
     - 40
     - 51.3 s, 49.6 to 63.5 s
     - 2073 s
   * - push
     - 12
     - 52.1 s, 49.8 to 54.6 s
     - 629 s

The spec check took 467 s of wall time on this 8-core machine. DR7's budget asks for the timed first extracted run, which is not made yet.