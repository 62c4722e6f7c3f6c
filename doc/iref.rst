Current reference
=================

The reference (``iref``) gives the ring its header current. Its current follows a law set by the mix of a PTAT and a CTAT part, and the sizing script chooses that mix so that the ring's own rise of frequency with temperature is cancelled (``doc/sizing.rst``). This page describes the circuit as drawn on schematic in ``cells/iref.spice``, how it starts and settles, and what its benches measured. The schematic is written by ``design/ringosc/schematics.tcl`` from the ``iref(...)`` keys of ``design/ringosc/params.tcl``, so every size below is typed once. The reference is not laid out yet.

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
     - high runs the reference, low turns it off and pulls its gate lines to their off rails
   * - BIAS_P
     - inout
     - the BIAS_P diode's gate and drain in ``hdr_mirror``, which this cell sinks 100 uA from
   * - BIAS_F
     - output
     - the headers' gate line, BIAS_P after the low-pass filter

The core
--------

We use a Banba core. The opamp holds node A (Q1, one npn13G2 unit, and one R2 string) and node B (R1 into the eight Q2 units, and the other R2 string) at the same voltage, so each core branch carries

    I = Vt ln(8) / R1 + Vbe(Q1) / R2.

R1 is ``iref_r1`` and the two R2 strings are ``iref_r2``, both rppd unit strings whose unit counts the sizing script sets. Two PMOS devices of four 7.5/1.5 um fingers on the gate line PCORE feed A and B with 10 uA each, and a third of eight fingers (COPY) passes 20 uA into the BIAS_P branch.

The opamp is the common-centroid NMOS pair ``iref_pair`` with a PMOS mirror load. Its output is the drain on the A side, so that a rise of B above A raises PCORE and lowers the core current. The tail takes 10 uA from the NMOS mirror line NMIR, so the opamp is biased by the core it regulates.

The loop needs two capacitors. ``iref_cc`` (ten cap_cmim units, 1.5 pF) from PCORE to VDD sets the dominant pole. The second is about 1 pF of cap_cmim from node A to VSS. Node B sees R1 in series with the Q2 array, a larger resistance than node A's Q1, so with equal node capacitances the difference of the two node voltages, which the opamp amplifies, has a zero in the right half plane that took all phase margin in a first probe. With the extra capacitance on A that zero moves to the left half plane. An AC probe of the loop broken at PCORE (gates driven, not committed) gave phase margins of 31 to 64 degrees at crossovers of 25 to 56 MHz at tt 27 C, ss -40 C, ff 125 C and ff -40 C. The 31 degrees at ff, -40 C, 1.32 V is thin, and the probe left out the gates on PCORE, which add about 1 pF to its capacitance and some margin.

The BIAS_P branch
-----------------

COPY feeds ``core_nmirror``, a 1:5 NMOS mirror whose cascode gate comes from a diode stacked on the mirror's input diode. The cascode gate therefore rises with the copy current at start-up and follows the mirror's Vgs over temperature (design review L3 and L4), and the output's drain voltage BIAS_P no longer moves its current (L1). The output sinks 100 uA from the BIAS_P diode in ``hdr_mirror``, twenty 7.5/1.5 um fingers, and each of the five headers has sixteen such fingers and carries 80 uA. The diode carries a quarter of the header current, not the plan's eighth, because a smaller diode current left the line too slow after start-up.

BIAS_P reaches the headers' gates BIAS_F through a low-pass filter, a PMOS pseudo-resistor (0.15/20 um, gate on VSS) and four cap_cmim units from BIAS_F to VDD. The header gates add to that capacitance.

Start-up
--------

The start-up has no hysteresis. Each of its parts acts while a sense says the reference has not arrived, and stops by itself when the sense says it has, so none can be left latched.

.. list-table::
   :header-rows: 1

   * - Part
     - Acts while
     - Does
   * - strong start
     - node A is below an NMOS threshold
     - pulls PCORE down and lifts A and B with PMOS current sources
   * - weak start
     - a sense npn13G2 on node A carries less than a weak pull-up, that is while Q1 does not conduct
     - pulls PCORE down through a long, weak NMOS
   * - kick
     - a one-finger copy of a header on BIAS_F carries less than about half the current that NMIR sets for it
     - pulls BIAS_F down hard
   * - tail boost
     - a fast ramp started when the strong start ends is below an inverter's threshold
     - adds three times the opamp's tail current

The strong start brings the core into the opamp's input range within a few nanoseconds. The weak start is what the second review asked for (case 2). While both HBTs are off, nodes A and B are equal at any current and the opamp cannot tell the false state from the right one, so the weak start keeps pulling until Q1 conducts. With the HBT ratio at 1:1 the core has no operating point of its own, and the weak start holds it where Q1 just conducts against the opamp, which is a defined point.

The kick compares the header line with the mirror line, so its stopping point follows the corner. It acts on BIAS_F rather than BIAS_P because the header gates hold most of the line's charge, and the bypass switch, a transmission gate near mid-rail, conducts poorly at ss, -40 C, 1.08 V. The tail boost lets the opamp slew PCORE at four times its normal current while the core settles, and it ends a few tens of nanoseconds after EN.

Release of the filter
---------------------

The filter's bypass stays closed from EN until the line has settled, as design review L5 and the second review (case 1) ask. A slow ramp started when the strong start ends opens a wide bypass (40 um NMOS and PMOS) with gates that move slowly, so most of the channel charge leaves towards the low-impedance BIAS_P. A second ramp then opens a narrow bypass (1 um), whose own charge is forty times smaller. Both openings come after the osc bench's window of 30 to 50 ns.

EN low
------

EN low pulls PCORE, BIAS_P and BIAS_F to VDD and NMIR to VSS, opens both bypasses, resets the ramps and turns every sense off. Every path from VDD to VSS then holds an off device.

Departures from the plan
------------------------

The plan in the architecture describes the reference in outline. We changed it in these points, each for a reason found in simulation.

* The BIAS_P diode carries 100 uA, a quarter of the header current, from a 20 uA copy.
* The kick acts on BIAS_F and stops by a ratiometric sense, not at the core-current trip.
* The start-up has a strong and a weak part, and the opamp has a tail boost during start-up.
* The filter is released in two steps, and node A carries a capacitor for the loop's phase margin.
