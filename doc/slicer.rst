Slicer
======

The slicer turns the ring's swing into the rail-to-rail clock CLK. The ring's nodes swing between VSS and the shared rail VR, which sits near 0.73 V at TT and near 0.80 V at SS, -40 C, 1.08 V, so a slicer that compares against a fixed fraction of VDD would not see the ring at all. The plan named two candidates, and we built both on schematic, ran them in the same chain and kept the better one. This page describes the kept slicer first, then the comparison and the reason for the choice, and last what was not run.

The kept slicer is written by the schematic writer from the ``slicer(...)`` and ``clk_buffer(...)`` keys of the parameter file, which the sizing script carries like the reference's own keys. It is not laid out yet.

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
     - high runs the slicer, low holds CLK low
   * - VR
     - supply
     - the ring's shared rail, which powers the slicer's first stages
   * - IN
     - input
     - a ring node, N1 in the top cell
   * - CLK
     - output
     - rail-to-rail clock, specified into 100 fF

The top cell places it as ``Xslicer VDD VSS EN VR N1 CLK slicer``. The file holds three cells. ``slicer_core`` has the same ports with X in place of CLK, ``clk_buffer`` (VDD, VSS, EN, IN, CLK) drives CLK, and ``slicer`` joins the two. The benches place the two parts on separate supply sources so that each one's current can be read.

The design
----------

The first stage is an inverter powered from VR, of the ring stage's 2:1 width ratio, so its trip point follows the ring's own as VR moves with corner and temperature. A delay-balanced splitter makes two complementary signals from IN. One path is that inverter and a driver (D), the other a pass gate and a driver (DB), both on VR. Each rising edge of D and of DB passes one NMOS and one PMOS transition, and the pass gate passes a falling edge through its NMOS. Skewed corners therefore move the two paths alike. A first try with an inverter in front of the splitter did not have this property. In a probe with a fixed VR at sf its D and DB were high for 56 and 38% of the period.

D and DB drive the two NMOS pull-downs of a cross-coupled level shifter on VDD. A plain cross-coupled shifter did not work with inputs that reach only VR. Its pull-down must overpower a fully-on PMOS while its own gate sits at 0.7 to 0.8 V, In probes with a fixed VR, plain shifters left X high for only 21 to 48% of the period at tt and ss, because a PMOS weak enough to lose the fight needed most of a half cycle to pull X up, and a variant with series PMOS devices on D and DB latched at sf. In the kept shifter each pull-up PMOS has a second PMOS in series whose gate is its own node delayed by two inverters. Once a node has risen, its pull-up is cut, so the next pull-down meets only a keeper of 0.15/1 um. The shifter draws no static current in either state.

The CLK buffer is a NAND with EN and three inverters of one, one and four fingers of 2.5/0.13 and 1.25/0.13 um. With EN low the NAND holds CLK low whatever X does, and an NMOS holds X low, so the cross-coupled pair rests with no current through it.

The CLK edge that follows X's fall passes one stage fewer than the edge that follows its rise, since X rises only after XB has fallen. We centred this with the pass gate's width (0.4 and 0.8 um), and that choice is what sets the duty at TT. It does not track between sf and fs, where the extra stage is a PMOS one.

Comparison
----------

