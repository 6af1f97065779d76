import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ondrip.layout.template import RULES

LIBRARY = "ondrip_primitives"


def rect(x0, y0, x1, y1, layer, net=None):
    return Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, "drawing"],
                netname=net)


def _instance(cellname, elements, pins, params):
    xs = [e.xy[:, 0] for e in elements.values()]
    ys = [e.xy[:, 1] for e in elements.values()]
    bbox = np.array([[min(min(x) for x in xs), min(min(y) for y in ys)],
                     [max(max(x) for x in xs), max(max(y) for y in ys)]])
    return VirtualInstance(xy=[0, 0], libname=LIBRARY, cellname=cellname,
                           native_elements=elements, pins=pins, params=params,
                           unit_size=bbox[1] - bbox[0])


def licon_rows(bottom, top):
    """y of the licons that fit between two limits, centred."""
    size, pitch = RULES["licon"], RULES["licon_pitch"]
    count = (top - bottom - size) // pitch + 1
    if count < 1:
        return []
    start = bottom + ((top - bottom) - (size + (count - 1) * pitch)) // 2
    start -= start % 5
    return [start + k * pitch for k in range(count)]


# MOS STRIP
# params: row ("n" or "p"), gates [{x, width, net, name}], regions [{net, x, licons, li}], where a
# region's x is its licon column, licons the licon bottoms and li the y span of its li1. A region
# with no licons has no contact.
def diffusion_span(row, width):
    if row == "n":
        return RULES["diff_bottom"], RULES["diff_bottom"] + width
    return RULES["diff_top"] - width, RULES["diff_top"]


def strip_diffusion(row, gates):
    """Diffusion boxes (x0, y0, x1, y1) of a strip, one for each gate, left to right.

    Where two neighbouring gates differ in width, the wider diffusion stops 0.25 um past its own
    gate, so that poly contacts can sit close to the narrower device.
    """
    half = RULES["gate_length"] // 2
    end = RULES["diff_end"]

    def edge(k):
        left, right = gates[k], gates[k + 1]
        if left["width"] > right["width"]:
            return min(left["x"] + half + RULES["diff_overhang"], right["x"] - half)
        if right["width"] > left["width"]:
            return max(right["x"] - half - RULES["diff_overhang"], left["x"] + half)
        return (left["x"] + right["x"]) // 2 // 5 * 5

    boxes = []
    for k, gate in enumerate(gates):
        x0 = gate["x"] - half - end if k == 0 else edge(k - 1)
        x1 = gate["x"] + half + end if k == len(gates) - 1 else edge(k)
        y0, y1 = diffusion_span(row, gate["width"])
        boxes.append((x0, y0, x1, y1))
    return boxes


def _strip_shapes(params):
    row, gates, regions = params["row"], params["gates"], params["regions"]
    elements = {}

    # DIFFUSION
    for k, (x0, y0, x1, y1) in enumerate(strip_diffusion(row, gates)):
        elements[f"diff{k}"] = rect(x0, y0, x1, y1, "diff")

    # CONTACTS
    size = RULES["licon"]
    for index, region in enumerate(regions):
        if not region["licons"]:
            continue
        x = region["x"] - size // 2
        for j, y in enumerate(region["licons"]):
            elements[f"licon{index}_{j}"] = rect(x, y, x + size, y + size, "licon")
        y0, y1 = region["li"]
        elements[f"li{index}"] = rect(x, y0, x + size, y1, "li1", region["net"])
    return elements


def _strip_bbox(params):
    shapes = _strip_shapes(params)
    return _instance("mos_strip", shapes, {}, params).bbox


def _strip_pins(params):
    shapes = _strip_shapes(params)
    return {name: Pin(xy=shape.xy, layer=["li1", "pin"], netname=shape.netname)
            for name, shape in shapes.items() if name.startswith("li")}


def _strip_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return _instance("mos_strip", _strip_shapes(params), _strip_pins(params), params)


