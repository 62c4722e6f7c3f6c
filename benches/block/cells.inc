* The ringosc schematics, for decks that ngspice runs outside signoff
.include cells/ringosc.spice
.include cells/iref.spice
.include cells/hdr_mirror.spice
.include cells/ring5.spice
.include cells/slicer.spice
.include cells/iref_npn.spice
.include cells/iref_r1.spice
.include cells/iref_r2.spice
.include cells/iref_cc.spice
.include cells/iref_pair.spice
.include cells/core_nmirror.spice