Both candidates ran in the same chain. The chain is the reference, the five headers and ring5 from their schematics, with one candidate on N1 and 100 fF on CLK. EN rises at 1 ns in each 50 ns run, and every figure comes from the cycles between 30 and 50 ns. We ran both candidates at tt, at ss with worst-case passives (-40 C, 1.08 V), at sf and fs (27 C, 1.2 V) and under 20 mismatch samples at tt (the kit's mismatch libraries for MOS, HBT, resistors and capacitors, seed 11). Candidate B is the ring node AC-coupled through a 5 x 5 um cap_cmim, with a 3 x 3 um shunt, into a PMOS pair whose gates sat between 0.13 and 0.21 V in probes with a fixed VR. One bias branch, a PMOS diode into two rppd strings, gives the tail's gate and the gate bias at its tap, and the drain currents are mirrored onto one output node. It has the same CLK buffer.

The checker counts the crossings of CLK at VDD/2 in the window, so a stopped CLK reads f = 0 and a duty of 0, which fails. The start-up is the specification's, from EN at VDD/2 to the first CLK cycle after which every cycle swings below 10% and above 90% of VDD. The core and buffer currents are the mean VDD currents of each part over the window. Current that the first stages of candidate A take from VR is part of the header current and is not in these figures. The headroom is candidate A's gate drive over threshold (VR's mean less the device's threshold in the circuit) and candidate B's tail margin (its least Vds over the window less its Vdsat).

The figures come from ``make slicer-compare`` at commit cf8a796.

.. list-table::
   :header-rows: 1

   * - Point
     - Candidate
     - f (GHz)
     - CLK duty (%)
     - Ring duty (%)
     - Start-up (ns)
     - Core (uA)
     - Buffer (uA)
     - Least headroom
   * - tt
     - A
     - 0.915
     - 49.68
     - 50.41
     - 8.96
     - 62.7
     - 198.5
     - 
   * - ss
     - A
     - 0.733
     - 48.78
     - 50.47
     - 14.48
     - 44.7
     - 138.8
     - pass gate NMOS, 183 mV
   * - sf
     - A
     - 0.900
     - 52.64
     - 51.26
     - 9.59
     - 62.4
     - 191.0
     - 
   * - fs
     - A
     - 0.913
     - 46.29
     - 49.52
     - 8.53
     - 60.4
     - 191.8
     - 
   * - 20 samples
     - A
     - 0.876 to 0.944
     - 44.60 to 54.64
     - 49.95 to 51.04
     - 8.21 to 9.46
     - 59.8 to 63.9
     - 187.8 to 199.8
     - 
   * - tt
     - B
     - 0.939
     - 53.62
     - 51.08
     - 17.75
     - 91.0
     - 200.4
     - 
   * - ss
     - B
     - 0.744
     - 46.67
     - 51.27
     - 21.67
     - 58.8
     - 141.1
     - tail, 69 mV
   * - sf
     - B
     - 0.922
     - 58.56
     - 51.96
     - 3.10
     - 94.9
     - 199.7
     - 
   * - fs
     - B
     - 0.937
     - 49.30
     - 50.21
     - 19.79
     - 87.4
     - 196.3
     - 
   * - 20 samples
     - B
     - 0.910 to 0.979
     - 37.80 to 81.33
     - 50.68 to 51.58
     - 3.10 to 27.38
     - 86.7 to 96.0
     - 191.6 to 209.9
     - 

Under mismatch candidate A's duty has a mean of 49.02% and a standard deviation of 2.53%, and candidate B's a mean of 54.38% and 10.39%. With EN low, at the DC point before EN rises, CLK sits within 0.1 uV of 0 V and the core and buffer together draw 0.04 to 0.05 nA at ss and 1.2 to 2.9 nA at the 27 C points for either candidate.

Candidate A misses the duty row in one of the 20 samples (44.60%) and meets every other duty and start-up figure here. Candidate B misses the duty row at sf and in 13 of the 20 samples, and the start-up row at ss (21.67 ns) and in three samples. The start-ups near 3 ns in B's runs are CLK cycles of full swing from the first small ring cycles, which the AC-coupled pair amplifies.

The choice
----------

We keep candidate A. It tracks the ring over corners because its first stage runs on the ring's own rail, it has no bias that must be held, and its worst gate drive at ss is 183 mV. Candidate B's duty depends on where the AC-coupled gate settles against the bias, and on how fast its PMOS mirror diode turns off once the pair has steered away from it. Both vary with corner and mismatch, and the tail keeps only 69 mV at ss. Candidate A also draws 62.7 uA of VDD current in its core at tt, within the plan's 0.10 mA, where B draws 91.0 uA.

The sizing script carries the slicer's sizes into the parameter file and prints, for every slicer and buffer device, the gate drive left over its threshold at ss, -40 C, 1.08 V (design review DR2). A short deck of the sizing runs gives it each device's threshold alone, with its source on its rail. The section reads as follows after ``make size`` at commit 1f425b2.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate swings to
     - Least margin
   * - inverter, drivers, pass gate, shifter pull-downs
     - VR, 0.819 V
     - 282 mV (pass gate NMOS)
   * - shifter pull-ups, keepers, delay inverters, reset, buffer
     - VDD, 1.08 V
     - 540 mV (reset)

Every margin is above the script's 50 mV. The deck holds the pass gate's source at VSS, while in the circuit it passes the ring's swing, so its threshold there is higher. The chain at ss gave that device 183 mV.

Normal use and tests
--------------------

``make slicer-compare`` runs the ten decks of ``benches/slicer`` two at a time and prints the table, each candidate's worst duty, longest start-up and least headroom at ss, and a ``miss:`` row for each figure outside its limit. It took about 8 minutes of wall time on two jobs, more than the 3 minutes we allow a target in ``make test``, so it stays outside. A miss lets the target pass, and a run that cannot be read fails it. ``make test-slicer`` tests the checker on made-up runs (duty just past 45 and 55%, start-up just past 20 ns, the worst duty, start-up and headroom in both orders, a stopped CLK, and missing, garbled and short runs) and is part of ``make test``.

What was not run
----------------

We ran no corner at 125 C or at 1.32 V, and none at FF, so the current row's worst point (FF, -40 C, 1.32 V) was not run with the slicer. The ss point is the only one at -40 C. Nothing was extracted or laid out, and the top cell, the osc, drift and push benches are not part of this work. The frequency at ss (0.733 GHz) belongs to the ring and its reference, and the frequency row holds only at tt. The phase noise that the slicer adds was not measured.
