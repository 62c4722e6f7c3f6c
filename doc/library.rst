The texring library
===================

texring is a Tcl package that runs inside Magic with the IHP SG13G2 technology. A primitive is a procedure that tiles hand-drawn leaf cells, wires them and labels its ports on metal in the cell being edited. Every primitive works on Magic's internal grid of 5 nm, takes its coordinates in microns, refuses a value off that grid, and returns the bounding box of what it drew as ``{x1 y1 x2 y2}`` in microns, so that the caller can place the next part against it. A bad argument stops the procedure with an error that names the procedure and the option.

We load it in Magic like this::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    lappend auto_path lib
    package require texring
    addpath lib/texring/leaf

Leaf cells
----------

A leaf is one MOS unit of two fingers that share a drain between two source strips. It has its own diffusion island, so every unit of a mirror sees the same surroundings, and the dummies at the row ends take the edge effects. The leaves are drawn as ``.mag`` files with explicit rectangles, not by the kit's generators. The procedures read the pitch, the finger size and the positions of the contact strips and the gate contact from the file itself, and ``design/ringosc/layout.tcl`` refuses a leaf that disagrees with the unit sizes of ``params.tcl``.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Device
     - Finger W / L
     - Fingers
     - Pitch
   * - ``nmos_unit``
     - sg13_lv_nmos
     - 2.0 / 1.0 um
     - 2
     - 3.3 um
   * - ``pmos_unit``
     - sg13_lv_pmos, in its own n-well
     - 2.5 / 0.5 um
     - 2
     - 2.3 um
   * - ``nmos_wide_unit``
     - sg13_lv_nmos
     - 4.0 / 1.0 um
     - 2
     - 3.3 um
   * - ``pmos_long_unit``
     - sg13_lv_pmos, in its own n-well
     - 7.5 / 1.5 um
     - 2
     - 4.3 um

A leaf named ``KIND_unit`` holds the unit of ``unit(KIND)`` in ``params.tcl``. ``iref_pair`` uses ``nmos_unit``, ``hdr_mirror`` uses ``pmos_long_unit`` and ``core_nmirror`` uses ``nmos_wide_unit``. ``pmos_unit`` is used by no cell today, and we keep it for the library's tests.

Current mirror
--------------

``texring::mirror`` draws a reference device, diode connected, and one or more outputs, each given as a number of leaf units. For example, the header mirror of the ring is::

    texring::mirror -type pmos -leaf pmos_long_unit -reference {BIAS_P 10} \
        -outputs {VR1 8 VR2 8 VR3 8 VR4 8 VR5 8} -gate BIAS_F -source VDD -rows 2

The units of all devices are spread evenly along one sequence, and devices that fall on the same place take turns in a mirrored order, so the sequence reads the same backwards and every device has its centroid at the middle. The sequence is cut into rows of equal length, the last one filled up with dummies, and each row gets a dummy unit at both ends with its gate, drain and sources tied to the source net. When the rows come out full, the array is point-symmetric about its middle and every device keeps one centroid in both directions. A short last row breaks that, so we choose the rows with this in mind. The 50 units of the example fill two rows of 25. Both rows read as below between their dummies, the same backwards, so every device, the diode included, has its centroid in the middle of each row::

    BIAS_P VR1 VR2 VR3 VR4 VR5 BIAS_P VR5 VR4 VR3 VR2 VR1 BIAS_P VR1 ... VR1 BIAS_P

Drains run on Metal2 tracks below each row, gates on tracks above it, and the source on a wider Metal2 rail. At the right of the rows each net has a Metal1 column, labelled as a port. The source column is the rightmost one and spans the whole height, so that a guard ring can be strapped to it.

By default the outputs share the reference's gate. ``-gate`` gives them a gate net of their own, brought out as its own port, for a filter between the two. ``-reference_gate`` names outputs that stay on the reference's gate all the same. In the example every header is on the filtered BIAS_F and only the diode is on BIAS_P.

``-ties 1`` draws a tie under each row's source rail, an ntap strip for PMOS and a ptap strip for NMOS, as long as the row. Its Metal1 meets the source contacts that drop to the rail, so it ties the well or the substrate to the source net, and we use it only where that net is the body's, as VDD is for the headers. The kit's latch-up rule LU.a allows at most 20 um from any P+ diffusion in an n-well to a well tie. The sign-off's DRC passes the header mirror in two rows inside its ntap ring without ties. An earlier header mirror of 65 units in five rows failed LU.a without them, so a mirror of more rows may need the ties.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-type``
     - ``nmos`` or ``pmos``
     - required
   * - ``-reference``
     - ``{NET UNITS}`` of the diode-connected device
     - required
   * - ``-outputs``
     - ``{NET UNITS ...}``, at least one output
     - required
   * - ``-source``
     - source net, also the dummies' net
     - required
   * - ``-gate``
     - gate net of the outputs
     - the reference net
   * - ``-rows``
     - number of rows
     - 1
   * - ``-reference_gate``
     - outputs that stay on the reference's gate when ``-gate`` is given
     - none
   * - ``-dummies``
     - dummy units at each end of a row
     - 1
   * - ``-ties``
     - ``1`` for a tie under each source rail, ``0`` for none
     - 0
   * - ``-leaf``
     - leaf cell
     - ``nmos_unit`` or ``pmos_unit``
   * - ``-origin``
     - lower left corner in microns
     - ``{0 0}``

