The chain's drift
=================

Drift is the change of the oscillator's frequency with temperature. The specification's drift row asks that f(T) / f(27 C) - 1 stay within 4% in size at -40 and 125 C, at each corner's process and at both supply ends. The reference is built to cancel the ring's own rise of frequency with temperature, so the figure belongs to the reference, the headers and the ring together. This page describes a bench that runs that chain at every point of the row on the current schematics, and what it found.

The bench circuit
-----------------

The chain is the one of the push bench (``doc/chain.rst``) without its ideal twin. The decks include the cells exactly as ``make schematics`` writes them.

.. list-table::
   :header-rows: 1

   * - Part
     - Connections
   * - ``iref``
     - VDD, VSS, EN tied to VDD, BIAS_P through Vsense, BIAS_F
   * - ``hdr_mirror``
     - the BIAS_P diode and the five headers on BIAS_F, all five VR pins on one rail VR
   * - ``ring5``
     - VR and VSS, with N1 as the output
   * - Vsense
     - a zero-volt source between the reference's BIAS_P pin and the diode, which carries the BIAS_P branch current
   * - Btemperature
     - a node at the simulator's own temperature, so that every run shows the temperature it ran at

N1 carries no slicer, so it is loaded less than in the whole block.

How a point starts
------------------

Each transient starts from the DC point with VR held at the ring's oscillating mean and the ring nodes set to alternate rails by ``.ic``, and ngspice releases them at t = 0. Without the held VR the rail drops by about 0.2 V when the ring starts, the step reaches BIAS_F through the headers' gate-drain capacitance, and the filter keeps the offset for its RC (design review R3.2). A 15 ns run from a guess of 0.75 V gives the mean of VR from 7 to 15 ns, and the 35 ns run then starts from that mean. Both runs set ``option temp`` after ``reset``, which would otherwise return the circuit to 27 C, and the checker refuses a run whose temperature node reads another temperature than its name.

The frequency is counted on N1 at half the held VR, over the whole cycles between 20 and 35 ns, by the crossing counter of the block's benches. A ring that stops reads 0 GHz and a drift of 100%, so a dead point is a measured miss and not a crash. The deck also counts the same cycles with ngspice's own ``meas`` (the first and second rise after 20 ns and the last one), and the checker refuses a run where the two frequencies differ by more than 0.05%. The filter's error BIAS_F - BIAS_P and the BIAS_P branch current are read at the DC point. The decks use the push bench's options (``itl1=3000``, a 100 GOhm shunt on every node, and ``optran 1 1 1 0 0 0``).

The points are those of the drift row, each corner with its own passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passives
     - Temperatures
     - Supplies
   * - tt, sf, fs
     - typical resistors, capacitors and HBTs
     - -40, 27 and 125 C
     - 1.08 and 1.32 V
   * - ss
     - worst-case resistors, capacitors and HBTs
     - -40, 27 and 125 C
     - 1.08 and 1.32 V
   * - ff
     - best-case resistors, capacitors and HBTs
     - -40, 27 and 125 C
     - 1.08 and 1.32 V

Running it
----------

``make chain-drift`` runs the five decks ``benches/chain/drift_tt.sp`` to ``drift_fs.sp``, two at a time, and then the checker ``checks/chain_drift.py``. The decks share ``benches/chain/drift.inc`` and ``benches/chain/circuit.inc`` and write into ``build/chain/drift/`` the waveforms of N1 and VR of each run and one file of DC figures for each corner. The checker prints a row for each point, the worst point of each corner and of all, and the largest difference between the two counts. A point whose drift is over 4% in size prints a line ``miss:chain_drift:drift:<point>`` and makes the checker exit with status 2, which the target lets pass. A run that is missing, ends before 35 ns, ran at another supply or temperature than its name, holds a line the checker cannot read, or whose two counts disagree makes it exit with status 1, and the target fails.

``make test`` runs ``make test-chain-drift``, the checker's own tests (``tests/chain_drift.py``) on made-up runs built from ``tests/cases/chain_drift/``. ``make chain-drift`` itself, the long start check and the fault below stay outside ``make test``, because the five decks take about 10 CPU minutes and CI has little more than that left in its 60 minutes.

Results
-------

The table gives the figures of ``make chain-drift`` on commit f4723af (the merge of the bench), with the frequency centred 3% above 1.0 GHz and the headers at W/L 8 (``doc/sizing.rst``). Each drift is against the 27 C run of the same corner and supply.

