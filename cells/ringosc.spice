* ringosc: written by design/ringosc/schematics.tcl from params.tcl
.subckt ringosc VDD VSS EN CLK
XIREF VDD VSS EN BIAS_P BIAS_F iref
XHEADERS VDD BIAS_P BIAS_F VR VR VR VR VR hdr_mirror
XRING VR VSS N1 N2 N3 N4 N5 ring5
XSLICER VDD VSS EN VR N1 CLK slicer
.ends ringosc
