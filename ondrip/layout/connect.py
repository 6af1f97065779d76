from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ondrip.layout.template import LABEL_LAYERS, LAYERS

# GDS LAYERS
DRAWING = {name: LAYERS[name] for name in
           ("nwell", "diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "areaid.standardc")}
TEXT = LABEL_LAYERS
CONDUCTORS = ("li1", "met1", "met2", "nwell")
VIAS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}

UNIT = 1e-6  # m per user unit
PRECISION = 1e-4  # um, boolean operations
EPSILON = 1e-9  # um


class ConnectError(Exception):
    pass


@dataclass
class Layout:
    name: str
    box: tuple  # ((x0, y0), (x1, y1)), or None without an 81/4 shape
    shapes: dict
    labels: dict

    @property
    def width(self):
        return self.box[1][0] - self.box[0][0]

    @property
    def height(self):
        return self.box[1][1] - self.box[0][1]


@dataclass
class Devices:
    poly: list  # merged poly, one polygon for each piece
    gates: list  # poly over diffusion
    regions: list  # diffusion outside poly, one polygon for each source or drain region


@dataclass
class Nets:
    layout: Layout
    named: dict  # net -> {layer: [polygons]}
    unnamed: list  # [{layer: [polygons]}]
    islands: dict = field(default_factory=dict)  # net -> number of separate nodes carrying its label

    def shapes(self, net, layer):
        return self.named.get(net, {}).get(layer, [])


# READING

def read_layout(path):
    path = Path(path)
    try:
        library = gdstk.read_gds(str(path), unit=UNIT)
    except OSError as error:
        raise ConnectError(f"cannot read GDS {path}: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise ConnectError(f"{path}: expected one top cell, found {names}")
    top = tops[0]

    shapes = {}
    for name, (layer, datatype) in DRAWING.items():
        shapes[name] = top.get_polygons(layer=layer, datatype=datatype)
    labels = {}
    for name, (layer, texttype) in TEXT.items():
        labels[name] = top.get_labels(layer=layer, texttype=texttype)

    box = None
    if shapes["areaid.standardc"]:
        corners = [polygon.bounding_box() for polygon in shapes["areaid.standardc"]]
        box = (
            (min(low[0] for low, _ in corners), min(low[1] for low, _ in corners)),
            (max(high[0] for _, high in corners), max(high[1] for _, high in corners)),
        )
    return Layout(name=top.name, box=box, shapes=shapes, labels=labels)


# GEOMETRY

def boxes_meet(first, second, margin=EPSILON):
    (ax0, ay0), (ax1, ay1) = first.bounding_box()
    (bx0, by0), (bx1, by1) = second.bounding_box()
    return ax0 <= bx1 + margin and bx0 <= ax1 + margin and ay0 <= by1 + margin and by0 <= ay1 + margin


def overlap(first, second):
    if not boxes_meet(first, second, margin=-EPSILON):
        return False
    common = gdstk.boolean(first, second, "and", precision=PRECISION)
    return sum(polygon.area() for polygon in common) > EPSILON


def edges(polygon):
    points = [tuple(point) for point in polygon.points]
    return list(zip(points, points[1:] + points[:1]))


def share_edge(first, second):
    for (px, py), (qx, qy) in edges(first):
        dx, dy = qx - px, qy - py
        length = (dx * dx + dy * dy) ** 0.5
        if length < EPSILON:
            continue
        ux, uy = dx / length, dy / length
        for (rx, ry), (sx, sy) in edges(second):
            # both ends of the other edge must sit on this edge's line
            if abs(ux * (ry - py) - uy * (rx - px)) > EPSILON or abs(ux * (sy - py) - uy * (sx - px)) > EPSILON:
                continue
            along = sorted((ux * (rx - px) + uy * (ry - py), ux * (sx - px) + uy * (sy - py)))
            if min(length, along[1]) - max(0.0, along[0]) > EPSILON:
                return True
    return False


def touch(first, second):
    if not boxes_meet(first, second):
        return False
    return overlap(first, second) or share_edge(first, second)


def area(polygons):
    merged = gdstk.boolean(list(polygons), [], "or", precision=PRECISION)
    return sum(polygon.area() for polygon in merged)


# CONNECTIVITY

class _Sets:
    def __init__(self, size):
        self.parent = list(range(size))

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def extract(source):
    layout = source if isinstance(source, Layout) else read_layout(source)
    items = [(layer, polygon) for layer in CONDUCTORS + tuple(VIAS) for polygon in layout.shapes[layer]]
    sets = _Sets(len(items))

    # Same-layer contact
    by_layer = {}
    for index, (layer, _) in enumerate(items):
        by_layer.setdefault(layer, []).append(index)
    for layer in CONDUCTORS:
        indices = by_layer.get(layer, [])
        for position, first in enumerate(indices):
            for second in indices[position + 1:]:
                if sets.find(first) != sets.find(second) and touch(items[first][1], items[second][1]):
                    sets.join(first, second)

    # Vias
    for via, via_layers in VIAS.items():
        for cut in by_layer.get(via, []):
            for layer in via_layers:
                for index in by_layer.get(layer, []):
                    if overlap(items[cut][1], items[index][1]):
                        sets.join(cut, index)

    # Labels
    names = {}
    for layer in CONDUCTORS:
        indices = by_layer.get(layer, [])
        for label in layout.labels[layer]:
            x, y = label.origin
            hits = [index for index in indices if gdstk.inside([(x, y)], [items[index][1]])[0]]
            if not hits:
                raise ConnectError(f"{layout.name}: label {label.text} at ({x:.3f}, {y:.3f}) lies on no {layer} shape")
            for node in {sets.find(index) for index in hits}:
                names.setdefault(node, set()).add(label.text)
    for node, texts in names.items():
        if len(texts) > 1:
            layer, polygon = items[node]
            (x0, y0), (x1, y1) = polygon.bounding_box()
            raise ConnectError(
                f"{layout.name}: short between {', '.join(sorted(texts))} "
                f"on the node holding the {layer} shape at ({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f})"
            )

    # Grouping
    nodes = {}
    for index, (layer, polygon) in enumerate(items):
        nodes.setdefault(sets.find(index), {}).setdefault(layer, []).append(polygon)
    named, unnamed, islands = {}, [], {}
    for node, shapes in nodes.items():
        if node not in names:
            unnamed.append(shapes)
            continue
        net = next(iter(names[node]))
        islands[net] = islands.get(net, 0) + 1
        for layer, polygons in shapes.items():
            named.setdefault(net, {}).setdefault(layer, []).extend(polygons)
    return Nets(layout=layout, named=named, unnamed=unnamed, islands=islands)


def under(nets, net):
    """Return the licon on the net's li1 and the diffusion under that licon."""
    li1 = nets.shapes(net, "li1")
    licon = [cut for cut in nets.layout.shapes["licon"] if any(overlap(cut, shape) for shape in li1)]
    diff = [region for region in nets.layout.shapes["diff"] if any(overlap(region, cut) for cut in licon)]
    return {"licon": licon, "diff": diff}


# DEVICE AREAS

def devices(layout):
    # Merged, since a gate and its contact pad may be drawn as separate polygons.
    poly = gdstk.boolean(layout.shapes["poly"], [], "or", precision=PRECISION)
    diff = layout.shapes["diff"]
    return Devices(
        poly=poly,
        gates=gdstk.boolean(diff, poly, "and", precision=PRECISION),
        regions=gdstk.boolean(diff, poly, "not", precision=PRECISION),
    )


def device_areas(nets, net, drawn=None):
    """Return the gate area and the diffusion area in um2 that the net reaches through licon."""
    drawn = drawn or devices(nets.layout)
    li1 = nets.shapes(net, "li1")
    cuts = [cut for cut in nets.layout.shapes["licon"] if any(overlap(cut, shape) for shape in li1)]
    poly = [piece for piece in drawn.poly if any(overlap(piece, cut) for cut in cuts)]
    gates = [gate for gate in drawn.gates if any(overlap(gate, piece) for piece in poly)]
    regions = [region for region in drawn.regions if any(overlap(region, cut) for cut in cuts)]
    return sum(gate.area() for gate in gates), sum(region.area() for region in regions)


# GATE NETS

def name_gates(nets, devices):
    """Name the unlabelled nodes that reach gates beside a labelled net's diffusion.

    A node is named only when every device on that labelled net has the same gate net, as
    the output inverters have the sense node on their gates and X on their drains.
    """
    layout = nets.layout
    poly = gdstk.boolean(layout.shapes["poly"], [], "or", precision=PRECISION)
    diff = gdstk.boolean(layout.shapes["diff"], [], "or", precision=PRECISION)
    channels = gdstk.boolean(poly, diff, "and", precision=PRECISION)
    regions = gdstk.boolean(diff, poly, "not", precision=PRECISION)
    licon = layout.shapes["licon"]
    contacts = [cut for cut in licon if not any(overlap(cut, region) for region in diff)]

    found = {}  # unlabelled node index -> gate net
    for net in nets.named:
        gate_nets = {device.gate for device in devices if net in (device.drain, device.source)}
        if len(gate_nets) != 1 or next(iter(gate_nets)) in nets.named:
            continue
        gate_net = gate_nets.pop()

        cuts = [cut for cut in licon if any(overlap(cut, shape) for shape in nets.shapes(net, "li1"))]
        own = [region for region in regions if any(overlap(region, cut) for cut in cuts)]
        gates = [channel for channel in channels if any(touch(channel, region) for region in own)]
        if not gates:
            continue
        pieces = [piece for piece in poly if any(overlap(piece, channel) for channel in gates)]
        reached = [cut for cut in contacts if any(overlap(cut, piece) for piece in pieces)]
        nodes = {index for index, node in enumerate(nets.unnamed)
                 if any(overlap(cut, shape) for cut in reached for shape in node.get("li1", []))}
        if len(nodes) != 1:
            raise ConnectError(f"{layout.name}: the gates beside {net} reach {len(nodes)} unlabelled nodes, "
                               f"so {gate_net} cannot be named")
        node = nodes.pop()
        if found.setdefault(node, gate_net) != gate_net:
            raise ConnectError(f"{layout.name}: one unlabelled node is the gate net {found[node]} and {gate_net}")

    named = {net: {layer: list(polygons) for layer, polygons in shapes.items()} for net, shapes in nets.named.items()}
    islands = dict(nets.islands)
    unnamed = []
    for index, node in enumerate(nets.unnamed):
        if index not in found:
            unnamed.append(node)
            continue
        for layer, polygons in node.items():
            named.setdefault(found[index], {}).setdefault(layer, []).extend(polygons)
        islands[found[index]] = islands.get(found[index], 0) + 1
    return Nets(layout=layout, named=named, unnamed=unnamed, islands=islands)
