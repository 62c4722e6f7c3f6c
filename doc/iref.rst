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

The opamp is the common-centroid NMOS pair ``iref_pair`` with a PMOS mirror load. Its output is the drain on the A side, so that a rise of B above A raises PCORE and lowers the core current. The tail takes 10 uA from the NMOS mirror line NMIR, so the opamp is biased by the core it regulates.

The loop needs two capacitors. ``iref_cc`` (ten cap_cmim units, 1.5 pF) from PCORE to VDD sets the dominant pole. The second is about 1 pF of cap_cmim from node A to VSS. Node B sees R1 in series with the Q2 array, a larger resistance than node A's Q1, so with equal node capacitances the difference of the two node voltages, which the opamp amplifies, has a zero in the right half plane that took all phase margin in a first probe. With the extra capacitance on A that zero moves to the left half plane. An AC probe of the loop broken at PCORE (gates driven, not committed) gave phase margins of 31 to 64 degrees at crossovers of 25 to 56 MHz at tt 27 C, ss -40 C, ff 125 C and ff -40 C. The 31 degrees at ff, -40 C, 1.32 V is thin, and the probe left out the gates on PCORE, which add about 1 pF to its capacitance and some margin.

The BIAS_P branch
-----------------

COPY feeds ``core_nmirror``, a 1:5 NMOS mirror whose cascode gate comes from a diode stacked on the mirror's input diode. The cascode gate therefore rises with the copy current at start-up and follows the mirror's Vgs over temperature (design review L3 and L4), and the output's drain voltage BIAS_P no longer moves its current (L1). The output sinks 100 uA from the BIAS_P diode in ``hdr_mirror``, twenty 7.5/1.5 um fingers, and each of the five headers has sixteen such fingers and carries 80 uA. The diode carries a quarter of the header current, not the plan's eighth, because a smaller diode current left the line too slow after start-up.

BIAS_P reaches the headers' gates BIAS_F through a low-pass filter, a PMOS pseudo-resistor (0.15/2 um, gate on VSS) and four cap_cmim units from BIAS_F to VDD. The header gates add to that capacitance and bring the corner to about 57 kHz at TT. The pseudo-resistor also carries the headers' gate current, about 1 nA, so its resistance sets an error of BIAS_F at DC. A first choice of 0.15/20 um put BIAS_F up to 19.5 mV off BIAS_P. ``doc/sizing.rst`` gives the trade between this error and the filter's noise.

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

The strong start brings the core into the opamp's input range within a few nanoseconds. The weak start is what the second review asked for (case 2). While both HBTs are off, nodes A and B are equal at any current and the opamp cannot tell the false state from the right one, so the weak start keeps pulling until Q1 conducts. With the HBT ratio at 1:1 the core has no operating point of its own, and the weak start holds it where Q1 just conducts against the opamp. The sense node drives the weak pull-down without a logic gate between them, so that this point is a DC point. A first version through a NAND gate made the weak start switch fully on and off, and with the 1:1 fault the header current then rippled by up to 2.5% in a relaxation cycle (a 3 us transient at tt, 27 C, not committed).

The kick compares the header line with the mirror line, so its stopping point follows the corner. It acts on BIAS_F rather than BIAS_P because the header gates hold most of the line's charge, and the bypass switch, a transmission gate near mid-rail, conducts poorly at ss, -40 C, 1.08 V. The tail boost lets the opamp slew PCORE at four times its normal current while the core settles, and it ends a few tens of nanoseconds after EN.

Release of the filter
---------------------

The filter's bypass stays closed from EN until the line has settled, as design review L5 and the second review (case 1) ask. A slow ramp started when the strong start ends opens a wide bypass (40 um NMOS and PMOS) with gates that move slowly, so most of the channel charge leaves towards the low-impedance BIAS_P. A second ramp then opens a narrow bypass (1 um), whose own charge is forty times smaller. Both openings come after the osc bench's window of 30 to 50 ns.

Leakage on BIAS_F, a first trial
--------------------------------

Design review R3.1 found that the EN-low pull-up and the kick, both minimum-length devices on BIAS_F, leak several nanoamperes through the filter's resistor at FF, 125 C, and the plan moves both to BIAS_P. We tried that on a branch of commit 5d1d4ab, not merged. The trial removed ``OFF_BIAS_F``, put the kick's drain on BIAS_P, and made EN low close both bypasses (``SETTLING`` from a NOR of ``RAMPEDB`` and ``ENB``), so that one pull-up parks both lines. ``make iref-law`` and ``make iref-start`` then gave these figures beside the same targets on that commit.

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
   * - BIAS_F - BIAS_P at fs, 125 C, 1.08 V
     - -0.70 mV
     - +0.46 mV
     - not run
   * - BIAS_P settled after EN at ss, -40 C, 1.08 V
     - 19.3 ns
     - 29.2 ns
     - 51.6 ns
   * - header current at 30 ns over its final value there
     - 0.990
     - 1.090
     - 0.379
   * - header current 10 us after the 10 us ramp at ss, -40 C
     - 0.536 of its DC value
     - 0.410
     - 0.390

