The BIAS_P branch
=================

The BIAS_P branch carries the reference's current to the ring's headers. The copy device COPY of the reference passes 20 uA into NCOPY of ``core_nmirror``, a cascoded NMOS mirror whose cascode gate comes from a stacked diode in its input branch. Its output sinks 100 uA from BIAS_P, where the diode-connected DIODE of ``hdr_mirror`` sets the gate line of the five headers, each of which passes 80 uA into the ring's rail VR. Design review L1 asks that this branch make the header current follow the supply no more than an ideal BIAS_P current would, and L4 asks that every device of it stay in saturation and that its current ratio hold over temperature. This page describes the two benches that check this and what they found.

The bench circuit
-----------------

Both benches simulate the branch alone, without the rest of the reference and without the ring. Their circuit is ``benches/branch/branch.inc``, which instantiates the cells by name from ``cells/core_nmirror.spice`` and ``cells/hdr_mirror.spice``.

.. list-table::
   :header-rows: 1

   * - Part
     - Connection
   * - copy current
     - ideal 20 uA into NCOPY of ``core_nmirror``
   * - ``core_nmirror``
     - output BIAS_P into the DIODE of ``hdr_mirror``
   * - ``hdr_mirror``
     - BIAS_F tied to BIAS_P, the five headers into one fixed VR
   * - ideal twin
     - a second ``hdr_mirror`` whose DIODE takes an ideal 100 uA, into the same VR

The ideal twin shows what the headers do on their own, so that the difference between the two is the branch's share. The fixed VR stands in for the ring, whose rail would settle where the ring draws the header current. We use 0.76 V at tt, sf and fs, 0.83 V at ss, 0.71 V at ff and -40 C and 0.65 V at ff and 125 C. A point for which no VR is given takes the value of the nearest temperature of its corner, and the benches mark each such point. So tt, sf and fs at -40 and 125 C use their 27 C value, and ss at 125 C uses the value of -40 C.

The corners are those of ``signoff/texring.limits.toml``. The branch holds only MOS devices, so only the MOS models change with the corner. The checker ``checks/branch.tcl`` writes the points of every run into ``build/branch/`` from the limits file, and reads the runs back.

Running the benches
-------------------

