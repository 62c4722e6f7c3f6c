Current reference
=================

The reference (``iref``) gives the ring its header current. Its current follows a law set by the mix of a PTAT and a CTAT part, and the sizing script chooses that mix so that the ring's own rise of frequency with temperature is cancelled (``doc/sizing.rst``). This page describes the circuit as drawn on schematic in ``cells/iref.spice``, how it starts and settles, and what its benches measured. The schematic is written by ``design/ringosc/schematics.tcl`` from the ``iref(...)`` keys of ``design/ringosc/params.tcl``, so every size below is typed once. The reference is not laid out yet.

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
     - high runs the reference, low turns it off and pulls its gate lines to their off rails
   * - BIAS_P
     - inout
     - the BIAS_P diode's gate and drain in ``hdr_mirror``, which this cell sinks 100 uA from
   * - BIAS_F
     - output
     - the headers' gate line, BIAS_P after the low-pass filter

The core
--------

We use a Banba core. The opamp holds node A (Q1, one npn13G2 unit, and one R2 string) and node B (R1 into the eight Q2 units, and the other R2 string) at the same voltage, so each core branch carries

    I = Vt ln(8) / R1 + Vbe(Q1) / R2.

R1 is ``iref_r1`` and the two R2 strings are ``iref_r2``, both rppd unit strings whose unit counts the sizing script sets. Two PMOS devices of four 7.5/1.5 um fingers on the gate line PCORE feed A and B with 10 uA each, and a third of eight fingers (COPY) passes 20 uA into the BIAS_P branch.

The opamp is the common-centroid NMOS pair ``iref_pair`` with a PMOS mirror load of four 2.5/0.5 um fingers a side. Its output is the drain on the A side, so that a rise of B above A raises PCORE and lowers the core current. The tail takes 10 uA from the NMOS mirror line NMIR, so the opamp is biased by the core it regulates. That bias has a hazard. A start that leaves the core with too much current also gives the tail too much, and the load's diode then drops so far that the mirror node DB reaches the tail node and the pair is in triode. It can then no longer raise PCORE, and the core stays high. The four fingers a side keep DB clear of the tail node at fs, -40 C, 1.08 V, where the load's PMOS devices are slow and node A sits high. In probes of the whole block there on commit 04a7978's schematic (not committed), DB came within 26 mV of the tail for a few nanoseconds, and PCORE was within 20 mV of its point from 27 ns after EN and from 43 ns after the start of a 20 ns supply ramp.

The loop needs two capacitors. ``iref_cc`` (ten cap_cmim units, 1.5 pF) from PCORE to VDD sets the dominant pole. The second is about 1 pF of cap_cmim from node A to VSS. Node B sees R1 in series with the Q2 array, a larger resistance than node A's Q1, so with equal node capacitances the difference of the two node voltages, which the opamp amplifies, has a zero in the right half plane that took all phase margin in a first probe. With the extra capacitance on A that zero moves to the left half plane. An AC probe of the loop broken at PCORE (gates driven, not committed) gave phase margins of 31 to 64 degrees at crossovers of 25 to 56 MHz at tt 27 C, ss -40 C, ff 125 C and ff -40 C. The 31 degrees at ff, -40 C, 1.32 V is thin, and the probe left out the gates on PCORE, which add about 1 pF to its capacitance and some margin.

The BIAS_P branch
-----------------

COPY feeds ``core_nmirror``, a 1:5 NMOS mirror whose cascode gate comes from a diode stacked on the mirror's input diode. The cascode gate therefore rises with the copy current at start-up and follows the mirror's Vgs over temperature (design review L3 and L4), and the output's drain voltage BIAS_P no longer moves its current (L1). The output sinks 100 uA from the BIAS_P diode in ``hdr_mirror``, twenty 7.5/1.5 um fingers, and each of the five headers has sixteen such fingers and carries 80 uA. The diode carries a quarter of the header current, not the plan's eighth, because a smaller diode current left the line too slow after start-up.

BIAS_P reaches the headers' gates BIAS_F through a low-pass filter, a string of four rhigh units of 0.5 by 20 um (FILTER_R) and four cap_cmim units from BIAS_F to VDD. The header gates add most of the capacitance on BIAS_F, 11.3 to 11.9 pF in all. The resistor carries the headers' gate current, 0.5 to 2.4 nA over the corners, so its value sets an error of BIAS_F at DC. A poly resistor's value does not depend on where BIAS_P sits, so this error hardly moves with the supply and adds little to the pushing (design review L6). The sizing script takes the fewest units that keep the corner at or below 100 kHz at every corner, which is four, 155 kOhm at ff, 125 C and 378 kOhm at ss, -40 C (``doc/sizing.rst``). Before the headers went to W/L 8 (commit 7a3eca3) it was six. Nothing else on BIAS_F leaks into the resistor. The EN-low pull-up acts on BIAS_P alone, and the kick's source is lifted to VDD between kicks, as the section on leakage below describes.

Start-up
--------

