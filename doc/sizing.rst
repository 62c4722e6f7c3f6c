Sizing
======

The sizing script ``design/ringosc/sizing.tcl`` turns the specification and a few short characterisation runs into the sizes of the ringosc cells. It writes them to ``design/ringosc/params.tcl``, which the layout generator and the schematic writer both read, so each size is typed once. This page describes what the script reads, what it derives and how its predictions compare with simulation.

What the script reads
---------------------

From the locked limits file ``signoff/texring.limits.toml`` the script takes the centre of the frequency row (1.0 GHz), the supply ends of that row (1.08 and 1.32 V), the temperature ends of the drift row (-40 and 125 C), the corners, temperatures and supplies of the pushing row (its twelve push points), the pushing and drift limits, and the process, temperature and supply of the tt, ss and ff corners. A small parser of its own reads these keys. It fails on any line it cannot parse and names the file and the line.

Its own design choices are named constants at the top of the script. The ring runs on 400 uA shared by five headers of 16 fingers each, the BIAS_P diode carries 50 uA and the reference branches 10 uA. The header fingers keep W/L at 5, and the candidate lengths are 0.5, 1.0, 1.5 and 2.0 um. One finger pair of a stage is a PMOS of 3/0.13 um and an NMOS of 1.5/0.13 um. Sizes that the script does not derive yet, such as the opamp pair and the compensation capacitor, are carried into ``params.tcl`` unchanged.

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
     - the stand-in ring at constant current, one header of each candidate length into the ring's VR with its gate set by the 50 uA diode, and the input side of the cascoded NMOS mirror at 10 uA, at -40, 27 and 125 C
     - frequency and VR at 400 uA (and at 360 and 440 uA at 27 C), header current, Vdsat and diode Vsg at each supply, Vgs and Vdsat of the mirror's units

The stand-in ring has five inverters on one shared rail VR. Each inverter is a PMOS of N fingers from VR, with its body on VR, and an NMOS of N fingers to VSS. It starts from ``.ic`` on the ring nodes without ``uic``, so the DC point sets VR and the gate lines before the nodes are released.

What the script derives
-----------------------

The script works in this order.

1. The stage. Each of the five nodes is charged once a period, so a stage needs C = I / (5 VR f). The charge deck gives the rail at which one finger pair runs at 1.0 GHz and the charge it switches there, and the ratio of the two capacitances is the number of fingers a stage needs. Of the two whole counts either side, the script keeps the one whose predicted frequency is nearer the centre.
2. The header current for 1.0 GHz, from the constant-current ring at 360 and 440 uA and the exponent alpha of f ~ I^alpha.
3. The ring's temperature law at constant current at tt, ss and ff, and the slope of current that cancels it, which is the frequency slope divided by alpha with its sign turned.
4. The R2/R1 mix of the reference at TT. The branch current is I = Vt ln 8 / R1 + Vbe(Q1) / R2 at 10 uA, with Vbe taken at Q1's own current and both resistors following the rppd unit's measured change with temperature. The script solves for R1 and R2, then keeps the whole unit counts either side whose slope comes nearest the target.
5. The header length. For each candidate and each push point, the pushing is alpha times the change of the header current when VDD steps by 60 mV at the ring's VR, scaled to 100 mV. The script keeps the shortest length whose worst pushing is at most half the pushing row (1.5% per 100 mV), which leaves the other half to the reference (design review L2). It fails if no candidate meets that.
6. The headroom, Vds - Vdsat, of the header and of the four devices of the BIAS_P branch's cascoded NMOS mirror at SS, -40 C, 1.08 V and at FF, 125 C, 1.32 V, beside the 50 mV margin of design review L4. Vdsat is PSP's ``vdss``. The kit's subcircuit holds one OSDI instance named ``Nsg13_lv_nmos``, and ngspice names it by the path of subcircuit instances above it, so the REFERENCE unit's figure is ``@n.xstack.xreference.nsg13_lv_nmos[vdss]``. Both sides of the mirror run at one current density, so OUTPUT sits at REFERENCE's Vgs and CASCODE_OUT takes what is left up to BIAS_P.

