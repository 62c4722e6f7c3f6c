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

``make chain-push`` runs the three decks ``benches/chain/push_tt.sp``, ``push_ss.sp`` and ``push_ff.sp``, two at a time, and then the checker ``checks/chain_push.py``. The decks share ``benches/chain/push.inc`` and write into ``build/chain/`` the waveforms of N1 and VR and one file of DC figures for each corner. The checker prints a row for each point, the worst point of each judged figure, and a line ``miss:chain_push:<item>:<point>`` with the figure for each point outside its limit. The items are ``push``, ``share`` and ``filter``. A miss makes the checker exit with status 2, which the target lets pass. A run that is missing, ends before 35 ns, holds a line the checker cannot read, or lacks a figure makes it exit with status 1, and the target fails. The checker also refuses a run whose ideal current differs from the chain's BIAS_P current at the measured DC point by more than 0.1%, since the two circuits would then not be fed alike.

``make test-chain`` runs the checker's own tests (``tests/chain_push.py``) on made-up runs built from ``tests/cases/chain/``.

The limits are these.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - push
     - the chain's pushing at SS, -40 C, 1.08 V, where L6 found the chain over the row, so issue 3c keeps a margin under it there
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

Results
-------

The table gives the figures of ``make schematics`` and ``make chain-push`` on commit 7197617, whose decks are those of commit d2f57fc. Pushing, share and the BIAS_P current's change are in % per 100 mV, and the filter's error is in mV.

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
     - 0.9108
     - +1.610
     - +1.025
     - +0.585
     - +0.356
     - 0.4929
     - -0.1762
   * - tt, -40 C, 1.26 V
     - 0.9318
     - +0.836
     - +0.622
     - +0.214
     - +0.199
     - 0.1790
     - -0.0332
   * - tt, 125 C, 1.08 V
     - 0.9318
     - +0.963
     - +0.539
     - +0.424
     - +0.271
     - 0.8072
     - -0.1882
   * - tt, 125 C, 1.26 V
     - 0.9453
     - +0.571
     - +0.347
     - +0.224
     - +0.189
     - 0.3902
     - -0.0711
   * - ss, -40 C, 1.08 V
     - 0.7732
     - +3.400
     - +1.248
     - +2.152
     - +1.079
     - 1.0426
     - -0.6876
   * - ss, -40 C, 1.26 V
     - 0.8044
     - +1.109
     - +0.709
     - +0.400
     - +0.417
     - 0.1229
     - -0.0335
   * - ss, 125 C, 1.08 V
     - 0.7940
     - +1.168
     - +0.670
     - +0.498
     - +0.441
     - 0.4358
     - -0.1278
   * - ss, 125 C, 1.26 V
     - 0.8076
     - +0.650
     - +0.399
     - +0.251
     - +0.269
     - 0.1797
     - -0.0362
   * - ff, -40 C, 1.08 V
     - 1.0763
     - +1.029
     - +0.855
     - +0.174
     - -0.001
     - 0.5167
     - -0.1124
   * - ff, -40 C, 1.26 V
     - 1.0933
     - +0.645
     - +0.547
     - +0.098
     - +0.051
     - 0.2776
     - -0.0378
   * - ff, 125 C, 1.08 V
     - 1.0945
     - +1.040
     - +0.453
     - +0.588
     - +0.176
     - 2.2642
     - -0.4073
   * - ff, 125 C, 1.26 V
     - 1.1117
     - +0.630
     - +0.307
     - +0.323
     - +0.141
     - 1.3168
     - -0.1972

The BIAS_P current column is the change of the chain's branch current over the step, printed beside the share and held to no limit. The ideal circuit stays inside the ring's part of the budget at every point, and the chain inside the row everywhere except SS, -40 C, 1.08 V.

The three decks took 712 s of user CPU time in all, measured with ``/usr/bin/time`` around ``make chain-push``, against a budget of about 12 minutes. Each deck's ``rusage`` gave an elapsed time near 240 s.

What is missed
--------------

Ten miss lines came out of this run.

.. list-table::
   :header-rows: 1

   * - Item
     - Points
   * - push
     - ss, -40 C, 1.08 V
   * - share
     - ss, -40 C, 1.08 V
   * - filter
     - tt, -40 C, 1.08 V and tt, 125 C at both supplies, ss at 1.08 V at both temperatures, ff at all four points except -40 C, 1.26 V

The point of L6 misses all three. There the filter's error falls from 1.04 to 0.36 mV on the step, as L6 found with the first schematic, and the BIAS_P current itself rises by about 1.1% per 100 mV. The filter's error moves with the supply by more than 0.05 mV at eight of the twelve points, and at FF, 125 C it is 2.3 mV at 1.08 V, above the 1 mV that R3.1's fix names, which this bench reports and does not judge. The reference's filter is the one in the cells today, with its MOS resistor. When the repaired filter reaches the cells, ``make schematics`` and ``make chain-push`` rerun the same decks on it.

The chain here has no slicer on N1, so N1 carries less load than in the whole block. We did not run the whole block's push bench beside it.