The start-up has no hysteresis. Each of its parts acts while a sense says the reference has not arrived, and stops by itself when the sense says it has, so none can be left latched.

.. list-table::
   :header-rows: 1

   * - Part
     - Acts while
     - Does
   * - strong start
     - node A is below an NMOS threshold
     - pulls PCORE down and lifts A and B with PMOS current sources
   * - weak start
     - a sense npn13G2 on node A carries less than a weak pull-up, that is while Q1 does not conduct
     - pulls PCORE down through a long, weak NMOS whose gate is the sense node itself
   * - kick
     - a one-finger copy of a header on BIAS_F carries less than about half the current that NMIR sets for it
     - pulls BIAS_F down hard
   * - tail boost
     - a fast ramp started when the strong start ends is below an inverter's threshold
     - adds three times the opamp's tail current

Each start reads a sense node, SENSE_A for the strong start and SENSE_Q for the weak one. EN low presets both high. With EN high a keeper of 0.15/10 um holds them there, and the sense device pulls them low once node A is above an NMOS threshold or Q1 conducts. Each node stores on a 6 by 6 um MIM unit to VDD (``STORE_A``, ``STORE_Q``), so that a supply that ramps with EN tied high carries it up with VDD and arms both starts, as the preset does when EN rises with the supply up. The keepers alone would take tens of nanoseconds to charge them after such a ramp.

The strong start brings the core into the opamp's input range within a few nanoseconds. The weak start is what the second review asked for (case 2). While both HBTs are off, nodes A and B are equal at any current and the opamp cannot tell the false state from the right one, so the weak start keeps pulling until Q1 conducts. With the HBT ratio at 1:1 the core has no operating point of its own, and the weak start holds it where Q1 just conducts against the opamp. The sense node drives the weak pull-down without a logic gate between them, so that this point is a DC point. A first version through a NAND gate made the weak start switch fully on and off, and with the 1:1 fault the header current then rippled by up to 2.5% in a relaxation cycle (a 3 us transient at tt, 27 C, not committed).

The kick compares the header line with the mirror line, so its stopping point follows the corner. It acts on BIAS_F rather than BIAS_P because the header gates hold most of the line's charge, and the bypass switch, a transmission gate near mid-rail, conducts poorly at ss, -40 C, 1.08 V. The tail boost lets the opamp slew PCORE at four times its normal current while the core settles, and it ends a few tens of nanoseconds after EN.

Release of the filter
---------------------

The filter's bypass stays closed from EN until the line has settled, as design review L5 and the second review (case 1) ask. A slow ramp started when the strong start ends opens a wide bypass (40 um NMOS and PMOS) with gates that move slowly, so most of the channel charge leaves towards the low-impedance BIAS_P. A second ramp then opens a narrow bypass (1 um), whose own charge is forty times smaller. Both openings come after the osc bench's window of 30 to 50 ns.

Leakage on BIAS_F
-----------------

Design review R3.1 found that the EN-low pull-up and the kick, both minimum-length devices on BIAS_F, leak several nanoamperes through the filter's resistor at FF, 125 C, far more than the header gates' current. A probe of a 1/0.13 um NMOS with its gate and source on VSS and its drain at 0.65 V (ff, 125 C, not committed) gave 4.5 nA, all of it channel current, and a 1/0.13 um PMOS pull-up with its gate on VDD gave 9.5 nA. Longer channels leak more in this kit, because the halo implant raises the threshold of the shortest devices most. A 4/0.5 um NMOS gave 162 nA. Stacking two 2/0.13 um NMOS devices gave 3.0 nA, so a stack alone does not help enough.

We removed the leakage in two steps.

1. ``OFF_BIAS_F`` is gone. EN low now closes both bypasses (``SETTLING`` comes from a NOR of ``RAMPEDB`` and ``ENB``), so ``OFF_BIAS_P`` parks BIAS_P and BIAS_F together.
2. The kick (``KICK``, 3/0.13 um since the headers went to W/L 8, 2/0.13 um before) stays on BIAS_F, but its source is ``KICK_SOURCE``, the output of an inverter of the kick signal whose NMOS has the kick's size. During a kick the source sits at VSS. Between kicks it sits at VDD, so the kick's gate is below both of its ends and it carries no channel current into BIAS_F.

The plan moved the kick to BIAS_P instead. We tried that on commit 5d1d4ab, with the pull-up change above, and did not keep it. BIAS_P sits near 0.53 V at ss, -40 C, 1.08 V, so both 40 um bypass switches then have about 0.53 V of gate drive against thresholds near 0.5 V, and the kick acts on the header gates only through them. These are the figures of that trial beside the same bench on its own commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 5d1d4ab
     - Kick on BIAS_P, sense on BIAS_F
     - Kick and sense on BIAS_P
   * - BIAS_F - BIAS_P at ff, 125 C, 1.08, 1.2 and 1.32 V
     - 2.28, 1.56 and 1.12 mV
     - 1.04, 0.73 and 0.56 mV
     - not run
   * - BIAS_P settled after EN at ss, -40 C, 1.08 V
     - 19.3 ns
     - 29.2 ns
     - 51.6 ns
   * - header current at 30 ns over its final value there
     - 0.990
     - 1.090
     - 0.379

