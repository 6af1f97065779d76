cell: sabl_and2_1
sites: 22

# Pull-down section, left to right, as region net, device, region net, ...; the order is the best
# one that python -m ondrip.layout.order found for this cell.
strips:
  - [OUT_T, MSNT, NX, MAON, NY]
  - [NX, MA, N1, MB, W, MF1, VGND, MF2, W, MBN, NY, MAN, N1]
  - [NY, MAON_DUMMY, NY, MSNF, OUT_F]
wide: [W]    # shared regions two pitches wide, for the leg of the under-pass
lower: NY    # net of the lower met1 track over the network

# Track of each wired net: 0 li1 bar over the diffusion, 1 li1 arc, 2 met2 segment
tracks: {W: 0, NX: 1, N1: 2}
