import argparse
import difflib
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import gdstk
import yaml

LIBRARY = "sky130_fd_sc_hd"
SITE = "unithd"
LOGIC_CELLS = (
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__and2_1",
    "sky130_fd_sc_hd__nand2_1",
)
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
RAILS = ("VGND", "VPWR")
GRID = 5  # nm

EDGES_FILE = Path(__file__).with_name("kit_edges.yaml")
HEADER = "# Written by `python -m ondrip.layout.kitedges` from the kit's LEF and GDS.\n"

# LAYER TABLE
# shape is how the edges are read: "block" is one rectangle in the GDS, "rail"
# is the full-width band of the GDS layer at each power rail, "pin" is the
# VGND and VPWR port rectangle in the LEF. The tap cell swaps its implants
# around the taps, so only layers marked on_tap are read from it.
Layer = namedtuple("Layer", "number datatype shape on_tap")
LAYERS = {
    "nwell": Layer(64, 20, "block", True),
    "nsdm": Layer(93, 44, "block", False),
    "psdm": Layer(94, 20, "block", False),
    "hvtp": Layer(78, 44, "block", False),
    "areaid.standardc": Layer(81, 4, "block", False),
    "li1": Layer(67, 20, "rail", True),
    "met1": Layer(68, 20, "pin", True),
}

NUMBER = r"[-+]?\d+(?:\.\d*)?"
SIZE_LINE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
RECT_LINE = re.compile(rf"RECT\s+(?:MASK\s+\d+\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;")
LAYER_LINE = re.compile(r"LAYER\s+(\S+)\s*;")
SITE_REF_LINE = re.compile(r"SITE\s+(\S+)\s*;")


class KitError(Exception):
    pass


def nanometres(value):
    return round(float(value) * 1000)


def snap(nm):
    return GRID * round(nm / GRID) / 1000


# KIT FILES

