// A chain of 3 sabl_and2_1 cells, each ANDing the last one's pair with a pair from a port.

module chain_fit (
    CLK,
    a,
    a_n,
    b0,
    b0_n,
    b1,
    b1_n,
    b2,
    b2_n,
    y,
    y_n
);
    input CLK, a, a_n;
    input b0, b0_n;
    input b1, b1_n;
    input b2, b2_n;
    output y, y_n;
    wire x0, x0_n;
    wire x1, x1_n;

    sabl_and2_1 stage0 (.CLK(CLK), .A(a), .A_N(a_n), .B(b0), .B_N(b0_n), .X(x0), .X_N(x0_n));
    sabl_and2_1 stage1 (.CLK(CLK), .A(x0), .A_N(x0_n), .B(b1), .B_N(b1_n), .X(x1), .X_N(x1_n));
    sabl_and2_1 stage2 (.CLK(CLK), .A(x1), .A_N(x1_n), .B(b2), .B_N(b2_n), .X(y), .X_N(y_n));
endmodule
