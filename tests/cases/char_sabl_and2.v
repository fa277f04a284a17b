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
        (CLK => Y) = (0.331, 0.381);
        (A => Y) = 0.349;
        (B => Y) = 0.315;
        (CLK => Y_N) = (0.328, 0.378);
        (A => Y_N) = 0.327;
        (A_N => Y_N) = 0.340;
        (B => Y_N) = 0.308;
        (B_N => Y_N) = 0.331;
    endspecify
endmodule
