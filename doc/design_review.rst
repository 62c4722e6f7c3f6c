Design review
=============

The design review of the plan found nine faults before any circuit was drawn. It worked by reading and hand calculation, with short ngspice probes on the kit's models, and each finding came with a fix that is now part of the design. This page keeps the project's own table of those findings. For each one it names the test or run that must show the fix at work, and where that test is not built yet, the row of ``signoff/pending`` that holds it open.

A second review read the plan and the specification again and raised two more cases, both about the reference. A third review simulated the first signed-off cells and the plan's fix for the first of its findings, and raised five cases (L1 to L5). A fourth read the first schematic of the reference and raised L6 to L8, and a review of those fixes raised R3.1 to R3.4. All are at the end of the page, with the figures of the runs that now cover them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At SS, -40 C and 1.08 V the opamp's tail alone must charge the header gate line from VDD, which takes 14 to 60 ns against a start-up limit of 20 ns.
     - high
     - BIAS_P is a diode-connected PMOS fed through a copy device and ``core_nmirror``, not the opamp output. The start-up pulls it down with a kick sized for its charge, and the compensation MIM sits on the core's own line.
     - ``make iref-start`` prints the settling of BIAS_P at TT and at SS, -40 C, 1.08 V beside the sizing script's figure (``doc/iref.rst``). It settles within 5 mV 40.8 ns and 42.5 ns after EN on commit d245d92, against 10 ns, and the script predicted 26.6 and 25.6 ns. With the headers at W/L 5 (commit 2584fe1) it took 39.3 and 19.0 ns. Both are listed misses on ``signoff/pending``. The preset study (``make iref-preset``) shows that the line left to the kick is still 16 to 24% high in header current at 30 ns when every node of the core is held at its DC point for the first 5 ns, so the kick alone cannot meet DR1. The osc bench's tstart_ns is pending as ``build:bench:osc``.
   * - DR2
     - A PMOS slicer pair at the VR/2 threshold keeps about 0.06 V for its tail at SS, -40 C, 1.08 V, and CLK stops toggling.
     - high
     - Two slicers are built on schematic and compared, a VR-powered inverter with a level shifter and an AC-coupled PMOS pair biased near 0.2 V.
     - ``make slicer-compare`` ran both candidates in the chain at SS, -40 C, 1.08 V, sf, fs, tt and 20 mismatch samples, and the VR inverter was kept (``doc/slicer.rst``). The sizing script prints every slicer device's gate drive at SS, -40 C, 1.08 V. The slicer is not laid out (``build:block:output``).
   * - DR3
     - The kit's npn13G2 cell has its own closed ring and the block ring encloses everything, so a check that each device lies in some ring cannot see a removed array ring.
     - high
     - The guard ring check holds each listed primitive cell to its own contacted tap ring of the right kind. Kit rings and block rings do not count.
     - The guard ring check (``checks/guard_ring.py``, described in ``doc/library.rst``). In ``make test-guard`` its cases ``kit_ring_only`` and ``block_ring_only`` print ``FAIL no closed ptap ring holds all 9 devices, the most one holds is 1`` for the array's cell, and ``own_ring_npn`` prints ok. ``make check-guard`` prints ok for all seven cells. The fault ``guard_ring_removed`` of ``signoff run`` passes, because its patched copy printed ``iref_npn: FAIL no closed ptap ring holds all 9 devices, the most one holds is 1``.
   * - DR4
     - With the HBT ratio at 1:1 the core has no operating point, and a dead ring would void the drift run instead of failing it.
     - medium
     - A start-up without hysteresis holds the core at its threshold current, and every bench counts crossings in a fixed window, so a stopped ring prints f = 0.
     - ``make iref-fault`` applies ``tests/faults/hbt_ratio_1to1.patch`` to a copy and takes the DC point at every drift point. The reference has a defined point at all 30, with slopes of -2363 to -2620 ppm/K against the asked -814 ppm/K on commit 2584fe1 (``doc/iref.rst``). On commit 7967555 ``signoff sim`` of the drift bench on a patched copy ran all 20 drift points and read 7.22 to 13.99%, every one over the 4% row (7.24 to 13.92% on commit 2584fe1, the first with the repaired filter). The first try, through a ``[[fault]]`` entry on commit 9b46970, found no DC point at FF and FS, -40 C, 1.08 V. The entry is not in ``signoff/texring.toml`` because its 17 CPU minutes do not fit into CI, so ``build:fault:hbt_ratio_1to1`` stays pending with this figure (``doc/ringosc.rst``).
   * - DR5
     - A 12 ns drift or push run ends before the reference loop settles and carries about 1.8% of error.
     - medium
     - Each transient runs 35 ns and the window starts five loop time constants after the kick.
     - ``make drift-window`` compares the drift in the window of a 12 ns run and in the bench's 20 to 35 ns window with a window at 120 to 150 ns, at FF, 125 C, 1.32 V and SS, -40 C, 1.08 V. Both errors were 0.002% or less on commit 78d7bc2 and at most 0.008% on commit d245d92. The window starts 20 ns after the kick, not five loop time constants (125 ns on commit d245d92), which is listed as ``miss:drift_window:five_time_constants`` (``doc/ringosc.rst``).
   * - DR6
     - Reference noise reaches the headers inside the 20 MHz loop and sets the phase noise near -80 dBc/Hz, which neither planned estimate sees.
     - medium
     - BIAS_P reaches the headers through a low-pass filter at or below 100 kHz. ``hdr_mirror`` therefore has the diode gate BIAS_P and the header gate BIAS_F as separate ports.
     - ``make branch-noise`` gives the header current noise at 1 MHz as 0.1304 of its value with BIAS_F tied to BIAS_P, against 0.1449 from the sizing script, with the filter of six rhigh units on commit 2584fe1 (``doc/sizing.rst``). With the MOS resistor it was 0.1645. The pn bench and the long characterisation run are pending as ``build:bench:phase_noise`` and ``build:bench:isf``.
   * - DR7
     - The first CI budget assumed twice the simulation rate that a probe of the block's size reached.
     - medium
     - Rows share runs, signoff runs decks on every core, and the budget is redone from the first timed extracted run.
     - The first sign-off of the extracted ringosc on a 2-core machine. Pending as ``build:block:ringosc``.
   * - DR8
     - At SS, -40 C, 1.08 V the 8/0.5 um header sits at its knee and pushes 3.1% per 100 mV.
     - medium
     - Headers about three times wider per microampere. ``hdr_mirror`` has 120 um of width at a length of 1.5 um for each 80 uA header (design review L2) against 8 um at 0.5 um for 45 uA in the probe.
     - The headers' overdrive is 0.099 V at SS, -40 C, 1.08 V with fingers of 12/1.5 um (``make size`` on commit d245d92), against 0.131 V at 7.5/1.5 um. The push bench on the schematic gave 3.33% per 100 mV there on commit 9b46970, a miss and the subject of L6, 2.065% on commit 2584fe1 after L6's repair and 2.268% on commit d245d92 with the larger current of L7, inside the 3% row.
   * - DR9
     - The last cycles of a 30 ns osc run fall inside a start-up that may legally last until 21 ns.
     - low
     - The osc run lasts 50 ns and its figures come from the cycles after 30 ns.
     - The osc bench prints ``window_start_ns`` beside ``tstart_ns``. At SS, -40 C, 1.08 V on commit 9b46970 the start-up took 14.48 ns and the window started at the first rising crossing after 30 ns (``doc/ringosc.rst``).

