* sabl_or2_1, a netlist of another cell
.subckt sabl_or2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
Cw0 X VNB 7.5e-17
Cw1 X_N VNB 7.5e-17
.ends sabl_or2_1
