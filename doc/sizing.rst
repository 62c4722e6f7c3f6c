Sizing
======

The sizing script ``design/ringosc/sizing.tcl`` turns the specification and a few short characterisation runs into the sizes of the ringosc cells. It writes them to ``design/ringosc/params.tcl``, which the layout generator and the schematic writer both read, so each size is typed once. This page describes what the script reads, what it derives and how its predictions compare with simulation.

What the script reads
---------------------

From the locked limits file ``signoff/texring.limits.toml`` the script takes the centre of the frequency row (1.0 GHz), the supply ends of that row (1.08 and 1.32 V), the temperature ends of the drift row (-40 and 125 C), the corners, temperatures and supplies of the pushing row (its twelve push points), the pushing and drift limits, and the process, temperature and supply of the tt, ss and ff corners. A small parser of its own reads these keys. It fails on any line it cannot parse and names the file and the line.

Its own design choices are named constants at the top of the script. The ring runs on 400 uA shared by five headers of 16 fingers each, the BIAS_P diode carries 100 uA from a copy of 20 uA, and the reference branches 10 uA. These are the design's round figures, and the script then scales the branch for the frequency centre as step 4 describes. The header fingers keep W/L at 8, and the candidate lengths are 0.5, 1.0, 1.5 and 2.0 um. The BIAS_P branch's NMOS mirror is built of units of two 4/1 um fingers. The schematic is centred 3% above the row's 1.0 GHz, a wiring allowance for the ring nodes and the slicer's input that the schematic lacks. One finger pair of a stage is a PMOS of 3/0.13 um and an NMOS of 1.5/0.13 um. Sizes that the script does not derive yet, such as the opamp pair and the compensation capacitor, are carried into ``params.tcl`` unchanged.

The runs come from ngspice decks in ``benches/sizing/``. Each deck runs one thread, prints its figures as ``name = value`` into a file of its own under ``build/sizing/``, and measures a frequency by counting the rising crossings of one ring node at half the mean VR between 10 and 30 ns, so a ring that stops gives f = 0 instead of a failed measurement.

.. list-table::
   :header-rows: 1

   * - Deck
     - Set-up
     - Figures
   * - ``charge.sp``
     - the stand-in ring with one finger pair per inverter, fed from a fixed VR of 0.60 to 0.95 V, TT, 27 C
     - frequency and VR current at each rail
   * - ``reference.sp``
     - one npn13G2 unit, diode connected, at 1 to 6 uA, and one rppd unit of ``unit(rppd)``, typical corners, -40, 27 and 125 C
     - Vbe at each current, unit resistance
   * - ``ring_tt.sp``, ``ring_ss.sp``, ``ring_ff.sp``
     - the stand-in ring at constant current, one header of each candidate length into the ring's VR with its gate set by the 100 uA diode, and the input side of the cascoded NMOS mirror at the 20 uA copy, at -40, 27 and 125 C
     - frequency and VR at 400 uA (and at 360 and 440 uA at 27 C), header current, Vdsat and diode Vsg at each supply, Vgs and Vdsat of the mirror's units
   * - ``filter.sp``
     - the reference of ``cells/iref.spice`` with EN high, its headers into a fixed VR of 0.76 V, and beside it the same headers with their gate on a quiet source at the voltage of BIAS_F, TT, 27 C, 1.2 V
     - capacitance of the four filter MIM units and of the header gates, the headers' gm, and at 1 MHz the noise voltage on BIAS_P and the quiet headers' current noise
   * - ``iref_tt.sp``, ``iref_ss.sp``, ``iref_ff.sp``
     - single devices of the reference at its corner's temperature and supply (tt, 27 C, 1.2 V; ss, -40 C, 1.08 V with wcs capacitors and resistors; ff, 125 C, 1.32 V with bcs ones), at the currents the script derives
     - the figures of the start-up section below

The stand-in ring has five inverters on one shared rail VR. Each inverter is a PMOS of N fingers from VR, with its body on VR, and an NMOS of N fingers to VSS. It starts from ``.ic`` on the ring nodes without ``uic``, so the DC point sets VR and the gate lines before the nodes are released.

What the script derives
-----------------------

The script works in this order.