With the kick on BIAS_F and its source lifted, BIAS_P settles at ss, -40 C, 1.08 V in 18.95 ns, as fast as before, and BIAS_F - BIAS_P at ff, 125 C is 0.61 mV at 1.08 V and 0.50 mV at 1.32 V (``make iref-law`` on commit 2584fe1, with the rhigh filter). The kick is twice as wide as before, because it now has the inverter's NMOS in series.

EN low
------

EN low pulls PCORE and BIAS_P to VDD and NMIR to VSS, empties nodes A and B, closes both bypasses so that BIAS_F follows BIAS_P, resets the ramps and turns every sense off. Every path from VDD to VSS then holds an off device. The kick's source inverter is one of them, its 2/0.13 um NMOS off with the full supply across it. One-off DC points on commit 2584fe1 (decks not committed) gave a VDD current of 15 nA at tt, 27 C, 1.2 V, 1.7 nA at ss, -40 C, 1.08 V, 21 nA at ff, -40 C, 1.32 V and 1.42 uA at ff, 125 C, 1.32 V for the reference with ``hdr_mirror`` and VR at 0 V. The last is over the 1 uA of the stretch row for the whole block, and close to the 1.44 uA of commit 4c76c77 before the leakage repair. Before that commit the ramps' charging devices were on with EN low and drew 1.1 to 3.0 uA.

EN low also brings the reference back to the state of a cold start, so that EN may rise again soon after it fell. The strong start acts while node A is below an NMOS threshold, and node A's MIM units would otherwise keep their charge through R2 for tens of nanoseconds, so two NMOS switches on ENB empty node A (``OFF_A``, 1/0.13 um) and node B (``OFF_B``, 0.5/0.13 um). The strong start then runs as long as it does from a cold start, but it pulls PCORE down from wherever PCORE is, so PCORE and BIAS_P must be back at VDD about as soon as node A is at VSS. ``OFF_PCORE`` is therefore 4/0.13 um and ``OFF_BIAS_P`` 12/0.13 um. In probes of the whole block on commit 04a7978's schematic with EN high from 1 to 60 ns (not committed), node A fell under 50 mV, PCORE rose within 50 mV of VDD and BIAS_F within 50 mV of VDD these times after EN fell.

.. list-table::
   :header-rows: 1

   * - Point
     - Node A
     - PCORE
     - BIAS_F
   * - tt, 27 C, 1.2 V
     - 3.3 ns
     - 2.9 ns
     - 4.7 ns
   * - ss, -40 C, 1.08 V
     - 5.8 ns
     - 4.5 ns
     - 7.9 ns
   * - ff, 125 C, 1.32 V
     - 2.5 ns
     - 1.8 ns
     - 3.4 ns

An EN low shorter than these leaves the lines part of the way, and the block then starts from a state off the cold start's path. The section on the restart in ``doc/ringosc.rst`` gives the block's figures for short and long EN lows. The three wide devices leak into their nodes while EN is high. ``OFF_BIAS_P`` leaks into the low-impedance BIAS_P, not into the filter, and on commit ec80dc4 the law bench's header current at ff, 125 C was 0.16% lower than without them (451.6 against 452.3 uA at 1.08 V on commit c6bf87b's schematic).

Departures from the plan
------------------------

The plan in the architecture describes the reference in outline. We changed it in these points, each for a reason found in simulation.

* The BIAS_P diode carries 100 uA, a quarter of the header current, from a 20 uA copy.
* The kick acts on BIAS_F and stops by a ratiometric sense, not at the core-current trip. Its source is lifted to VDD between kicks, so that it does not leak into the filter.
* The start-up has a strong and a weak part, and the opamp has a tail boost during start-up.
* The filter is released in two steps, and node A carries a capacitor for the loop's phase margin.

Benches of the reference
------------------------

