// Behavioural model of sabl_and2_1, with both output rails low while CLK is low.

`timescale 1ns / 1ps
`default_nettype none

module sabl_and2_1 (
    A,
    A_N,
    B,
    B_N,
    CLK,
    X,
    X_N
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);

    input  A;
    input  A_N;
    input  B;
    input  B_N;
    input  CLK;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    assign X = CLK & (A & B);
    assign X_N = CLK & (A_N | B_N);

endmodule

`default_nettype wire