1. The stage. Each of the five nodes is charged once a period, so a stage needs C = I / (5 VR f). The charge deck gives the rail at which one finger pair runs at 1.0 GHz and the charge it switches there, and the ratio of the two capacitances is the number of fingers a stage needs. Of the two whole counts either side, the script keeps the one whose predicted frequency is nearer the centre.
2. The header current for 1.0 GHz, from the constant-current ring at 360 and 440 uA and the exponent alpha of f ~ I^alpha, and the header current and branch current for 1.0 GHz plus the wiring allowance.
3. The ring's temperature law at constant current at tt, ss and ff, and the slope of current that cancels it, which is the frequency slope divided by alpha with its sign turned.
4. The R2/R1 mix of the reference at TT. The branch current is I = Vt ln 8 / R1 + Vbe(Q1) / R2 at the branch current of step 2, with Vbe taken at Q1's own current and both resistors following the rppd unit's measured change with temperature. The script solves for R1 and R2 and then rounds them to whole rppd units. Of the four pairs either side, it keeps the one of the least score, where a pair's score is the larger of its slope error over 50 ppm/K and its frequency error over 2%. The frequency error is (I / I_asked)^alpha - 1. In the tests' made-up runs, for example, a pair 43 ppm/K off the slope and 3.0% off in frequency loses to one 66 ppm/K and 1.9% off, and at another target a pair 16 ppm/K and 1.9% off beats one 48 ppm/K and 0.1% off.
5. The header length. For each candidate and each push point, the pushing is alpha times the change of the header current when VDD steps by 60 mV at the ring's VR, scaled to 100 mV. The script keeps the shortest length whose worst pushing is at most half the pushing row (1.5% per 100 mV), which leaves the other half to the reference (design review L2). It fails if no candidate meets that.
6. The headroom, Vds - Vdsat, of the header and of the four devices of the BIAS_P branch's cascoded NMOS mirror at TT, 27 C, 1.2 V, at SS, -40 C, 1.08 V and at FF, 125 C, 1.32 V, beside the 50 mV margin of design review L4. Vdsat is PSP's ``vdss``. The kit's subcircuit holds one OSDI instance named ``Nsg13_lv_nmos``, and ngspice names it by the path of subcircuit instances above it, so the REFERENCE unit's figure is ``@n.xstack.xreference.nsg13_lv_nmos[vdss]``. Both sides of the mirror run at one current density, so OUTPUT sits at REFERENCE's Vgs and CASCODE_OUT takes what is left up to BIAS_P. At the same three points the script prints the header's overdrive, Vgs - Vth, which PSP gives as ``vgt``, beside the plan's "near 0.1 V" at SS, -40 C, 1.08 V (design review DR8).

7. The filter's corner and how far the filter lowers the header current noise at 1 MHz, as the section on the filter below describes.

8. The start-up, the filter and the loop of the reference, described in the next section.

Start-up, filter and loop of the reference
------------------------------------------

These hand calculations check the reference of ``cells/iref.spice`` against design review DR1, DR5 and L5. They take the chosen header finger, the rounded R1 and R2, and the branch and Q1 currents that the script derives at each corner's temperature, and they add device figures from the start-up decks. The script writes one include a corner (``build/sizing/iref_tt.inc`` and its twins) with the sizes and currents, and ``benches/sizing/iref_corner.inc`` measures one device of each kind there. A header finger is diode connected at its share of the BIAS_P current (the branch current doubled by the copy, multiplied by five in the mirror and shared by the diode's 20 fingers) and at half of it. Its gate capacitance and the MIM units come from a 1 MHz AC run, the diodes' conductances from a 1 kHz AC run, and the gate charge of a header finger from a 100 ns transient in which its gate falls from VDD.

The models are these.

