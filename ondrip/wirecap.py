import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ondrip.layout import connect

TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
STYLE = "ngspice"
VARIANT = "()"  # nominal figures, the variant that signoff extract runs
TYPES = {"li1": "allli", "met1": "allm1"}  # Magic type groups of the wiring layers
BELOW = {"li1": ("diff", "poly"), "met1": ("diff", "poly", "li1")}
TOLERANCE = 0.30  # relative, hand against Magic
EPSILON = 1e-6  # um


class WireCapError(Exception):
    pass


@dataclass
class Figures:
    layer: str
    area: float  # aF/um2 to substrate
    perimeter: float  # aF/um to substrate
    sidewall: float  # aF, times length over (spacing + offset)
    offset: float  # um
    height: float  # um above the substrate


@dataclass
class Kit:
    path: Path
    halo: float  # um, reach of sidewall and fringe
    layers: dict


@dataclass
class Side:
    length: float  # um
    distance: float  # um across the gap, math.inf when nothing faces the edge
    neighbour: str  # net across the gap, "" when open


@dataclass
class Wiring:
    layer: str
    area: float  # um2
    covered: float  # um2 over diffusion, poly or a lower wiring layer
    perimeter: float  # um
    sides: list


@dataclass
class Hand:
    cell: str
    net: str
    kit: Kit
    wiring: list
    area_af: float = 0.0
    open_af: float = 0.0
    gap_af: float = 0.0
    sidewall_af: dict = field(default_factory=dict)

    @property
    def substrate_af(self):
        return self.area_af + self.open_af + self.gap_af

    @property
    def total_af(self):
        return self.substrate_af + sum(self.sidewall_af.values())


@dataclass
class CouplingCheck:
    hand: Hand
    other: str
    magic_af: float

    @property
    def hand_af(self):
        return sum(value for net, value in self.hand.sidewall_af.items() if net.lower() == self.other.lower())

    @property
    def error(self):
        return self.hand_af / self.magic_af - 1

    @property
    def passed(self):
        return abs(self.error) < TOLERANCE


@dataclass
class Check:
    hand: Hand
    substrates: tuple
    magic_substrate_af: float
    magic_total_af: float

    @property
    def substrate_error(self):
        return self.hand.substrate_af / self.magic_substrate_af - 1

    @property
    def total_error(self):
        return self.hand.total_af / self.magic_total_af - 1

    @property
    def passed(self):
        return abs(self.substrate_error) < TOLERANCE and abs(self.total_error) < TOLERANCE


# KIT FIGURES

def tech_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise WireCapError("PDK_ROOT is not set, so the kit's Magic technology file cannot be found")
    return Path(root) / TECH


def read_tech(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WireCapError(f"cannot read {path}: {error}") from error

    # The extract section repeats every figure for the corner variants, so only
    # lines that apply to the nominal variant of the ngspice style are taken.
    found = {}
    inside = False
    style = None
    variants = None
    for number, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            style, variants = words[1], None
            continue
        if style != STYLE:
            continue
        if words[0] == "variants":
            variants = None if words[1] == "*" else words[1].split(",")
            continue
        if variants is not None and VARIANT not in variants:
            continue
        _take(found, path, number, words)

    layers = {}
    for layer, group in TYPES.items():
        values = {}
        for key in ("defaultareacap", "defaultperimeter", "defaultsidewall", "height"):
            if (key, group) not in found:
                raise WireCapError(f"{path}: no {key} line for {group} in style {STYLE}{VARIANT}")
            values[key] = found[(key, group)]
        sidewall = values["defaultsidewall"]
        layers[layer] = Figures(
            layer=layer,
            area=values["defaultareacap"][0],
            perimeter=values["defaultperimeter"][0],
            sidewall=sidewall[0],
            offset=sidewall[1] if len(sidewall) > 1 else 0.0,
            height=values["height"][0],
        )
    if ("sidehalo", "") not in found:
        raise WireCapError(f"{path}: no sidehalo line in style {STYLE}{VARIANT}")
    return Kit(path=path, halo=found[("sidehalo", "")][0], layers=layers)


def _take(found, path, number, words):
    key = words[0]
    if key == "sidehalo":
        group, numbers = "", words[1:]
    elif key == "height" and words[1] in TYPES.values():
        group, numbers = words[1], words[2:3]
    elif key in ("defaultareacap", "defaultperimeter", "defaultsidewall") and words[1] in TYPES.values():
        # A line that names a second plane is not the plain figure of the layer.
        if len(words) not in ((4, 5) if key == "defaultsidewall" else (4,)):
            return
        group, numbers = words[1], words[3:]
    else:
        return
    if (key, group) in found:
        raise WireCapError(f"{path}:{number}: second {key} line for {group or 'the style'} in style {STYLE}{VARIANT}")
    try:
        values = [float(word) for word in numbers]
    except ValueError:
        raise WireCapError(f"{path}:{number}: {key} has a value that is not a number: {' '.join(words)}") from None
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise WireCapError(f"{path}:{number}: {key} needs non-negative numbers: {' '.join(words)}")
    found[(key, group)] = values


# GEOMETRY

def _merge(polygons):
    return gdstk.boolean(list(polygons), [], "or", precision=connect.PRECISION)


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def _signed_area(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]])) / 2


