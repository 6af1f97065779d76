import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ondrip.layout.template import RULES, nm

LIBRARY = "ondrip_primitives"


def rect(x0, y0, x1, y1, layer, net=None):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net)


def _instance(cellname, elements, pins, params):
    xs = [e.xy[:, 0] for e in elements.values()]
    ys = [e.xy[:, 1] for e in elements.values()]
    bbox = np.array([[min(min(x) for x in xs), min(min(y) for y in ys)],
                     [max(max(x) for x in xs), max(max(y) for y in ys)]])
    return VirtualInstance(xy=[0, 0], libname=LIBRARY, cellname=cellname,
                           native_elements=elements, pins=pins, params=params,
                           unit_size=bbox[1] - bbox[0])


# MOS STRIP
def licon_rows(bottom, top):
    """y of the licons that fit between two limits, centred."""
    size, pitch = RULES["licon"], RULES["licon_pitch"]
    count = (top - bottom - size) // pitch + 1
    if count < 1:
        return []
    start = bottom + ((top - bottom) - (size + (count - 1) * pitch)) // 2
    start -= start % 5
    return [start + k * pitch for k in range(count)]


def strip_regions(params):
    """Diffusion regions of a strip: x span, licon x and the net of each."""
    gates = params["gates"]
    half = RULES["gate_length"] // 2
    end = RULES["diff_end"]
    regions = []
    for index, net in enumerate(params["nets"]):
        left_gate = gates[index - 1] if index > 0 else None
        right_gate = gates[index] if index < len(gates) else None
        if left_gate is None:
            x1 = right_gate["x"] - half
            x0 = x1 - end
            licon_x = x1 - RULES["licon_gate"] - RULES["licon"]
        elif right_gate is None:
            x0 = left_gate["x"] + half
            x1 = x0 + end
            licon_x = x0 + RULES["licon_gate"]
        else:
            x0 = left_gate["x"] + half
            x1 = right_gate["x"] - half
            side = params.get("align", {}).get(index)
            if side == "right":
                licon_x = x1 - RULES["licon_gate"] - RULES["licon"]
            elif side == "left":
                licon_x = x0 + RULES["licon_gate"]
            else:
                licon_x = (x0 + x1 - RULES["licon"]) // 2
                licon_x -= licon_x % 5
        widths = [g["width"] for g in (left_gate, right_gate) if g is not None]
        regions.append({"net": net, "x0": x0, "x1": x1, "licon_x": licon_x,
                        "width": min(widths), "index": index})
    return regions


def _strip_bbox(params):
    regions = strip_regions(params)
    return np.array([[regions[0]["x0"], 0], [regions[-1]["x1"], 0]])


def _strip_pins(params):
    return {}


def _strip_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    row = params["row"]
    gates = params["gates"]
    regions = strip_regions(params)
    half = RULES["gate_length"] // 2
    elements = {}

    def span(width):
        if row == "n":
            return RULES["diff_bottom"], RULES["diff_bottom"] + width
        return RULES["diff_top"] - width, RULES["diff_top"]

    # DIFFUSION
    # Where two gates of a strip differ in width, the wider diffusion stops 0.25 um past
    # its own gate, so that poly contacts can sit close to the narrower device.
    def jog(region):
        left_gate, right_gate = gates[region["index"] - 1], gates[region["index"]]
        if left_gate["width"] > right_gate["width"]:
            return min(region["x0"] + RULES["diff_overhang"], region["x1"])
        if right_gate["width"] > left_gate["width"]:
            return max(region["x1"] - RULES["diff_overhang"], region["x0"])
        return (region["x0"] + region["x1"]) // 2 // 5 * 5

    for k, gate in enumerate(gates):
        left = regions[k]
        right = regions[k + 1]
        x0 = left["x0"] if k == 0 else jog(left)
        x1 = right["x1"] if k == len(gates) - 1 else jog(right)
        y0, y1 = span(gate["width"])
        elements[f"diff{k}"] = rect(x0, y0, x1, y1, "diff")

    # GATES
    for k, gate in enumerate(gates):
        y0, y1 = span(gate["width"])
        bottom = min(y0 - RULES["poly_endcap"], gate.get("poly_to", y0))
        top = max(y1 + RULES["poly_endcap"], gate.get("poly_to", y1))
        elements[f"gate{k}"] = rect(gate["x"] - half, bottom, gate["x"] + half, top,
                                    "poly", gate.get("net"))

    # CONTACTS
    pins = {}
    for region in regions:
        y0, y1 = span(region["width"])
        limits = params.get("licon_limits", {}).get(region["index"])
        bottom = y0 + RULES["licon_diff_end"]
        top = y1 - RULES["licon_diff_end"]
        if limits:
            bottom = max(bottom, limits[0])
            top = min(top, limits[1])
        rows = licon_rows(bottom, top)
        if params.get("licon_count", {}).get(region["index"]):
            keep = params["licon_count"][region["index"]]
            rows = rows[:keep] if row == "n" else rows[-keep:]
        if not rows:
            raise ValueError(f"{params['name']}: no room for a licon in region {region['index']}")
        x = region["licon_x"]
        for j, y in enumerate(rows):
            elements[f"licon{region['index']}_{j}"] = rect(x, y, x + RULES["licon"],
                                                          y + RULES["licon"], "licon")
        patch = rect(x, rows[0] - RULES["li_enclosure"], x + RULES["licon"],
                     rows[-1] + RULES["licon"] + RULES["li_enclosure"], "li1", region["net"])
        elements[f"li{region['index']}"] = patch
        pins[f"r{region['index']}"] = Pin(xy=patch.xy, layer=["li1", "pin"], netname=region["net"])
    return _instance("mos_strip", elements, pins, params)


MOS_STRIP = UserDefinedTemplate(_strip_bbox, _strip_pins, _strip_generate, name="mos_strip")


# POLY CONTACT
def _pad_shapes(params):
    x, y = params["x"], params["y"]
    size = RULES["licon"]
    long_side, short_side = RULES["poly_pad_long"], RULES["poly_pad_short"]
    ex, ey = (long_side, short_side) if params["long"] == "x" else (short_side, long_side)
    npc = RULES["npc_enclosure"]
    li = RULES["li_enclosure"]
    return {
        "licon": rect(x, y, x + size, y + size, "licon"),
        "poly": rect(x - ex, y - ey, x + size + ex, y + size + ey, "poly", params["net"]),
        "npc": rect(x - npc, y - npc, x + size + npc, y + size + npc, "npc"),
        "li1": rect(x, y - li, x + size, y + size + li, "li1", params["net"]),
    }


def _pad_bbox(params):
    poly = _pad_shapes(params)["poly"]
    return poly.xy


def _pad_pins(params):
    li = _pad_shapes(params)["li1"]
    return {"pad": Pin(xy=li.xy, layer=["li1", "pin"], netname=params["net"])}


def _pad_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return _instance("poly_contact", _pad_shapes(params), _pad_pins(params), params)


POLY_CONTACT = UserDefinedTemplate(_pad_bbox, _pad_pins, _pad_generate, name="poly_contact")


# MCON
def _via_shapes(params):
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


def _via_bbox(params):
    return _via_shapes(params)["met1"].xy


def _via_pins(params):
    return {}


def _via_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return _instance("mcon", _via_shapes(params), {}, params)


MCON = UserDefinedTemplate(_via_bbox, _via_pins, _via_generate, name="mcon")