1. The kick removes the charge of BIAS_F, that is the gate charge of the five headers and the kick sense (81 fingers) from VDD to the diode's Vsg, plus the four filter units at that voltage. Its time is this charge times the mean of 1/I of the kick device (gate on VDD) with BIAS_F at VDD and at its operating point. The diode's own 20 fingers on BIAS_P are left to the branch's mirror and not counted.
2. After the kick, BIAS_P and BIAS_F, joined by the bypass, settle with the time constant of their capacitance (101 fingers at their operating point and the four units) over the diode's conductance. The kick stops when the kick sense, one header finger, carries the current of KICK_REFERENCE, half of a finger's share. So BIAS_P still has the difference of the diode finger's Vsg at full and at half current to go, and it comes within 5 mV of its final value after another time constant times ln of that difference over 5 mV. The square law gives (1 - 1/sqrt 2) of the overdrive 2I/gm for that difference, and the script prints it beside the measured one.
3. Without node A's capacitor, the reference loop crosses over at f_c = gm_pair gm_core (Z_B - Z_A) / (2 pi C_PCORE). Here gm_pair is one side of the opamp pair at half the tail current with the boost off, gm_core is CORE_A's, Z_A is r_e1 || R2, Z_B is (R1 + r_e2) || R2 with r_e = Vt / I_Q1 for Q1 and for the whole Q2 array, and C_PCORE is iref_cc plus the 16 core and copy fingers. The seven MIM units on node A delay the core's positive feedback through Z_A by tau_A = Z_A C_A, and this puts a slow pole below the crossover. With G = gm_pair gm_core the closed loop's poles solve ``s^2 C_PCORE tau_A + s (C_PCORE + G Z_B tau_A) + G (Z_B - Z_A) = 0``. The slower pole's time constant is the loop's, and the drift and push windows may start five of them after the kick at the slowest corner. C_A counts only the MIM units, not the pair's gates or Q1.
4. The filter's corner is 1 / (2 pi R C), with R the small-signal resistance of FILTER_R between two ends held at BIAS_P's operating point and C the capacitance on BIAS_F (81 fingers and four units).
5. When the wide bypass opens, each switch gives BIAS_F the charge that flows out of its BIAS_F end while its gate swings off with both ends held at BIAS_P, which is half its channel charge and its overlap's share. The NMOS gives negative charge and the PMOS positive charge, and the script counts their sum. That charge over the capacitance on BIAS_F is the step of BIAS_F, and the step times gm/I of a header finger is the change of the header current.
6. Each bypass opens when its ramp crosses an inverter's threshold, taken as VDD/2. The ramp device (gate low) charges a MIM unit of ``iref(ramp_side)``, and the script integrates 1/I over the ramp with Simpson's rule from the device's current at 0, VDD/4 and VDD/2. The wide bypass's ramp starts when the strong start ends, which we take at EN, and the narrow bypass's ramp starts when the wide bypass opens, so it opens after twice the ramp time.

The script prints each figure beside its limit, and writes the figures the reference benches compare with simulation to ``build/sizing/predictions.txt``, one ``name = value`` a line. ``header_ua_tt`` is one header's current at TT and ``headers_ua_tt`` the sum of the five, and ``settling_ns_tt`` and ``settling_ns_ss`` are the times from EN until BIAS_P is within 5 mV.

Running it
----------

``make size`` runs everything into ``build/sizing/`` in five steps, two decks at a time. The script first writes the deck sizes and points (``sizes.inc``), then the charge, reference and filter decks run, then the script sets the stage (``stage.inc``), which the three ring decks need. After the ring decks the script writes the start-up includes, and after the start-up decks it derives the rest, prints ``build/sizing/report.txt`` and writes ``build/sizing/params.tcl`` and ``build/sizing/predictions.txt``. On commit 26b050c ``make test-sizing`` from an empty ``build/sizing/`` took 36 s of wall time, the sizing runs and the tests together. On commit 580a00c the whole run took 29 s of wall time, two decks at a time.

The last step also writes ``build/sizing/law.txt``, which holds the rounded design's branch current, the header current it gives and its slope, for the reference's law bench (``doc/iref.rst``).

``make size`` does not touch the committed file. ``make test-sizing`` holds ``design/ringosc/params.tcl`` to the file that ``make size`` wrote, as ``tests/schematics.test`` does for the schematics, so after a change of the script or the decks we copy ``build/sizing/params.tcl`` over it and commit both.

``make ring-push`` is the stand-in ring's own test of design review L2. It reads the stage, the header unit and the finger counts from ``params.tcl`` through ``checks/ring_push.tcl``, runs the ring fed by five headers whose diode takes an ideal BIAS_P current at the headers' current density, at every push point and at its stepped supply (``benches/sizing/ring_push_tt.sp`` and its ss and ff twins), and at TT, 27 C, 1.2 V (``ring_nominal.sp``). The checker prints the pushing of each point and fails above 1.5% per 100 mV, on a ring that stopped at either supply, and on a missing or garbled run file. On the same commit it took 29 s. ``make test`` runs both targets.

Results
-------

