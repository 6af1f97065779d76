* sabl_and2_1, a resistor splits X
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
R0 X X.n1 12.5
Cw0 X.n1 VNB 7.5e-17
Cw1 X_N VNB 7.5e-17
.ends sabl_and2_1
