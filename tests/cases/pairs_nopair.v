// An inverter, which holds no dual-rail pair
module pairs_nopair (a, y);
    input  a;
    output y;

    hv_inv_x1 inv_a (.A(a), .Y(y));
endmodule