These figures come from ``make size``, ``make ring-push`` and ``make ring-check`` on commit d245d92. The script chose 8 fingers a stage and header fingers of 12/1.5 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizing script (``make size``)
     - Simulation
   * - stage capacitance for 1.0 GHz at 400 uA
     - 107.3 fF at VR 0.746 V
     -
   * - switched charge of one finger pair
     - 10.62 fC (14.24 fF)
     -
   * - fingers a stage
     - 8 (7.53 exact)
     -
   * - frequency at TT, 27 C, 400 uA
     - 0.952 GHz
     - 0.955 GHz at constant current (``ring_tt.sp`` in ``make size``)
   * - VR at TT, 27 C, 400 uA
     - 0.736 V
     - 0.737 V at constant current
   * - exponent alpha at TT
     - 0.789
     -
   * - header current for 1.0 GHz, and for 1.03 GHz with the wiring allowance
     - 424.1 and 440.2 uA, a branch of 11.01 uA
     -
   * - temperature law at constant current, tt
     - -3.80% at -40 C, +6.22% at 125 C, +607 ppm/K
     -
   * - current slope that cancels it, tt, ss, ff
     - -769, -591, -915 ppm/K
     -
   * - R1 and R2 at 11.01 uA
     - 21.11 and 81.59 kOhm, 23% PTAT
     -
   * - rppd units of R1 and R2
     - 7 and 27, giving 10.90 uA and -772 ppm/K, 0.80% below 1.03 GHz
     -
   * - worst pushing with an ideal BIAS_P current, ss, -40 C, 1.08 V
     - 2.72, 1.73, 1.33 and 1.10% per 100 mV at L = 0.5, 1.0, 1.5 and 2.0 um
     - 1.30% per 100 mV at L = 1.5 um (``make ring-push``)
   * - header overdrive Vgs - Vth at tt, 27 C, 1.2 V, ss, -40 C, 1.08 V and ff, 125 C, 1.32 V
     - 0.106, 0.099 and 0.110 V (plan near 0.1 V at ss)
     -
   * - least margin of the BIAS_P branch, CASCODE_OUT at ss, -40 C, 1.08 V
     - 11 mV
     - 16 mV (``make branch-headroom``)
   * - the chain at TT, 27 C, 1.2 V with the rounded R1 and R2
     - 1.019 GHz, 435.8 uA, VR 0.750 V
     - 1.023 GHz, 436.6 uA, VR 0.750 V (``make ring-check``)

The ring-push run at 400 uA of ideal bias gave 0.27 to 1.30% per 100 mV over the twelve points, all within the limit, with the worst at ss, -40 C, 1.08 V, where the script also puts it. The predicted drift of each corner's ring with the TT reference stays within 1.9%, but that uses the reference's typical HBT and resistor models at every corner.

Frequency centre and the BIAS_P branch
--------------------------------------

Design review L7 found the chain 3% above the row's floor. The rounded R1 and R2 of 8 and 30 units gave 9.70 uA of branch current and 388 uA of header current, where the stage needs 424 uA for 1.0 GHz. We now ask the reference for the current of 1.0 GHz plus a wiring allowance of 3%, about 3 fF on each ring node against the stage's 107 fF. ``make ring-check`` on commit 111fa23 read 0.937 GHz from the chain before this change, and 1.023 GHz on commit d245d92, 0.7% below the 1.03 GHz asked. The allowance stands until ring5's extraction measures it.

The larger current made the BIAS_P branch's headroom worse, and that showed in the chain's pushing. With only R1 and R2 changed, in a working tree before commit 7a3eca3, ``make chain-push`` found that the reference's share of the pushing at SS, -40 C, 1.08 V rose from 0.889 to 1.097% per 100 mV, over its 1% budget. At that point BIAS_P is only 0.52 V, and CASCODE_OUT, which sits one NMOS Vgs above VSS under the stacked-diode cascode bias, was in its linear region. We tried four sizes of the branch, each with the decks of ``make branch-headroom`` on a copy of the cells, which feed the branch an ideal 20 uA copy current. The table ends with the sizes we kept.

