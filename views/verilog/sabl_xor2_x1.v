// sabl_xor2_x1 functional model
// Written by od::views from the function of cells/sabl_xor2_x1.tcl

`timescale 1ns/1ps

module sabl_xor2_x1 (A, A_N, B, B_N, CLK, Y, Y_N);
    input  A;
    input  A_N;
    input  B;
    input  B_N;
    input  CLK;
    output Y;
    output Y_N;

    assign Y = CLK&(A^B);
    assign Y_N = CLK&~(A^B);
endmodule
