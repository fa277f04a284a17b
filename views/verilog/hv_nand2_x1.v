// hv_nand2_x1 functional model
// Written by od::views from the function of cells/hv_nand2_x1.tcl

`timescale 1ns/1ps

module hv_nand2_x1 (A, B, Y);
    input  A;
    input  B;
    output Y;

    assign Y = ~(A&B);

    specify
        (A => Y) = (0.127, 0.146);
        (B => Y) = (0.132, 0.139);
    endspecify
endmodule