Cascoded mirror
---------------

``texring::cascode`` draws a current mirror whose devices each carry a cascode of the same size on top. The cascode gate line is a second diode stacked on the reference, so it is carried by the input current itself. It rises with that current at start-up and follows the mirror's Vgs over temperature (design review L3 and L4). The BIAS_P branch of the reference uses it like this::

    texring::cascode -type nmos -leaf nmos_wide_unit -reference {NMIR NCOPY 1} \
        -outputs {NOUT BIAS_P 5} -source VSS -rows 1

The reference is a triple of the lower diode's net, the upper diode's net and the number of units. The input current enters at the upper net (NCOPY), passes the upper diode and the lower diode, and leaves at the source. Each output is a triple of its middle net, its drain net and its number of units. In the example the devices are these.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Units
   * - lower diode
     - NMIR
     - NMIR
     - VSS
     - 1
   * - upper diode
     - NCOPY
     - NCOPY
     - NMIR
     - 1
   * - output
     - NOUT
     - NMIR
     - VSS
     - 5
   * - its cascode
     - BIAS_P
     - NCOPY
     - NOUT
     - 5

The lower devices are spread along one sequence as in ``texring::mirror`` and cut into ``-rows`` rows. The cascodes fill as many rows again above them, in the same order, so each cascode unit stands over the unit of its own device. In the example the row of lower devices reads ``NOUT NOUT NMIR NOUT NOUT NOUT`` between its dummies. Six units in a row cannot put a single reference unit on the centroid of the other five, so the reference sits 0.6 of a pitch (2.0 um) to the left of the output's centroid. A linear gradient along the row therefore moves the ratio a little. Two reference units against ten output units would share one centroid. Every row has its dummies at both ends on the source net. The middle nets run on Metal2 tracks below every row, with the drains, and a cascode's source strips drop to the track of its middle net. All nets have a Metal1 column at the right. The reference's two nets, the drains and the source are labelled as ports, and the outputs' middle nets are labelled without being ports, because nothing outside the mirror connects there.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-type``
     - ``nmos`` or ``pmos``
     - required
   * - ``-reference``
     - ``{LOWER UPPER UNITS}`` of the two stacked diodes
     - required
   * - ``-outputs``
     - ``{MIDDLE DRAIN UNITS ...}``, at least one output
     - required
   * - ``-source``
     - source net of the lower devices, also the dummies' net
     - required
   * - ``-rows``
     - number of rows of the lower devices, which the cascodes repeat
     - 1
   * - ``-dummies``
     - dummy units at each end of a row
     - 1
   * - ``-ties``
     - ``1`` for a tie under each source rail, ``0`` for none
     - 0
   * - ``-leaf``
     - leaf cell
     - ``nmos_unit`` or ``pmos_unit``
   * - ``-origin``
     - lower left corner in microns
     - ``{0 0}``

Differential pair
-----------------

``texring::pair`` draws a common-centroid differential pair from the same leaf units as the mirror, with the same rows, tracks and columns (both procedures call ``texring::rows``). The opamp of the reference uses it like this::

    texring::pair -type nmos -inputs {A B} -drains {DA DB} -source TAIL -units 4 -rows 2

Each input device gets ``-units`` leaf units, shared equally among the rows. A row holds its share in ABBA order and the next row in BAAB order. The two devices therefore have the same centroid along the rows, and with an even number of rows also across them, so a linear gradient in either direction moves both by the same amount. In the example the rows read ``A B B A`` and ``B A A B``, and both devices sit at the centre of the array. A share that is odd cannot be put in ABBA order, and the procedure refuses it (``-units 3``, or ``-units 2 -rows 2``).

Every row ends in ``-dummies`` units whose gate, drain and sources are tied to the common source, as in the mirror. At the right, a Metal1 column for each drain, each input and the source carries the port label. The source column is not tied to the guard ring, because the tail of an opamp is not at the substrate's potential.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-type``
     - ``nmos`` or ``pmos``
     - required
   * - ``-inputs``
     - the two gate nets ``{FIRST SECOND}``
     - required
   * - ``-drains``
     - the drain nets of the first and the second input
     - required
   * - ``-source``
     - common source net, also the dummies' net
     - required
   * - ``-units``
     - leaf units of each input device
     - 2
   * - ``-rows``
     - number of rows
     - 1
   * - ``-dummies``
     - dummy units at each end of a row
     - 1
   * - ``-leaf``
     - leaf cell
     - ``nmos_unit`` or ``pmos_unit``
   * - ``-origin``
     - lower left corner in microns
     - ``{0 0}``

Guard ring
----------

``texring::guard`` draws a closed tap ring around a box, a ptap ring in the substrate for NMOS and npn13G2 devices or an ntap ring for PMOS devices, whose n-well then covers the whole box. The ring's diffusion and Metal1 are unbroken, each side carries its own contact strip, and the strips stop 0.18 um short of each other at the corners. ``-space`` (0.4 um by default) sets the gap from the box to the ring and ``-width`` (0.3 um, also the least) its width. ``-port`` names the net labelled on the ring's Metal1.

