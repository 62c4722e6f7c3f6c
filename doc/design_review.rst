Design review
=============

The design review of the plan found nine faults before any circuit was drawn. It worked by reading and hand calculation, with short ngspice probes on the kit's models, and each finding came with a fix that is now part of the design. This page keeps the project's own table of those findings. For each one it names the test or run that must show the fix at work, and where that test is not built yet, the row of ``signoff/pending`` that holds it open.

A second review read the plan and the specification again and raised two more cases. Nothing was simulated for them, and both concern the reference, which is not built yet. They are at the end of the page.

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
     - The osc bench at SS, -40 C, 1.08 V and at TT, printing tstart_ns and the settling time of BIAS_P beside the sizing script's figure. Pending as ``build:bench:osc``, ``build:block:reference`` and ``build:tool:sizing``.
   * - DR2
     - A PMOS slicer pair at the VR/2 threshold keeps about 0.06 V for its tail at SS, -40 C, 1.08 V, and CLK stops toggling.
     - high
     - Two slicers are built on schematic and compared, a VR-powered inverter with a level shifter and an AC-coupled PMOS pair biased near 0.2 V.
     - The osc bench at SS, -40 C, 1.08 V for both candidates with their margins. Pending as ``build:block:output``.
   * - DR3
     - The kit's npn13G2 cell has its own closed ring and the block ring encloses everything, so a check that each device lies in some ring cannot see a removed array ring.
     - high
     - The guard ring check holds each listed primitive cell to its own contacted tap ring of the right kind. Kit rings and block rings do not count.
     - The guard ring check (``checks/guard_ring.py``, described in ``doc/library.rst``). In ``make test-guard`` its cases ``kit_ring_only`` and ``block_ring_only`` print ``FAIL no closed ptap ring holds all 9 devices, the most one holds is 1`` for the array's cell, and ``own_ring_npn`` prints ok. ``make check-guard`` prints ok for all seven cells. The fault ``guard_ring_removed`` of ``signoff run`` passes, because its patched copy printed ``iref_npn: FAIL no closed ptap ring holds all 9 devices, the most one holds is 1``.
   * - DR4
     - With the HBT ratio at 1:1 the core has no operating point, and a dead ring would void the drift run instead of failing it.
     - medium
     - A start-up without hysteresis holds the core at its threshold current, and every bench counts crossings in a fixed window, so a stopped ring prints f = 0.
     - The drift bench on schematic with the 1:1 patch at every drift point. Pending as ``build:fault:hbt_ratio_1to1``.
   * - DR5
     - A 12 ns drift or push run ends before the reference loop settles and carries about 1.8% of error.
     - medium
     - Each transient runs 35 ns and the window starts five loop time constants after the kick.
     - Drift at FF, 125 C, 1.32 V and SS, -40 C, 1.08 V in both lengths, with the difference under 0.2%. Pending as ``build:bench:drift`` and ``build:bench:push``.
   * - DR6
     - Reference noise reaches the headers inside the 20 MHz loop and sets the phase noise near -80 dBc/Hz, which neither planned estimate sees.
     - medium
     - BIAS_P reaches the headers through a low-pass filter at or below 100 kHz. ``hdr_mirror`` therefore has the diode gate BIAS_P and the header gate BIAS_F as separate ports.
     - The pn bench with the reference's noise sources on and off, and the long characterisation run. Pending as ``build:bench:phase_noise`` and ``build:bench:isf``.
   * - DR7
     - The first CI budget assumed twice the simulation rate that a probe of the block's size reached.
     - medium
     - Rows share runs, signoff runs decks on every core, and the budget is redone from the first timed extracted run.
     - The first sign-off of the extracted ringosc on a 2-core machine. Pending as ``build:block:ringosc``.
   * - DR8
     - At SS, -40 C, 1.08 V the 8/0.5 um header sits at its knee and pushes 3.1% per 100 mV.
     - medium
     - Headers about three times wider per microampere. ``hdr_mirror`` has 120 um of width at a length of 1.5 um for each 80 uA header (design review L2) against 8 um at 0.5 um for 45 uA in the probe.
     - The push bench at SS, -40 C, 1.08 V. Pending as ``build:bench:push``.
   * - DR9
     - The last cycles of a 30 ns osc run fall inside a start-up that may legally last until 21 ns.
     - low
     - The osc run lasts 50 ns and its figures come from the cycles after 30 ns.
     - The osc bench printing the start of its window beside tstart_ns. Pending as ``build:bench:osc``.

Cases of the second review
--------------------------

Both cases hold for the plan as it is written. Neither has been simulated, because the reference and the benches that would show them are not built. We carry each as a rule for the reference and its benches, stated in the pending rows ``build:block:reference`` and ``build:bench:osc``.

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