The leakage goes as R3.1 predicted, and what is left at FF, 125 C is the header gates' current through the MOS resistor, which still moves with the supply (L6). The start-up at SS, -40 C, 1.08 V got worse, because there the bypass joins the two lines less well than the plan assumes. BIAS_P sits at 0.53 V at the DC point there (the drift bench's log), so both 40 um switches have about 0.53 V of gate drive against thresholds near 0.5 V, and the kick no longer acts on the headers' gates directly. We did not merge the trial. It goes with the start-up work of issue 3d, which must either strengthen the bypass at SS, -40 C or keep the kick on the headers' gates with a device that leaks less there. The row ``build:block:reference`` on ``signoff/pending`` holds it open.

EN low
------

EN low pulls PCORE, BIAS_P and BIAS_F to VDD and NMIR to VSS, opens both bypasses, resets the ramps and turns every sense off. Every path from VDD to VSS then holds an off device. One-off DC points on commit 4c76c77 (not committed) gave a VDD current of 13 nA at tt, 27 C, 1.2 V, 0.5 nA at ss, -40 C, 1.08 V, 19 nA at ff, -40 C, 1.32 V and 1.44 uA at ff, 125 C, 1.32 V for the reference with ``hdr_mirror`` and VR at 0 V. The last is over the 1 uA of the stretch row for the whole block. Before that commit the ramps' charging devices were on with EN low and drew 1.1 to 3.0 uA.

Departures from the plan
------------------------

The plan in the architecture describes the reference in outline. We changed it in these points, each for a reason found in simulation.

* The BIAS_P diode carries 100 uA, a quarter of the header current, from a 20 uA copy.
* The kick acts on BIAS_F and stops by a ratiometric sense, not at the core-current trip.
* The start-up has a strong and a weak part, and the opamp has a tail boost during start-up.
* The filter is released in two steps, and node A carries a capacitor for the loop's phase margin.

Benches of the reference
------------------------

We test the reference on its schematics with three ngspice benches in ``benches/iref/``. Each deck includes ``cells/iref.spice`` and the cells it uses, runs one thread and drives the five headers of ``hdr_mirror`` into one fixed rail VR, which stands in for the ring until the ring is built. VR is 0.76 V at tt, sf and fs and 0.83 V at ss. At ff it is 0.71 V at -40 C and 0.65 V at 125 C, linear in between, so 0.686 V at 27 C. The corners are the five locked ones of ``signoff/texring.limits.toml``, with worst-case resistors, capacitors and HBTs at ss, best-case ones at ff and typical ones elsewhere. The checker ``benches/iref/reference.py`` reads the runs from ``build/iref/`` and prints every figure.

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

A slope 150 ppm/K away from the asked one moves the frequency by 0.79 x 150 ppm/K x 98 K = 1.2% at 125 C, and with the sizing script's worst predicted drift (``doc/sizing.rst``) that still stays under the 4% drift row. The 15% on the current catches a mirror ratio that is off by a factor of two. The header current rings by about 0.2% from one time step to the next, so the checker takes its final value as the mean of the last 10 ns and its value at 30 ns as the mean from 29.5 to 30.5 ns.

A point outside its limit is printed as a row starting with ``miss:``, which goes into ``signoff/pending``, and the target still passes so that ``make test`` goes on. A run that cannot be read fails the target. That covers a missing or garbled output, a transient that stopped before 600 ns, a figure that a failed DC point left empty, and a VR or supply that is not the point's own. ``make test-iref`` runs the checker's tests on made-up runs.

Results
~~~~~~~

These figures come from ``make iref-law``, ``make iref-start`` and ``make iref-fault`` on commit 4c76c77, with the filter resistor at 0.15/2 um. The sizing script asked for -814 ppm/K and predicted 388.2 uA at tt, 27 C, 1.2 V. The simulation gave 387.6 uA there, 0.998 of the prediction.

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
     - -665
     - +149
     - -741
     - 0.49, 0.61, 0.83
   * - tt
     - 1.32 V
     - -707
     - +107
     - -745
     - 0.15, 0.22, 0.33
   * - ss
     - 1.08 V
     - -502
     - +312, a miss
     - -661
     - 1.05, 0.63, 0.45
   * - ss
     - 1.32 V
     - -649
     - +165, a miss
     - -706
     - 0.09, 0.12, 0.15
   * - ff
     - 1.08 V
     - -768
     - +46
     - -780
     - 0.52, 0.87, 2.28
   * - ff
     - 1.32 V
     - -753
     - +61
     - -761
     - 0.24, 0.43, 1.12
   * - sf
     - 1.08 V
     - -717
     - +97
     - -715
     - 0.44, 0.68, 2.12
   * - sf
     - 1.32 V
     - -748
     - +66
     - -737
     - 0.18, 0.31, 1.19
   * - fs
     - 1.08 V
     - -581
     - +233, a miss
     - -758
     - 0.66, 0.58, -0.70
   * - fs
     - 1.32 V
     - -662
     - +152, a miss
     - -748
     - 0.12, 0.15, -0.55