Cases of the second review
--------------------------

Both cases held for the plan as it was written, and the reference now follows both rules (``doc/iref.rst``). For R2.1 the bypass stays closed until a ramp after the strong start has run, and ``make iref-start`` compares the header current after start-up with its DC value (L5 below). For R2.2 the weak start senses Q1's conduction. One-off runs of a slow supply ramp at -40 C with both signs of an 8.3 mV offset left the core in its right state at ss, tt and ff, but the same ramps leave the filter wrong (the last case at the end of this page). The osc bench's form of both tests is pending as ``build:bench:osc``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Rule for the design
   * - R2.1
     - The start-up trip also opens the filter's bypass switch. The header gate is then left where the open-loop kick put it and recovers through about 3 MOhm and 4 pF, or 12 us. A 20 mV error there moves the frequency by over 20%, and no row sees it, because the osc window ends at 50 ns and the drift and push runs start from the DC point.
     - The bypass switch stays closed until the core and BIAS_P have settled, several loop time constants after the trip. The osc bench compares the frequency after start-up with the frequency from the DC point at every corner.
   * - R2.2
     - While both HBTs are off, VA equals VB at any current, so the opamp's offset decides where the loop settles. With R2 at 92 kOhm, -40 C and 3 mV of adverse offset the loop pulls up only from about 69% of the nominal current, so a start-up threshold at 50% meets the plan and still lets the core rest there after a slow supply ramp, with CLK near 0.6 GHz.
     - The start-up senses HBT conduction, or its threshold lies above 75% of the nominal current at -40 C. A bench ramps the supply slowly at -40 C with both signs of a 3-sigma offset.