We test the reference on its schematics with four ngspice benches and a study in ``benches/iref/``. Each deck includes ``cells/iref.spice`` and the cells it uses, runs one thread and drives the five headers of ``hdr_mirror`` into one fixed rail VR, which stands in for the ring until the ring is built. VR is 0.76 V at tt, sf and fs and 0.83 V at ss. At ff it is 0.71 V at -40 C and 0.65 V at 125 C, linear in between, so 0.686 V at 27 C. The corners are the five locked ones of ``signoff/texring.limits.toml``, with worst-case resistors, capacitors and HBTs at ss, best-case ones at ff and typical ones elsewhere. The checker ``benches/iref/reference.py`` reads the runs from ``build/iref/`` and prints every figure.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Limits
   * - ``make iref-law``
     - The DC point with EN high at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, at every corner (``law_*.sp``).
     - The slope of the header current from -40 to 125 C, over its value at 27 C, within 150 ppm/K of the rounded design's slope in ``build/sizing/law.txt``, at 1.08 and 1.32 V. The header current at tt, 27 C, 1.2 V within 15% of the sizing script's prediction.
   * - ``make iref-start``
     - The DC point with EN high, then 600 ns with EN rising at 1 ns and a time step of at most 0.1 ns, at every corner and at ss, -40 C, 1.32 V and ff, -40 C, 1.32 V (``start_*.sp``).
     - BIAS_P within 5 mV of its final value 10 ns after EN crosses VDD/2, at tt and ss (DR1). The header current at 30 ns within 2% of its final value at ss, -40 C, 1.08 V and ff, -40 C, 1.32 V (L3). The header current at 600 ns within 1% of the DC point's at every point (L5).
   * - ``make iref-fault``
     - The law decks on a copy of ``benches/``, ``cells/`` and ``design/`` in ``build/iref/fault/``, with ``tests/faults/hbt_ratio_1to1.patch`` applied and the schematics written again.
     - A defined operating point at every point, which means a header current of 5% to 300% of the predicted one and node A above 0.3 V (DR4). The temperature law is printed beside the asked one.
   * - ``make iref-settle``
     - The DC point with EN high, then 250 ns from EN at 1 ns, at the 26 points of the section on settling below (``settle.inc``).
     - The header current within 1% of its DC value from 30 ns on at every point (L11).
   * - ``make iref-preset``
     - The same runs for 120 ns at five points with nodes held at their DC values by ideal switches, outside ``make test`` (``preset.py``).
     - None, a study of what the start-up must reach.

A slope 150 ppm/K away from the asked one moves the frequency by 0.79 x 150 ppm/K x 98 K = 1.2% at 125 C, and with the sizing script's worst predicted drift (``doc/sizing.rst``) that still stays under the 4% drift row. The 15% on the current catches a mirror ratio that is off by a factor of two. The header current rings by about 0.2% from one time step to the next, so the checker takes its final value as the mean of the last 10 ns and its value at 30 ns as the mean from 29.5 to 30.5 ns.

A point outside its limit is printed as a row starting with ``miss:``, which goes into ``signoff/pending``, and the target still passes so that ``make test`` goes on. A run that cannot be read fails the target. That covers a missing or garbled output, a transient that stopped before 600 ns, a figure that a failed DC point left empty, and a VR or supply that is not the point's own. ``make test-iref`` runs the checker's tests on made-up runs.

Results
~~~~~~~

These figures come from ``make iref-law``, ``make iref-start`` and ``make iref-fault`` on commit 04a7978, with the rhigh filter, the leakage repair, the frequency centred 3% above 1.0 GHz (R1 and R2 of 7 and 27 units), the headers at W/L 8, the EN-low reset, the sense nodes' stores to VDD and the opamp's load at four fingers a side (``doc/sizing.rst``). The sizing script asked for -772 ppm/K and predicted 435.8 uA at tt, 27 C, 1.2 V. The simulation gave 429.5 uA there, 0.986 of the prediction.

The law bench gives these slopes in ppm/K. The column of the copy current is the core's own law, and the last column is BIAS_F - BIAS_P at -40, 27 and 125 C at the DC point.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Slope of the header current
     - Off the asked slope
     - Slope of the copy current
     - BIAS_F - BIAS_P in mV
   * - tt
     - 1.08 V
     - -654
     - +118
     - -753
     - 0.26, 0.28, 0.25
   * - tt
     - 1.32 V
     - -698
     - +74
     - -749
     - 0.23, 0.25, 0.20
   * - ss
     - 1.08 V
     - -547
     - +225, a miss
     - -667
     - 0.14, 0.13, 0.10
   * - ss
     - 1.32 V
     - -644
     - +128
     - -708
     - 0.12, 0.11, 0.08
   * - ff
     - 1.08 V
     - -694
     - +79
     - -800
     - 0.43, 0.52, 0.48
   * - ff
     - 1.32 V
     - -719
     - +53
     - -772
     - 0.37, 0.45, 0.38
   * - sf
     - 1.08 V
     - -629
     - +143
     - -723
     - 0.37, 0.44, 0.41
   * - sf
     - 1.32 V
     - -695
     - +77
     - -742
     - 0.33, 0.38, 0.33
   * - fs
     - 1.08 V
     - -673
     - +99
     - -773
     - 0.18, 0.18, 0.14
   * - fs
     - 1.32 V
     - -700
     - +72
     - -753
     - 0.15, 0.15, 0.11

