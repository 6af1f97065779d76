import argparse
import sys
from pathlib import Path

from ondrip import topology
from ondrip.layout import connect, kitedges
from ondrip.layout.connect import ConnectError

ROUTING = ("li1", "met1", "met2")
USE = {"power": "POWER", "ground": "GROUND", "nwell": "POWER", "pwell": "GROUND"}
ABUTMENT = ("power", "ground")
AREA_DIGITS = 6  # um2, as the kit's hd LEF writes antenna areas


class LefError(Exception):
    pass


# RECTANGLES

def nm(value):
    return round(float(value) * 1000)


def rectangles(polygon):
    """Split a rectilinear polygon into rectangles in nm, merging equal-width slabs."""
    points = [(nm(x), nm(y)) for x, y in polygon.points]
    verticals = []
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if x0 == x1 and y0 != y1:
            verticals.append((x0, min(y0, y1), max(y0, y1)))
        elif x0 != x1 and y0 != y1:
            raise LefError(f"polygon edge ({x0 / 1000:.3f}, {y0 / 1000:.3f}) ({x1 / 1000:.3f}, {y1 / 1000:.3f}) is not on an axis")

    levels = sorted({y for _, y in points})
    found = []
    open_boxes = {}
    for bottom, top in zip(levels, levels[1:]):
        middle = (bottom + top) / 2
        crossings = sorted(x for x, low, high in verticals if low < middle < high)
        spans = []
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if right == left:
                continue
            if spans and spans[-1][1] == left:
                spans[-1][1] = right
            else:
                spans.append([left, right])
        still_open = {}
        for left, right in spans:
            box = open_boxes.pop((left, right), None)
            if box is None:
                box = [left, bottom, right, top]
            box[3] = top
            still_open[(left, right)] = box
        found.extend(open_boxes.values())
        open_boxes = still_open
    found.extend(open_boxes.values())
    return [tuple(box) for box in found]


def _order(boxes):
    return sorted(set(boxes), key=lambda box: (-box[3], box[0], -box[1], box[2]))


def _number(value):
    return f"{value / 1000:.3f}"


# MACRO

def lef_text(cell, gds_path):
    try:
        layout = connect.read_layout(gds_path)
        nets = connect.extract(layout)
    except ConnectError as error:
        raise LefError(f"{cell.name}: {error}") from error
    if layout.name != cell.name:
        raise LefError(f"{cell.name}: {gds_path} holds cell {layout.name}")
    kit = kitedges.load()
    box = _check_box(cell, layout, kit)
    drawn = connect.devices(layout)
    width, height = box[2] - box[0], box[3] - box[1]

    roles = {net: role for role, net in cell.supplies.items()}
    inputs = {rail for pair in cell.inputs for rail in pair} | {cell.clock}
    outputs = {rail for pair in cell.outputs for rail in pair}
    for entry in cell.single_rail:
        (inputs if entry["direction"] == "input" else outputs).add(entry["name"])

    lines = [
        f"# Written by python -m ondrip.layout.lef from the drawn GDS of {cell.name}.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_number(width)} BY {_number(height)} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {kit['site']} ;",
    ]

    pinned = set()
    for port in cell.ports:
        role = roles.get(port)
        if role == "nwell":
            shapes = {"nwell": _boxes(nets.shapes(port, "nwell"))}
        elif role == "pwell":
            shapes = {"pwell": [_pwell(cell, port, nets, width)]}
        elif role in ABUTMENT:
            rails = nets.shapes(port, "met1")
            shapes = {"met1": _boxes(rails)}
            pinned.update(id(polygon) for polygon in rails)
        else:
            routing = {layer: nets.shapes(port, layer) for layer in ROUTING}
            shapes = {layer: _boxes(polygons) for layer, polygons in routing.items()}
            pinned.update(id(polygon) for polygons in routing.values() for polygon in polygons)
        if not any(shapes.values()):
            raise LefError(f"{cell.name}: port {port} has no labelled shape in {gds_path}")

        if role:
            direction, use = "INOUT", USE[role]
        elif port == cell.clock:
            direction, use = "INPUT", "CLOCK"
        elif port in inputs:
            direction, use = "INPUT", "SIGNAL"
        elif port in outputs:
            direction, use = "OUTPUT", "SIGNAL"
        else:
            raise LefError(f"{cell.name}: port {port} is neither an input, an output nor a supply")

        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if role in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")
        if not role:
            lines += _antenna(cell, port, direction, nets, drawn)
        lines.append("    PORT")
        lines += _layers(shapes, "      ")
        lines += ["    END", f"  END {port}"]

    obstructions = {layer: [] for layer in ROUTING}
    for layer in ROUTING:
        for polygon in layout.shapes[layer]:
            if id(polygon) not in pinned:
                obstructions[layer].append(polygon)
    obstructions = {layer: _boxes(polygons) for layer, polygons in obstructions.items()}
    if any(obstructions.values()):
        lines.append("  OBS")
        lines += _layers(obstructions, "      ")
        lines.append("  END")

    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def _check_box(cell, layout, kit):
    if layout.box is None:
        raise LefError(f"{cell.name}: {layout.name} has no areaid.standardc box (81/4)")
    box = tuple(nm(value) for corner in layout.box for value in corner)
    if box[:2] != (0, 0):
        raise LefError(f"{cell.name}: cell box starts at ({_number(box[0])}, {_number(box[1])}), not at the origin")
    if box[3] != nm(kit["height"]):
        raise LefError(f"{cell.name}: cell height {_number(box[3])} is not the row height {kit['height']}")
    if box[2] <= 0 or box[2] % nm(kit["site_width"]):
        raise LefError(f"{cell.name}: cell width {_number(box[2])} is not a multiple of the {kit['site']} site")
    return box


