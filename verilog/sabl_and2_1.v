// Behavioural model of sabl_and2_1, with both output rails low while CLK is low.
// Written by python -m ondrip.verilog from the topology and the typical Liberty.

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
    assign X_N = CLK & ((A_N & B) | B_N);

    specify
        // delays in ns from the Liberty tables at slew 53.1329 ps and load 3.40849 fF
        (CLK => X) = (0.233, 0.353);
        (A => X) = 0.227;
        (B => X) = 0.242;
        (CLK => X_N) = (0.189, 0.331);
        (A_N => X_N) = 0.180;
        (B => X_N) = 0.189;
        (B_N => X_N) = 0.161;
    endspecify

endmodule

`default_nettype wire
