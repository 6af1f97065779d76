// Three sabl_and2_1 cells in a chain, for the power run's hand check.

module chain3 (CLK, a, a_n, b0, b0_n, b1, b1_n, b2, b2_n, y, y_n);
    input CLK, a, a_n, b0, b0_n, b1, b1_n, b2, b2_n;
    output y, y_n;
    wire n0, n0_n, n1, n1_n;

    sabl_and2_1 u0 (.CLK(CLK), .A(a), .A_N(a_n), .B(b0), .B_N(b0_n), .X(n0), .X_N(n0_n));
    sabl_and2_1 u1 (.CLK(CLK), .A(n0), .A_N(n0_n), .B(b1), .B_N(b1_n), .X(n1), .X_N(n1_n));
    sabl_and2_1 u2 (.CLK(CLK), .A(n1), .A_N(n1_n), .B(b2), .B_N(b2_n), .X(y), .X_N(y_n));
endmodule
