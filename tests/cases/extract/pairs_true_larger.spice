* sabl_and2_1, every pair, OUT_T 0.05 fF above OUT_F
.subckt sabl_and2_1 A A_N B B_N CLK X X_N VGND VNB VPB VPWR
X0 VPWR CLK out_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cs0 CLK out_t 6e-16
Cs1 out_t out_f 6e-16
Cs2 out_t VNB 2.5e-16
Cs3 CLK out_f 1.4e-16
Cs4 out_f VNB 2.5e-16
Cs5 out_f ny 4.1e-16
Cr0 X VNB 7.5e-17
Cr1 CLK X 1.4e-17
Cr2 X_N VNB 7.5e-17
Cr3 CLK X_N 1.4e-17
Cn0 nx VNB 3e-16
Cn1 CLK nx 1.44e-16
Cn2 nx ny 4e-17
Cn3 ny VNB 1e-16
Ci0 A A_N 1.1e-16
Ci1 A VNB 3e-16
Ci2 CLK A 7e-18
Ci3 A_N VNB 3.2e-16
Ci4 CLK A_N 7e-18
Ci5 B VNB 3e-16
Ci6 CLK B 1.2e-16
Ci7 B_N VNB 3.3e-16
Ci8 CLK B_N 1.2e-16
Cp0 VGND VNB 9.5e-16
Cp1 VNB VPB 1.67e-15
Cp2 VPB VPWR 4e-16
.ends sabl_and2_1