def kit_paths(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    base = Path(root) / "sky130A" / "libs.ref" / LIBRARY
    paths = {
        "lef": base / "lef" / f"{LIBRARY}.lef",
        "tlef": base / "techlef" / f"{LIBRARY}__nom.tlef",
        "gds": base / "gds" / f"{LIBRARY}.gds",
    }
    for path in paths.values():
        if not path.is_file():
            raise KitError(f"{path} not found")
    return paths


# LEF

def blocks(text, keyword):
    pattern = re.compile(rf"^[ \t]*{keyword}[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", re.M | re.S)
    return {match.group(1): match.group(2) for match in pattern.finditer(text)}


def statements(body):
    for line in body.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            yield line


def read_size(body, what):
    sizes = []
    for line in statements(body):
        if line.split()[0] != "SIZE":
            continue
        match = SIZE_LINE.fullmatch(line)
        if not match:
            raise KitError(f"{what}: cannot parse '{line}'")
        sizes.append((nanometres(match.group(1)), nanometres(match.group(2))))
    if len(sizes) != 1:
        raise KitError(f"{what}: expected one SIZE statement, found {len(sizes)}")
    return sizes[0]


def read_site(lef_text, tlef_text, source):
    found = {}
    for name, text in (("LEF", lef_text), ("tech LEF", tlef_text)):
        body = blocks(text, "SITE").get(SITE)
        if body is not None:
            found[name] = read_size(body, f"{source[name]} SITE {SITE}")
    if not found:
        raise KitError(f"SITE {SITE} is defined in neither {source['LEF']} nor {source['tech LEF']}")
    if len(set(found.values())) > 1:
        raise KitError(f"SITE {SITE} sizes disagree between LEF and tech LEF: {found}")
    return next(iter(found.values()))


def read_pin_rects(body, what):
    rects = {}
    layer = None
    for line in statements(body):
        keyword = line.split()[0]
        if keyword == "LAYER":
            match = LAYER_LINE.fullmatch(line)
            if not match:
                raise KitError(f"{what}: cannot parse '{line}'")
            layer = match.group(1)
        elif keyword == "RECT":
            match = RECT_LINE.fullmatch(line)
            if not match or layer is None:
                raise KitError(f"{what}: cannot parse '{line}'")
            x0, y0, x1, y1 = (nanometres(value) for value in match.groups())
            rects.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return rects


def read_macro(text, cell, source):
    body = blocks(text, "MACRO").get(cell)
    if body is None:
        raise KitError(f"{source}: MACRO {cell} not found")
    what = f"{source} MACRO {cell}"

    width, height = read_size(body, what)
    sites = [SITE_REF_LINE.fullmatch(line) for line in statements(body) if line.split()[0] == "SITE"]
    if len(sites) != 1 or not sites[0] or sites[0].group(1) != SITE:
        raise KitError(f"{what}: expected one 'SITE {SITE} ;' statement")

    pins = blocks(body, "PIN")
    rails = {}
    for rail in RAILS:
        if rail not in pins:
            raise KitError(f"{what}: PIN {rail} not found")
        rects = read_pin_rects(pins[rail], f"{what} PIN {rail}").get("met1", [])
        if len(rects) != 1:
            raise KitError(f"{what}: PIN {rail} has {len(rects)} met1 rectangles, expected one rail")
        rails[rail] = rects[0]
    return width, height, rails


# GDS

def read_library(path):
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise KitError(f"{path}: cannot read GDS ({error})") from error
    return {cell.name: cell for cell in library.cells}


def box_nm(polygons):
    (x0, y0), (x1, y1) = gdstk.Polygon(
        [point for polygon in polygons for point in polygon.points]
    ).bounding_box()
    return nanometres(x0), nanometres(y0), nanometres(x1), nanometres(y1)


def block_box(polygons, what):
    merged = gdstk.boolean(polygons, [], "or")
    if len(merged) != 1 or len(merged[0].points) != 4:
        raise KitError(f"{what} is not one rectangle")
    box = box_nm(merged)
    corners = {(nanometres(x), nanometres(y)) for x, y in merged[0].points}
    if corners != {(box[0], box[1]), (box[2], box[1]), (box[0], box[3]), (box[2], box[3])}:
        raise KitError(f"{what} is not one rectangle")
    return box


def covered(polygons, x0, y0, x1, y1):
    band = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
    return not gdstk.boolean(band, polygons, "not")


def rail_box(polygons, width, centre, what):
    # Find the band that covers the whole cell width around the rail centre.
    # The kit merges the rail with the strap to a tap or a source in many
    # cells, so the rail cannot be picked out as a single rectangle.
    levels = sorted({nanometres(y) for polygon in polygons for _, y in polygon.points})
    top = bottom = None
    for level in (y for y in levels if y > centre):
        if not covered(polygons, 0, centre, width, level):
            break
        top = level
    for level in (y for y in reversed(levels) if y < centre):
        if not covered(polygons, 0, level, width, centre):
            break
        bottom = level
    if top is None or bottom is None:
        raise KitError(f"{what} has no full-width rail at y = {centre / 1000:.3f}")

    left, _, right, _ = box_nm(polygons)
    clip = gdstk.boolean(
        polygons, gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000)), "and"
    )
    x0, _, x1, _ = box_nm(clip)
    return x0, bottom, x1, top


def read_cell_shapes(cells, cell, width, height, source, tap=False):
    if cell not in cells:
        raise KitError(f"{source}: cell {cell} not found")
    shapes = {}
    for name, layer in LAYERS.items():
        if layer.shape == "pin" or (tap and not layer.on_tap):
            continue
        what = f"{source} {cell} {name} ({layer.number}/{layer.datatype})"
        polygons = cells[cell].get_polygons(layer=layer.number, datatype=layer.datatype)
        if not polygons:
            raise KitError(f"{what} is missing")
        if layer.shape == "block":
            shapes[name] = block_box(polygons, what)
        else:
            shapes[f"{name} VGND"] = rail_box(polygons, width, 0, what)
            shapes[f"{name} VPWR"] = rail_box(polygons, width, height, what)
    return shapes


# EDGES

def edges_of(box, width):
    x0, y0, x1, y1 = box
    return {"y": (y0, y1), "overhang": (-x0, x1 - width)}


def describe(edges):
    (y0, y1), (left, right) = edges["y"], edges["overhang"]
    return f"y {y0 / 1000:.3f}..{y1 / 1000:.3f}, overhang {left / 1000:.3f} left {right / 1000:.3f} right"


