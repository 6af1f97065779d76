import math
from pathlib import Path

import numpy as np
import yaml
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from ondrip.layout import template
from ondrip.layout.primitives import MCON, MOS_STRIP, POLY_CONTACT, rect
from ondrip.layout.template import HEIGHT, RULES, SITE, nm

LICON = RULES["licon"]
LI = RULES["li_enclosure"]
HALF_GATE = RULES["gate_length"] // 2


class LayoutError(ValueError):
    pass


def load_plan(cell, root="."):
    path = Path(root) / "layout" / f"{cell}.yaml"
    try:
        return yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise LayoutError(f"{cell}: cannot read {path}: {error}") from error


class Generator:
    """Draws one SABL stage from its topology and layout plan on the template grid."""

    def __init__(self, cell, plan):
        self.cell = cell
        self.plan = plan
        self.width = plan["sites"] * SITE
        self.design = Design(name=cell.name, libname="ondrip")
        self.devices = {d.name: d for d in cell.devices}
        self.columns = self._columns()
        self.regions = []
        self.pads = {}
        self.li_extra = []

    # PLACEMENT
    def _columns(self):
        columns = {}
        for name, entry in self.plan["columns"].items():
            if "mirror" in entry:
                x = self.width - columns[entry["mirror"]]["x"]
            else:
                x = nm(entry["x"])
            columns[name] = {"x": x, "p": entry.get("p"), "n": entry.get("n")}
        return columns

    def column_of(self, device):
        for name, column in self.columns.items():
            if device in (column["p"], column["n"]):
                return name
        raise LayoutError(f"{self.cell.name}: device {device} is in no column")

    def _pad_position(self, name):
        entry = self.plan["pads"][name]
        if "mirror" in entry:
            twin = self._pad_position(entry["mirror"])
            x = self.width - twin["x"] - LICON
            y = nm(entry["y"]) if "y" in entry else twin["y"]
            return {"x": x, "y": y, "long": twin["long"]}
        x = nm(entry["x"]) if "x" in entry else self.columns[name]["x"] - LICON // 2
        return {"x": x, "y": nm(entry["y"]), "long": entry["long"]}

    def place_strips(self):
        for row in ("n", "p"):
            for number, sequence in enumerate(self.plan["strips"][row]):
                nets, names = sequence[0::2], sequence[1::2]
                gates = []
                for k, name in enumerate(names):
                    device = self.devices.get(name)
                    if device is None:
                        raise LayoutError(f"{self.cell.name}: strip names unknown device {name}")
                    if {nets[k], nets[k + 1]} != {device.drain, device.source}:
                        raise LayoutError(f"{self.cell.name}: {name} sits between {nets[k]} and "
                                          f"{nets[k + 1]}, not its drain and source")
                    column = self.columns[self.column_of(name)]
                    gates.append({"x": column["x"], "width": nm(device.width), "net": device.gate,
                                  "name": name})
                align = self.plan.get("align", {}).get(f"{row}{number}", {})
                params = {"name": f"{row}{number}", "row": row, "gates": gates, "nets": nets,
                          "licon_limits": {}, "licon_count": {}, "align": align}
                for index, net in enumerate(nets):
                    params["licon_limits"][index], params["licon_count"][index] = \
                        self._licon_rule(row, net)
                instance = MOS_STRIP.generate(name=f"{row}{number}", params=params)
                self.design.append(instance)
                for key, pin in instance.pins.items():
                    x0, y0 = pin.xy[0]
                    x1, y1 = pin.xy[1]
                    self.regions.append({"row": row, "net": pin.netname, "x0": x0, "x1": x1,
                                         "y0": y0, "y1": y1, "strip": number})

    def _licon_rule(self, row, net):
        power, ground = self.cell.supplies["power"], self.cell.supplies["ground"]
        li_rail_bottom = template.rail(ground, "li1")[1]
        li_rail_top = template.rail(power, "li1")[0]
        space = RULES["li_space"]
        if row == "n":
            if net == ground:
                return (0, 825 - LI), 1
            return (li_rail_bottom + space + LI, HEIGHT), 0
        if net == power:
            return (2125 + LI, HEIGHT), 1
        return (0, li_rail_top - space - LI), 0

    def place_pads(self):
        for name, column in self.columns.items():
            device = self.devices[column["n"] or column["p"]]
            position = self._pad_position(name)
            params = dict(position, net=device.gate)
            instance = POLY_CONTACT.generate(name=f"pad_{name}", params=params)
            self.design.append(instance)
            li = instance.pins["pad"].xy
            self.pads[name] = {"net": device.gate, "x0": li[0][0], "x1": li[1][0],
                               "y0": li[0][1], "y1": li[1][1], "licon_y": position["y"],
                               "poly": instance.native_elements["poly"].xy,
                               "npc": instance.native_elements["npc"].xy}

    def join_npc(self):
        """Bridges npc openings narrower than the npc spacing rule, which would be flagged."""
        space = RULES["npc_space"]
        boxes = sorted((p["npc"] for p in self.pads.values()), key=lambda b: b[0][0])
        for k, first in enumerate(boxes):
            for second in boxes[k + 1:]:
                y0 = max(first[0][1], second[0][1])
                y1 = min(first[1][1], second[1][1])
                gap = second[0][0] - first[1][0]
                if y1 - y0 >= space and 0 < gap < space:
                    self.add(rect(first[1][0], y0, second[0][0], y1, "npc"))
                    continue

                # Corner to corner, a notch narrower than the spacing rule stays unless both
                # openings are joined by a block that overlaps each by the npc width.
                below, above = sorted((first, second), key=lambda b: b[0][1])
                rise = above[0][1] - below[1][1]
                if 0 < gap < space and 0 < rise < space and math.hypot(gap, rise) < space:
                    x0, x1 = first[1][0] - space, second[0][0] + space
                    self.add(rect(max(x0, first[0][0]), below[1][1] - space,
                                  min(x1, second[1][0]), above[0][1] + space, "npc"))

    def draw_columns(self):
        for name, column in self.columns.items():
            low, high = [], []
            if column["n"]:
                low.append(RULES["diff_bottom"] - RULES["poly_endcap"])
                high.append(RULES["diff_bottom"] + nm(self.devices[column["n"]].width))
            if column["p"]:
                high.append(RULES["diff_top"] + RULES["poly_endcap"])
                low.append(RULES["diff_top"] - nm(self.devices[column["p"]].width))
            poly = self.pads[name]["poly"]
            low.append(poly[0][1])
            high.append(poly[1][1])
            x = column["x"]
            self.add(rect(x - HALF_GATE, min(low), x + HALF_GATE, max(high), "poly"))

    # BACKGROUND
    def draw_template(self):
        width = self.width
        for name in ("nwell", "nsdm", "psdm", "hvtp", "areaid.standardc"):
            bottom, top, left, right = template.edge(name)
            self.add(rect(-left, bottom, width + right, top, name))
        for net in (self.cell.supplies["ground"], self.cell.supplies["power"]):
            for layer in ("li1", "met1"):
                bottom, top = template.rail(net, layer)
                self.add(rect(0, bottom, width, top, layer, net))
            bottom, top = template.rail(net, "li1")
            for k in range(width // SITE):
                x = k * SITE + SITE // 2 - RULES["mcon"] // 2
                self.add(rect(x, bottom, x + RULES["mcon"], top, "mcon"))

    # ROUTING HELPERS
    def add(self, shape):
        self.design.append(shape)
        return shape

    def li(self, x0, y0, x1, y1, net):
        shape = rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), "li1", net)
        self.li_extra.append(shape)
        return self.add(shape)

    def region_list(self, net, row=None):
        return [r for r in self.regions if r["net"] == net and (row is None or r["row"] == row)]

    def nearest(self, net, x, row=None):
        found = self.region_list(net, row)
        if not found:
            raise LayoutError(f"{self.cell.name}: no region of {net}")
        return min(found, key=lambda r: abs((r["x0"] + r["x1"]) // 2 - x))

    def strap(self, net, x):
        """Vertical li1 joining the p and n regions of a net near x."""
        upper = self.nearest(net, x, "p")
        lower = self.nearest(net, x, "n")
        shape = self.li(min(upper["x0"], lower["x0"]), lower["y0"],
                        max(upper["x1"], lower["x1"]), upper["y1"], net)
        bar = {"net": net, "x0": shape.xy[0][0], "x1": shape.xy[1][0],
               "y0": shape.xy[0][1], "y1": shape.xy[1][1]}
        return bar

    def to_rail(self, net):
        for region in self.region_list(net):
            if region["row"] == "n":
                self.li(region["x0"], template.rail(net, "li1")[0], region["x1"], region["y1"], net)
            else:
                self.li(region["x0"], region["y0"], region["x1"], template.rail(net, "li1")[1], net)

    def reach(self, anchor, y0, y1):
        """Extend an anchor's li1 so that it covers y0..y1."""
        low, high = min(anchor["y0"], y0), max(anchor["y1"], y1)
        if (low, high) != (anchor["y0"], anchor["y1"]):
            self.li(anchor["x0"], low, anchor["x1"], high, anchor["net"])
            anchor["y0"], anchor["y1"] = low, high

    def met1(self, net, y, anchors):
        half = RULES["mcon"] // 2
        xs = []
        for anchor in anchors:
            x = (anchor["x0"] + anchor["x1"]) // 2
            self.reach(anchor, y - half, y + half)
            self.design.append(MCON.generate(name=None, params={"x": x, "y": y, "net": net}))
            xs.append(x)
        width = RULES["met1_width"] // 2
        self.add(rect(min(xs), y - width, max(xs), y + width, "met1", net))
        return min(xs), max(xs)

    def arc(self, net, y, anchors):
        top = y + LICON
        for anchor in anchors:
            self.reach(anchor, anchor["y0"], top)
        self.li(min(a["x0"] for a in anchors), y, max(a["x1"] for a in anchors), top, net)

    # PORTS
    def label(self, net, shape_xy, layer="li1", pin=True):
        (x0, y0), (x1, y1) = shape_xy
        centre = [(x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5]
        self.add(Text(xy=[centre, centre], layer=[layer, "label"], text=net))
        if pin:
            self.add(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net))

    def pin_on_track(self, pad):
        """Widen an input pad's li1 sideways so that it holds an li1 track."""
        tracks = template.tracks_x(self.width)
        if any(pad["x0"] <= t <= pad["x1"] for t in tracks):
            return
        for t in sorted(tracks, key=lambda t: abs(t - (pad["x0"] + pad["x1"]) // 2)):
            x0, x1 = min(pad["x0"], t - LICON // 2), max(pad["x1"], t + LICON // 2)
            if self._li_clear(x0, pad["y0"], x1, pad["y1"], pad["net"]):
                self.li(x0, pad["y0"], x1, pad["y1"], pad["net"])
                pad["x0"], pad["x1"] = x0, x1
                return
        raise LayoutError(f"{self.cell.name}: no li1 track fits the pad of {pad['net']}")

    def _li_clear(self, x0, y0, x1, y1, net):
        space = RULES["li_space"]
        shapes = [(s.xy, s.netname) for s in self.li_extra]
        shapes += [(np.array([[p["x0"], p["y0"]], [p["x1"], p["y1"]]]), p["net"])
                   for p in self.pads.values()]
        for xy, other in shapes:
            if other == net:
                continue
            if (xy[0][0] < x1 + space and xy[1][0] > x0 - space
                    and xy[0][1] < y1 + space and xy[1][1] > y0 - space):
                return False
        return True


def generate(cell, plan):
    """Returns the laygo2 design of a SABL cell."""
    gen = Generator(cell, plan)
    gen.draw_template()
    gen.place_strips()
    gen.place_pads()
    gen.join_npc()
    gen.draw_columns()
    route_sabl(gen)
    return gen.design


def route_sabl(gen):
    cell = gen.cell
    power, ground = cell.supplies["power"], cell.supplies["ground"]
    (true_out, false_out), = cell.outputs
    pads = gen.pads
    columns = gen.columns
    met1 = {net: nm(y) for net, y in gen.plan["met1"].items()}
    arcs = {net: nm(y) for net, y in gen.plan["li1"].items()}

    # RAILS
    gen.to_rail(ground)
    gen.to_rail(power)

    # OUTPUT RAILS
    out_left = gen.strap(true_out, 0)
    out_right = gen.strap(false_out, gen.width)

    # SENSE NODES
    inverter_left = next(n for n, c in columns.items()
                         if c["n"] and gen.devices[c["n"]].drain == true_out)
    inverter_right = next(n for n, c in columns.items()
                          if c["n"] and gen.devices[c["n"]].drain == false_out)
    sense_true = pads[inverter_left]["net"]
    sense_false = pads[inverter_right]["net"]
    left = gen.strap(sense_true, columns[inverter_left]["x"] + 2 * SITE)
    right = gen.strap(sense_false, columns[inverter_right]["x"] - 2 * SITE)
    for pad, strap in ((pads[inverter_left], left), (pads[inverter_right], right)):
        y = pad["licon_y"]
        gen.li(min(pad["x0"], strap["x0"]), y, max(pad["x1"], strap["x1"]), y + LICON, pad["net"])
    gate_false = next(p for p in pads.values() if p["net"] == sense_false and p is not pads[inverter_right])
    gate_true = next(p for p in pads.values() if p["net"] == sense_true and p is not pads[inverter_left])
    gen.met1(sense_false, met1[sense_false], [gate_false, right])
    gen.met1(sense_true, met1[sense_true], [left, gate_true])

    # CLOCK
    clock_pads = [p for p in pads.values() if p["net"] == cell.clock]
    outer = [p for p in clock_pads if p["licon_y"] < nm(2.0)]
    inner = sorted((p for p in clock_pads if p not in outer), key=lambda p: p["x0"])
    bar = {"net": cell.clock, "x0": inner[0]["x0"], "x1": inner[-1]["x1"],
           "y0": inner[0]["y0"], "y1": inner[0]["y1"]}
    gen.li(bar["x0"], bar["y0"], bar["x1"], bar["y1"], cell.clock)
    gen.met1(cell.clock, met1[cell.clock], outer)
    stub_x = (bar["x0"] + bar["x1"]) // 2 // 5 * 5
    stub_y = bar["y0"] + 100
    gen.design.append(MCON.generate(params={"x": stub_x, "y": stub_y, "net": cell.clock}))
    half = RULES["met1_width"] // 2
    gen.add(rect(stub_x - half, met1[cell.clock] - half, stub_x + half, stub_y, "met1", cell.clock))

    # PULL-DOWN NETWORK
    for net in gen.plan["met1"]:
        if net not in (sense_true, sense_false, cell.clock):
            gen.met1(net, met1[net], gen.region_list(net, "n"))
    for net in gen.plan["li1"]:
        gen.arc(net, arcs[net], gen.region_list(net, "n"))

    # ALWAYS-ON GATE
    for pad in pads.values():
        if pad["net"] == power:
            gen.li(pad["x0"], pad["y0"], pad["x1"], template.rail(power, "li1")[1], power)

    # PORTS AND PROBES
    gen.label(true_out, [[out_left["x0"], out_left["y0"]], [out_left["x1"], out_left["y1"]]])
    gen.label(false_out, [[out_right["x0"], out_right["y0"]], [out_right["x1"], out_right["y1"]]])
    for pair in cell.inputs:
        for net in pair:
            pad = next(p for p in pads.values() if p["net"] == net)
            gen.pin_on_track(pad)
            gen.label(net, [[pad["x0"], pad["y0"]], [pad["x1"], pad["y1"]]])
    gen.label(cell.clock, [[bar["x0"], bar["y0"]], [bar["x1"], bar["y1"]]])
    for net in (ground, power):
        bottom, top = template.rail(net, "met1")
        gen.label(net, [[0, bottom], [SITE, top]], "met1")
    nwell_bottom, nwell_top, _, _ = template.edge("nwell")
    gen.label(cell.supplies["nwell"], [[0, nwell_bottom], [SITE, nwell_top]], "nwell")
    gen.label(cell.supplies["pwell"], [[0, 0], [SITE, nwell_bottom]], "pwell")
    for net in gen.plan.get("probes", []):
        shapes = [s for s in gen.li_extra if s.netname == net]
        if not shapes:
            shapes_xy = [[[r["x0"], r["y0"]], [r["x1"], r["y1"]]] for r in gen.region_list(net)]
        else:
            shapes_xy = [s.xy for s in shapes]
        gen.label(net, shapes_xy[0], pin=False)