npn13G2 array
-------------

``texring::npn_array`` places the two HBTs of the reference core in one common centroid. It uses units of the kit's own npn13G2 cell on an odd grid of k by k, with the single unit of Q1 in the middle and the k*k - 1 units of Q2 around it. The 1:8 array of the reference is therefore 3 by 3, and a 1:24 array would be 5 by 5. Any other ratio cannot share one centroid this way and is refused. The reference's array is::

    texring::npn_array -reference A -array B2 -emitter VSS -ratio 8

The unit is not one of our leaves. Magic's npn generator writes GDS that the kit's DRC deck refuses, so the procedure reads ``sg13g2_pr.gds`` from the kit with ``gds readonly true`` the first time it needs the cell, and Magic copies the kit's cell into our GDS unchanged. The kit cell is never committed. The procedure refuses a cell of that name that Magic holds without having read it from GDS, and a cell whose box differs from the npn13G2 unit's.

Both devices are diode connected. In every unit a Metal1 bar beside the emitter ties the collector strip to the base strip. The emitters run on Metal2 along each row into a Metal1 column at the right, which spans the whole height so that a guard ring can be strapped to it. The Q2 units join on Metal3. Every row but the middle one runs to the array's column, and the first column of units joins the rows. In the middle row the Q2 wiring leaves a gap below the right half, and Q1 passes through it on Metal3 to a shorter column of its own. The units abut at their pSD rings, on a pitch of 6.7 um across and 7.11 um up.

The kit's cell carries a closed ring of Activ and pSD without contacts. That ring belongs to the device and is not the array's guard ring, so the cell that uses the array draws its own with ``texring::guard``.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-reference``
     - net of Q1's collector and base
     - required
   * - ``-array``
     - net of the Q2 units' collectors and bases
     - required
   * - ``-emitter``
     - net of all emitters
     - required
   * - ``-ratio``
     - number of Q2 units, k*k - 1 for an odd k of 3 or more
     - required
   * - ``-origin``
     - lower left corner in microns
     - ``{0 0}``
   * - ``-unit``
     - the kit's cell
     - ``npn13G2``
   * - ``-library``
     - GDS file that holds the cell
     - the kit's ``sg13g2_pr.gds`` under ``$PDK_ROOT``

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Column
   * - reference net
     - Metal3
     - at the right, as high as the middle row
   * - array net
     - Metal3
     - at the right, from the lowest to the highest Q2 row
   * - emitter net
     - Metal1
     - rightmost, the whole height

The schematic lists Q1 and each Q2 unit as its own npn13G2 instance with ``Nx=1``. Signoff's LVS also matches the eight Q2 units written as one instance with ``m=8``.

MIM arrays
----------

``texring::mim_array`` draws cap_cmim capacitors, the kit's MIM capacitor between Metal5 and TopMetal1, as arrays of equal units. The compensation capacitor of the reference is::

    texring::mim_array -w 10 -l 10 -devices {PCORE VDD 10} -columns 5

Each device is a triple of its top-plate net, its bottom-plate net and its number of units. The procedure paints every unit itself, so there is no leaf cell. A unit is a MIM rectangle of ``-w`` by ``-l`` microns, covered wholly by its Vmim contact, on a Metal5 plate of its own that is 0.6 um larger on every side (MIM.c). Its TopMetal1 plate is at least 1.64 um wide (TM1.a) and reaches below the MIM to a TopVia1, which keeps 1.12 um from the Vmim. We draw no PWell block, so Magic extracts the unit as cap_cmim and not as cap_rfcmim. The units stand on one pitch, with their Metal5 plates 0.6 um apart and their TopMetal1 plates 1.64 um apart (TM1.b).

Under each row of units runs a channel of Metal4 tracks, one track for each net. Both plates of a unit drop to their tracks on Metal5 stubs, the top plate through its TopVia1. Each top net's track is followed by the track of its bottom net, so a bottom net that two devices share runs between their top nets. At the right of the array each net has a Metal3 column that joins its tracks, and the column is labelled as the port. Both plates are therefore ports on Metal3, because the reference is wired on the lower metals and a port there spares it a via stack up to TopMetal1.

The units of all devices share the array by a fixed rule. They fill it in pairs of cells placed point-symmetrically about its centre, so every device with an even count has its centroid at the centre. An odd count leaves one unit over. The centre cell, if the array has one, takes the first such unit, and the others go two by two to the pairs of cells nearest the centre, which moves the centroids of those devices slightly. The remaining pairs are filled in raster order from the lower left, with the devices spread in the order of ``texring::interleave``, as in the mirror. For example, ``-devices {CA VSS 6 CB VSS 6} -columns 3`` gives these rows, the top row first::

    CB CB CA
    CB CA CA
    CA CA CB
    CA CB CB