def edges(polygons, where):
    """Return (axis, position, low, high, outward) for every edge of Manhattan polygons.

    axis is "x" for an edge at constant x, and outward is +1 or -1 along that axis.
    """
    found = []
    for polygon in polygons:
        points = [(float(x), float(y)) for x, y in polygon.points]
        turn = 1 if _signed_area(points) > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if abs(x1 - x0) < EPSILON and abs(y1 - y0) < EPSILON:
                continue
            if abs(x1 - x0) < EPSILON:
                found.append(("x", x0, min(y0, y1), max(y0, y1), turn * (1 if y1 > y0 else -1)))
            elif abs(y1 - y0) < EPSILON:
                found.append(("y", y0, min(x0, x1), max(x0, x1), turn * (1 if x0 > x1 else -1)))
            else:
                raise WireCapError(f"{where}: edge ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not Manhattan")

    # Cut lines that join a hole to its outline come in pairs and bound nothing.
    keys = [(axis, round(position, 4), round(low, 4), round(high, 4)) for axis, position, low, high, _ in found]
    return [edge for edge, key in zip(found, keys) if keys.count(key) == 1]


def facing(edge, targets, halo):
    """Split an edge into sides by the nearest target edge that faces it across a gap."""
    axis, position, low, high, outward = edge
    candidates = []
    for owner, (other_axis, other_position, other_low, other_high, other_outward) in targets:
        distance = (other_position - position) * outward
        if other_axis != axis or other_outward != -outward or distance < EPSILON or distance > halo:
            continue
        start, stop = max(low, other_low), min(high, other_high)
        if stop - start > EPSILON:
            candidates.append((start, stop, distance, owner))

    cuts = sorted({low, high, *(c[0] for c in candidates), *(c[1] for c in candidates)})
    sides = []
    for start, stop in zip(cuts, cuts[1:]):
        if stop - start < EPSILON:
            continue
        covering = [c for c in candidates if c[0] <= start + EPSILON and c[1] >= stop - EPSILON]
        distance, neighbour = min(((c[2], c[3]) for c in covering), default=(math.inf, ""))
        if sides and sides[-1].neighbour == neighbour and abs(sides[-1].distance - distance) < EPSILON:
            sides[-1].length += stop - start
        else:
            sides.append(Side(length=stop - start, distance=distance, neighbour=neighbour))
    return sides


def _node_name(shapes, layer):
    (x0, y0), _ = gdstk.Polygon(
        [point for polygon in shapes[layer] for point in polygon.points]
    ).bounding_box()
    return f"unlabelled {layer} node at ({x0:.3f}, {y0:.3f})"


# HAND CALCULATION

