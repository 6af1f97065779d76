import gdstk

NAME = "sabl_test_1"
WIDTH = 1.84  # four unithd sites
HEIGHT = 2.72

GDS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "poly": (66, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "areaid.standardc": (81, 4),
}

# LEFT HALF
# The right half (X_N, A_N, NY and the second rail mcons) is drawn by
# reflecting these shapes about the centre line.
LEFT = {
    "X.li1": ("li1", [(0.145, 0.3), (0.5, 0.3), (0.5, 0.55), (0.395, 0.55), (0.395, 2.3), (0.145, 2.3)]),
    "X.strap": ("li1", [(0.145, 2.2), (0.6, 2.2), (0.6, 2.4), (0.145, 2.4)]),
    "X.mcon": ("mcon", [(0.185, 1.6), (0.355, 1.6), (0.355, 1.77), (0.185, 1.77)]),
    "X.met1": ("met1", [(0.145, 1.5), (0.395, 1.5), (0.395, 1.9), (0.145, 1.9)]),
    "X.licon": ("licon", [(0.185, 0.38), (0.355, 0.38), (0.355, 0.55), (0.185, 0.55)]),
    "X.diff": ("diff", [(0.1, 0.35), (0.45, 0.35), (0.45, 0.65), (0.1, 0.65)]),
    "A.li1": ("li1", [(0.55, 1.0), (0.8, 1.0), (0.8, 1.4), (0.55, 1.4)]),
    "NX.li1": ("li1", [(0.55, 0.6), (0.75, 0.6), (0.75, 0.9), (0.55, 0.9)]),
    "A.licon": ("licon", [(0.59, 1.115), (0.76, 1.115), (0.76, 1.285), (0.59, 1.285)]),
    "A.pad": ("poly", [(0.55, 1.05), (0.8, 1.05), (0.8, 1.35), (0.55, 1.35)]),
    "A.gate": ("poly", [(0.6, 0.7), (0.75, 0.7), (0.75, 1.1), (0.6, 1.1)]),  # 0.15 x 0.2 over A.diff
    "A.diff": ("diff", [(0.5, 0.75), (0.85, 0.75), (0.85, 0.95), (0.5, 0.95)]),
    "VGND.mcon": ("mcon", [(0.145, -0.085), (0.315, -0.085), (0.315, 0.085), (0.145, 0.085)]),
    "VPWR.mcon": ("mcon", [(0.145, 2.635), (0.315, 2.635), (0.315, 2.805), (0.145, 2.805)]),
}
LEFT_LABELS = {
    "X": ("li1.label", (0.27, 1.2)),
    "A": ("li1.label", (0.675, 1.2)),
    "NX": ("li1.label", (0.65, 0.75)),
}
LEFT_PINS = {"X.li1": "li1.pin", "A.li1": "li1.pin"}
PARTNER = {"X": "X_N", "A": "A_N", "NX": "NY", "VGND": "VGND", "VPWR": "VPWR"}

# SHARED
MIDDLE = {
    "VGND.met1": ("met1", [(0, -0.24), (WIDTH, -0.24), (WIDTH, 0.24), (0, 0.24)]),
    "VPWR.met1": ("met1", [(0, 2.48), (WIDTH, 2.48), (WIDTH, 2.96), (0, 2.96)]),
    "VGND.li1": ("li1", [(0, -0.085), (WIDTH, -0.085), (WIDTH, 0.085), (0, 0.085)]),
    "VPWR.li1": ("li1", [(0, 2.635), (WIDTH, 2.635), (WIDTH, 2.805), (0, 2.805)]),
    "VGND.strap": ("li1", [(0.8, 0.085), (1.04, 0.085), (1.04, 0.5), (0.8, 0.5)]),  # abuts the rail
    "CLK.li1": ("li1", [(0.8, 1.6), (1.04, 1.6), (1.04, 2.0), (0.8, 2.0)]),
    "CLK.licon": ("licon", [(0.835, 1.715), (1.005, 1.715), (1.005, 1.885), (0.835, 1.885)]),
    "CLK.gate": ("poly", [(0.82, 1.68), (1.02, 1.68), (1.02, 2.45), (0.82, 2.45)]),  # 0.2 x 0.25 over CLK.diff
    "CLK.diff": ("diff", [(0.7, 2.05), (1.14, 2.05), (1.14, 2.3), (0.7, 2.3)]),
    "spare.li1": ("li1", [(0.8, 2.1), (1.04, 2.1), (1.04, 2.3), (0.8, 2.3)]),
    "jumper.met1": ("met1", [(0.6, 1.5), (1.24, 1.5), (1.24, 1.7), (0.6, 1.7)]),
    "nwell": ("nwell", [(-0.19, 1.305), (WIDTH + 0.19, 1.305), (WIDTH + 0.19, 2.91), (-0.19, 2.91)]),
    "box": ("areaid.standardc", [(0, 0), (WIDTH, 0), (WIDTH, HEIGHT), (0, HEIGHT)]),
}
MIDDLE_LABELS = {
    "VGND": ("met1.label", "VGND", (0.23, 0.0)),
    "VPWR": ("met1.label", "VPWR", (0.23, 2.72)),
    "CLK": ("li1.label", "CLK", (0.92, 1.8)),
    "VPB": ("nwell.label", "VPB", (0.23, 2.72)),
    "VNB": ("pwell.label", "VNB", (0.23, 0.0)),
}
MIDDLE_PINS = {"VGND.met1": "met1.pin", "VPWR.met1": "met1.pin", "CLK.li1": "li1.pin", "nwell": "nwell.pin"}


