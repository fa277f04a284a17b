// hv_inv_x1 functional model
// Written by od::views from the function of cells/hv_inv_x1.tcl

`timescale 1ns/1ps

module hv_inv_x1 (A, Y);
    input  A;
    output Y;

    assign Y = ~A;
endmodule
