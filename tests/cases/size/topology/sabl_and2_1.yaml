cell: sabl_and2_1
ports: [A, A_N, B, B_N, CLK, X, X_N, VGND, VNB, VPB, VPWR]
supplies: {power: VPWR, ground: VGND, nwell: VPB, pwell: VNB}
clock: CLK
precharge: "!CLK"

# DUAL-RAIL PORTS
inputs:
  - [A, A_N]
  - [B, B_N]
outputs:
  - [X, X_N]
single_rail: []
function:
  X: "A & B"
  X_N: "(A_N & B) | B_N"

# INNER NETS
nets: [OUT_T, OUT_F, NX, NY, N1, W]
probes: [NX, NY, N1, W]
mirror:
  - [OUT_T, OUT_F]
  - [X, X_N]
sense_sources: [NX, NY]  # sources of the sense nfets, true side first

# WIDTHS
variables:
  w_pre: 0.42      # precharge pfets
  w_sap: 0.42      # sense amplifier pfets
  w_san: 0.42      # sense amplifier nfet, true side
  w_san_f: 0.42    # sense amplifier nfet, false side (trim)
  w_eval: 0.65     # pull-down network and foot fingers
  w_bn: 0.65       # direct B_N device of the pull-down network
  w_aon: 0.42      # always-on nfet
fixed:
  w_invp: 1.00
  w_invn: 0.65

# DEVICES
devices:
  - {name: MPT,  kind: pfet_01v8_hvt, drain: OUT_T, gate: CLK,   source: VPWR, body: VPB, width: w_pre}
  - {name: MPF,  kind: pfet_01v8_hvt, drain: OUT_F, gate: CLK,   source: VPWR, body: VPB, width: w_pre}
  - {name: MSPT, kind: pfet_01v8_hvt, drain: OUT_T, gate: OUT_F, source: VPWR, body: VPB, width: w_sap}
  - {name: MSPF, kind: pfet_01v8_hvt, drain: OUT_F, gate: OUT_T, source: VPWR, body: VPB, width: w_sap}
  - {name: MSNT, kind: nfet_01v8,     drain: OUT_T, gate: OUT_F, source: NX,   body: VNB, width: w_san}
  - {name: MSNF, kind: nfet_01v8,     drain: OUT_F, gate: OUT_T, source: NY,   body: VNB, width: w_san_f}
  - {name: MAON, kind: nfet_01v8,     drain: NX,    gate: VPWR,  source: NY,   body: VNB, width: w_aon}
  - {name: MA,   kind: nfet_01v8,     drain: NX,    gate: A,     source: N1,   body: VNB, width: w_eval}
  - {name: MAN,  kind: nfet_01v8,     drain: NY,    gate: A_N,   source: N1,   body: VNB, width: w_eval}
  - {name: MB,   kind: nfet_01v8,     drain: N1,    gate: B,     source: W,    body: VNB, width: w_eval}
  - {name: MBN,  kind: nfet_01v8,     drain: NY,    gate: B_N,   source: W,    body: VNB, width: w_bn}
  - {name: MF1,  kind: nfet_01v8,     drain: W,     gate: CLK,   source: VGND, body: VNB, width: w_eval}
  - {name: MF2,  kind: nfet_01v8,     drain: W,     gate: CLK,   source: VGND, body: VNB, width: w_eval}
  - {name: MIPT, kind: pfet_01v8_hvt, drain: X,     gate: OUT_T, source: VPWR, body: VPB, width: w_invp}
  - {name: MINT, kind: nfet_01v8,     drain: X,     gate: OUT_T, source: VGND, body: VNB, width: w_invn}
  - {name: MIPF, kind: pfet_01v8_hvt, drain: X_N,   gate: OUT_F, source: VPWR, body: VPB, width: w_invp}
  - {name: MINF, kind: nfet_01v8,     drain: X_N,   gate: OUT_F, source: VGND, body: VNB, width: w_invn}
