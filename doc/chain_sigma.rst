The chain's frequency under mismatch
====================================

Device mismatch spreads the oscillator's frequency from one die to the next, and the specification's frequency row must hold over the mismatch samples as well as at the corners. This page describes a study that splits that spread between groups of devices in the chain of reference, headers and ring, so that we know where more area buys the most. It answers item 5 of issue 15. We describe the bench first, then how the kit switches mismatch on and off, then the results and the devices that set most of the sigma.

The bench circuit
-----------------

The chain is the one of the chain push bench (``doc/chain.rst``). It holds ``iref``, ``hdr_mirror`` and ``ring5`` wired as in ``ringosc`` without the slicer, with EN tied to VDD, at tt, 27 C and 1.2 V. A zero-volt source carries the BIAS_P branch current from the reference to the headers' diode.

Each run takes the kit's mismatch libraries (``mos_tt_mismatch``, ``hbt_typ_mismatch``, ``res_typ_mismatch`` and ``cap_typ_mismatch``) and one seed from 1 to 20, set by ``.option seed``. It is run the way the chain push bench runs a point. A 15 ns transient from VR held at 0.75 V gives the mean of VR from 7 to 15 ns, and a 35 ns transient then starts from that mean with the ring kicked. The frequency is counted from 20 to 35 ns on N1 at half the held VR by the crossing counter of the block's benches. The run also records the BIAS_P current at its DC point.

How the kit draws mismatch
--------------------------

We read the kit's ngspice models under ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``. In the mismatch libraries each device's subcircuit draws its own random values when ngspice expands the netlist, so every instance gets its own draw, also inside our sub-cells.

.. list-table::
   :header-rows: 1

   * - Device
     - What is drawn
     - How it scales
   * - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - threshold shift ``delvto`` (3.9 mV for the NMOS, 2.2 mV for the PMOS), mobility factor ``factuo`` (0.5% and 0.33%), and W and L (4 nm and 2 nm)
     - ``delvto`` and ``factuo`` over the square root of m W L in um2. W and L are drawn once for the instance, and their sigma does not fall with m.
   * - ``npn13G2``
     - area factor, 10%
     - once for each instance, whatever its Nx
   * - ``rppd``, ``rhigh``
     - sheet resistance, W and L through the r3_cmc model's manual mismatch
     - the r3_cmc model's own area scaling, each term set by a number of standard deviations drawn as ``gauss(1, 1, 1)``
   * - ``cap_cmim``
     - capacitance, 1%
     - over the square root of the area in um2

Every one of these draws takes ``(mm_ok != 1 ? 0 : 1)`` as its sigma, and each subcircuit has ``mm_ok=1`` by default. We switch a device's mismatch off by adding ``mm_ok=0`` to its instance line in a copy of the cell. With a sigma of zero, ngspice returns the nominal value and draws no random number. Two things follow from this, and both shape how the results are read.

First, the devices that keep their mismatch do not get the draws they get when every device keeps it, because the devices switched off before them no longer use up their numbers. Each group's 20 samples are therefore a fresh draw of that group alone, and the groups' variances add up to the whole only within the sampling error of 20 samples. The table gives that error with each sum.

Second, the resistors are not at their typical value with ``mm_ok=0``. The number of standard deviations is ``gauss(1, 1, 1)``, whose mean is 1, so the mismatch library moves each of a resistor's three terms by one standard deviation on average, and ``mm_ok=0`` leaves them at exactly that offset. One-off decks outside the make target, on one 1.0/11.6 um rppd unit, read 3057.3 Ohm with ``mm_ok=0`` and 3050.3 Ohm with the typical library, and 200 seeds of the mismatch library had a mean of 3057.1 Ohm. The same decks found the MOS, npn and MIM devices with ``mm_ok=0`` equal to the typical library. Switching a group off with ``mm_ok=0`` thus keeps every resistor at the mean of its own distribution, which is what a split of the variance needs. The typical library would instead move the resistors' mean between groups.

The groups
----------

Each group keeps the mismatch of the devices it names, and every other kit device in the chain gets ``mm_ok=0``. The script refuses cells whose devices its part lists do not split exactly once.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices that keep their mismatch
   * - everything
     - all devices, the cells as written
   * - none
     - no device
   * - iref
     - the reference's own devices and its sub-cells ``iref_pair``, ``iref_npn``, ``iref_cc``, ``iref_r1`` and ``iref_r2``, without ``core_nmirror``
   * - core_nmirror
     - the 1:5 NMOS mirror of the BIAS_P branch
   * - hdr_mirror
     - the BIAS_P diode and the five headers
   * - ring5
     - the ten ring devices
   * - iref_pair, iref_npn, iref_cc, iref_r1, iref_r2
     - the devices of that sub-cell
   * - iref_mirror
     - the core PMOS devices XCORE_A, XCORE_B and XCOPY
   * - iref_load
     - the opamp's PMOS load XLOAD_A and XLOAD_B
   * - iref_rest
     - every other device of ``iref`` itself (tail, start-up, kick, bypass, filter and capacitors)
   * - nmirror_reference, nmirror_output
     - XREFERENCE and XOUTPUT of ``core_nmirror``
   * - nmirror_cascodes
     - XCASCODE_IN and XCASCODE_OUT of ``core_nmirror``
   * - iref_npn_q1, iref_npn_q2
     - Q1, and the eight Q2 units

