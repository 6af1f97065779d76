cell: sabl_garbled_1
ports: [A, A_N, CLK, X, X_N, VGND, VNB, VPB, VPWR
supplies: {power: VPWR, ground: VGND
