* sabl_and2_1, X_N 0.101 fF above X, past the limit
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
Cw0 X VNB 7.5e-17
Cw1 X VGND 4.4e-17
Cw2 X out_t 6.5e-17
Cw3 CLK X 1.4e-17
Cw4 X_N VNB 1.76e-16
Cw5 X_N VGND 4.4e-17
Cw6 out_f X_N 6.5e-17
Cw7 CLK X_N 1.4e-17
Cn0 nx VNB 3e-17
Cn1 ny VGND 3.3e-16
Cp0 VGND VNB 9.5e-16
Cp1 VPB VPWR 4e-16
.ends sabl_and2_1