The start-up, filter and loop of the reference (kick, settling, bypass, loop time constant, filter corner and charge injection) are not derived yet. The script keeps a section for them in its printout.

Running it
----------

``make size`` runs everything into ``build/sizing/`` in four steps, two decks at a time. The script first writes the deck sizes and points (``sizes.inc``), then the charge and reference decks run, then the script sets the stage (``stage.inc``), which the three ring decks need, and last the script derives the rest, prints ``build/sizing/report.txt`` and writes ``build/sizing/params.tcl``. On commit 580a00c the whole run took 29 s of wall time, two decks at a time.

The last step also writes ``build/sizing/law.txt``, which holds the rounded design's branch current, the header current it gives and its slope, for the reference's law bench (``doc/iref.rst``).

``make size`` does not touch the committed file. ``make test-sizing`` holds ``design/ringosc/params.tcl`` to the file that ``make size`` wrote, as ``tests/schematics.test`` does for the schematics, so after a change of the script or the decks we copy ``build/sizing/params.tcl`` over it and commit both.

``make ring-push`` is the stand-in ring's own test of design review L2. It reads the stage, the header unit and the finger counts from ``params.tcl`` through ``checks/ring_push.tcl``, runs the ring fed by five headers from an ideal 50 uA BIAS_P diode at every push point and at its stepped supply (``benches/sizing/ring_push_tt.sp`` and its ss and ff twins), and at TT, 27 C, 1.2 V (``ring_nominal.sp``). The checker prints the pushing of each point and fails above 1.5% per 100 mV, on a ring that stopped at either supply, and on a missing or garbled run file. On the same commit it took 29 s. ``make test`` runs both targets.

Results
-------

These figures come from ``make size`` and ``make ring-push`` on commit 580a00c. The script chose 8 fingers a stage and header fingers of 7.5/1.5 um.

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
     - 0.955 GHz at constant current (``ring_tt.sp`` in ``make size``), 0.954 GHz with ideal-bias headers at 1.2 V (``ring_nominal.sp`` in ``make ring-push``)
   * - VR at TT, 27 C
     - 0.736 V
     - 0.737 V at constant current, 0.737 V with ideal-bias headers, from the same runs
   * - exponent alpha at TT
     - 0.789
     -
   * - header current for 1.0 GHz
     - 424.1 uA
     -
   * - temperature law at constant current, tt
     - -3.80% at -40 C, +6.22% at 125 C, +607 ppm/K
     -
   * - current slope that cancels it, tt, ss, ff
     - -769, -591, -915 ppm/K
     -
   * - R1 and R2 at 10 uA
     - 22.98 and 89.81 kOhm, 23% PTAT
     -
   * - rppd units of R1 and R2
     - 8 and 30, giving 9.70 uA and -814 ppm/K
     -
   * - worst pushing with an ideal BIAS_P current, ss, -40 C, 1.08 V
     - 2.68, 1.74, 1.34 and 1.11% per 100 mV at L = 0.5, 1.0, 1.5 and 2.0 um
     - 1.30% per 100 mV at L = 1.5 um (``make ring-push``)

The ring-push run gave 0.29 to 1.30% per 100 mV over the twelve points, all within the limit, with the worst at ss, -40 C, 1.08 V, where the script also puts it. The predicted drift of each corner's ring with the TT reference stays within 2.3%, but that uses the reference's typical HBT and resistor models at every corner.

Two figures are still open. First, the rounded R1 and R2 give 9.70 uA instead of 10 uA, which moves the predicted frequency at TT to 0.930 GHz. Second, at FF, 125 C, 1.32 V the mirror's REFERENCE and OUTPUT have only 3 mV between Vgs (0.164 V) and Vdsat (0.161 V), and CASCODE_IN 25 mV, all below the 50 mV margin. At SS, -40 C, 1.08 V every device keeps at least 72 mV.