.. list-table::
   :header-rows: 1

   * - Point
     - f (GHz)
     - f at 27 C (GHz)
     - Drift (%)
     - BIAS_P branch (uA)
     - Its value at 27 C (uA)
     - BIAS_F - BIAS_P (mV)
   * - tt, -40 C, 1.08 V
     - 0.99715
     - 1.00940
     - -1.214
     - 113.663
     - 109.082
     - 0.2612
   * - tt, 125 C, 1.08 V
     - 1.02385
     - 1.00940
     - +1.432
     - 101.616
     - 109.082
     - 0.2448
   * - tt, -40 C, 1.32 V
     - 1.02383
     - 1.03092
     - -0.687
     - 114.493
     - 109.838
     - 0.2337
   * - tt, 125 C, 1.32 V
     - 1.03944
     - 1.03092
     - +0.827
     - 102.201
     - 109.838
     - 0.2005
   * - ss, -40 C, 1.08 V
     - 0.85284
     - 0.86331
     - -1.214
     - 101.814
     - 98.498
     - 0.1359
   * - ss, 125 C, 1.08 V
     - 0.87287
     - 0.86331
     - +1.107
     - 92.356
     - 98.498
     - 0.0982
   * - ss, -40 C, 1.32 V
     - 0.88669
     - 0.88882
     - -0.240
     - 103.708
     - 99.833
     - 0.1176
   * - ss, 125 C, 1.32 V
     - 0.89012
     - 0.88882
     - +0.146
     - 93.183
     - 99.833
     - 0.0753
   * - ff, -40 C, 1.08 V
     - 1.17556
     - 1.18939
     - -1.163
     - 127.433
     - 121.735
     - 0.4378
   * - ff, 125 C, 1.08 V
     - 1.20958
     - 1.18939
     - +1.697
     - 113.108
     - 121.735
     - 0.4923
   * - ff, -40 C, 1.32 V
     - 1.19806
     - 1.20881
     - -0.890
     - 127.579
     - 122.098
     - 0.3793
   * - ff, 125 C, 1.32 V
     - 1.22486
     - 1.20881
     - +1.327
     - 113.547
     - 122.098
     - 0.3927
   * - sf, -40 C, 1.08 V
     - 0.98387
     - 0.99831
     - -1.447
     - 112.511
     - 108.295
     - 0.3749
   * - sf, 125 C, 1.08 V
     - 1.01383
     - 0.99831
     - +1.555
     - 101.060
     - 108.295
     - 0.3985
   * - sf, -40 C, 1.32 V
     - 1.01479
     - 1.02253
     - -0.757
     - 113.919
     - 109.390
     - 0.3338
   * - sf, 125 C, 1.32 V
     - 1.03090
     - 1.02253
     - +0.818
     - 101.803
     - 109.390
     - 0.3282
   * - fs, -40 C, 1.08 V
     - 1.00290
     - 1.01135
     - -0.835
     - 114.570
     - 109.724
     - 0.1781
   * - fs, 125 C, 1.08 V
     - 1.02373
     - 1.01135
     - +1.224
     - 102.126
     - 109.724
     - 0.1442
   * - fs, -40 C, 1.32 V
     - 1.02698
     - 1.03122
     - -0.411
     - 114.999
     - 110.234
     - 0.1566
   * - fs, 125 C, 1.32 V
     - 1.03850
     - 1.03122
     - +0.707
     - 102.595
     - 110.234
     - 0.1103

Every point is inside the row, so no point is on ``signoff/pending``. The worst point is ff, 125 C, 1.08 V. At every corner the worst point is the 125 C one at 1.08 V except at ss, where it is -40 C at 1.08 V. The frequency still rises a little with temperature everywhere, which means the reference's current falls slightly less than the ring needs. The drift is smaller in size at 1.32 V than at 1.08 V at every corner and temperature. Against 27 C the BIAS_P branch current is 6.2 to 7.1% lower at 125 C and 3.4 to 4.7% higher at -40 C. On commit f14f357, before the frequency centre moved, the worst drift was +1.750% at the same point.

We checked the sign and size of the worst figure by hand. At ff, 1.08 V the ring runs faster at 125 C than at 27 C, and 1.20958 / 1.18939 - 1 is +1.697%, as the checker prints. The checker's count and ngspice's ``meas`` agreed within 0.00047% in size at all 30 runs, the largest difference being at tt, 125 C, 1.32 V. The filter's error stays under 1 mV at every point.

The five decks took 584 s of user CPU time on commit f4723af, measured with ``time`` around the five make targets run together. That is most of what CI has left in its 60 minute budget, so the bench is kept outside ``make test``.

The long start check
--------------------

