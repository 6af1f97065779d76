cell: sabl_and2_1
length: 0.15
widths:
  w_pre: 0.42
  w_sap: 0.42
  w_san: 0.42
  w_san_f: 0.42
  w_eval: 0.65
  w_bn: 0.65
  w_aon: 0.42
  w_invp: 1.00
  w_invn: 0.65
