// ==============================================================================
//  oddrail_block.v    Routed block of the oddrail hv row cells
// ==============================================================================

// A chain of hv_inv_x1 and a SABL AND driving a SABL XOR, whose input
// complements come from hv_inv_x1, and a static check lane of the inputs.
// The flow adds hv_tap and hv_fill1, so every row cell of the library
// stands in the block.  The dual-rail pairs are ordinary nets here.

module oddrail_block (a, b, clk, y, q, q_n, parity, both_n);
    input  a;
    input  b;
    input  clk;
    output y;
    output q;
    output q_n;
    output parity;
    output both_n;

    wire [15:1] chain;
    wire a_n, b_n, and_y, and_y_n;

    hv_inv_x1 inv_a (.A(a), .Y(a_n));
    hv_inv_x1 inv_b (.A(b), .Y(b_n));
    sabl_and2_x1 g_and (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CLK(clk),
        .Y(and_y), .Y_N(and_y_n));
    sabl_xor2_x1 g_xor (.A(and_y), .A_N(and_y_n), .B(b), .B_N(b_n), .CLK(clk),
        .Y(q), .Y_N(q_n));

    hv_xor2_x1 x_parity (.A(a), .B(b), .Y(parity));
    hv_nand2_x1 n_both (.A(a), .B(b), .Y(both_n));

    hv_inv_x1 inv_00 (.A(a), .Y(chain[1]));
    hv_inv_x1 inv_01 (.A(chain[1]), .Y(chain[2]));
    hv_inv_x1 inv_02 (.A(chain[2]), .Y(chain[3]));
    hv_inv_x1 inv_03 (.A(chain[3]), .Y(chain[4]));
    hv_inv_x1 inv_04 (.A(chain[4]), .Y(chain[5]));
    hv_inv_x1 inv_05 (.A(chain[5]), .Y(chain[6]));
    hv_inv_x1 inv_06 (.A(chain[6]), .Y(chain[7]));
    hv_inv_x1 inv_07 (.A(chain[7]), .Y(chain[8]));
    hv_inv_x1 inv_08 (.A(chain[8]), .Y(chain[9]));
    hv_inv_x1 inv_09 (.A(chain[9]), .Y(chain[10]));
    hv_inv_x1 inv_10 (.A(chain[10]), .Y(chain[11]));
    hv_inv_x1 inv_11 (.A(chain[11]), .Y(chain[12]));
    hv_inv_x1 inv_12 (.A(chain[12]), .Y(chain[13]));
    hv_inv_x1 inv_13 (.A(chain[13]), .Y(chain[14]));
    hv_inv_x1 inv_14 (.A(chain[14]), .Y(chain[15]));
    hv_inv_x1 inv_15 (.A(chain[15]), .Y(y));
endmodule