With ``-dummies 1`` a ring of dummy units, one unit wide, surrounds the array. Both plates of each dummy go to the track of the ``-dummy`` net, so LVS drops the dummies as shorted devices. We use the ring where matching matters, and leave it out where only the absolute value counts, as in ``iref_cc``. The dummy net may be one of the array's nets, usually the shared bottom net, or a net of its own.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-w``, ``-l``
     - width (along x) and length (along y) of a unit in microns
     - required
   * - ``-devices``
     - ``{TOP BOTTOM UNITS ...}``, each top net naming one device
     - required
   * - ``-columns``
     - units in a row, which must divide the total number of units
     - 1
   * - ``-dummies``
     - ``1`` for a ring of dummy units, ``0`` for none
     - 0
   * - ``-dummy``
     - net of the dummies
     - required with ``-dummies 1``
   * - ``-origin``
     - lower left corner in microns
     - ``{0 0}``

A unit must follow the kit's MIM rules. Each side is at least 1.14 um (MIM.a), and the area lies between 1.3 um2 (MIM.f) and 5625 um2 (MIM.g), so a unit of 1.14 by 1.14 um is refused and one of 1.14 by 1.145 um is drawn. A device whose top and bottom nets are the same is refused.

The kit's model (``cmim_core`` in ``capacitors_mod.lib``) gives a unit 1.5 fF/um2 of area and 40 aF/um of perimeter. A unit of 10 by 10 um is therefore 1.5 x 100 + 0.04 x 2 x (10 + 10) = 151.6 fF, and the ten units of ``iref_cc`` are 1516 fF. The kit's capacitor corners scale the area term by 0.9 (bcs) and 1.1 (wcs), which gives 1366 and 1666 fF for the ten units.

Resistor strings
----------------

``texring::rstring`` draws strings of rppd units, the kit's p+ poly resistor. The procedure paints each unit itself, a body of ``-w`` by ``-l`` between two poly heads, with one row of square contacts 0.2 um from the body, as rule Rppd.c asks, and Metal1 over them. The units stand side by side, 0.6 um apart, and Metal2 links join them in series. The body terminal of every unit is the substrate, so a string sits inside a ptap ring on VSS. For example, the two R2 strings of the reference are::

    texring::rstring -w 1.0 -l 11.6 -strings {{A 30 VSS} {B 30 VSS}} -dummy VSS -rows 2

A string runs from its first net to its last, with a count of units between each pair of nets. ``{B 3 X 4 B2}`` is seven units from B to B2 with a tap X after the third unit, and X becomes a port of its own. Two strings may share an end, as the R2 strings share VSS, but a net may not appear twice in one string or sit inside one string and also in another, because either would short units.

The units of all strings are spread along one sequence in the same way as the mirror's devices. Two strings of equal count come out in ABBA order, so both have the same centroid and a gradient along the row changes them alike. ABAB order would leave their centroids one pitch apart. The sequence is cut into ``-rows`` rows, and every row has a dummy unit at each end with both heads on ``-dummy``. Shorted dummies are dropped by LVS.

Each head has a Metal1 riser to a Metal2 track beside the row, and every net has a Metal1 column at the right, labelled as a port. The dummy net's column is the rightmost and spans the whole height, so a guard ring can be strapped to it. A link from one row to the next runs on an unlabelled column of its own. The returned box includes the 0.18 um of pSD and EXTBlock around the poly.

Magic writes rppd without EXTBlock (111/0), and reads a body back as rppd only under that layer, which is how the sign-off's LVS sees the GDS. After Magic has written the GDS, ``lib/texring/extblock.py`` therefore adds EXTBlock 0.18 um around the whole poly of every rppd, heads included (Rppd.d), and joins shapes that would be closer than 0.31 um (EXTB.b). The Makefile runs it through ``$PYTHON_EXE`` on every cell, and it leaves a GDS without rppd untouched.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-w``
     - body width in microns, at least 0.5 (Rppd.a)
     - required
   * - ``-l``
     - body length in microns, at least 0.5 (Rppd.e)
     - required
   * - ``-strings``
     - ``{{NET COUNT NET ...} ...}``, one list for each string
     - required
   * - ``-dummy``
     - net of the dummy units
     - required
   * - ``-rows``
     - number of rows
     - 1
   * - ``-origin``
     - lower left corner in microns
     - ``{0 0}``

Cells built so far
------------------

