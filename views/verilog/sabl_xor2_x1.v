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

    assign Y = CLK&(A&B_N|A_N&B);
    assign Y_N = CLK&(A&B|A_N&B_N);

    specify
        (CLK => Y) = (0.419, 0.362);
        (A => Y) = 0.407;
        (A_N => Y) = 0.399;
        (B => Y) = 0.376;
        (B_N => Y) = 0.370;
        (CLK => Y_N) = (0.426, 0.368);
        (A => Y_N) = 0.413;
        (A_N => Y_N) = 0.411;
        (B => Y_N) = 0.378;
        (B_N => Y_N) = 0.420;
    endspecify
endmodule