The checker takes ``--points DIR`` (write the decks' points), ``--supply DIR``, ``--headroom DIR`` or ``--noise DIR --sizing RUNS``, each naming the folder of the runs. ``make branch-supply`` runs the supply sweep and ``make branch-headroom`` the headroom runs, two decks at a time, and each took under one second of wall time on commit e95e340. Each deck prints its figures as ``name = value`` into ``build/branch/``, and the checker prints every figure beside its limit. A figure outside its limit is printed as ``MISS`` and the checker exits with status 2, which the Makefile lets pass so that CI goes on and the miss can be listed in ``signoff/pending``. A run file that is missing, holds a line that is not a figure, or lacks a figure the checker needs makes it exit with status 1, and the target fails. ``make test`` runs both targets, and ``make test-branch`` runs the checker's own tests (``tests/branch.test``).

The headroom target also compares the margins at TT, 27 C, 1.2 V with those the sizing script writes into ``build/sizing/predictions.txt``, and lists a device whose two margins are more than a factor of two apart. On commit 6aaf9cb the bench gave 198, 238, 196 and 202 mV on REFERENCE, CASCODE_IN, OUTPUT and CASCODE_OUT and 271 mV on the headers, against 198, 238, 198, 202 and 293 mV from the script.

Supply sensitivity (L1)
-----------------------

``benches/branch/supply_tt.sp``, ``supply_ss.sp`` and ``supply_ff.sp`` sweep VDD from 1.08 to 1.32 V in steps of 60 mV at -40 and 125 C. The checker turns the change of the summed header current over one step into a slope in % per 100 mV, for the first step (1.08 to 1.14 V) and the last (1.26 to 1.32 V), and holds the branch's slope within 0.5% per 100 mV of the ideal twin's. A branch that falls below the ideal slope by more than that misses too.

The same decks also run the branch of the first landing, a plain 1:5 mirror of 2/1 um units at 10 uA into a 50 uA DIODE and headers of 2.5/0.5 um fingers, copied from commit d907c61 into ``benches/branch/first_landing.inc``. It is printed beside the cascoded branch for the history of L1 and held to no limit.

The table gives the slopes from ``make branch-supply`` on commit d245d92, in % per 100 mV.

.. list-table::
   :header-rows: 1

   * - Corner, temperature, VR
     - Step
     - Branch
     - Ideal DIODE current
     - Added by the branch
     - First landing
     - Added by its mirror
   * - tt, -40 C, 0.76 V
     - 1.08 to 1.14 V
     - +1.53
     - +1.31
     - +0.21
     - +7.96
     - +5.33
   * - tt, -40 C, 0.76 V
     - 1.26 to 1.32 V
     - +0.99
     - +0.81
     - +0.17
     - +6.00
     - +4.37
   * - tt, 125 C, 0.76 V
     - 1.08 to 1.14 V
     - +1.11
     - +0.92
     - +0.19
     - +5.98
     - +3.97
   * - tt, 125 C, 0.76 V
     - 1.26 to 1.32 V
     - +0.69
     - +0.54
     - +0.15
     - +4.44
     - +3.29
   * - ss, -40 C, 0.83 V
     - 1.08 to 1.14 V
     - +1.98
     - +1.74
     - +0.24
     - +9.28
     - +5.76
   * - ss, -40 C, 0.83 V
     - 1.26 to 1.32 V
     - +1.14
     - +0.95
     - +0.19
     - +6.59
     - +4.67
   * - ss, 125 C, 0.83 V
     - 1.08 to 1.14 V
     - +1.63
     - +1.42
     - +0.20
     - +7.52
     - +4.38
   * - ss, 125 C, 0.83 V
     - 1.26 to 1.32 V
     - +0.80
     - +0.64
     - +0.16
     - +4.91
     - +3.53
   * - ff, -40 C, 0.71 V
     - 1.08 to 1.14 V
     - +1.32
     - +1.12
     - +0.20
     - +7.17
     - +4.93
   * - ff, -40 C, 0.71 V
     - 1.26 to 1.32 V
     - +0.90
     - +0.74
     - +0.16
     - +5.56
     - +4.08
   * - ff, 125 C, 0.65 V
     - 1.08 to 1.14 V
     - +0.81
     - +0.63
     - +0.17
     - +4.98
     - +3.62
   * - ff, 125 C, 0.65 V
     - 1.26 to 1.32 V
     - +0.58
     - +0.43
     - +0.15
     - +3.99
     - +3.06

The cascoded branch adds 0.15 to 0.24% per 100 mV to the ideal slope, the most at ss, -40 C on the first step, so all twelve steps are within the limit. With the 4/1 um unit and headers at W/L 5 (commit e95e340) it added 0.15 to 0.31%. The first landing's mirror added 3.1 to 5.8% at the same points, which is the fault that L1 describes. What remains of the header current's slope is the headers' own, 0.4 to 1.8% per 100 mV at a fixed VR, which the ring's feedback on VR changes and the push row decides.

Headroom and branch ratio (L4)
------------------------------

``benches/branch/headroom_tt.sp`` and its ss, ff, sf and fs twins run the DC point at -40, 27 and 125 C at the corner's own supply (1.08 V at ss, 1.32 V at ff and 1.2 V elsewhere). Two more points are cheap and close the supply ends, ss at 125 C and 1.32 V and ff at -40 C and 1.08 V. At each point the deck prints Vds and PSP's saturation voltage ``vdss`` of the four devices of ``core_nmirror``, of the DIODE and of the five headers. ngspice names the kit's OSDI instance by the path of subcircuits above it, so REFERENCE's figure is ``@n.xmirror.xreference.nsg13_lv_nmos[vdss]``. The checker holds every margin Vds - Vdsat to at least 50 mV.

The branch ratio is the summed header current over the 20 uA copy current. The checker compares it at 125 C with its value at 27 C, holding the change within 1%, and prints the ideal twin's change beside it. The 27 C point uses the supply and VR of the 125 C point, so that only the temperature changes between the two.

The margins from ``make branch-headroom`` on commit d245d92, in mV, are these. The five headers had the same margin at every point, so the table gives it once. Points marked with an asterisk use the VR of the nearest temperature of their corner, or at 27 C that of 125 C.

.. list-table::
   :header-rows: 1

   * - Point
     - REFERENCE
     - CASCODE_IN
     - OUTPUT
     - CASCODE_OUT
     - DIODE
     - HEADER1 to 5
   * - tt, -40 C, 1.2 V *
     - 251
     - 293
     - 249
     - 222
     - 353
     - 315
   * - tt, 27 C, 1.2 V *
     - 198
     - 238
     - 198
     - 238
     - 306
     - 290
   * - tt, 125 C, 1.2 V *
     - 110
     - 149
     - 115
     - 282
     - 218
     - 253
   * - ss, -40 C, 1.08 V
     - 297
     - 342
     - 285
     - **16**
     - 399
     - 125
   * - ss, 27 C, 1.08 V *
     - 243
     - 288
     - 233
     - **32**
     - 352
     - 99
   * - ss, 125 C, 1.08 V *
     - 155
     - 200
     - 150
     - 73
     - 265
     - 62
   * - ss, 125 C, 1.32 V *
     - 155
     - 200
     - 159
     - 309
     - 265
     - 302
   * - ff, -40 C, 1.32 V
     - 209
     - 245
     - 214
     - 429
     - 305
     - 485
   * - ff, 27 C, 1.32 V *
     - 155
     - 191
     - 163
     - 446
     - 258
     - 520
   * - ff, 125 C, 1.32 V
     - 67
     - 101
     - 81
     - 491
     - 169
     - 485
   * - ff, -40 C, 1.08 V
     - 209
     - 245
     - 207
     - 192
     - 305
     - 246
   * - sf, -40 C, 1.2 V *
     - 274
     - 318
     - 271
     - 224
     - 329
     - 315
   * - sf, 27 C, 1.2 V *
     - 220
     - 263
     - 219
     - 241
     - 282
     - 290
   * - sf, 125 C, 1.2 V *
     - 132
     - 174
     - 137
     - 285
     - 193
     - 254
   * - fs, -40 C, 1.2 V *
     - 230
     - 269
     - 229
     - 219
     - 376
     - 315
   * - fs, 27 C, 1.2 V *
     - 176
     - 214
     - 177
     - 235
     - 329
     - 289
   * - fs, 125 C, 1.2 V *
     - 88
     - 125
     - 94
     - 278
     - 242
     - 253

Two of the 170 margins miss. CASCODE_OUT keeps 16 mV at ss, -40 C, 1.08 V (Vds 0.147 V against a Vdsat of 0.131 V) and 32 mV at 27 C, where its drain BIAS_P sits a PMOS Vsg below the supply and its source NOUT at the Vgs of OUTPUT. On commit e95e340, with headers at W/L 5, eight margins missed at ss and 1.08 V. CASCODE_OUT had -14, -4 and 30 mV at -40, 27 and 125 C and the headers 41 mV at 125 C. ``doc/sizing.rst`` gives the sizes we tried and why the headers became W/L 8 while the mirror unit stayed 4/1 um. The headers' point at ss, 125 C uses the VR of -40 C, 0.83 V, while the ring's rail is lower when hot, so the bench there is harsher than the ring.

The branch ratio changes by less than 1% from 27 to 125 C at every corner, on the same commit.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Branch ratio at 125 C over 27 C
     - Ideal DIODE current
   * - tt, 1.2 V
     - +0.63%
     - +0.38%
   * - ss, 1.08 V
     - +0.93%
     - +0.66%
   * - ff, 1.32 V
     - +0.33%
     - +0.08%
   * - sf, 1.2 V
     - +0.62%
     - +0.38%
   * - fs, 1.2 V
     - +0.64%
     - +0.39%

The branch itself adds 0.24 to 0.27% of this, and the rest is the headers' own change at a fixed VR.

Against the sizing script
-------------------------

The sizing script predicts the same margins from its characterisation decks (``doc/sizing.rst``). The table sets its figures from ``make size`` beside the bench's, at TT, 27 C, 1.2 V and at the two ends that the script covers, in mV, both on commit d245d92.

.. list-table::
   :header-rows: 1

   * - Device
     - tt, 27 C, 1.2 V, script
     - bench
     - ss, -40 C, 1.08 V, script
     - bench
     - ff, 125 C, 1.32 V, script
     - bench
   * - HEADER
     - 312
     - 290
     - 136
     - 125
     - 503
     - 485
   * - REFERENCE
     - 198
     - 198
     - 297
     - 297
     - 67
     - 67
   * - CASCODE_IN
     - 238
     - 238
     - 342
     - 342
     - 101
     - 101
   * - OUTPUT
     - 198
     - 198
     - 297
     - 285
     - 67
     - 81
   * - CASCODE_OUT
     - 238
     - 238
     - 11
     - 16
     - 498
     - 491

The mirror agrees within 14 mV. The script runs the mirror at the schematic's density and takes OUTPUT's drain at REFERENCE's Vgs, so OUTPUT and CASCODE_OUT differ from the bench by the few millivolts by which the cascode does not copy that Vgs. The headers differ by up to 22 mV, mostly through VR, which the script takes from its stand-in ring (0.737 V at TT) and the bench fixes (0.76 V). On commit e95e340 the script still ran the mirror at a quarter of the schematic's density and overstated CASCODE_OUT's room at ss, -40 C by 86 mV.
