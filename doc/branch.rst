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

The table gives the slopes from ``make branch-supply`` on commit e95e340, in % per 100 mV.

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
     - +1.51
     - +1.29
     - +0.22
     - +7.96
     - +5.33
   * - tt, -40 C, 0.76 V
     - 1.26 to 1.32 V
     - +0.95
     - +0.77
     - +0.18
     - +6.00
     - +4.37
   * - tt, 125 C, 0.76 V
     - 1.08 to 1.14 V
     - +1.21
     - +1.01
     - +0.19
     - +5.98
     - +3.97
   * - tt, 125 C, 0.76 V
     - 1.26 to 1.32 V
     - +0.70
     - +0.54
     - +0.16
     - +4.44
     - +3.29
   * - ss, -40 C, 0.83 V
     - 1.08 to 1.14 V
     - +2.07
     - +1.77
     - +0.31
     - +9.28
     - +5.76
   * - ss, -40 C, 0.83 V
     - 1.26 to 1.32 V
     - +1.11
     - +0.91
     - +0.19
     - +6.59
     - +4.67
   * - ss, 125 C, 0.83 V
     - 1.08 to 1.14 V
     - +1.99
     - +1.77
     - +0.22
     - +7.52
     - +4.38
   * - ss, 125 C, 0.83 V
     - 1.26 to 1.32 V
     - +0.83
     - +0.66
     - +0.17
     - +4.91
     - +3.53
   * - ff, -40 C, 0.71 V
     - 1.08 to 1.14 V
     - +1.29
     - +1.09
     - +0.20
     - +7.17
     - +4.93
   * - ff, -40 C, 0.71 V
     - 1.26 to 1.32 V
     - +0.87
     - +0.70
     - +0.17
     - +5.56
     - +4.08
   * - ff, 125 C, 0.65 V
     - 1.08 to 1.14 V
     - +0.84
     - +0.65
     - +0.18
     - +4.98
     - +3.62
   * - ff, 125 C, 0.65 V
     - 1.26 to 1.32 V
     - +0.59
     - +0.43
     - +0.15
     - +3.99
     - +3.06

The cascoded branch adds 0.15 to 0.31% per 100 mV to the ideal slope, the most at ss, -40 C on the first step, so all twelve steps are within the limit. The first landing's mirror added 3.1 to 5.8% at the same points, which is the fault that L1 describes. What remains of the header current's slope is the headers' own, 0.4 to 1.8% per 100 mV at a fixed VR, which the ring's feedback on VR changes and the push row decides.

Headroom and branch ratio (L4)
------------------------------

``benches/branch/headroom_tt.sp`` and its ss, ff, sf and fs twins run the DC point at -40, 27 and 125 C at the corner's own supply (1.08 V at ss, 1.32 V at ff and 1.2 V elsewhere). Two more points are cheap and close the supply ends, ss at 125 C and 1.32 V and ff at -40 C and 1.08 V. At each point the deck prints Vds and PSP's saturation voltage ``vdss`` of the four devices of ``core_nmirror``, of the DIODE and of the five headers. ngspice names the kit's OSDI instance by the path of subcircuits above it, so REFERENCE's figure is ``@n.xmirror.xreference.nsg13_lv_nmos[vdss]``. The checker holds every margin Vds - Vdsat to at least 50 mV.

The branch ratio is the summed header current over the 20 uA copy current. The checker compares it at 125 C with its value at 27 C, holding the change within 1%, and prints the ideal twin's change beside it. The 27 C point uses the supply and VR of the 125 C point, so that only the temperature changes between the two.

