cell: sabl_q_1
length: 0.15
widths:
  w_pre: 0.42
  w_eval: 0.65
