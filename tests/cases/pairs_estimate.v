// pairs_estimate, one SABL gate whose only pair is a / a_n
module pairs_estimate (a, a_n, clk);
    input  a;
    input  a_n;
    input  clk;

    sabl_and2_x1 g_and (.A(a), .A_N(a_n), .B(), .B_N(), .CLK(clk), .Y(), .Y_N());
endmodule
