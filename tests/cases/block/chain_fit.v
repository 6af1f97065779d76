// A chain of 6 sabl_and2_1 cells, each ANDing the last one's pair with a pair from a port.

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
    b3,
    b3_n,
    b4,
    b4_n,
    b5,
    b5_n,
    y,
    y_n
);
    input CLK, a, a_n;
    input b0, b0_n;
    input b1, b1_n;
    input b2, b2_n;
    input b3, b3_n;
    input b4, b4_n;
    input b5, b5_n;
    output y, y_n;
    wire x0, x0_n;
    wire x1, x1_n;
    wire x2, x2_n;
    wire x3, x3_n;
    wire x4, x4_n;

    sabl_and2_1 stage0 (.CLK(CLK), .A(a), .A_N(a_n), .B(b0), .B_N(b0_n), .X(x0), .X_N(x0_n));
    sabl_and2_1 stage1 (.CLK(CLK), .A(x0), .A_N(x0_n), .B(b1), .B_N(b1_n), .X(x1), .X_N(x1_n));
    sabl_and2_1 stage2 (.CLK(CLK), .A(x1), .A_N(x1_n), .B(b2), .B_N(b2_n), .X(x2), .X_N(x2_n));
    sabl_and2_1 stage3 (.CLK(CLK), .A(x2), .A_N(x2_n), .B(b3), .B_N(b3_n), .X(x3), .X_N(x3_n));
    sabl_and2_1 stage4 (.CLK(CLK), .A(x3), .A_N(x3_n), .B(b4), .B_N(b4_n), .X(x4), .X_N(x4_n));
    sabl_and2_1 stage5 (.CLK(CLK), .A(x4), .A_N(x4_n), .B(b5), .B_N(b5_n), .X(y), .X_N(y_n));
endmodule
