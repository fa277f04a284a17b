// sabl_and2_x1 functional model
// Written by od::views from the function of cells/sabl_and2_x1.tcl

`timescale 1ns/1ps

module sabl_and2_x1 (A, A_N, B, B_N, CLK, Y, Y_N);
    input  A;
    input  A_N;
    input  B;
    input  B_N;
    input  CLK;
    output Y;
    output Y_N;

    assign Y = CLK&(A&B);
    assign Y_N = CLK&(A&B_N|A_N&B|A_N&B_N);

    specify
        (CLK => Y) = (0.326, 0.434);
        (A => Y) = 0.352;
        (B => Y) = 0.325;
        (CLK => Y_N) = (0.324, 0.438);
        (A => Y_N) = 0.333;
        (A_N => Y_N) = 0.346;
        (B => Y_N) = 0.317;
        (B_N => Y_N) = 0.341;
    endspecify
endmodule
