* sabl_and2_1, every pair, each part of OUT_F above the same part of OUT_T, and an unlabelled substrate
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
X0 VPWR CLK out_f VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cs0 CLK out_f 6e-16
Cs1 out_f nx 1.2e-16
Cs2 out_f ny 1e-17
Cs3 out_f out_t 6.1e-16
Cs4 out_f VGND 1.3e-16
Cs5 out_f VNB 2.5e-16
Cs6 out_f VPB 1.8e-16
Cs7 out_f VPWR 1.9e-16
Cs8 out_f VSUBS 1e-17
Cs9 X out_f 6.5e-17
Cs10 n1 out_f 5.8e-17
Cs11 A out_f 7e-18
Cs12 CLK out_t 1.4e-16
Cs13 nx out_t 6e-17
Cs14 ny out_t 3e-17
Cs15 VGND out_t 1.2e-16
Cs16 VNB out_t 2.4e-16
Cs17 VPB out_t 1.5e-16
Cs18 VPWR out_t 1.4e-16
Cs19 VSUBS out_t 5e-18
Cs20 X_N out_t 6.4e-17
Cs21 n1 out_t 4.8e-17
Cs22 out_t w 8e-18
Cr0 X VNB 7.5e-17
Cr1 X VGND 4.4e-17
Cr2 CLK X 1.4e-17
Cr3 X_N VNB 7.5e-17
Cr4 X_N VGND 4.4e-17
Cr5 CLK X_N 1.4e-17
Cn0 nx VNB 3e-17
Cn1 CLK nx 1.44e-16
Cn2 nx ny 4e-17
Cn3 n1 nx 3.3e-16
Cn4 ny VGND 3.3e-16
Cn5 n1 ny 5e-17
Cn6 ny w 5.7e-17
Ci0 A A_N 1.1e-16
Ci1 A VNB 5.5e-17
Ci2 A VPB 1e-16
Ci3 CLK A 7e-18
Ci4 A nx 4.2e-17
Ci5 A_N VNB 5e-17
Ci6 A_N VPB 8.2e-17
Ci7 CLK A_N 7e-18
Ci8 A_N nx 2.3e-17
Ci9 B VNB 5.9e-17
Ci10 B VPB 1.04e-16
Ci11 CLK B 1.19e-16
Ci12 B nx 2.6e-17
Ci13 B_N VNB 5e-17
Ci14 B_N VPB 8.2e-17
Ci15 CLK B_N 1.19e-16
Ci16 B_N nx 2.3e-17
Cp0 VGND VNB 9.5e-16
Cp1 VNB VPB 1.67e-15
Cp2 VPB VPWR 4e-16
.ends sabl_and2_1