MOS_STRIP = UserDefinedTemplate(_strip_bbox, _strip_pins, _strip_generate, name="mos_strip")


# POLY CONTACT
# params: x and y of the licon's lower-left corner, the long sides of the poly pad ("x" or "y"),
# the sides where li1 takes its 0.08 um enclosure ("x" or "y") and the net.
def _pad_shapes(params):
    x, y = params["x"], params["y"]
    size = RULES["licon"]
    long_side, short_side = RULES["poly_pad_long"], RULES["poly_pad_short"]
    ex, ey = (long_side, short_side) if params["long"] == "x" else (short_side, long_side)
    npc = RULES["npc_enclosure"]
    li = RULES["li_enclosure"]
    lx, ly = (li, 0) if params.get("li", "y") == "x" else (0, li)
    return {
        "licon": rect(x, y, x + size, y + size, "licon"),
        "poly": rect(x - ex, y - ey, x + size + ex, y + size + ey, "poly", params["net"]),
        "npc": rect(x - npc, y - npc, x + size + npc, y + size + npc, "npc"),
        "li1": rect(x - lx, y - ly, x + size + lx, y + size + ly, "li1", params["net"]),
    }


def _pad_bbox(params):
    return _pad_shapes(params)["poly"].xy


def _pad_pins(params):
    li = _pad_shapes(params)["li1"]
    return {"pad": Pin(xy=li.xy, layer=["li1", "pin"], netname=params["net"])}


def _pad_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return _instance("poly_contact", _pad_shapes(params), _pad_pins(params), params)


POLY_CONTACT = UserDefinedTemplate(_pad_bbox, _pad_pins, _pad_generate, name="poly_contact")


# MCON
def _mcon_shapes(params):
    x, y = params["x"], params["y"]
    half = RULES["mcon"] // 2
    x0, y0 = x - half, y - half
    x0 -= x0 % 5
    y0 -= y0 % 5
    x1, y1 = x0 + RULES["mcon"], y0 + RULES["mcon"]
    long_side, short_side = RULES["met1_enclosure_long"], RULES["met1_enclosure_short"]
    ex, ey = (long_side, short_side) if params.get("long", "x") == "x" else (short_side, long_side)
    return {
        "mcon": rect(x0, y0, x1, y1, "mcon"),
        "met1": rect(x0 - ex, y0 - ey, x1 + ex, y1 + ey, "met1", params["net"]),
    }


def _mcon_bbox(params):
    return _mcon_shapes(params)["met1"].xy


def _no_pins(params):
    return {}


def _mcon_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return _instance("mcon", _mcon_shapes(params), {}, params)


MCON = UserDefinedTemplate(_mcon_bbox, _no_pins, _mcon_generate, name="mcon")


# VIA STACK
# An mcon and a via on one spot, from li1 to met2, with met1 and met2 pads long in x.
def _stack_shapes(params):
    x, y = params["x"], params["y"]
    shapes = {f"{key}_m": shape for key, shape in _mcon_shapes(dict(params, long="x")).items()}
    half = RULES["via"] // 2
    short, long_side = RULES["via_enclosure"], RULES["via_enclosure_long"]
    shapes["via"] = rect(x - half, y - half, x + half, y + half, "via")
    pad = (x - half - long_side, y - half - short, x + half + long_side, y + half + short)
    met1 = shapes["met1_m"].xy
    shapes["met1_m"] = rect(min(pad[0], met1[0][0]), min(pad[1], met1[0][1]),
                            max(pad[2], met1[1][0]), max(pad[3], met1[1][1]), "met1", params["net"])
    shapes["met2"] = rect(*pad, "met2", params["net"])
    return shapes


def _stack_bbox(params):
    return _stack_shapes(params)["met1_m"].xy


def _stack_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return _instance("via_stack", _stack_shapes(params), {}, params)


VIA_STACK = UserDefinedTemplate(_stack_bbox, _no_pins, _stack_generate, name="via_stack")