The cells are generated by ``design/ringosc/layout.tcl`` from ``design/ringosc/params.tcl``. The sizes are provisional until the sizing script writes that file. Their schematics in ``cells/`` are written by ``design/ringosc/schematics.tcl`` from the same file, and LVS compares the two views.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Ports
     - Ring
   * - ``hdr_mirror``
     - BIAS_P diode of 10 units and five ring headers of 8 units on BIAS_F, PMOS of the 7.5 / 1.5 um unit, in 2 rows
     - VDD, BIAS_P, BIAS_F, VR1 to VR5
     - ntap on VDD
   * - ``core_nmirror``
     - cascoded NMOS mirror of the 4.0 / 1.0 um unit, input NCOPY through the stacked diodes of 1 unit, output BIAS_P of 5 units with its cascode, in 1 row with the row of cascodes above
     - VSS, NCOPY, NMIR, BIAS_P
     - ptap on VSS
   * - ``iref_pair``
     - the opamp's input pair, inputs A and B of 4 units each, NMOS, in 2 rows
     - VSS, TAIL, A, B, DA, DB
     - ptap on VSS
   * - ``iref_npn``
     - Q1 of one npn13G2 unit and Q2 of eight units, in a 3 x 3 common centroid
     - A, B2, VSS
     - ptap on VSS
   * - ``iref_cc``
     - compensation capacitor from PCORE (top plate) to VDD (bottom plate), ten cap_cmim units of 10 x 10 um in 5 columns, no dummies
     - PCORE, VDD, VSS
     - ptap on VSS
   * - ``iref_r1``
     - R1, 8 rppd units of 1 / 11.6 um from B to B2, in 1 row
     - B, B2, VSS
     - ptap on VSS
   * - ``iref_r2``
     - the two R2 strings, 30 units each from A and from B to VSS, interleaved in 2 rows
     - A, B, VSS
     - ptap on VSS

Every cell passes DRC, LVS and extraction in ``signoff run signoff/texring.toml``. The same run gives the area of each cell as ``CELL.area_um2`` in ``build/signoff/texring/report.json``.

Design review L1 to L4 changed the two mirrors of the BIAS_P branch. The headers have 7.5 / 1.5 um fingers, long enough that the ring with an ideal BIAS_P current pushes less than the 1.5% per 100 mV that the plan leaves the header (L2). The sizing script will set that length from the push points of the specification. The NMOS mirror is cascoded, so its output no longer follows BIAS_P (L1), and its units are 4 / 1 um for saturation margin (L4).

The start-up has had two forms. In the first, both cells had a boost copy that ran the BIAS_P branch at five times its current while the reference started. The design dropped it, because the boost devices' gates loaded the gate lines of the NMOS mirror so much that the lines charged too slowly after EN. The branch now runs at 100 uA from a 20 uA copy, so both mirrors are small, and the start-up kicks the header gate line BIAS_F directly. The compensation capacitor ``iref_cc`` grew at the same time from four units to ten, because the reference loop needs more compensation.

.. list-table::
   :header-rows: 1

   * - Cell
     - Plain mirrors
     - With the boost copies
     - Now
   * - ``hdr_mirror``
     - 1322.1 um2
     - 5389.1 um2
     - 3652.2 um2
   * - ``core_nmirror``
     - 332.4 um2
     - 4255.8 um2
     - 613.5 um2

The areas of the plain mirrors come from ``signoff run signoff/texring.toml --only drc,lvs,pex`` on commit c16e23c, those with the boost copies from ``make test`` on commit fd074ca and those of today from ``make test`` on commit 404ee9c. The same run gives ``iref_cc`` 1788.0 um2.

We chose the rows of ``hdr_mirror`` by drawing its mirror without the ring in 1, 2, 5 and 10 rows with a one-off Magic script, not committed. The boxes were 228.6 x 13.8, 121.1 x 27.8, 56.6 x 70.0 and 35.1 x 140.3 um. One row is the smallest but about 17 times as long as it is high, and every further row adds its dummies and its band of tracks, so we took two. The same script drew the ten units of ``iref_cc`` in 1, 2, 5 and 10 columns, and 2 rows of 5 gave the smallest box after the single row, so ``iref_cc`` has 5 columns.

Figures of the primitives
-------------------------

We check that each primitive behaves as its sizes and the kit's models say it should. ``make figures`` extracts the cells with ``signoff extract``, which writes the flat netlists that the sign-off simulates to ``build/extracted/``, and runs one ngspice deck for each figure from ``benches/primitives/``. Each deck loads the kit's typical models, runs one thread and prints its figures as ``name = value`` into ``build/figures/``. ``benches/primitives/figures.py`` then works out every hand value from ``design/ringosc/params.tcl`` and from parameters that it reads in the kit's model files, prints the comparison to ``build/figures/table.txt``, and fails on a figure outside its tolerance, on a missing or garbled output line and on a model parameter that it cannot find. ``make test`` runs all of this and the script's own tests.

.. list-table::
   :header-rows: 1

   * - Deck
     - Cell
     - Set-up, TT and 27 C
   * - ``mirror.sp``
     - ``core_nmirror``
     - 20 uA into NCOPY, the copy current of the design. BIAS_P follows NCOPY's voltage through a unity buffer. In a second copy of the cell BIAS_P sits at 0.6 V, its voltage at 1.2 V, and in a third at 0.7 V.
   * - ``pair.sp``
     - ``iref_pair``
     - 10 uA tail, both inputs and both drains at 0.71 V, the Vbe of the reference at 27 C. The kit's mismatch models, 200 samples from seed 4, each drawn anew by ``mc_source``. B is stepped by 1 mV on either side of A, and the offset is the input difference that balances the drain currents.
   * - ``npn.sp``
     - ``iref_npn``
     - 2.5 uA into A and into B2, the PTAT share Vt ln 8 / R1 of a branch. Repeated at 125 C.
   * - ``rstring.sp``
     - ``iref_r1``, ``iref_r2``
     - 0.1 V across each string. Each R2 string is measured with the other one's top left open, so a short between A and B would halve it.
   * - ``mim.sp``
     - ``iref_cc``
     - 1 V AC at 1 MHz on PCORE. The current is read in VDD's own source, so the coupling to VSS stays out.