Cases of the review of the first cells
--------------------------------------

These cases came from simulations of the extracted ``core_nmirror`` and ``hdr_mirror`` of the first landing and of the plan's fix for L1. We fixed each at its cause and kept its bench as an own test. The figures after the fix come from the runs on commit b3ff40c (``make branch-supply``, ``make branch-headroom``), 4c76c77 (``make iref-law``, ``make iref-start``) and 580a00c (``make ring-push``).

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 22 20

   * - Case
     - Failing case
     - Fix
     - Figures before and after
     - Covered by
   * - L1
     - The plain 1:5 NMOS mirror's input sits near 0.32 V while its drain BIAS_P follows VDD, so the header current follows the supply by 4 to 6% per 100 mV more than with an ideal BIAS_P current.
     - ``core_nmirror`` is a cascoded mirror whose cascode gate comes from a diode stacked on its input diode.
     - The first landing's mirror adds 3.06 to 5.76% per 100 mV at tt, ss and ff, -40 and 125 C, on both supply steps. The cascoded branch adds 0.15 to 0.31%, within 0.5% at all twelve steps. Its ratio with BIAS_P at 0.6 V is 4.986 against 5.88 before (``make figures``).
     - ``make branch-supply`` (``doc/branch.rst``)
   * - L2
     - With an ideal BIAS_P current, headers of 2.5/0.5 um fingers push a shared-rail ring by about 3% per 100 mV at SS, -40 C, 1.08 V, the whole pushing row.
     - The sizing script picks the shortest header length whose predicted pushing stays at 1.5% per 100 mV, 7.5/1.5 um fingers at the same W/L.
     - The script predicts 2.68, 1.74, 1.34 and 1.11% per 100 mV at L = 0.5, 1.0, 1.5 and 2.0 um. The stand-in ring at 1.5 um pushes 0.29 to 1.30% per 100 mV at the twelve push points.
     - ``make ring-push`` (``doc/sizing.rst``)
   * - L3
     - A cascode gate from a separate 2 uA diode rises some 65 ns after EN, and the header current is 26% of final at 20 ns and 178% at 50 ns.
     - The cascode gate comes from the stacked diode carried by the copy current. The start-up was redesigned around it (``doc/iref.rst``).
     - At 30 ns the header current is 1.114 of its final value at SS, -40 C, 1.08 V and 1.044 at FF, -40 C, 1.32 V on commit d245d92, both listed misses. With the headers at W/L 5 (commit 2584fe1) they were 1.007 and 0.867.
     - ``make iref-start``
   * - L4
     - A fixed cascode bias leaves the input cascode with 45 mV at FF, 125 C, and the branch ratio rises 4.3% from 27 to 125 C there.
     - The stacked-diode cascode follows the mirror's Vgs over temperature.
     - The branch ratio changes by +0.33 to +0.93% from 27 to 125 C at the five corners, within 1%. With the headers at W/L 8 (commit d245d92) CASCODE_OUT keeps 16, 32 and 73 mV at SS, 1.08 V and -40, 27 and 125 C, and the headers 62 mV at SS, 125 C, 1.08 V. The first two are listed misses. At W/L 5 the four figures were -14, -4, 30 and 41 mV. ``doc/sizing.rst`` records four sizes tried, and why a wider mirror was not kept. The mirror runs 10 uA a finger, four times L4's density, so that its gate lines charge within the start-up.
     - ``make branch-headroom`` (``doc/branch.rst``)
   * - L5
     - While the bypass is closed the kick must also charge the filter capacitor, and a bypass that opens at the start-up trip leaves the header current at 64 to 142% of final for microseconds.
     - The kick pulls BIAS_F, whose charge it is, until a header-sized sense reaches half its current, and the bypass stays closed until a ramp after the strong start has run, 73 to 100 ns after EN in the sizing script's figures.
     - At 600 ns the header current is within 1% of its DC value at all seven points on commit d245d92, the most 1.008 at SS, -40 C, 1.08 V (1.012 on commit 2584fe1, 1.027 on commit 4c76c77).
     - ``make iref-start``. The osc bench's comparison with the DC point is pending as ``build:bench:osc``.