def _reflect(points):
    return [(round(WIDTH - x, 3), y) for x, y in points]


def _partner_key(key):
    net, part = key.split(".", 1)
    partner = PARTNER[net]
    return f"{partner}.{part}" if partner != net else f"{key}.right"


class Drawing:
    """The synthetic cell: a symmetric X/X_N pair between full-width rails."""

    def __init__(self, name=NAME):
        self.name = name
        self.shapes = dict(MIDDLE)
        self.labels = dict(MIDDLE_LABELS)
        self.pins = dict(MIDDLE_PINS)
        for key, (layer, points) in LEFT.items():
            self.shapes[key] = (layer, list(points))
            self.shapes[_partner_key(key)] = (layer, _reflect(points))
        for text, (layer, (x, y)) in LEFT_LABELS.items():
            self.labels[text] = (layer, text, (x, y))
            self.labels[PARTNER[text]] = (layer, PARTNER[text], (round(WIDTH - x, 3), y))
        for key, layer in LEFT_PINS.items():
            self.pins[key] = layer
            self.pins[_partner_key(key)] = layer

    def move(self, key, dx=0.0, dy=0.0):
        layer, points = self.shapes[key]
        self.shapes[key] = (layer, [(round(x + dx, 3), round(y + dy, 3)) for x, y in points])
        return self

    def label(self, key, layer, text, origin):
        self.labels[key] = (layer, text, origin)
        return self

    def add(self, key, layer, low, high):
        (x0, y0), (x1, y1) = low, high
        self.shapes[key] = (layer, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)])
        return self

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for key, (layer, points) in self.shapes.items():
            number, datatype = GDS[layer]
            cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
            if key in self.pins:
                number, datatype = GDS[self.pins[key]]
                cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
        for layer, text, origin in self.labels.values():
            number, texttype = GDS[layer]
            cell.add(gdstk.Label(text, origin, layer=number, texttype=texttype))
        library.write_gds(str(path))
        return path


# DEVICE CELL
# Region lengths differ on each side of every gate, so a region picked wrongly shows.
NAND = {
    "nwell": ("nwell", (-0.2, 1.2), (1.9, 3.2)),
    "nsdm": ("nsdm", (0.075, 0.175), (1.725, 1.075)),
    "psdm": ("psdm", (-0.025, 1.375), (1.575, 2.625)),
    "n.diff": ("diff", (0.2, 0.3), (1.6, 0.95)),  # regions 0.3, 0.35 and 0.4 long, W 0.65
    "p.diff": ("diff", (0.1, 1.5), (1.45, 2.5)),  # regions 0.4, 0.35 and 0.25 long, W 1.0
    "A.gate": ("poly", (0.5, -0.3), (0.65, 2.63)),  # L 0.15
    "A.pad": ("poly", (0.41, -0.35), (0.74, 0.0)),
    "A.npc": ("npc", (0.36, -0.4), (0.79, 0.05)),
    "A.licon": ("licon", (0.49, -0.26), (0.66, -0.09)),
    "A.li1": ("li1", (0.45, -0.3), (0.7, -0.05)),
    "B.gate": ("poly", (1.0, 0.17), (1.2, 2.95)),  # L 0.2
    "B.pad": ("poly", (0.935, 2.64), (1.265, 2.99)),
    "B.npc": ("npc", (0.885, 2.59), (1.315, 3.04)),
    "B.licon": ("licon", (1.015, 2.73), (1.185, 2.9)),
    "B.li1": ("li1", (0.975, 2.69), (1.225, 2.94)),
    "Y.n.licon": ("licon", (0.265, 0.54), (0.435, 0.71)),  # left nfet region
    "Y.p.licon": ("licon", (0.74, 1.915), (0.91, 2.085)),  # pfet region shared by A and B
    "Y.li1": ("li1", (0.225, 0.45), (0.475, 1.3)),
    "Y.bend": ("li1", (0.225, 1.15), (0.95, 1.3)),
    "Y.rise": ("li1", (0.7, 1.15), (0.95, 2.15)),
}
NAND_LABELS = {"A": (0.575, -0.175), "B": (1.1, 2.815), "Y": (0.35, 0.9)}


def nand():
    """A nand2 that Magic extracts as four transistors, with its own nets labelled on li1."""
    drawing = Drawing(name="nand_case")
    drawing.shapes, drawing.labels, drawing.pins = {}, {}, {}
    for key, (layer, low, high) in NAND.items():
        drawing.add(key, layer, low, high)
    for text, origin in NAND_LABELS.items():
        drawing.label(text, "li1.label", text, origin)
    return drawing