Results
~~~~~~~

These figures come from ``make figures`` within ``make test`` on commit 404ee9c, except R1, which the sizing script (``doc/sizing.rst``) set to eight units and which ``make test`` gave on commit b610d26. They are taken at TT and 27 C only, and the npn's also at 125 C. No other corner was run. Apart from the mirror's, the MIM array's and R1, they are the same as on commit 414a19f, where the one-off runs under Disagreements were made.

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand
     - Tolerance
   * - mirror ratio, equal drain voltages
     - 5.000
     - 5
     - 1%
   * - mirror ratio, BIAS_P at 0.6 V
     - 4.986
     - 5
     - 1%
   * - pair input offset sigma
     - 1.291 mV
     - 1.382 mV
     - 15%
   * - npn dVbe at 27 C
     - 55.10 mV
     - 54.75 mV
     - 1.5%
   * - npn dVbe at 125 C
     - 74.29 mV
     - 73.70 mV
     - 1.5%
   * - R1, B to B2
     - 24.40 kOhm
     - 24.40 kOhm
     - 0.5%
   * - R2, A to VSS and B to VSS
     - 91.51 kOhm each
     - 91.51 kOhm
     - 0.5%
   * - MIM array, PCORE to VDD
     - 1557.2 fF
     - 1557.2 fF
     - 1%

Every figure is inside its tolerance. The mirror ratio with BIAS_P at 0.6 V is the fix of design review L1 at the cell level. The plain mirror of 2 / 1 um units that ``core_nmirror`` was on commit 414a19f gave 5.88 there, through the channel-length effect of its output, and the cascoded mirror gives 4.986. The same run records, without comparing them, the rise of the BIAS_P current from 0.6 to 0.7 V (0.20%, against the 5.2% per 100 mV that L1 found for the plain mirror), the mirror's Vgs on NMIR (351.6 mV), the input's voltage on NCOPY (743.3 mV, the two stacked diodes), the mean offset of the pair samples (0.063 mV), Vbe of Q1 at 27 C (689.6 mV) and the whole capacitance on PCORE (1569.4 fF, which adds 12.2 fF to VSS).

Hand values
~~~~~~~~~~~

The mirror ratio is the output's units over the reference's units in ``params.tcl``, 5 over 1, at equal drain voltages and with BIAS_P at 0.6 V alike.

For the pair, each side of ``iref_pair`` is n = 8 fingers of W = 2 um by L = 1 um, and the extracted netlist holds each finger as a device of its own, so the kit draws a separate threshold and current factor for each. With the kit's mismatch parameters from ``sg13g2_moslv_mismatch.lib``, Pelgrom's law for the difference of the two sides gives::

    sigma(Vos) = sqrt(2 / n) * sqrt( A_VT^2 / (W L) + (Id/gm)^2 * ( A_beta^2 / (W L) + (s_W / W)^2 + (s_L / L)^2 ) )

.. list-table::
   :header-rows: 1

   * - Symbol
     - Kit parameter
     - Value
   * - A_VT
     - ``sg13g2_lv_nmos_delvto_mm``
     - 3.9 mV um
   * - A_beta
     - ``sg13g2_lv_nmos_factuo_mm``
     - 0.5 % um
   * - s_W
     - ``sg13g2_lv_nmos_dw_mm``
     - 4 nm
   * - s_L
     - ``sg13g2_lv_nmos_dl_mm``
     - 2 nm

Id/gm is the one figure of the hand value that comes from the simulation. The deck prints it as the mean over its samples (41.5 mV, so the pair runs in moderate inversion at 5 uA a side), and the current-factor term then adds only 0.094 mV to the threshold term's 1.379 mV.

For the npn array, Q1 and the eight Q2 units carry the same current, so Q1 runs at eight times the current density of a Q2 unit and::

    dVbe = nF(T) * (k T / q) * ln 8,   nF(T) = NF * (1 + TNF * (T - TNOM))

with NF = 1.018, TNF = 1.5e-4 per K and TNOM = 27 C read from the model ``npn13G2_NX_vbic`` in ``sg13g2_hbt_mod.lib``, and 8 from ``iref_npn(ratio)``. Without nF, Vt ln 8 is 53.79 mV at 27 C. The model's ideality factor adds 1.8% to that, so we compare with nF Vt ln 8.

Each string is its number of rppd units times the resistance of one unit::

    R_unit = RSH * l / (w + dW_sub + XW) + 2 * RZ / w

where RSH = 260 ohm per square comes from ``rsh_rppd`` in the ``res_typ`` section of ``cornerRES.lib``, and the subcircuit ``rppd`` in ``resistors_mod.lib`` widens the body by dW_sub = 6 nm (``weff``), its model ``res_rppd`` by another XW = 6 nm, and puts RZ = 35 ohm um (``rzspec``) at each head. A unit of 1 by 11.6 um is 3050.2 ohm, and R1 has 8 units and each R2 string 30.