Cases of the reviews of the reference's schematic
-------------------------------------------------

These cases came from the first schematic of the reference with ``hdr_mirror`` and the sizing script's stand-in ring. We list here those that are repaired, with the figures before the repair (commits 4c76c77, 7197617 and 9b46970) and after it (commits 2584fe1 and d245d92). L8, R3.3 and R3.4 are still open and keep their rows on ``signoff/pending``, and R3.3 has a row below with the figures of its new bench. R3.2 is repaired, but its long check misses by a little and stays listed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 22 20

   * - Case
     - Failing case
     - Fix
     - Figures before and after
     - Covered by
   * - L6
     - The filter's PMOS resistor, 0.15/2 um with its gate on VSS, is in weak inversion at SS, -40 C, 1.08 V. Its resistance follows BIAS_P and so the supply, the error of BIAS_F moves on a push step, and the chain pushes over the row there although each part met its own budget.
     - FILTER_R is a string of rhigh units of 0.5 by 20 um. The sizing script takes the fewest units that keep the corner at or below 100 kHz at every corner, six, and prints the error of BIAS_F at each corner beside 1 mV.
     - The chain's pushing at SS, -40 C, 1.08 V fell from 3.400 to 2.137% per 100 mV and the reference's share from 2.152 to 0.889%. The error's largest change on a step fell from 0.688 to 0.034 mV. The block's push bench on the schematic fell from 3.33 to 2.065% per 100 mV there. The script predicted +0.494 mV of error at FF, 125 C, 1.32 V and the chain gave +0.494 mV. On commit d245d92, with the larger current of L7, the chain pushes 2.344% there with a share of 1.023%, 0.023% over its budget and a listed miss, because CASCODE_OUT keeps only 16 mV (L4).
     - ``make chain-push`` (``doc/chain.rst``) and the pushing row of ``signoff run``
   * - R3.1
     - At FF, 125 C the minimum-length EN-low pull-up and the kick on BIAS_F leak about 6 nA through the filter's resistor, several times the header gates' current, and the error of BIAS_F reaches 2.3 mV.
     - BIAS_F has no pull-up of its own, since EN low now closes the bypass and BIAS_P's pull-up parks both lines. The kick stays on BIAS_F, where it acts on the header gates directly, but its source is lifted to VDD between kicks so that it carries no channel current.
     - BIAS_F - BIAS_P at FF, 125 C, 1.08 V fell from 2.28 to 0.61 mV at the DC point and from 2.26 to 0.60 mV in the chain. The largest error in the chain is 0.601 mV, inside 1 mV. BIAS_P still settles at SS, -40 C, 1.08 V in 19.0 ns, against 19.3 ns before, where the plan's own fix (the kick on BIAS_P) took 29.2 ns (``doc/iref.rst``).
     - ``make iref-law``, ``make chain-push``
   * - L7
     - The chain sits 3% above the frequency row's floor on the schematic, before wiring, the slicer's load and mismatch, because the rounded R1 and R2 give 388 uA of header current where the stage needs 424 uA for 1.0 GHz.
     - The sizing script asks the reference for the current of 1.0 GHz plus a stated wiring allowance of 3%, and rounds R1 and R2 by the larger of their slope error over 50 ppm/K and their frequency error over 2%. It chose 7 and 27 rppd units (10.90 uA, -772 ppm/K). The allowance stands until ring5's extraction measures it.
     - The chain at TT, 27 C, 1.2 V went from 0.937 GHz (commit 111fa23) to 1.023 GHz (commit d245d92). Under 20 mismatch samples it went from a mean of 0.934 GHz with a sigma of 2.10% (commit 6cfa107) to 1.0213 GHz, 0.85% below the 1.03 GHz asked, with a sigma of 2.28% and every sample from 0.979 to 1.070 GHz. On the block the frequency row went from 0.8948 GHz at 1.08 V, a miss, to 0.989 to 1.049 GHz, and the mismatch row from 3 of 20 samples under 0.9 GHz to 0.994 to 1.071 GHz. XREFERENCE of ``core_nmirror`` and Q1 set most of the sigma.
     - ``make ring-check``, ``make chain-sigma`` (``doc/chain_sigma.rst``) and the frequency rows of ``signoff run``
   * - R3.2
     - A drift or push run from the DC point with the ring kicked starts with VR at its DC value. When VR falls to the ring's oscillating mean, the step couples through the headers' Cgd into BIAS_F, and the filter holds that offset for its RC. In the review's case at FF, 1.08 V the runs read -2.5% of drift against +0.96% with the offset settled.
     - Each run of the chain drift and push benches and of the block's drift and push benches starts from a DC point in which ``.ic`` holds VR at the ring's oscillating mean, found by a first 15 ns run, and the ring nodes at alternate rails. ngspice releases them at t = 0.
     - The chain's drift is within 1.697% at every corner, temperature end and supply on commit f4723af (1.750% on commit f14f357). Against runs of 9 and 12 us at ff, 1.32 V, more than five RC of the filter, the 35 ns runs read the frequency 0.249% high at 125 C and 0.182% at 27 C, and the drift 0.068% high (commit 80c4fe7). The frequency at 125 C is over DR5's 0.2% and listed. With the HBTs at 1:1 the chain's drift reads +7.70 to -13.22% at tt, and the block's 7.22 to 13.99% at all 20 points.
     - ``make chain-drift``, ``make chain-drift-long`` and ``make chain-drift-fault`` (``doc/chain_drift.rst``)
   * - R3.3
     - The osc window between 30 and 50 ns reads the reference's start-up tail with the filter's bypass still closed. The review found the window's frequency 2.6% above the settled one at TT, 5.4% above at FF, 125 C, 5.4% below at FF, -40 C, 1.32 V and 2.0% below at SS, -40 C.
     - Not repaired. The header current must be within 1% of its DC value from 30 ns on at every start point, and the osc window's frequency within 1% of the settled block's. It is repaired together with L11 below.
     - ``make window-settle`` runs the whole block for 400 ns at the 20 points of the current row and at TT. On commit 04a7978's schematic the window reads 4.2% below the settled frequency at SS, 125 C, 1.08 V and 14.7% above at SS, 125 C, 1.32 V, and 19 of the 21 points are more than 1% off (``doc/ringosc.rst``). There is no figure after a repair yet.
     - ``make window-settle``, with two points in ``make window-settle-two`` inside ``make test``, each miss listed on ``signoff/pending``

