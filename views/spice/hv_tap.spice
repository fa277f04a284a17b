* hv_tap schematic
* Written by od::views from the transistor network of cells/hv_tap.tcl

.subckt hv_tap VDD VSS
.ends hv_tap
