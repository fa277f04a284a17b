// One SABL gate with two pairs, for pairs_test.py
module pairs_gate (a, a_n, clk, y, y_n);
    input  a;
    input  a_n;
    input  clk;
    output y;
    output y_n;

    sabl_and2_x1 g_and (.A(a), .A_N(a_n), .B(), .B_N(), .CLK(clk), .Y(y), .Y_N(y_n));
endmodule