The core's copy current follows the asked law to within 105 ppm/K everywhere. The header current is flatter than the core at every point, by 47 to 64 ppm/K at 1.32 V and by 94 to 120 ppm/K at 1.08 V, because the BIAS_P branch adds a positive slope where its cascode has little headroom (L4, ``doc/branch.rst``). At ss, 1.08 V the branch bench's ratio rises by 0.93% from 27 to 125 C, about 95 ppm/K of the 120 ppm/K between the two slopes there. The filter's DC error is at most 0.52 mV and moves by at most 0.09 mV over temperature, so it does not bend the law. On commit ec80dc4, with the opamp's load at two fingers a side, the bench missed at tt, ss, sf and fs at 1.08 V and at ss, 1.32 V, by up to +281 ppm/K at ss, 1.08 V, and the copy current's slope was 44 to 59 ppm/K flatter than now. We have not looked into why the larger load steepens the core's law. On commit 2584fe1, with R1 and R2 of 8 and 30 units and the headers at W/L 5, the asked slope was -814 ppm/K and the bench missed by up to +258 ppm/K, and on commit 4c76c77, with the MOS filter resistor and the leakage on BIAS_F, BIAS_F rose by up to 2.28 mV at 125 C and made the law steeper at ff, sf and tt. With 0.15/20 um in the filter the same bench had missed at eight of the ten points, by up to 955 ppm/K (commit 8ffcbcd).

The start-up bench gives the following. Settling counts from EN at VDD/2 until BIAS_P stays within 5 mV of its final value.

.. list-table::
   :header-rows: 1

   * - Point
     - Settling
     - Header current at 30 ns over its final value
     - Header current at 600 ns
     - At the DC point
     - 600 ns over the DC point
   * - tt, 27 C, 1.2 V
     - 41.6 ns, a miss
     - 1.176
     - 431.3 uA
     - 429.3 uA
     - 1.005
   * - ss, -40 C, 1.08 V
     - 44.3 ns, a miss
     - 1.219, a miss
     - 391.2 uA
     - 388.0 uA
     - 1.008
   * - ff, 125 C, 1.32 V
     - 45.6 ns
     - 1.195
     - 453.0 uA
     - 451.2 uA
     - 1.004
   * - sf, 27 C, 1.2 V
     - 40.1 ns
     - 1.157
     - 430.0 uA
     - 427.4 uA
     - 1.006
   * - fs, 27 C, 1.2 V
     - 41.8 ns
     - 1.163
     - 432.6 uA
     - 430.8 uA
     - 1.004
   * - ss, -40 C, 1.32 V
     - 40.5 ns
     - 1.240
     - 410.7 uA
     - 408.6 uA
     - 1.005
   * - ff, -40 C, 1.32 V
     - 29.4 ns
     - 1.091, a miss
     - 511.7 uA
     - 508.7 uA
     - 1.006

DR1's settling is missed at tt and ss, L3 is missed at both of its points, and L5 is met everywhere. The sizing script predicted 26.6 ns of settling at tt and 25.6 ns at ss, against the simulated 41.6 and 44.3 ns, ratios of 1.56 and 1.73, which the bench holds within a factor of two. On commit 2584fe1, with headers at W/L 5, the same points gave 39.3 and 19.0 ns, 1.007 and 0.867 at 30 ns, and 1.012 at 600 ns at ss. The wider headers put half again as much gate capacitance on BIAS_F, and the kick, which stops at half a finger's current, leaves BIAS_P farther from its point, so BIAS_P now overshoots at ss and the header current is 22% high at 30 ns. The start-up is sensitive to small changes. One gate's delay more in the ramps' enable moved the header current at 30 ns from 0.913 to 0.990 at ss and from 0.919 to 0.866 at ff, -40 C, 1.32 V (commit 4c76c77).

With the HBTs at 1:1 the reference has a defined operating point at all 30 points (``make iref-fault`` on commit 04a7978). The slopes are -2354 to -2520 ppm/K, 1582 to 1748 ppm/K steeper than the asked one. That is the CTAT-only outcome that DR4 names, which the drift bench must catch. On commit ec80dc4 ngspice found no DC point at ff and fs, -40 C, 1.08 V, and on commit d245d92, before the EN-low reset, only at fs, -40 C, 1.08 V. On commit 2584fe1 all 30 points had a DC point, with slopes of -2363 to -2620 ppm/K. The DC point of the fault is delicate to find, and on commit b3ff40c ngspice had also found none at fs, -40 C, 1.08 V. The law decks run with a raised iteration limit, 100 GOhm from every node to ground and, since commit e718805, DC points that start from gmin stepping. The fault bench uses DC points only, so it does not show how the reference reaches that point from EN.

Special cases
~~~~~~~~~~~~~

A supply that ramps slowly with EN tied to it does not leave the filter right. ``make iref-start`` runs three such points (``start_ramp_*.sp``): VDD, EN and the stand-in VR rise from 0 in 10 us at -40 C, and the run ends 5 us later. On commit 04a7978 the header current at 15 us was 0.813, 0.886 and 0.948 of its DC value at ss, tt and ff, with BIAS_F 12.8, 8.1 and 4.1 mV above BIAS_P, all three listed misses. On commit d245d92 they were 0.813, 0.900 and 0.975, and on commit 2584fe1 0.807, 0.904 and 0.985. With the MOS filter resistor (commit 7d95349) they were 0.536, 0.814 and 0.976. The release ramps run while the supply is still low. In one-off runs with VR held at its final value instead (not committed) the wide bypass opened at VDD = 0.70, 0.62 and 0.52 V. In those runs an offset of -8.3, 0 or +8.3 mV in series with the opamp's B input left node A at 0.759 to 0.778 V each time, so the weak start brought the core out of its false state, as the second review's case 2 asks. The filter recovers only through FILTER_R, whose time constant at ss, -40 C is now about 4.5 us, down from several microseconds and tens of microseconds with the MOS resistor. Five microseconds after the ramp is not enough for it at ss. The release needs a condition on the supply or a shorter path, which the design does not have yet.