def read_kit(paths, logic_cells=LOGIC_CELLS, tap_cell=TAP_CELL):
    try:
        lef_text = Path(paths["lef"]).read_text()
        tlef_text = Path(paths["tlef"]).read_text()
    except OSError as error:
        raise KitError(str(error)) from error
    source = {"LEF": Path(paths["lef"]).name, "tech LEF": Path(paths["tlef"]).name}
    site_width, site_height = read_site(lef_text, tlef_text, source)
    cells = read_library(paths["gds"])

    # Per-cell edges
    problems = []
    per_cell = {}
    for cell in (*logic_cells, tap_cell):
        width, height, pins = read_macro(lef_text, cell, source["LEF"])
        if height != site_height:
            problems.append(f"{cell} is {height / 1000:.3f} um high, SITE {SITE} is {site_height / 1000:.3f} um")
        if width % site_width:
            problems.append(f"{cell} is {width / 1000:.3f} um wide, not a multiple of SITE {SITE}")

        boxes = read_cell_shapes(cells, cell, width, site_height, Path(paths["gds"]).name, cell == tap_cell)
        boxes.update({f"met1 {rail}": box for rail, box in pins.items()})
        per_cell[cell] = {key: edges_of(box, width) for key, box in boxes.items()}

    # Agreement between cells
    for key in per_cell[logic_cells[0]]:
        layer = LAYERS[key.split()[0]]
        compared = list(logic_cells) + ([tap_cell] if layer.on_tap else [])
        values = {cell: per_cell[cell][key] for cell in compared}
        if len({(edges["y"], edges["overhang"]) for edges in values.values()}) > 1:
            listing = "; ".join(f"{cell}: {describe(edges)}" for cell, edges in values.items())
            problems.append(f"{key} edges disagree between reference cells ({listing})")
    if problems:
        raise KitError("\n".join(problems))

    reference = per_cell[logic_cells[0]]
    return {
        "library": LIBRARY,
        "cells": list(logic_cells),
        "tap": tap_cell,
        "site": SITE,
        "site_width": snap(site_width),
        "height": snap(site_height),
        "rails": {
            rail: {
                name: layer_entry(name, reference[f"{name} {rail}"])
                for name, layer in LAYERS.items()
                if layer.shape in ("rail", "pin")
            }
            for rail in RAILS
        },
        "layers": {
            name: layer_entry(name, reference[name])
            for name, layer in LAYERS.items()
            if layer.shape == "block"
        },
    }


def layer_entry(name, edges):
    layer = LAYERS[name]
    left, right = edges["overhang"]
    return {
        "gds": [layer.number, layer.datatype],
        "y": [snap(value) for value in edges["y"]],
        "overhang": {"left": snap(left), "right": snap(right)},
    }


def render(edges):
    return HEADER + yaml.safe_dump(edges, sort_keys=False, default_flow_style=None)


def load(path=EDGES_FILE):
    return yaml.safe_load(Path(path).read_text())


# COMMAND LINE

def main(argv=None, edges_file=EDGES_FILE):
    parser = argparse.ArgumentParser(prog="python -m ondrip.layout.kitedges")
    parser.add_argument("--check", action="store_true", help="fail if the committed file differs from the kit")
    args = parser.parse_args(argv)

    try:
        text = render(read_kit(kit_paths()))
    except KitError as error:
        print(f"kitedges: {error}", file=sys.stderr)
        return 1

    edges_file = Path(edges_file)
    if not args.check:
        edges_file.write_text(text)
        print(f"kitedges: wrote {edges_file.name}")
        return 0

    committed = edges_file.read_text() if edges_file.is_file() else ""
    if committed != text:
        diff = difflib.unified_diff(
            committed.splitlines(keepends=True),
            text.splitlines(keepends=True),
            f"{edges_file.name} (committed)",
            f"{edges_file.name} (from kit)",
        )
        sys.stderr.writelines(diff)
        print(f"kitedges: {edges_file.name} differs from the kit, run python -m ondrip.layout.kitedges", file=sys.stderr)
        return 1
    print(f"kitedges: {edges_file.name} matches the kit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
