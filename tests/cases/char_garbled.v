// hv_inv_x1 model whose assign lacks its semicolon

`timescale 1ns/1ps

module hv_inv_x1 (A, Y);
    input  A;
    output Y;

    assign Y = ~A
endmodule