The capacitance of the MIM array is the area and perimeter sum of the section on MIM arrays, with CJ read from ``cap_carea`` in the ``cap_typ`` section of ``cornerCAP.lib`` and CJSW from ``cmim_core`` in ``capacitors_mod.lib``, plus the wiring capacitance from PCORE to VDD that Magic extracted outside the units. The script reads that last term from ``build/extracted/iref_cc.spice``, where it is 41.2 fF for the ten units.

Tolerances
~~~~~~~~~~

Each tolerance is set by what the hand value leaves out, and each is far tighter than a factor of two. A pair of swapped nodes fails where it changes the figure. Swapped A and B2, for example, give a negative dVbe. Swaps that leave a figure unchanged by symmetry, such as the two ends of a string or the two inputs of the pair, are LVS's to find.

- The mirror's units are identical, with dummies at the row ends, and at equal drain voltages only the model's second-order effects remain, so 1% is ample. With BIAS_P at 0.6 V the output sits 143 mV below NCOPY, and the cascode lets its current rise by only 0.20% per 100 mV, so 1% is ample there too. The plain mirror's 5.88 lies 17.6% out.
- The sigma of 200 samples has a standard error of 5% (1 / sqrt(2 N)), so 15% is three standard errors. With the fixed seed the figure repeats exactly, but another seed or sample count moves it by a few percent.
- The dVbe formula leaves out the emitter resistance and the VBIC model's reverse Early effect. In VBIC the base-emitter depletion charge over VER (5.3 V here) lowers the collector current, and Q1, at the higher Vbe, holds more of that charge than a Q2 unit. Together these put the simulation 0.6 to 0.8% above the formula, and 1.5% leaves room for about twice that.
- The rppd model is linear at 0.1 V and the extraction gives the wiring no resistance, so the strings match their formula to within rounding. We keep 0.5% for the model's small voltage dependence.
- The MIM figure differs from its formula only by the 55 mOhm series resistor of the kit's subcircuit, so 1% is ample.

Disagreements
~~~~~~~~~~~~~

The pair's sigma is 6.6% under its hand value, 1.3 standard errors. A copy of the deck on commit 414a19f, changed to 1000 samples from seed 11 and run once outside ``make figures``, gave 1.390 mV, 0.6% over the hand value, so the difference at 200 samples is the spread of the estimate and not of the model.

The npn's dVbe is 0.35 mV over its formula at 27 C and 0.59 mV at 125 C. To check the explanation under Tolerances, a one-off run of ``npn.sp`` on commit 414a19f used uncommitted copies of the kit's HBT model files, with VER raised to 1e9 V and RE cut to a millionth. It gave 54.76 mV and 73.73 mV, within 0.05% of the formula. VER alone accounts for 0.28 mV at 27 C and 0.50 mV at 125 C, and the emitter resistance for about 0.06 mV at both.

The wiring between PCORE and VDD is real coupling in the layout, and it adds to the compensation capacitance. With the four units of commit 414a19f it was 19.0 fF. To find where it came from, a one-off Magic script, not committed, extracted the ``iref_cc`` that commit 414a19f builds three times: as built, with the Metal3 columns erased, and with the whole Metal3 and Metal4 routing erased. About 8.9 fF lies between the PCORE and VDD Metal4 tracks, which run side by side under each row of units, together with their Metal5 stubs. About 4.6 fF lies between the two Metal3 columns at the right, and 5.5 fF at the units themselves, where each unit's TopMetal1 plate continues past the MIM over its own Metal5 plate (4.76 fF) and faces its neighbours (0.77 fF).

Guard ring check
----------------