The first four groups after none split everything. The reference's group leaves out ``core_nmirror``, which the plan counts as part of the reference, so that the split stays exact. The reference's eight parts split iref, the mirror's three split core_nmirror, and Q1 and Q2 split iref_npn.

Two cross-checks test the method. Under none, no random number is drawn, so every seed runs the same circuit and must give the same frequency. Everything runs the cells as written through copies, so a run of the plain cells with the mismatch libraries and seed 1 must give the frequency of everything's seed 1. The script fails when either differs by more than 0.01%, which is under the smallest sigma in the results.

Running it
----------

``make chain-sigma`` writes the cell copies of each group under ``build/chain_sigma/cells/`` and a deck for each run under ``build/chain_sigma/decks/``, runs the decks two at a time with the shared part ``benches/chain/sigma.inc``, and prints the table into ``build/chain_sigma/table.txt``. There are 382 runs, 20 for each of the 19 groups, one with the typical libraries and one of the plain cells. A deck names a digest of its cell copies and is rewritten only when they change, so make reruns only what changed. The target stays outside ``make test``. Its first run, of the first fourteen groups, took 102 minutes of user CPU time, and the run that added the last five took 36, both measured with ``/usr/bin/time`` around ``make chain-sigma``. The whole study thus takes about 140 CPU minutes, or 70 minutes on two jobs.

The script (``benches/chain/sigma.py``) exits with status 1 when a run is missing, ends before 35 ns, holds a line it cannot read, or lacks the BIAS_P current, when a ring stops, and when a cross-check fails. ``make test-chain-sigma`` runs its tests (``tests/chain_sigma.py``) on made-up runs and cells built from ``tests/cases/chain_sigma/`` and ``tests/fixtures/chain_sigma/``, and ``make test`` runs them.

Results
-------

The table gives the figures of ``make chain-sigma`` on commit 6cfa107. The decks of the first fourteen groups have been the same since commit 961f2cf and those of the last five since commit 507b3d4, and make kept their runs. The sigma is the sample standard deviation of the 20 frequencies over their mean. The share is the group's variance over everything's. The last column is everything's sigma if the group's area grew fourfold, scaled by Pelgrom's law and not run (see below).

.. list-table::
   :header-rows: 1

   * - Group
     - Mean (GHz)
     - Sigma (%)
     - Share of the variance
     - Everything at 4x area (%)
   * - everything
     - 0.93404
     - 2.096
     - 1.000
     -
   * - none
     - 0.93148
     - 0.000
     - 0.000
     -
   * - iref
     - 0.93526
     - 1.253
     - 0.358
     - 1.764
   * - core_nmirror
     - 0.92803
     - 1.524
     - 0.529
     - 1.580
   * - hdr_mirror
     - 0.93103
     - 0.177
     - 0.007
     - 2.090
   * - ring5
     - 0.93173
     - 0.334
     - 0.025
     - 2.074
   * - iref_pair
     - 0.93264
     - 0.653
     - 0.097
     - 2.011
   * - iref_npn
     - 0.93600
     - 1.101
     - 0.276
     - 1.845
   * - iref_cc
     - 0.93148
     - 0.000
     - 0.000
     - 2.096
   * - iref_r1
     - 0.93128
     - 0.038
     - 0.000
     - 2.095
   * - iref_r2
     - 0.93127
     - 0.128
     - 0.004
     - 2.092
   * - iref_mirror
     - 0.93152
     - 0.736
     - 0.123
     - 1.987
   * - iref_load
     - 0.93034
     - 0.581
     - 0.077
     - 2.029
   * - iref_rest
     - 0.93151
     - 0.037
     - 0.000
     - 2.095
   * - nmirror_reference
     - 0.92902
     - 1.173
     - 0.313
     - 1.808
   * - nmirror_output
     - 0.93249
     - 0.526
     - 0.063
     - 2.041
   * - nmirror_cascodes
     - 0.93140
     - 0.038
     - 0.000
     - 2.095
   * - iref_npn_q1
     - 0.93621
     - 1.043
     - 0.248
     - 1.872
   * - iref_npn_q2
     - 0.93070
     - 0.340
     - 0.026
     - 2.073