.. list-table::
   :header-rows: 1

   * - Change to the branch
     - CASCODE_OUT at ss, 1.08 V, -40, 27 and 125 C
     - Headers at ss, 125 C, 1.08 V
     - REFERENCE at ff, 125 C, 1.32 V
     - Branch ratio, 27 to 125 C
   * - none (4/1 um mirror unit, headers at W/L 5)
     - -14, -4 and 30 mV
     - 41 mV
     - 67 mV
     - +0.69%
   * - mirror unit 8/1 um
     - 53, 74 and 126 mV
     - 41 mV
     - 20 mV
     - +0.81%
   * - mirror unit 6/1 um
     - 27, 44 and 89 mV
     - 41 mV
     - 40 mV
     - +0.75%
   * - mirror unit 6/1 um, headers at W/L 8.5
     - 61, 84 and 138 mV
     - 64 mV
     - 40 mV
     - +1.03%
   * - mirror unit 5/1 um, headers at W/L 8.5
     - 43, 63 and 112 mV
     - 64 mV
     - 52 mV
     - +0.99%
   * - kept: mirror unit 4/1 um, headers at W/L 8 (commit d245d92)
     - 16, 32 and 73 mV
     - 62 mV
     - 67 mV
     - +0.93%

A wider mirror lowers the NMOS Vgs and lifts CASCODE_OUT's drain room at the cold end, but at FF, 125 C the diode-connected REFERENCE then sits too near its saturation voltage. Wider headers lower the PMOS diode's Vsg, which lifts BIAS_P itself. We first built the last row's neighbour, a 5/1 um unit with headers at W/L 8 (commit e718805). It gave CASCODE_OUT 40 mV at SS, -40 C, 1.08 V and cut the reference's share of the chain's pushing there to 0.685% per 100 mV in a probe. With it, however, ngspice found no DC point of the block at FF, -40 C, 1.08 V, nor of the chain push bench beside its ideal twin there, with the bench's SPARSE solver. KLU found those points but lost three others of the drift bench (FF, -40 C and FS, -40 and 125 C, all at 1.08 V). Each run of the spec stops on such a point, so we went back to the 4/1 um unit and kept the headers at W/L 8 (commit d245d92), which find their DC points at the same places. The headers' W/L of 8 also brings their overdrive to DR8's 0.1 V at SS, -40 C.

The reference's core PMOS devices kept their 7.5/1.5 um fingers in a unit of their own, ``iref(core_unit)``, so that the reference's operating point, loop and law stay the ones we had characterised. With 12 um core fingers the law bench found no DC point at FS, -40 C. The law and ramp benches now start their DC points from gmin stepping (``option noopiter``). The kick grew to 3/0.13 um so that it still charges the heavier BIAS_F within 10 ns. The headers' leaf cell grew from 7.5 to 12 um, and hdr_mirror's area grew to 4759 um^2 (``signoff run --only drc,lvs`` on commit 7a3eca3, both clean).

CASCODE_OUT keeps 16 mV at SS, -40 C and 32 mV at 27 C, both at 1.08 V, on the bench of the branch, short of L4's 50 mV, and both stay listed. A cascode bias that does not stack a full Vgs under the output would remove the misses, but the wide-swing forms we worked through need the input cascode's drain to sit at least its saturation voltage above the mirror's Vds. At FF, 125 C REFERENCE's Vgs is only 0.27 V, so that condition fails there. We have not drawn such a bias.

The chain against the script
----------------------------

``make ring-check`` runs the whole chain on the schematics and holds the script's ring to it. The bench ``benches/sizing/ring_check.sp`` joins ``cells/iref.spice``, ``cells/hdr_mirror.spice`` with all five VR pins on one rail, and ``cells/ring5.spice``, at TT with typical passives, 27 C and 1.2 V. It starts from the DC point with EN high and the ring nodes held by ``.ic``, then counts the rising crossings of N1 at half the mean VR from 20 to 60 ns. A zero-volt source between the headers and the rail gives their summed current. The loop settles well before 20 ns from this start, and the filter's offset moves by under 0.1 mV over the window, so we read no start-up tail.

The script writes the ring it expects into ``predictions.txt``. ``ring_ghz_tt`` is the stage's frequency scaled by f ~ I^alpha to the rounded branch current, ``headers_ua_tt`` the header current of that branch through the copy and the mirror, and ``ring_vr_tt`` the rail at which one finger pair of the charge deck draws its share of that current. The checker ``checks/cross_check.py`` prints each pair. It lists a frequency more than 3% off, a header current more than 2% off or a VR more than 20 mV off as a miss (exit 2), so a mirror ratio off by two or a law with its sense turned cannot pass. A run that cannot be read, or a ring that stopped, fails (exit 1).