Each cell that the block places must carry its own guard ring, and ``checks/guard_ring.py`` holds every listed cell to that. It reads the GDS, so it judges what Magic wrote and not what the generator meant to draw. It runs under ``$PYTHON_EXE`` with KLayout's Python module, and ``make check-guard`` runs it on the built GDS of the cells named in ``design/ringosc/guard_rings.txt``, which today are all seven::

    $PYTHON_EXE checks/guard_ring.py --list design/ringosc/guard_rings.txt \
        --space SPACE --gap GAP build/gds/*.gds

The list holds one cell name a line, and ``#`` starts a comment. A listed cell may be a top cell or a subcell of any given GDS, so the block's GDS can be checked the same way once it exists. The check prints one line for each cell and exits with 1 when a cell fails and with 2 when the list or a GDS cannot be read. A missing or empty list, a line that is not a cell name, a cell that no GDS holds and a layer that the check needs and the file lacks each fail with their own message.

For each cell the check flattens the cell's whole tree and collects its devices. These are the MOS gates (Activ under GatPoly), the npn13G2 units (TRANS), the rppd bodies (PolyRes) and the cap_cmim plates (MIM). A gate under pSD is PMOS and needs an ntap ring, and every other device needs a ptap ring. A cell that holds both kinds fails. We tell PMOS from NMOS by the implant rather than by the n-well, because an ntap ring drawn round NMOS would otherwise put them in its own n-well and make them look like PMOS.

A ptap ring is Activ under pSD outside NWell, and an ntap ring is Activ in NWell without pSD. A ring counts when one merged polygon of the right kind has a hole that holds every device of the cell. A ring drawn against the kit's rings of the npn13G2 units merges with them and splits its inside into one hole per unit, so the holes of one polygon are also taken together, and their common bounding box stands for the hole. Each of its four sides must then carry contacts (Cont on the ring's diffusion, covered by Metal1), with no stretch along the hole's edge longer than ``--gap`` left uncontacted, and the hole's edge must lie at most ``--space`` from the bounding box of the devices on every side. The kit's npn13G2 cell has a closed ring of Activ under pSD round each unit, but its hole holds one unit and it has no contacts, so it never counts. A ring drawn in a parent cell lies outside the listed cell's tree and does not count for it either (design review DR3).

The limits come from the cells themselves. ``make check-guard`` printed these figures for the seven cells within ``make test`` on commit 404ee9c, spacings in microns on the left, bottom, right and top.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Devices
     - Spacing L / B / R / T
     - Longest uncontacted stretch
   * - ``hdr_mirror``
     - ntap
     - 108
     - 1.05 / 5.00 / 5.66 / 2.06
     - 0.18
   * - ``core_nmirror``
     - ptap
     - 32
     - 0.86 / 3.80 / 3.86 / 2.06
     - 0.18
   * - ``iref_pair``
     - ptap
     - 24
     - 0.86 / 2.60 / 3.86 / 2.06
     - 0.21
   * - ``iref_npn``
     - ptap
     - 9
     - 1.30 / 1.30 / 3.10 / 1.30
     - 0.275
   * - ``iref_cc``
     - ptap
     - 10
     - 1.00 / 3.34 / 2.50 / 1.00
     - 0.22
   * - ``iref_r1``
     - ptap
     - 10
     - 0.58 / 3.21 / 2.20 / 2.01
     - 0.18
   * - ``iref_r2``
     - ptap
     - 64
     - 0.58 / 3.81 / 3.40 / 3.81
     - 0.18

The Makefile sets ``--space`` to 6.0 um, our own limit for how far a ring may sit from its devices. We do not raise it to let a cell pass, and a cell over it gets another layout, with fewer tracks inside the ring or another row arrangement. The largest spacing today is 5.66 um on the right of ``hdr_mirror``, where the mirror's eight Metal1 columns stand inside the ring. Between two cuts of a contact strip Magic leaves 0.18 um. The longer stretches are at the corners of the hole, where the strips of ``texring::guard`` stop short of each other and the first cut of a strip falls where Magic places it. The Makefile sets ``--gap`` to 0.35 um, above those stretches and below the 0.52 um that a single missing cut would leave on the 0.34 um pitch of the cuts.

``make test-guard`` tests the check. ``tests/guard_cases.tcl`` runs each Magic script in ``tests/cases/guard/``, which draws one case with the library's procedures, and writes its GDS to ``build/tests/guard/``. ``tests/guard_ring.py`` then runs the check on each case and compares every printed line, and it also feeds the check a missing, empty, garbled or repeated list, a missing GDS, a file that is not GDS, a cell that no GDS holds, copies of a case without Cont, pSD or NWell, and bad limits. The spacing and gap cases use limits of their own, 3.86 um and 0.6 um, and each is drawn at the limit and one 5 nm step past it, on the left and on the right, and past it on both sides with the larger excess first on one side and then on the other.

.. list-table::
   :header-rows: 1

   * - Case
     - Drawn
     - Printed
   * - ``own_ring_nmos``, ``own_ring_pmos``, ``own_ring_npn``
     - a mirror or the 1:8 array in its own ring
     - ok
   * - ``ring_touching_kit``
     - the 1:8 array in its own ring, which overlaps the kit's rings of the outer units
     - ok
   * - ``kit_ring_only``
     - the 1:8 array without a ring
     - FAIL no closed ptap ring holds all 9 devices
   * - ``block_ring_only``
     - the 1:8 array as a subcell, the ring drawn in its parent
     - FAIL for the array's cell, ok for the parent
   * - ``side_uncontacted``
     - a ring whose left contacts are erased
     - FAIL no contact on the left side
   * - ``wrong_kind_nmos``, ``wrong_kind_pmos``
     - NMOS in an ntap ring, PMOS in a ptap ring
     - FAIL the closed ring is of the other kind
   * - ``ring_open``
     - a ring cut through on its left side
     - FAIL no closed ring
   * - ``misses_device``
     - a mirror in its ring and one more gate outside it
     - FAIL no closed ring holds all 11 devices
   * - ``both_kinds``
     - NMOS and PMOS mirrors in one ring
     - FAIL one cell cannot have both
   * - ``no_devices``
     - a ring round nothing
     - FAIL no devices

The planted fault ``tests/faults/guard_ring_removed.patch`` takes the ring of ``iref_npn`` out of ``design/ringosc/layout.tcl``. The ``[[fault]]`` entry ``guard_ring_removed`` in ``signoff/texring.toml`` applies it to a copy, runs ``make layout`` and then ``make check-guard``, which must print ``iref_npn: FAIL no closed ptap ring holds all 9 devices, the most one holds is 1``.