Further cases found while building the reference
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - What we did
     - Covered by
   * - The pseudo-resistor carries the headers' gate current, about 1 nA. At 0.15/20 um it put BIAS_F up to 19.5 mV off BIAS_P at the DC point, and the law bench then missed the asked slope by up to 955 ppm/K.
     - FILTER_R became 0.15/2 um, which held BIAS_F within 2.3 mV of BIAS_P at every law point. It is now four rhigh units (L6 below), and BIAS_F is within 0.53 mV at every law point on commit d245d92.
     - ``make iref-law``, ``make branch-noise``
   * - With the supply ramping slowly in 10 us at -40 C, the filter's release runs before the supply is up, and 5 us after the ramp the header current was 0.536, 0.814 and 0.976 of its DC value at ss, tt and ff.
     - Not mended. The rhigh filter's shorter time constant brings these to 0.807, 0.904 and 0.985 on commit 2584fe1 and 0.813, 0.900 and 0.975 on commit d245d92. The release needs a condition on the supply (L8 and R3.4 of the review of the fixes).
     - The ramp points of ``make iref-start``, listed as misses on ``signoff/pending``.
   * - After 30 ns of EN low, CLK restarted at 0.313 GHz at TT, since node A stayed charged.
     - EN low now empties A and B and lifts PCORE and BIAS_P fast. CLK restarts at 1.036 GHz.
     - ``restart`` rows of ``signoff/texring.toml``
   * - With EN tied to VDD, CLK started up to 106 ns after a supply ramp, since only EN low armed the starts.
     - The sense nodes store to VDD, and the opamp's load doubled. At most 17.1 ns now.
     - ``powerup`` rows

