cell: sabl_q_1
ports: [D, D_N, CLK, Q, VGND, VNB, VPB, VPWR]
supplies: {power: VPWR, ground: VGND, nwell: VPB, pwell: VNB}
clock: CLK
precharge: "!CLK"

# RAILS
inputs:
  - [D, D_N]
outputs: []
single_rail:
  - {name: Q, direction: output}

# INNER NETS
nets: [OUT_T, OUT_F, W]
probes: [W]
mirror:
  - [OUT_T, OUT_F]

# WIDTHS
variables:
  w_pre: 0.42
  w_eval: 0.65
fixed:
  w_invp: 1.00
  w_invn: 0.65

# DEVICES
devices:
  - {name: MPT, kind: pfet_01v8_hvt, drain: OUT_T, gate: CLK,   source: VPWR, body: VPB, width: w_pre}
  - {name: MPF, kind: pfet_01v8_hvt, drain: OUT_F, gate: CLK,   source: VPWR, body: VPB, width: w_pre}
  - {name: MNT, kind: nfet_01v8,     drain: OUT_T, gate: D,     source: W,    body: VNB, width: w_eval}
  - {name: MNF, kind: nfet_01v8,     drain: OUT_F, gate: D_N,   source: W,    body: VNB, width: w_eval}
  - {name: MF,  kind: nfet_01v8,     drain: W,     gate: CLK,   source: VGND, body: VNB, width: w_eval}
  - {name: MIP, kind: pfet_01v8_hvt, drain: Q,     gate: OUT_T, source: VPWR, body: VPB, width: w_invp}
  - {name: MIN, kind: nfet_01v8,     drain: Q,     gate: OUT_T, source: VGND, body: VNB, width: w_invn}