def hand_capacitance(gds, net, kit, devices=()):
    """Hand figure of a net; with the cell's devices, unlabelled gate nodes are named too."""
    try:
        nets = connect.name_gates(connect.extract(gds), devices)
    except connect.ConnectError as error:
        raise WireCapError(str(error)) from error
    layout = nets.layout
    if net not in nets.named:
        raise WireCapError(f"{layout.name}: net {net} has no labelled shape in {gds}")
    unknown = sorted(set(nets.named[net]) - set(TYPES) - {"mcon"})
    if unknown:
        raise WireCapError(f"{layout.name}: net {net} has shapes on {', '.join(unknown)}, which the hand calculation does not cover")

    hand = Hand(cell=layout.name, net=net, kit=kit, wiring=[])
    for layer, figures in kit.layers.items():
        shapes = _merge(nets.shapes(net, layer))
        if not shapes:
            continue

        # Area over the field
        below = [polygon for name in BELOW[layer] for polygon in layout.shapes[name]]
        field_shapes = gdstk.boolean(shapes, below, "not", precision=connect.PRECISION)
        area = float(_area(shapes))
        field_area = float(_area(field_shapes))
        hand.area_af += field_area * figures.area

        # Edges and what faces them
        targets = []
        others = [(name, wiring) for name, wiring in nets.named.items() if name != net]
        others += [(_node_name(node, layer), node) for node in nets.unnamed if node.get(layer)]
        for name, wiring in others:
            targets += [(name, edge) for edge in edges(_merge(wiring.get(layer, [])), f"{layout.name} {name} {layer}")]
        own = edges(shapes, f"{layout.name} {net} {layer}")
        sides = []
        for edge in own:
            targets_here = targets + [(net, other) for other in own if other is not edge]
            sides += facing(edge, targets_here, kit.halo)

        for side in sides:
            if math.isinf(side.distance):
                hand.open_af += side.length * figures.perimeter
                continue
            hand.gap_af += side.length * figures.perimeter * 2 / math.pi * math.atan(side.distance / figures.height)
            if side.neighbour != net:
                coupling = figures.sidewall * side.length / (side.distance + figures.offset)
                hand.sidewall_af[side.neighbour] = hand.sidewall_af.get(side.neighbour, 0.0) + coupling

        hand.wiring.append(Wiring(
            layer=layer,
            area=area,
            covered=area - field_area,
            perimeter=sum(side.length for side in sides),
            sides=sides,
        ))
    if not hand.wiring:
        raise WireCapError(f"{layout.name}: net {net} has no wiring on {', '.join(TYPES)}")
    return hand


def _check_age(gds, capacitance):
    gds = Path(gds)
    if not gds.exists():
        raise WireCapError(f"{capacitance.cell}: no layout {gds}")
    if gds.stat().st_mtime > capacitance.path.stat().st_mtime:
        raise WireCapError(f"{capacitance.cell}: {capacitance.path} is older than {gds}, so it was not extracted from it")
    return gds


def compare(gds, capacitance, net, substrates, kit, devices=()):
    """Compare the hand figure of a net with Magic's, in aF."""
    gds = _check_age(gds, capacitance)
    hand = hand_capacitance(gds, net, kit, devices)
    magic_substrate = sum(capacitance.coupling(net, substrate) for substrate in substrates) * 1000
    magic_total = capacitance.total(net) * 1000
    if magic_substrate <= 0 or magic_total <= 0:
        raise WireCapError(f"{capacitance.cell}: Magic gives {net} no capacitance to {' or '.join(substrates)}")
    return Check(hand=hand, substrates=tuple(substrates), magic_substrate_af=magic_substrate, magic_total_af=magic_total)


def compare_coupling(gds, capacitance, net, other, kit, devices=()):
    """Compare the hand sidewall between two nets with Magic's coupling capacitance, in aF."""
    gds = _check_age(gds, capacitance)
    hand = hand_capacitance(gds, net, kit, devices)
    magic = capacitance.coupling(net, other) * 1000
    if magic <= 0:
        raise WireCapError(f"{capacitance.cell}: Magic gives {net} no capacitance to {other}")
    return CouplingCheck(hand=hand, other=other, magic_af=magic)