Cases of the review of the block on schematic
---------------------------------------------

The review of the whole ``ringosc`` schematic and the review of its fixes raised L9 to L12 and R4.1 to R4.5. These are the rows that the work on the reference's settling from EN has reached so far. None is repaired, and the figures are those of commit 04a7978's schematic, run with the benches that now cover each case.

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 22 20

   * - Case
     - Failing case
     - Fix
     - Figures before and after
     - Covered by
   * - L11
     - The osc window reads an unsettled reference. At FS, -40 C, 1.08 V it read 1.671 GHz, 34.0% and 1.58 mA against 0.958 GHz, 44.3% and 0.87 mA settled.
     - The header current within 1% of its DC value from 30 ns after EN at every point of the current row and at the crossings, by a start-up that begins close to the final state (R4.1).
     - ``make iref-settle`` misses at all 26 points, with the header current 0.904 to 1.336 of its DC value at 30 ns. At FS, -40 C, 1.08 V it is 1.297, and ``make window-settle`` reads the block's window 1.0308 GHz, 43.2% and 0.930 mA there against 0.9477 GHz, 44.4% and 0.857 mA settled, since the opamp's larger load keeps it out of triode. There is no figure after a repair yet.
     - ``make iref-settle`` in ``make test``, ``make window-settle`` and ``make window-settle-two`` (``doc/iref.rst``, ``doc/ringosc.rst``)
   * - R4.1
     - The core loop cannot be made fast, because node A's capacitor holds the right-half-plane zero in the left half plane. A probe with four times the tail and two units on node A still needed about 30 ns to reach 1%.
     - The reference starts close to its final state. The strong start stops near the final current, PCORE and BIAS_P are preset from a replica branch within a few percent, and node A keeps its capacitor.
     - The loop bench reaches 1% of its response 69.0, 73.3, 88.1 and 47.0 ns after the pulse at SS, -40 C, TT, FF, 125 C and FF, -40 C, 1.32 V, with 2.2% undershoot at the last. Probes with less capacitance on node A or PCORE, caps on node B or a resistor with node A's units (not committed) did not settle within 1% in under 30 ns at all four points. The preset study gives the start's allowance. With every node held at its DC point for 5 ns and the tail boost and weak start held off, the header current is within 0.5% from 30 ns at four of five points, and an error of 6 mV on PCORE becomes 1.2 to 2.9% at 30 ns there. At SS, 125 C, 1.08 V the strong start outlasts the hold and the same preset is 9.9% high. With the tail boost and weak start acting as drawn the preset is 3.8 to 9.4% high. No replica branch is drawn yet.
     - ``make iref-loop`` and ``make iref-preset`` (``doc/iref.rst``)
   * - R4.4
     - A 5 ns BIAS_P line leaves no time to switch a boost off before 30 ns, and FF, 125 C is the slowest point of the line.
     - The line's time constant and the boost's switch-off time are sized together at SS, TT and FF, 125 C.
     - Not built. The preset study shows that the line left to the kick is 15 to 31% high at 30 ns with the core held at its DC point, and 1.3 to 2.3% high when it starts 6 mV low at the four points where the strong start ends within the hold. A probe of a diode of 2.5 times the main one on BIAS_P, fed from 2.5 times the mirror's output and switched off at 20 ns through its source (not committed), left the header current 35 to 41% high at 30 ns and BIAS_P 17 to 32 mV low, with the core held at its DC point for 5 ns. We did not separate the causes of that step.
     - ``make iref-preset``; the boost's own bench is not built