The 20 frequencies of everything run from 0.90262 to 0.96399 GHz. The run also printed each group's BIAS_P current with its sigma, which is 2.636% under everything and zero under hdr_mirror and ring5, as it must be, since neither sets the branch current.

The shares add up as variances about as well as 20 samples allow. The sample variance of 20 normal samples has a relative standard error of sqrt(2/19), about a third, and each group is drawn apart, so the script gives the standard error of each sum.

.. list-table::
   :header-rows: 1

   * - Whole
     - Its share
     - Sum of its parts' shares
     - Standard error of the sum
   * - everything
     - 1.000
     - 0.919
     - 0.363
   * - iref
     - 0.358
     - 0.578
     - 0.215
   * - core_nmirror
     - 0.529
     - 0.377
     - 0.160
   * - iref_npn
     - 0.276
     - 0.274
     - 0.120

Every sum lies within about one standard error of its whole. The iref group's own sample likely came out low, and its parts' sum is the better estimate of the reference's share.

Both cross-checks passed. The 20 seeds under none gave one frequency, 0.931477 GHz, to the last printed digit, and the plain cells with seed 1 gave 0.951154 GHz, the frequency of everything's seed 1. The typical libraries gave 0.93319 GHz with 97.646 uA of BIAS_P current, and none ran 0.184% below it. That difference is the resistors' fixed offset described above, which moves the reference's current.

Which devices set the sigma
---------------------------

Two devices set most of the sigma, and both sit in the path of the BIAS_P current, whose sigma the frequency follows at about 0.8 of its size.

The largest is the input device XREFERENCE of ``core_nmirror``, two 4/1 um fingers carrying the 20 uA copy current, with 0.313 of the variance. Its output device XOUTPUT, ten such fingers, adds 0.063, and the cascodes add nothing. By the kit's scaling the threshold variance of the two goes as one over their areas, 8 against 40 um2, so we expect a ratio of 5 between them, and the runs gave 0.313 against 0.063.

The second is Q1 of ``iref_npn`` with 0.248. The kit draws a 10% area factor for each npn instance whatever its size, so Q1 alone carries eight times the variance of the mean of the eight Q2 units, and the runs gave 0.248 against 0.026. After these come the reference's core PMOS devices (0.123), its opamp pair (0.097) and the opamp's load (0.077). The ring, the headers, the resistor strings and all capacitors together stay under 0.04.

By Pelgrom's law the sigma of a mismatch parameter goes as one over the square root of the area, so fourfold area halves a group's sigma and leaves a quarter of its variance. This is a scaling of the measured shares against the sum of everything's four parts, not a run. On it, everything's sigma of 2.096% would fall to 1.580% with ``core_nmirror`` fourfold, to 1.845% with ``iref_npn`` fourfold and to 1.764% with the reference's group fourfold. We suggest the mirror first. Its four devices hold 96 um2 of gate area today, so fourfold adds 288 um2 of gate area, and all four must grow together to keep the 1:5 ratio.

The kit's models bound how the area can grow. For a MOS device, growing m shrinks only the threshold and mobility terms, since W and L are drawn once for the instance, while doubling W and L shrinks all four. The mirror's 4/1 um fingers make the W and L terms small, so m serves there. For the npn, fourfold area means four times the instances, because the kit draws once for each instance whatever its Nx, so Q1 would become four units and Q2 thirty-two to keep the ratio of 8.

The centred design
------------------

The study ran before the frequency centre moved (design review L7, ``doc/sizing.rst``). On commit d245d92, with R1 and R2 of 7 and 27 units and the headers at W/L 8, we ran only the everything group and the typical run of the same decks (``make`` of those 21 targets after ``sigma.py decks``, 8 CPU minutes). The 20 frequencies had a mean of 1.0213 GHz, 0.85% below the 1.03 GHz that the sizing script asks, and a sigma of 2.278%, from 0.9789 to 1.0699 GHz. All 20 lie inside the row's 0.9 to 1.1 GHz, and the typical run gave 1.0218 GHz. We did not run the groups again, so the shares above belong to commit 6cfa107. Growing the mirror fourfold without changing its current density means fingers of 8/2 um, which we have not tried.

What was not run
----------------

We ran only tt, 27 C and 1.2 V, on the schematic, without extraction and without the slicer on N1. No run has the mirror or the npn at fourfold area, so the figures at 4x area are scalings only. Twenty samples leave each sigma with a standard error of about 16%, and more seeds would tighten the shares. The one-off resistor decks above are not part of the make target.
