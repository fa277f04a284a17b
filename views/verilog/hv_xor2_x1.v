// hv_xor2_x1 functional model
// Written by od::views from the function of cells/hv_xor2_x1.tcl

`timescale 1ns/1ps

module hv_xor2_x1 (A, B, Y);
    input  A;
    input  B;
    output Y;

    assign Y = (A^B);

    specify
        (A => Y) = (0.948, 0.773);
        (B => Y) = (0.983, 0.769);
    endspecify
endmodule
