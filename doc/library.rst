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

Current mirror
--------------

``texring::mirror`` draws a reference device, diode connected, and one or more outputs, each given as a number of leaf units. For example, the header mirror of the ring is::

    texring::mirror -type pmos -reference {BIAS_P 5} \
        -outputs {VR1 8 VR2 8 VR3 8 VR4 8 VR5 8} -gate BIAS_F -source VDD -rows 3

The units of all devices are spread evenly along one sequence, and devices that fall on the same place take turns in a mirrored order, so that in this example all six devices have the same centroid. The sequence is cut into rows, and each row gets a dummy unit at both ends with its gate, drain and sources tied to the source net. Drains run on Metal2 tracks below each row, gates on tracks above it, and the source on a wider Metal2 rail. At the right of the rows each net has a Metal1 column, labelled as a port. The source column is the rightmost one and spans the whole height, so that a guard ring can be strapped to it.

By default the outputs share the reference's gate. ``-gate`` gives them a gate net of their own, brought out as its own port, for a filter between the two.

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

Both cells are generated by ``design/ringosc/layout.tcl`` from ``design/ringosc/params.tcl``. The sizes are provisional until the sizing script writes that file. Their schematics in ``cells/`` are written by ``design/ringosc/schematics.tcl`` from the same file, and LVS compares the two views.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Ports
     - Ring
   * - ``hdr_mirror``
     - BIAS_P diode of 5 units and five ring headers of 8 units, PMOS, in 3 rows
     - VDD, BIAS_P, BIAS_F, VR1 to VR5
     - ntap on VDD
   * - ``core_nmirror``
     - NCOPY reference of 2 units and a BIAS_P output of 10 units, NMOS, in 1 row
     - VSS, NCOPY, BIAS_P
     - ptap on VSS
   * - ``iref_r1``
     - R1, 7 rppd units of 1 / 11.6 um from B to B2, in 1 row
     - B, B2, VSS
     - ptap on VSS
   * - ``iref_r2``
     - the two R2 strings, 30 units each from A and from B to VSS, interleaved in 2 rows
     - A, B, VSS
     - ptap on VSS

Both cells pass DRC, LVS and extraction in ``signoff run signoff/texring.toml``. The same run gives their areas as ``hdr_mirror.area_um2`` and ``core_nmirror.area_um2`` in ``build/signoff/texring/report.json``.

``iref_r1`` and ``iref_r2`` pass the same three checks. ``params.tcl`` shows how the rppd unit and the unit counts follow from the probe's R1 and R2. In a run of ``signoff run signoff/texring.toml --only drc,lvs,pex`` on the ``rstring`` branch, ``iref_r1`` covers 301.36 um2 and ``iref_r2`` 1999.7 um2.
