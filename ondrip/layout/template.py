import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from ondrip.layout import kitedges

# Coordinates are integers in nm, the unit of the laygo2 database.
NM = 1000
GRID = 5


def nm(value_um):
    return int(round(value_um * NM / GRID)) * GRID


def um(value_nm):
    return value_nm / NM


# KIT EDGES
EDGES = kitedges.load()
HEIGHT = nm(EDGES["height"])
SITE = nm(EDGES["site_width"])

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid.standardc": (81, 4),
}
PIN_LAYERS = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}
LABEL_LAYERS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}

# DESIGN RULES (nm)
RULES = {
    "gate_length": 150,
    "poly_endcap": 130,          # poly past diffusion
    "diff_overhang": 250,        # diffusion past a gate
    "licon": 170,
    "licon_gate": 55,            # licon on diffusion to gate
    "licon_diff_end": 60,        # diffusion past the last licon
    "licon_pitch": 340,
    "licon_poly_diff": 190,      # poly licon to diffusion
    "poly_pad_long": 80,         # poly past a poly licon, long sides
    "poly_pad_short": 50,
    "npc_enclosure": 100,        # licon.15 of the periphery rules
    "npc_space": 270,
    "li_enclosure": 80,
    "li_space": 170,
    "mcon": 170,
    "met1_enclosure_long": 60,
    "met1_enclosure_short": 30,
    "met1_width": 140,
    "met1_space": 140,
    "diff_bottom": 235,          # nfet diffusion starts here
    "diff_top": 2485,            # pfet diffusion ends here
}
RULES["diff_end"] = RULES["licon_gate"] + RULES["licon"] + RULES["licon_diff_end"]


def edge(name):
    """y range and overhang of a well, implant or marker layer, in nm."""
    entry = EDGES["layers"][name]
    bottom, top = (nm(v) for v in entry["y"])
    return bottom, top, nm(entry["overhang"]["left"]), nm(entry["overhang"]["right"])


def rail(net, layer):
    bottom, top = (nm(v) for v in EDGES["rails"][net][layer]["y"])
    return bottom, top


# GRIDS
def placement_grid():
    return PlacementGrid(
        name="unithd",
        vgrid=OneDimGrid(name="site_x", scope=[0, SITE], elements=[0]),
        hgrid=OneDimGrid(name="row_y", scope=[0, HEIGHT], elements=[0]),
    )


def track_grid():
    """li1 and met1 tracks of the hd library: x = 230 + 460 k, y = 170 + 340 k."""
    vertical = OneDimGrid(name="track_x", scope=[0, SITE], elements=[SITE // 2])
    horizontal = OneDimGrid(name="track_y", scope=[0, 340], elements=[170])
    return RoutingGrid(
        name="tracks",
        vgrid=vertical,
        hgrid=horizontal,
        vwidth=np.array([170]),
        hwidth=np.array([170]),
        vextension=np.array([0]),
        hextension=np.array([0]),
        vlayer=[["li1", "drawing"]],
        hlayer=[["li1", "drawing"]],
        pin_vlayer=[["li1", "pin"]],
        pin_hlayer=[["li1", "pin"]],
        viamap=np.array([[None]], dtype=object),
        primary_grid="vertical",
    )


def tracks_x(width):
    return [SITE // 2 + SITE * k for k in range(width // SITE)]


def tracks_y():
    return [170 + 340 * k for k in range(HEIGHT // 340 + 1)]