def _boxes(polygons):
    return _order(box for polygon in polygons for box in rectangles(polygon))


def _pwell(cell, port, nets, width):
    # The kit draws no pwell, so the VNB pin is a box from the cell's bottom edge to the nwell.
    wells = [box for polygon in nets.layout.shapes["nwell"] for box in rectangles(polygon)]
    if not wells:
        raise LefError(f"{cell.name}: no nwell to bound the {port} pin")
    top = min(box[1] for box in wells)
    if top <= 0:
        raise LefError(f"{cell.name}: nwell reaches the bottom edge, so {port} has no pwell")
    labels = [label for label in nets.layout.labels["pwell"] if label.text == port]
    for label in labels:
        x, y = (nm(value) for value in label.origin)
        if 0 <= x <= width and 0 <= y <= top:
            return (0, 0, width, top)
    raise LefError(f"{cell.name}: port {port} has no pwell label (64/59) below the nwell")


def _antenna(cell, port, direction, nets, drawn):
    gate, diffusion = (round(area, AREA_DIGITS) for area in connect.device_areas(nets, port, drawn))
    if direction == "INPUT" and not gate:
        raise LefError(f"{cell.name}: input {port} reaches no transistor gate through licon")
    if direction == "OUTPUT" and not diffusion:
        raise LefError(f"{cell.name}: output {port} reaches no diffusion through licon")

    # Like the kit, an output that also drives a gate carries both figures, gate area first.
    lines = []
    if gate:
        lines.append(f"    ANTENNAGATEAREA {gate:.{AREA_DIGITS}f} ;")
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {diffusion:.{AREA_DIGITS}f} ;")
    return lines


def _layers(shapes, indent):
    lines = []
    for layer, boxes in shapes.items():
        if not boxes:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {' '.join(_number(value) for value in box)} ;" for box in boxes]
    return lines


def write_lef(cell, gds_path, path):
    text = lef_text(cell, gds_path)
    Path(path).write_text(text)
    return text


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.layout.lef", description="Write the LEF macro of a cell from its GDS.")
    parser.add_argument("cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."), help="repository holding topology/ and sizing/")
    arguments = parser.parse_args(argv)
    try:
        cell = topology.load(arguments.cell, arguments.root)
        write_lef(cell, arguments.gds, arguments.out)
    except (topology.TopologyError, LefError, OSError) as error:
        sys.stderr.write(f"lef: {error}\n")
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