The held start is checked once against runs long enough for the filter to forget how it started. ``make chain-drift-long`` runs ``benches/chain/drift_long_125.sp`` and ``drift_long_27.sp`` at ff, 1.32 V, two at a time. Each repeats the bench's 15 ns and 35 ns runs and then runs for some microseconds from the same held start, keeping only its last 20 ns. At each temperature the checker compares the 35 ns run's frequency from 20 to 35 ns with the long run's over its last 15 ns. It also compares the drift between the two temperatures from the short runs with the drift from the long runs. Each difference may be at most 0.2%, the limit of the window study in design review DR5. A larger one prints ``miss:chain_drift:long:<point>`` for a frequency or ``miss:chain_drift:long_drift:ff_125_1.32`` for the drift.

The long runs must last more than five RC of the filter. At ff, 125 C ``make size`` on commit 22c70bf gives the filter 233.1 kOhm on 7.57 pF of BIAS_F, a corner of 90.12 kHz. The RC is then 1.76 us and five RC are 8.82 us, and that run lasts 9 us. With the headers at W/L 8 (commit d245d92) the filter has four units, 155.4 kOhm on 11.28 pF, and its RC of 1.75 us is nearly the same. The sizing script prints no figure for ff at 27 C, so we worked it out by hand. The kit's rhigh model has temperature coefficients of -2300 ppm/K and 2.1 ppm/K², which make the resistor 1.258 times its 125 C value at 27 C. On the same capacitance the RC is 2.22 us, and that run lasts 12 us, or 5.4 RC. The other corners have longer RCs, up to 4.5 us at ss, -40 C, so the check covers the shortest filter memory and not the longest.

``make chain-drift-long`` on commit 80c4fe7, whose decks are those of commit eac86fd, gave these figures. That commit predates the frequency centre and the wider headers, and we have not run the two hours of this check again since. The drift row is the 125 C drift against 27 C at ff, 1.32 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - 35 ns run
     - Long run
     - Difference (%)
   * - frequency at 125 C (GHz)
     - 1.12073
     - 1.11795
     - +0.2487
   * - frequency at 27 C (GHz)
     - 1.10489
     - 1.10289
     - +0.1820
   * - drift (%)
     - +1.4336
     - +1.3661
     - +0.0675

Both 35 ns runs read the frequency high, and at 125 C by more than the limit, so that point stands on ``signoff/pending`` as ``miss:chain_drift:long:ff_125_1.32``. Most of the error is common to the two temperatures, so the drift, which is what the row judges, is read well inside the limit. The two runs took 6958 s of user CPU time in all, measured with ``/usr/bin/time`` around the target, and 66 minutes on two cores. The 125 C run wrote the same waveform, bit for bit, as a first run of the same commands, made with ``benches/chain/drift_long.sp`` on commit 22c70bf before the 27 C deck was added.

The HBT 1:1 fault
-----------------

``make chain-drift-fault`` applies ``tests/faults/hbt_ratio_1to1.patch`` to a copy of ``benches/``, ``cells/`` and ``design/`` in ``build/chain/fault/tree``, rewrites the copy's schematics, checks that its ``iref_npn`` holds one Q2 unit, runs the tt deck there, and passes only when some point misses the row. With equal HBTs the core has no operating point of its own (design review DR4), and the drift row must catch that with a measured figure, not a crash.

``make chain-drift-fault`` on commit f4723af caught the fault at all four tt points with a measured figure at each, and no run stopped. On commit f14f357, before the frequency centre moved, it read +7.751 to -13.078%.

.. list-table::
   :header-rows: 1

   * - Point
     - f (GHz)
     - f at 27 C (GHz)
     - Drift (%)
     - BIAS_P branch (uA)
   * - tt, -40 C, 1.08 V
     - 0.87021
     - 0.80797
     - +7.703
     - 95.497
   * - tt, 125 C, 1.08 V
     - 0.70112
     - 0.80797
     - -13.224
     - 61.092
   * - tt, -40 C, 1.32 V
     - 0.92817
     - 0.85964
     - +7.973
     - 101.060
   * - tt, 125 C, 1.32 V
     - 0.74804
     - 0.85964
     - -12.982
     - 65.760

At 27 C the faulted branch current was 75% of the unpatched chain's at 1.08 V and 79% at 1.32 V. The target took 110 s of user CPU time.

What was not run
----------------

The fault ran at tt only. The signoff drift bench on the faulted block runs at every corner and caught the fault at all 20 points (``doc/ringosc.rst``), and this bench did not try the other corners. The long start check ran at ff, 1.32 V only. The bench runs on the schematics without a slicer on N1 and without mismatch, and the drift windows start 20 ns after the kick, which is earlier than five time constants of the reference loop (``miss:drift_window:five_time_constants``).
