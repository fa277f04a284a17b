// hv_tap functional model
// Written by od::views from the function of cells/hv_tap.tcl

`timescale 1ns/1ps

module hv_tap ();
endmodule
