// Two sabl_and2_1 in a chain, for the rail net check.

module pair (
    CLK,
    a, a_n,
    b, b_n,
    c, c_n,
    y, y_n
);

    input  CLK;
    input  a, a_n;
    input  b, b_n;
    input  c, c_n;
    output y, y_n;

    wire x, x_n;

    /* first cell */
    sabl_and2_1 u0 (
        .A(a), .A_N(a_n),
        .B(b), .B_N(b_n),
        .CLK(CLK),
        .X(x), .X_N(x_n)
    );
    sabl_and2_1 u1 (
        .A(x), .A_N(x_n),
        .B(c), .B_N(c_n),
        .CLK(CLK),
        .X(y), .X_N(y_n)
    );

endmodule
