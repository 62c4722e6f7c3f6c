The chain's pushing
===================

Pushing is the change of the oscillator's frequency with the supply, and the specification's pushing row limits it at the push points. The design review (L6, and R3.1 for the figures) splits that allowance between the parts. The ring with an ideal BIAS_P current may push by at most 1.5% per 100 mV, and the reference, the BIAS_P branch and the filter together may add the share given in the limits below. The whole block's push bench gives only the sum. This page describes a bench that separates the two shares at every push point, and what it found on the current schematics.

The bench circuit
-----------------

Each deck holds two circuits side by side on one supply. Both use the cells exactly as ``make schematics`` writes them, so the bench needs no change when a cell changes.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Parts and connections
   * - chain
     - ``iref``, ``hdr_mirror`` and ``ring5`` wired as in ``ringosc`` without the slicer, EN tied to VDD, N1 of the ring as the output
   * - ideal
     - the same ``hdr_mirror`` and ``ring5``, with an ideal DC current source in place of ``iref`` sinking current from the diode, and BIAS_F tied to BIAS_P

A zero-volt source between the reference's BIAS_P pin and the headers carries the chain's BIAS_P branch current. The ideal source takes that current from the chain's DC point at the lower supply of each point and keeps it at the higher one. The difference between the two circuits' pushing is then the share of the reference, the branch and the filter.

How a point is run
------------------

We run each point the way the whole block's push bench runs it (the design review, R3.2). Every transient starts from the DC point with VR held at the ring's oscillating mean and the ring nodes kicked to alternate rails, and ngspice releases them at t = 0. A 15 ns run from a guess of 0.75 V gives the mean of VR from 7 to 15 ns, and the 35 ns run then starts from that mean. The frequency is counted from 20 to 35 ns by the crossing counter of the block's benches, on N1 at half the held VR. A ring that stops reads 0 GHz, and its pushing reads 100%, so a dead ring is a measured miss. The decks use the block bench's options (``itl1=3000``, a 100 GOhm shunt on every node, and ``optran 1 1 1 0 0 0``).

For each point we run both circuits at the point's supply V and at V + 60 mV, and scale the change to 100 mV. For example, 1.000 GHz at V and 1.012 GHz on the step is a change of 1.2%, or 2.0% per 100 mV. The filter's error is BIAS_F minus BIAS_P at the chain's DC point, read at both supplies.

The points are those of the specification's pushing row. Each corner takes its own passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passives
     - Temperatures
     - Supplies V
   * - tt
     - typical resistors, capacitors and HBTs
     - -40 and 125 C
     - 1.08 and 1.26 V
   * - ss
     - worst-case resistors, capacitors and HBTs
     - -40 and 125 C
     - 1.08 and 1.26 V
   * - ff
     - best-case resistors, capacitors and HBTs
     - -40 and 125 C
     - 1.08 and 1.26 V

Running it
----------

``make chain-push`` runs the three decks ``benches/chain/push_tt.sp``, ``push_ss.sp`` and ``push_ff.sp``, two at a time, and then the checker ``checks/chain_push.py``. The decks share ``benches/chain/push.inc`` and write into ``build/chain/`` the waveforms of N1 and VR and one file of DC figures for each corner. The checker prints a row for each point, the worst point of each judged figure, and a line ``miss:chain_push:<item>:<point>`` with the figure for each point outside its limit. The items are ``push``, ``share``, ``filter``, ``error`` and ``prediction``. A miss makes the checker exit with status 2, which the target lets pass. A run that is missing, ends before 35 ns, holds a line the checker cannot read, or lacks a figure makes it exit with status 1, and the target fails. The checker also refuses a run whose ideal current differs from the chain's BIAS_P current at the measured DC point by more than 0.1%, since the two circuits would then not be fed alike. The target runs ``make size`` first, because the checker reads the script's ``build/sizing/predictions.txt``, and a missing or garbled predictions file fails it too.

``make test-chain`` runs the checker's own tests (``tests/chain_push.py``) on made-up runs built from ``tests/cases/chain/``.

The limits are these.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - push
     - the chain's pushing at SS, -40 C, 1.08 V, where L6 found the chain over the row, so we keep a margin under it there
     - at most 2.5% per 100 mV
   * - push
     - the chain's pushing at every other point
     - at most 3% per 100 mV
   * - share
     - the chain's pushing minus the ideal circuit's
     - at most 1% per 100 mV
   * - filter
     - the change of the filter's error between the two supplies
     - under 0.05 mV
   * - error
     - the filter's error, BIAS_F - BIAS_P, at either supply
     - at most 1 mV
   * - prediction
     - the simulated error at FF, 125 C, 1.32 V over the sizing script's
     - 0.8 to 1.25

Results
-------

