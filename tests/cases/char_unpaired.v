// sabl_unpaired model whose input B has no B_N rail

`timescale 1ns/1ps

module sabl_unpaired (A, A_N, B, CLK, Y, Y_N);
    input  A;
    input  A_N;
    input  B;
    input  CLK;
    output Y;
    output Y_N;

    assign Y = CLK&(A&B);
    assign Y_N = CLK&~(A&B);
endmodule