A fast supply ramp with EN tied high is the start-up of a chip that ties EN to its supply. Both starts are armed during the ramp, because the sense nodes follow VDD through their stores, and the strong start acts once EN and VDD are high enough for its gates, before the ramp ends. The powerup rows of ``signoff/texring.toml`` hold the whole block's start-up from the end of ramps of 20 ns to 1 us, and ``doc/ringosc.rst`` gives their figures. The filter's release then runs during the ramp, as in the slow ramp above. In probes on commit 04a7978's schematic (not committed), 100 to 120 ns after a 1 us ramp the block ran at 0.754 GHz at tt, -40 C, 1.08 V and at 0.909 GHz at fs, -40 C, 1.32 V, 20% and 6% under its settled frequency there (``make window-settle``), although CLK swung fully. No row reads the frequency after a power-up.

Settling from EN
----------------

The block's rows read frequency, current and duty between 30 and 50 ns of a run in which EN rises at 1 ns, so the header current must be within 1% of its DC value from 30 ns on. That must hold at every point of the current row (the five locked corners with their passives, at -40 and 125 C and at 1.08 and 1.32 V) and at the crossings that the specification's ranges allow (design review L11). We measure how far the reference is from this with a settling bench, the loop bench at four points and a study with ideal presets. The start-up is not changed beyond the EN-low reset, the sense nodes' stores and the opamp's load, and every figure in this section is of commit 04a7978's schematic.

The settling bench
~~~~~~~~~~~~~~~~~~

``make iref-settle`` runs the reference and ``hdr_mirror`` into the fixed VR of the other benches at 26 points. ``benches/iref/reference.py decks`` writes one deck for each point from its table, and each deck includes ``benches/iref/settle.inc``. The run takes the DC point with EN high, then 250 ns from the DC point with EN low, with EN rising at 1 ns and a step of at most 0.1 ns. Twenty points are those of the current row. The six crossings are ss with best-case passives at -40 C (both supplies), ff with worst-case passives at 125 C and at -40 C (1.08 V), and tt at -40 C, 1.08 V with best-case resistors and worst-case HBTs and at 125 C, 1.32 V the other way round.

The checker takes the header current's mean over windows of 1 ns centred on 30, 31 and so on to 249 ns, against the DC point's current. A point misses when any window is more than 1% off, and the checker prints the window at 30 ns, the farthest one and the time from which every window is within 1%. A run that cannot be read fails the target, and so does a DC current of zero or less, a supply or VR that is not the point's, or a run that stopped early. ``make test-iref`` tests the checker on made-up runs. The 26 runs take about 2 CPU minutes, so they are part of ``make test``.