The margins from ``make branch-headroom`` on commit e95e340, in mV, are these. The five headers had the same margin at every point, so the table gives it once. Points marked with an asterisk use the VR of the nearest temperature of their corner, or at 27 C that of 125 C.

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
     - 248
     - 191
     - 367
     - 298
   * - tt, 27 C, 1.2 V *
     - 198
     - 238
     - 196
     - 202
     - 323
     - 271
   * - tt, 125 C, 1.2 V *
     - 110
     - 149
     - 113
     - 238
     - 241
     - 232
   * - ss, -40 C, 1.08 V
     - 297
     - 342
     - 283
     - **-14**
     - 413
     - 108
   * - ss, 27 C, 1.08 V *
     - 243
     - 288
     - 231
     - **-4**
     - 370
     - 80
   * - ss, 125 C, 1.08 V *
     - 155
     - 200
     - 148
     - **30**
     - 289
     - **41**
   * - ss, 125 C, 1.32 V *
     - 155
     - 200
     - 158
     - 265
     - 289
     - 281
   * - ff, -40 C, 1.32 V
     - 209
     - 245
     - 213
     - 398
     - 319
     - 468
   * - ff, 27 C, 1.32 V *
     - 155
     - 191
     - 162
     - 410
     - 275
     - 502
   * - ff, 125 C, 1.32 V
     - 67
     - 101
     - 79
     - 448
     - 192
     - 464
   * - ff, -40 C, 1.08 V
     - 209
     - 245
     - 206
     - 162
     - 319
     - 228
   * - sf, -40 C, 1.2 V *
     - 274
     - 318
     - 270
     - 194
     - 343
     - 298
   * - sf, 27 C, 1.2 V *
     - 220
     - 263
     - 218
     - 206
     - 299
     - 271
   * - sf, 125 C, 1.2 V *
     - 132
     - 174
     - 135
     - 242
     - 217
     - 233
   * - fs, -40 C, 1.2 V *
     - 230
     - 269
     - 228
     - 188
     - 390
     - 298
   * - fs, 27 C, 1.2 V *
     - 176
     - 214
     - 176
     - 199
     - 347
     - 270
   * - fs, 125 C, 1.2 V *
     - 88
     - 125
     - 93
     - 235
     - 265
     - 231

Eight of the 170 margins miss, all at ss and 1.08 V. CASCODE_OUT is out of saturation at -40 and 27 C (Vds 0.117 V against a Vdsat of 0.132 V at -40 C) and keeps 30 mV at 125 C. At -40 C its drain BIAS_P sits 0.556 V below the supply, and its source NOUT sits at the Vgs of OUTPUT, 0.407 V above ground, which leaves 0.117 V. The five headers keep 41 mV at ss, 125 C, 1.08 V, but that point uses the VR of -40 C, 0.83 V, and the ring's rail is lower when hot, as it is at ff. It is a miss of the bench as it stands and may not be one of the ring.

The branch ratio changes by less than 1% from 27 to 125 C at every corner.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Branch ratio at 125 C over 27 C
     - Ideal DIODE current
   * - tt, 1.2 V
     - +0.58%
     - +0.35%
   * - ss, 1.08 V
     - +0.69%
     - +0.41%
   * - ff, 1.32 V
     - +0.33%
     - +0.09%
   * - sf, 1.2 V
     - +0.57%
     - +0.34%
   * - fs, 1.2 V
     - +0.59%
     - +0.35%

The branch itself adds 0.23 to 0.28% of this, and the rest is the headers' own change at a fixed VR.

Against the sizing script
-------------------------

The sizing script predicts the same margins from its characterisation decks (``doc/sizing.rst``). The table sets its figures from ``make size`` beside the bench's, at TT, 27 C, 1.2 V and at the two ends that the script covers, in mV.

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
     - 293
     - 271
     - 118
     - 108
     - 483
     - 464
   * - REFERENCE
     - 148
     - 198
     - 257
     - 297
     - 3
     - 67
   * - CASCODE_IN
     - 180
     - 238
     - 296
     - 342
     - 25
     - 101
   * - OUTPUT
     - 148
     - 196
     - 257
     - 283
     - 3
     - 79
   * - CASCODE_OUT
     - 313
     - 202
     - 72
     - -14
     - 598
     - 448

The headers agree within 22 mV, and the difference is mostly VR, which the script takes from its stand-in ring (0.737 V at TT) and the bench fixes (0.76 V). The mirror does not agree, because the script models a different branch from the one on the schematic. Its characterisation deck runs 10 uA into two units of two fingers, 2.5 uA a finger, as the branch had before the reference was designed, while ``core_nmirror`` now takes 20 uA into one unit, 10 uA a finger. At four times the current density REFERENCE's Vgs at ss, -40 C is 0.421 V in the bench against 0.355 V in the script, so the script overstates CASCODE_OUT's room by 86 mV there and understates REFERENCE's at the hot end. The script's constants for the branch current and the mirror's input units have to follow the schematic before its margins can be trusted.