On commit d245d92 the target gave these figures in 37 s of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizing script
     - Chain on schematics
     - Difference
     - Tolerance
   * - frequency
     - 1.0189 GHz
     - 1.0226 GHz
     - +0.36%
     - 3%
   * - summed header current
     - 435.8 uA
     - 436.6 uA
     - +0.17%
     - 2%
   * - mean VR
     - 0.7501 V
     - 0.7504 V
     - +0.3 mV
     - 20 mV

BIAS_F sat 0.10 mV above BIAS_P over the window. Before the frequency centre moved, on commit 111fa23, the chain read 0.937 GHz against the script's 0.930 GHz. The probe of the same chain that gave 0.950 GHz had an inverter on N1 and read the start-up from EN at 1 ns, so it is not the same case.

The filter and the header current noise
---------------------------------------

BIAS_P reaches the header gates on BIAS_F through a low-pass filter, the resistor FILTER_R, a string of rhigh units of 0.5 by 20 um, and four MIM units from BIAS_F to VDD. The header gates hang on BIAS_F as well and hold most of its capacitance. Design review DR6 asks the filter to keep the reference's noise out of the header current at 1 MHz, where it would otherwise set the ring's phase noise. The script predicts how far the filter does so, as the ratio of the header current noise at 1 MHz with the filter to the same noise with BIAS_F tied to BIAS_P.

The calculation has three parts.

1. The filter's corner is f_c = 1 / (2 pi R C). R is FILTER_R at TT, 27 C, as the start-up section below sizes it, and C is the four MIM units plus the gate capacitance Cgg of the five headers. At 1 MHz the filter passes the fraction ``|H|^2 = 1 / (1 + (f / f_c)^2)`` of the noise power on BIAS_P.
2. The headers' own channel noise i_h passes either way, since it arises after the filter.
3. The noise voltage v_p that the reference and its branch put on BIAS_P reaches the header current through the summed gm of the headers. With BIAS_F tied it arrives whole, and through the filter only the fraction ``|H|``. The resistor adds its own thermal noise 4kTR through the same low pass.

So the header current noise is sqrt(i_h^2 + gm^2 v_p^2) with BIAS_F tied and ``sqrt(i_h^2 + gm^2 |H|^2 (v_p^2 + 4kTR))`` with the filter. The inputs come from ``benches/sizing/filter.sp``. Its noise on BIAS_P is measured on the reference itself, so the prediction tests the filter and the headers' own floor, not the reference's noise.

``make branch-noise`` runs the sizing, then the bench of the same circuit, ``benches/branch/noise.sp``, as it is and with BIAS_F tied to BIAS_P (``noise_unfiltered.sp``, on a copy of ``cells/iref.spice`` that the Makefile writes with a short in place of FILTER_R). Each deck takes the header current's noise from an ngspice ``.noise`` run at 1 MHz on the DC point with EN high, at TT, 27 C, 1.2 V and a fixed VR of 0.76 V. The checker ``checks/branch.tcl`` prints both densities and their ratio beside the script's, and holds the script within 20% of the simulated ratio. It fails when a run cannot be read, when the bypass switches are closed at the DC point, because the run would then measure no filter, and when BIAS_F and BIAS_P differ in the tied run. The whole target took 36 s of wall time on commit e95e340, most of it in ``make size``.

We first drew FILTER_R as a PMOS of 0.15/20 um with its gate on VSS. It carries the gate current of the headers, 0.89 nA at TT, and ``make branch-noise`` on commit e95e340 found BIAS_F 3.40 mV above BIAS_P and the header current 3.83% low. The law bench of the reference found the same offset at up to 19.5 mV over the corners. A PMOS of 0.15/2 um held the error to 2.3 mV, but its resistance followed the supply through BIAS_P, and at SS, -40 C, 1.08 V it was in weak inversion. Its error then moved by 0.69 mV on the push bench's 60 mV step, and the chain pushed 3.40% per 100 mV there (design review L6, ``doc/chain.rst``). A poly resistor has no such dependence. The error is the gate current times R, and R is bounded from below by the corner, so the script takes the fewest rhigh units that keep the corner at or below 100 kHz at every corner, and prints the error beside its 1 mV limit.