The core follows the asked law to within 153 ppm/K everywhere. The header current is flatter than the core at ss and fs, most at 1.08 V. There the header current falls less at 125 C than the copy current, so the branch between them adds a positive slope at the low supply. At ss, 1.08 V the branch bench's ratio rises by 0.69% from 27 to 125 C (``doc/branch.rst``), about 70 ppm/K of the 159 ppm/K between the two slopes there. By our estimate the filter's DC error gives most of the rest. BIAS_F - BIAS_P falls from 1.05 to 0.45 mV between -40 and 125 C there, and at a header gm over current near 20 /V that raises the header current by about 1.2% over the range, another 70 ppm/K. We have not simulated the two apart. With 0.15/20 um in the filter the same bench missed at eight of the ten points, by up to 955 ppm/K (commit 8ffcbcd).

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
     - 38.4 ns, a miss
     - 1.063
     - 389.3 uA
     - 387.4 uA
     - 1.005
   * - ss, -40 C, 1.08 V
     - 19.3 ns, a miss
     - 0.990
     - 355.5 uA
     - 346.2 uA
     - 1.027, a miss
   * - ff, 125 C, 1.32 V
     - 43.3 ns
     - 1.136
     - 408.7 uA
     - 404.9 uA
     - 1.009
   * - sf, 27 C, 1.2 V
     - 24.5 ns
     - 1.046
     - 387.9 uA
     - 385.8 uA
     - 1.005
   * - fs, 27 C, 1.2 V
     - 37.7 ns
     - 1.062
     - 390.7 uA
     - 388.8 uA
     - 1.005
   * - ss, -40 C, 1.32 V
     - 22.9 ns
     - 1.048
     - 369.8 uA
     - 368.4 uA
     - 1.004
   * - ff, -40 C, 1.32 V
     - 35.2 ns
     - 0.866, a miss
     - 460.5 uA
     - 459.4 uA
     - 1.002

DR1's settling is missed at tt and ss, L3 is met at ss, -40 C, 1.08 V and missed at ff, -40 C, 1.32 V, and L5 is met everywhere but at ss, -40 C, 1.08 V. The sizing script predicted 25.8 ns of settling at tt and 26.8 ns at ss, against the simulated 38.4 and 19.3 ns, ratios of 1.49 and 0.72, which the bench holds within a factor of two. The start-up is sensitive to small changes. One gate's delay more in the ramps' enable, the last change before this run, moved the header current at 30 ns from 0.913 to 0.990 at ss and from 0.919 to 0.866 at ff, -40 C, 1.32 V. At 600 ns both bypasses are open, and BIAS_F - BIAS_P is still 1.96 mV away from its DC value at ss, where the filter's time constant is longest. That is why L5 misses there.

With the HBTs at 1:1 the reference has a defined operating point at all 30 points. Its header current is 50.5% to 106.3% of the prediction, and node A stays between 0.480 and 0.758 V. The slopes are -2338 to -2657 ppm/K, 1524 to 1843 ppm/K steeper than the asked one, and the current moves by -25.3% to +18.6% from its 27 C value. That is the CTAT-only outcome that DR4 names, which the drift bench must catch. The DC point of the fault is delicate to find. On commit b3ff40c ngspice found none at fs, -40 C, 1.08 V, which the bench then listed as a miss, and the law decks run with a raised iteration limit and 100 GOhm from every node to ground for it. The fault bench uses DC points only, so it does not show how the reference reaches that point from EN.

Special cases
~~~~~~~~~~~~~

A supply that ramps slowly with EN tied to it does not leave the filter right. ``make iref-start`` runs three such points (``start_ramp_*.sp``): VDD, EN and the stand-in VR rise from 0 in 10 us at -40 C, and the run ends 5 us later. On commit 7d95349 the header current at 15 us was 0.536, 0.814 and 0.976 of its DC value at ss, tt and ff, with BIAS_F 41.6, 15.6 and 2.5 mV above BIAS_P, all three listed misses. The release ramps run while the supply is still low. In one-off runs with VR held at its final value instead (not committed) the wide bypass opened at VDD = 0.70, 0.62 and 0.52 V. In those runs an offset of -8.3, 0 or +8.3 mV in series with the opamp's B input left node A at 0.759 to 0.778 V each time, so the weak start brought the core out of its false state, as the second review's case 2 asks. The filter recovers only through FILTER_R, over its time constant of a few microseconds at tt and tens at ss. The release needs a condition on the supply, which the design does not have yet.