The table gives the figures of ``make chain-push`` on commit 04a7978, with the repaired filter, no leaking device on BIAS_F, the reference's opamp load at four fingers a side (``doc/iref.rst``), the frequency centred 3% above 1.0 GHz and the headers at W/L 8 (``doc/sizing.rst``). Pushing, share and the BIAS_P current's change are in % per 100 mV, and the filter's error is in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Chain f at V (GHz)
     - Chain
     - Ideal
     - Share
     - BIAS_P current
     - Filter error at V
     - Its change
   * - tt, -40 C, 1.08 V
     - 0.9873
     - +1.506
     - +1.086
     - +0.420
     - +0.524
     - 0.2584
     - -0.0066
   * - tt, -40 C, 1.26 V
     - 1.0102
     - +0.934
     - +0.664
     - +0.271
     - +0.329
     - 0.2386
     - -0.0072
   * - tt, 125 C, 1.08 V
     - 1.0071
     - +0.925
     - +0.545
     - +0.380
     - +0.503
     - 0.2394
     - -0.0116
   * - tt, 125 C, 1.26 V
     - 1.0219
     - +0.632
     - +0.355
     - +0.277
     - +0.363
     - 0.2053
     - -0.0091
   * - ss, -40 C, 1.08 V
     - 0.8449
     - +2.392
     - +1.313
     - +1.079
     - +1.337
     - 0.1344
     - -0.0044
   * - ss, -40 C, 1.26 V
     - 0.8737
     - +1.211
     - +0.754
     - +0.457
     - +0.553
     - 0.1211
     - -0.0047
   * - ss, 125 C, 1.08 V
     - 0.8589
     - +1.204
     - +0.672
     - +0.532
     - +0.694
     - 0.0958
     - -0.0054
   * - ss, 125 C, 1.26 V
     - 0.8747
     - +0.755
     - +0.406
     - +0.349
     - +0.449
     - 0.0790
     - -0.0056
   * - ff, -40 C, 1.08 V
     - 1.1637
     - +1.038
     - +0.910
     - +0.128
     - +0.142
     - 0.4333
     - -0.0144
   * - ff, -40 C, 1.26 V
     - 1.1832
     - +0.739
     - +0.586
     - +0.153
     - +0.176
     - 0.3879
     - -0.0120
   * - ff, 125 C, 1.08 V
     - 1.1888
     - +0.769
     - +0.460
     - +0.309
     - +0.394
     - 0.4790
     - -0.0284
   * - ff, 125 C, 1.26 V
     - 1.2035
     - +0.560
     - +0.315
     - +0.245
     - +0.308
     - 0.4077
     - -0.0250

The BIAS_P current column is the change of the chain's branch current over the step, printed beside the share and held to no limit. The worst pushing is 2.392% per 100 mV at SS, -40 C, 1.08 V, under its 2.5%. The worst share is 1.079% per 100 mV at the same point, 0.079% over its 1%, and it is listed as ``miss:chain_push:share:ss_-40_1.08``. There the BIAS_P current itself rises by 1.34% per 100 mV, because CASCODE_OUT keeps only 16 mV of margin (``doc/branch.rst``), so most of the share is the branch's, not the filter's. Every other point meets every limit. The filter's error is at most 0.479 mV, at FF, 125 C, 1.08 V, and moves by at most 0.028 mV on a step.

On commit d245d92, with the opamp's load at two fingers a side, the worst pushing was 2.344% and the worst share 1.023% there. On commit 2584fe1, before the frequency centre moved, they were 2.137% and 0.889% at the same point. The larger header and branch currents of the centred design cost 0.2% of pushing there. With the centre moved but the headers still at W/L 5, in a working tree before commit 7a3eca3, the share was 1.097%.

The checker also compares the sizing script's prediction of the filter's error at FF, 125 C, 1.32 V, the higher supply of the point ff, 125 C, 1.26 V, with the simulated one, and lists a ratio outside 0.8 to 1.25 as a miss. On commit 04a7978 the script predicted +0.3762 mV from the gate current of one header finger and the resistor's value, and the chain gave +0.3827 mV, a ratio of 1.017.

Before the repair, on commit 7197617 with the MOS resistor of 0.15/2 um and the EN-low pull-up and the kick leaking into BIAS_F, the same bench gave 3.400% per 100 mV at SS, -40 C, 1.08 V with a share of 2.152%, and the filter's error moved by more than 0.05 mV at eight of the twelve points. It was 2.26 mV at FF, 125 C, 1.08 V, and it fell from 1.04 to 0.36 mV on the step at SS, -40 C, 1.08 V. Those ten misses are gone.

The three decks took 712 s of user CPU time in all on commit 7197617, measured with ``/usr/bin/time`` around ``make chain-push``. Each deck's ``rusage`` gave an elapsed time near 240 s.

The chain here has no slicer on N1, so N1 carries less load than in the whole block. We did not run the whole block's push bench beside it.