These figures come from ``make size`` and ``make branch-noise`` on commit 04a7978, with four rhigh units in FILTER_R.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizing script (``make size``)
     - Simulation (``make branch-noise``)
   * - filter resistor R at TT, 27 C
     - 0.260 MOhm
     -
   * - capacitance on BIAS_F
     - 10.65 pF, 0.61 pF of MIM and 10.04 pF of header gates
     -
   * - filter corner
     - 57.42 kHz
     -
   * - headers' own noise
     - 12.00 pA/rtHz
     -
   * - noise from BIAS_P, whole and through the filter
     - 183.29 and 10.51 pA/rtHz
     -
   * - noise of the resistor through the filter
     - 21.24 pA/rtHz
     -
   * - header current noise with BIAS_F tied
     - 183.68 pA/rtHz
     - 184.27 pA/rtHz, 4.28e-7 /rtHz of the 431.0 uA
   * - header current noise with the filter
     - 26.56 pA/rtHz
     - 23.87 pA/rtHz, 5.56e-8 /rtHz of the 429.3 uA
   * - ratio with the filter over BIAS_F tied
     - 0.1446 (-16.8 dB)
     - 0.1296 (-17.8 dB)

The script's ratio is 11.6% above the simulated one, inside the checker's 20%. On commit d245d92, before the opamp's load grew, they were 0.1468 and 0.1315, and with six rhigh units and headers at W/L 5 (commit 2584fe1) 0.1449 and 0.1304. With the filter the resistor's noise is the largest part, then the headers' own noise and what is left of the reference's. With the MOS resistor of 0.15/2 um (commit b3ff40c) the simulated ratio was 0.1645. In the same run BIAS_F sat 0.3 mV above BIAS_P, and the header current was 0.42% below its value with BIAS_F tied.


Start-up figures
~~~~~~~~~~~~~~~~

These figures come from ``make size`` and ``make iref-loop`` on commit 04a7978. The header current predicted at TT is 87.2 uA a header, 435.8 uA for five.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 1.2 V
     - ss, -40 C, 1.08 V
     - ff, 125 C, 1.32 V
     - Limit
   * - charge on BIAS_F
     - 2.90 pC
     - 3.13 pC
     -
     -
   * - kick current, BIAS_F at VDD and at its operating point
     - 714 and 677 uA
     - 421 and 394 uA
     -
     -
   * - kick time
     - 4.18 ns
     - 7.69 ns
     -
     - 10 ns (DR1)
   * - BIAS_P time constant after the kick
     - 10.06 ns (14.41 pF, 1.43 mS)
     - 8.58 ns (14.67 pF, 1.71 mS)
     -
     -
   * - distance to go when the kick stops
     - 46.6 mV
     - 40.5 mV
     -
     -
   * - BIAS_P within 5 mV of its final value
     - 26.63 ns after EN
     - 25.64 ns after EN
     -
     - 10 ns (DR1)
   * - loop crossover and time constant without node A
     - 16.00 MHz, 9.95 ns
     - 23.03 MHz, 6.91 ns
     - 10.12 MHz, 15.73 ns
     -
   * - node A's capacitance and tau_A
     - 1.06 pF, 9.69 ns
     - 1.17 pF, 10.56 ns
     - 0.96 pF, 8.89 ns
     -
   * - loop poles with node A, the slower one the loop's time constant
     - 21.63 and 4.46 ns
     - 21.03 and 3.47 ns
     - 24.93 and 5.61 ns
     - at least 3.2 ns in the plan (DR5)
   * - loop time constant simulated (``make iref-loop``)
     - 21.86 ns
     - 24.53 ns
     - 22.04 ns
     - script within 30%
   * - filter resistance (four rhigh units) and capacitance on BIAS_F
     - 260.3 kOhm, 11.68 pF
     - 378.3 kOhm, 11.90 pF
     - 155.4 kOhm, 11.28 pF
     -
   * - filter corner
     - 52.36 kHz
     - 35.37 kHz
     - 90.79 kHz
     - at most 100 kHz
   * - gate current on BIAS_F and BIAS_F - BIAS_P
     - 1.138 nA, +0.296 mV
     - 0.485 nA, +0.184 mV
     - 2.420 nA, +0.376 mV
     - 1 mV
   * - charge the wide bypass leaves on BIAS_F (NMOS, PMOS)
     - -4.11 fC (-28.81, +24.70)
     - -5.40 fC (-25.95, +20.55)
     - +0.33 fC (-31.43, +31.76)
     -
   * - step of BIAS_F and change of the header current
     - -0.352 mV, 0.46%
     - -0.454 mV, 0.68%
     - +0.030 mV, 0.03%
     - 1%
   * - wide and narrow bypass open
     -
     - 100.4 and 200.8 ns after EN
     - 72.7 and 145.5 ns after EN
     - after 50 ns at ff

