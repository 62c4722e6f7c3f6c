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

The table gives the figures of ``make chain-push`` on commit 2584fe1, with the repaired filter of six rhigh units and no leaking device on BIAS_F (``doc/iref.rst``). Pushing, share and the BIAS_P current's change are in % per 100 mV, and the filter's error is in mV.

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
     - 0.9126
     - +1.320
     - +1.025
     - +0.295
     - +0.356
     - 0.2970
     - -0.0089
   * - tt, -40 C, 1.26 V
     - 0.9309
     - +0.795
     - +0.622
     - +0.173
     - +0.201
     - 0.2702
     - -0.0090
   * - tt, 125 C, 1.08 V
     - 0.9353
     - +0.749
     - +0.539
     - +0.210
     - +0.271
     - 0.2883
     - -0.0130
   * - tt, 125 C, 1.26 V
     - 0.9463
     - +0.498
     - +0.347
     - +0.150
     - +0.189
     - 0.2483
     - -0.0110
   * - ss, -40 C, 1.08 V
     - 0.7808
     - +2.137
     - +1.248
     - +0.889
     - +1.079
     - 0.1453
     - -0.0073
   * - ss, -40 C, 1.26 V
     - 0.8044
     - +1.061
     - +0.709
     - +0.352
     - +0.416
     - 0.1232
     - -0.0074
   * - ss, 125 C, 1.08 V
     - 0.7960
     - +1.015
     - +0.670
     - +0.345
     - +0.441
     - 0.1069
     - -0.0074
   * - ss, 125 C, 1.26 V
     - 0.8082
     - +0.614
     - +0.399
     - +0.215
     - +0.269
     - 0.0840
     - -0.0083
   * - ff, -40 C, 1.08 V
     - 1.0764
     - +0.872
     - +0.855
     - +0.017
     - -0.001
     - 0.5046
     - -0.0160
   * - ff, -40 C, 1.26 V
     - 1.0914
     - +0.607
     - +0.547
     - +0.060
     - +0.051
     - 0.4546
     - -0.0148
   * - ff, 125 C, 1.08 V
     - 1.1072
     - +0.606
     - +0.453
     - +0.154
     - +0.174
     - 0.6010
     - -0.0337
   * - ff, 125 C, 1.26 V
     - 1.1178
     - +0.432
     - +0.307
     - +0.125
     - +0.139
     - 0.5202
     - -0.0265

The BIAS_P current column is the change of the chain's branch current over the step, printed beside the share and held to no limit. Every point meets every limit. The worst pushing is 2.137% per 100 mV at SS, -40 C, 1.08 V, under its 2.5%, and the worst share 0.889% per 100 mV at the same point. There the BIAS_P current itself still rises by about 1.1% per 100 mV, so most of the share is the branch's, not the filter's. The filter's error is at most 0.601 mV, at FF, 125 C, 1.08 V, and moves by at most 0.034 mV on a step.

The checker also compares the sizing script's prediction of the filter's error at FF, 125 C, 1.32 V, the higher supply of the point ff, 125 C, 1.26 V, with the simulated one, and lists a ratio outside 0.8 to 1.25 as a miss. The script predicted +0.4937 mV from the gate current of one header finger and the resistor's value, and the chain gave +0.4937 mV.

Before the repair, on commit 7197617 with the MOS resistor of 0.15/2 um and the EN-low pull-up and the kick leaking into BIAS_F, the same bench gave 3.400% per 100 mV at SS, -40 C, 1.08 V with a share of 2.152%, and the filter's error moved by more than 0.05 mV at eight of the twelve points. It was 2.26 mV at FF, 125 C, 1.08 V, and it fell from 1.04 to 0.36 mV on the step at SS, -40 C, 1.08 V. Those ten misses are gone.

The three decks took 712 s of user CPU time in all on commit 7197617, measured with ``/usr/bin/time`` around ``make chain-push``. Each deck's ``rusage`` gave an elapsed time near 240 s.

The chain here has no slicer on N1, so N1 carries less load than in the whole block. We did not run the whole block's push bench beside it.