.. list-table::
   :header-rows: 1

   * - Point
     - DC header current (uA)
     - At 30 ns over DC
     - Farthest from 30 ns on
     - Within 1% from
   * - tt, -40 C, 1.08 V
     - 438.7
     - 1.1956
     - 1.1956 at 30 ns
     - 184 ns
   * - tt, -40 C, 1.32 V
     - 454.3
     - 1.1692
     - 1.1692 at 30 ns
     - 123 ns
   * - tt, 125 C, 1.08 V
     - 393.3
     - 0.9816
     - 1.0675 at 54 ns
     - never
   * - tt, 125 C, 1.32 V
     - 404.2
     - 1.2677
     - 1.2677 at 30 ns
     - 196 ns
   * - ss, -40 C, 1.08 V
     - 388.0
     - 1.2289
     - 1.2289 at 30 ns
     - 208 ns
   * - ss, -40 C, 1.32 V
     - 408.6
     - 1.2460
     - 1.2460 at 30 ns
     - 148 ns
   * - ss, 125 C, 1.08 V
     - 354.1
     - 0.9039
     - 0.9039 at 30 ns
     - 116 ns
   * - ss, 125 C, 1.32 V
     - 367.0
     - 1.3329
     - 1.3329 at 30 ns
     - 204 ns
   * - ff, -40 C, 1.08 V
     - 495.6
     - 1.1226
     - 1.1226 at 30 ns
     - 169 ns
   * - ff, -40 C, 1.32 V
     - 508.7
     - 1.0980
     - 1.0980 at 30 ns
     - 110 ns
   * - ff, 125 C, 1.08 V
     - 441.4
     - 1.0074
     - 1.0615 at 44 ns
     - 230 ns
   * - ff, 125 C, 1.32 V
     - 451.2
     - 1.1999
     - 1.1999 at 30 ns
     - 178 ns
   * - sf, -40 C, 1.08 V
     - 434.7
     - 1.2149
     - 1.2149 at 30 ns
     - 223 ns
   * - sf, -40 C, 1.32 V
     - 452.5
     - 1.1526
     - 1.1526 at 30 ns
     - 130 ns
   * - sf, 125 C, 1.08 V
     - 391.3
     - 0.9106
     - 0.9106 at 30 ns
     - never
   * - sf, 125 C, 1.32 V
     - 402.9
     - 1.2606
     - 1.2606 at 30 ns
     - 202 ns
   * - fs, -40 C, 1.08 V
     - 441.8
     - 1.2972
     - 1.2972 at 30 ns
     - 201 ns
   * - fs, -40 C, 1.32 V
     - 455.7
     - 1.1231
     - 1.1231 at 30 ns
     - 120 ns
   * - fs, 125 C, 1.08 V
     - 394.8
     - 1.0327
     - 1.0750 at 55 ns
     - never
   * - fs, 125 C, 1.32 V
     - 405.4
     - 1.2625
     - 1.2625 at 30 ns
     - 197 ns
   * - ss with best-case passives, -40 C, 1.08 V
     - 463.2
     - 1.0809
     - 1.0809 at 30 ns
     - 150 ns
   * - ss with best-case passives, -40 C, 1.32 V
     - 491.1
     - 1.1481
     - 1.1481 at 30 ns
     - 120 ns
   * - ff with worst-case passives, 125 C, 1.08 V
     - 369.0
     - 1.1450
     - 1.1450 at 30 ns
     - never
   * - ff with worst-case passives, -40 C, 1.08 V
     - 411.8
     - 1.2663
     - 1.2663 at 30 ns
     - never
   * - tt with best-case resistors and worst-case HBTs, -40 C, 1.08 V
     - 489.5
     - 1.1436
     - 1.1436 at 30 ns
     - 162 ns
   * - tt with worst-case resistors and best-case HBTs, 125 C, 1.32 V
     - 364.1
     - 1.3360
     - 1.3360 at 30 ns
     - 200 ns

Every point misses. At 30 ns the header current is 0.904 to 1.336 of its DC value, and the farthest point is tt with worst-case resistors and best-case HBTs at 125 C, 1.32 V. At fs, -40 C, 1.08 V it is 1.297. There the opamp's pair used to fall into triode after the strong start, with DB 15 mV above the tail node, and the header current reached 2.121 of its DC value at 35 ns on commit ec80dc4. The load of four fingers a side now keeps the pair working (the section on the core). Most points come within 1% only after 110 to 230 ns. At five points no window after a step near the end of the run is within 1%. At tt, 125 C, 1.08 V we looked at that step in a run with the bypass's gates written out (not committed). The wide bypass opens between 215 and 245 ns, BIAS_F moves by -0.5 mV against BIAS_P, and the header current rises by 1.1%, where the sizing script predicts 0.46% for the release at tt, 27 C.

The loop at four points
~~~~~~~~~~~~~~~~~~~~~~~

``make iref-loop`` now also runs ff at -40 C and 1.32 V, a point for which the sizing script has no prediction, and prints for each point the undershoot after the peak and the time after the pulse from which the response stays within 1% of its peak. These figures are from the loop bench on commit 04a7978's schematic.

.. list-table::
   :header-rows: 1

   * - Point
     - Slow pole fitted (ns)
     - Sizing script (ns)
     - Undershoot
     - Within 1% after
   * - tt, 27 C, 1.2 V
     - 21.86
     - 21.63
     - none
     - 73.3 ns
   * - ss, -40 C, 1.08 V
     - 24.53
     - 21.03
     - none
     - 69.0 ns
   * - ff, 125 C, 1.32 V
     - 22.04
     - 24.93
     - none
     - 88.1 ns
   * - ff, -40 C, 1.32 V
     - 16.38
     - none
     - 2.2%
     - 47.0 ns

A change of PCORE therefore takes 47 to 88 ns to settle within 1%, so any start that leaves PCORE off by more than a few percent at a few nanoseconds after EN misses the window. In probes of the loop bench (not committed) we tried to make the loop itself faster, with two, one or no units on node A, with three units in ``iref_cc`` instead of ten, with the tail boost forced on, with caps on node B, with a resistor in series with node A's units and with node A's units between A and B. None settled within 1% in under 30 ns at every one of the four points, which agrees with design review R4.1. With less capacitance on PCORE, caps on node B, node A's units between A and B or the tail boost forced on the response rang, with undershoots of 10 to 97%. Without node A's units and with the rest as drawn it stayed damped, with at most 10.2% undershoot at all 20 points of the current row, and reached 1% in 31 to 77 ns against 44 ns to over 100 ns with them. So node A's units may not be needed for the loop's margin in this design, although they do not set its speed alone. We ran no AC analysis of that case.

The preset study
~~~~~~~~~~~~~~~~