The kick meets its budget at both corners, and BIAS_P settles well past DR1's limit at both corners, mostly in the tail of the time constant after the kick. The slowest loop, at ff, puts the earliest start of the drift and push windows five time constants, 124.6 ns, after the kick, so the 35 ns transients of DR5 end long before the loop has settled. The filter corner, its DC error and the bypass release meet their limits. The ff corner sets the filter at four units, since 1 / (2 pi 100 kHz 11.28 pF) is 141 kOhm and one unit is 38.9 kOhm there. The chain push bench holds the script's BIAS_F - BIAS_P at ff, 125 C, 1.32 V within 25% of its own (``doc/chain.rst``). The bypass figure at ss, however, rests on the NMOS and PMOS charges cancelling down to about a fifth of either, and the NMOS charge alone would move the header current by about 4%. The simulated figures of the same reference belong to the reference benches (``benches/iref/``), which read ``predictions.txt``.

Settling of the reference loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iref-loop`` measures the loop on the reference itself at tt (27 C, 1.2 V, typical passives), ss (-40 C, 1.08 V, worst-case passives) and ff (125 C, 1.32 V, best-case passives), with the headers into the fixed VR of the reference benches. The Makefile writes a copy of ``cells/iref.spice`` with a zero-volt source on CORE_A's drain and a current source into PCORE. The deck ``benches/iref/loop.inc`` runs two such copies side by side from the DC point with EN high, and gives one of them 1 uA for 1 ns into PCORE at 20 ns, about 1 fC. The difference of the two copies' CORE_A currents is the loop's response. A single copy is not enough. In a probe at tt outside the make targets, the transient of one copy drifted by about 40 uV on nodes A and B over its first 100 ns from the DC point, and that drift would enter the fit.

We disturb PCORE because it is the node where the opamp integrates. Only the loop pulls PCORE back, through the core devices, nodes A and B and the opamp, so the core current's return after the charge is the closed loop's response and nothing else. The pulse moves the core current by 54 to 63 nA of its 10.4 to 11.1 uA, small enough to stay linear.

The response has two parts. The fast one falls to 1/e in 7.9 to 13.7 ns. The slow one decays with 22 to 25 ns and still holds 3% of the peak 42 to 64 ns after the pulse. In a probe outside the make targets, a copy without node A's seven MIM units showed no slow part at tt and ff, so it belongs to node A. The checker fits a straight line to the logarithm of the response from its last fall through 3% of the peak to its next fall through 0.3%, where only the slow pole is left, and holds the script's time constant within 30% of that fit. It lists a response that does not fall to 0.3% within the 320 ns run, or that changes its sign after its last fall through 3%, as a miss. A missing or garbled run fails. The bench also runs ff at -40 C and 1.32 V, where the script makes no prediction, and prints at every point the undershoot after the peak and the time after the pulse from which the response stays within 1% of its peak. ``doc/iref.rst`` gives those figures in its section on settling from EN.

These figures come from ``make iref-loop`` on commit 04a7978.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1/e time from the peak
     - Slow pole, fitted
     - Fit span after the pulse
     - Script with node A
     - Script without node A
   * - tt, 27 C, 1.2 V
     - 9.50 ns
     - 21.86 ns
     - 49.3 to 99.5 ns
     - 21.63 ns (-1.0%)
     - 9.95 ns (-54%)
   * - ss, -40 C, 1.08 V
     - 7.87 ns
     - 24.53 ns
     - 42.0 to 98.2 ns
     - 21.03 ns (-14.3%)
     - 6.91 ns (-72%)
   * - ff, 125 C, 1.32 V
     - 13.72 ns
     - 22.04 ns
     - 63.9 to 114.6 ns
     - 24.93 ns (+13.1%)
     - 15.73 ns (-29%)

The model without node A's capacitor was off by more than 30% at tt and ss. It describes the fast part well, since its 9.95, 6.91 and 15.73 ns lie near the 1/e times. The drift and push windows, however, must wait for the slow part, and the model with node A puts five time constants at 124.6 ns after the kick, set by ff.