``make iref-preset`` asks what a start-up must reach. It takes the DC point with EN high at five points, then runs the reference from EN with ideal switches that hold chosen nodes at their DC values from EN for 5 or 15 ns and then open. Some variants add an offset to a held node or hold the opamp's tail boost or the weak start's pull on PCORE off. Ideal switches have no place in a circuit, so this is a study and stays outside ``make test``. ``benches/iref/preset.py`` writes the decks and prints the table, and ``make test-iref`` tests it. The figures are the header current over its DC value at 30 ns and the farthest window from 30 to 120 ns, on commit 04a7978's schematic.

.. list-table::
   :header-rows: 1

   * - Held from EN
     - tt, -40 C, 1.08 V
     - ss, 125 C, 1.08 V
     - fs, -40 C, 1.08 V
     - ff, 125 C, 1.32 V
     - tt, 125 C, 1.32 V
   * - every node, 5 ns
     - 1.038 (1.040)
     - 1.094
     - 1.041 (1.045)
     - 1.055 (1.061)
     - 1.051 (1.055)
   * - every node, 15 ns
     - 1.038 (1.039)
     - 1.019 (1.041)
     - 1.047 (1.049)
     - 1.041 (1.055)
     - 1.033 (1.052)
   * - every node but NMIR and NCOPY, 5 ns
     - 0.923
     - 0.905
     - 0.944
     - 0.945
     - 0.898
   * - the core's nodes but not BIAS_P and BIAS_F, 5 ns
     - 1.213
     - 1.314
     - 1.152
     - 1.209
     - 1.244
   * - every node, 5 ns, tail boost off
     - 1.033
     - 1.109
     - 1.040
     - 1.029
     - 1.031
   * - every node, 15 ns, tail boost off
     - 1.012 (1.014)
     - 1.002
     - 1.017 (1.018)
     - 1.005 (1.006)
     - 1.005 (1.007)
   * - every node, 5 ns, tail boost and weak start off
     - 1.002 (1.004)
     - 1.099
     - 1.002 (1.003)
     - 1.003 (1.005)
     - 1.001 (1.002)
   * - the same with PCORE 6 mV high
     - 0.987
     - 1.072
     - 0.988
     - 0.977
     - 0.973
   * - the same with PCORE 6 mV low
     - 1.016
     - 1.125
     - 1.014
     - 1.029
     - 1.029
   * - the same with A and B 10 mV high
     - 1.012 (1.013)
     - 1.060
     - 1.014
     - 1.012 (1.013)
     - 1.009 (1.011)
   * - the same with BIAS_P and BIAS_F 6 mV low
     - 1.023
     - 1.117
     - 1.014
     - 1.013
     - 1.013

A figure in brackets is the farthest window where it differs from the one at 30 ns. The nodes are PCORE, A, B, NMIR, NCOPY, TAIL and DB of the core and opamp, and BIAS_P and BIAS_F of the line. The study's full table, with PCORE 3 mV off while the tail boost and weak start act, is in ``build/iref/preset/study.txt`` after the run.

Four things follow for the start-up.

1. Held exactly at its DC point for 5 ns, the reference as drawn is still 3.8 to 9.4% high at 30 ns. The tail boost, which runs until 30 to 40 ns after EN, and the weak start's pull on PCORE, which fades between about 10 and 20 ns after EN, add most of that error. With both held off the same preset is within 0.5% from 30 ns at four of the five points, so the loop itself is fast enough once it starts in the right place. At ss, 125 C, 1.08 V it is still 9.9% high, because the strong start outlasts the 5 ns hold there. Node A sits at 0.57 V at that point, so ``SENSE_A`` discharges its MIM store slowly, and in a probe of that deck (not committed) the strong start ended 7 ns after EN and had pulled PCORE 20 mV low by then. Held for 15 ns with the tail boost off, the same point is within 0.2%.
2. The mirror lines NMIR and NCOPY are charged only by COPY's 20 uA today. In a probe at ss, 125 C, 1.08 V (not committed) NCOPY was still 14 mV low 20 ns after EN. Left out of the preset the lines pull the header current 5 to 10% low at 30 ns.
3. The BIAS_P line must be preset as well. Left to the kick, the header current is 15 to 31% high at 30 ns even with the core held.
4. PCORE must be within about 3 mV of its point when it is released. At the four points where the strong start ends within the hold, an error of 6 mV becomes 1.2 to 2.9% at 30 ns, while 10 mV on A and B becomes at most 1.4%, and 6 mV on the line at most 2.3%.

The strong start as drawn leaves PCORE 67 mV (tt) and 87 mV (fs) below its point 8 ns after EN at -40 C, 1.08 V (probes on commit 04a7978's schematic, not committed), more than ten times that allowance. A preset of PCORE within 3 mV, about 5% of the core current, at every point of the current row needs an estimate of the final current that follows the law over process, supply and temperature. We have not found one that fits under the core's headroom at 1.08 V and -40 C, where node A sits about 0.3 V below VDD. That is the open part of the repair of the start-up.
