import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ondrip.layout.lef import LefError, rectangles
from ondrip.layout.template import RULES, SITE

# GDS LAYERS
LI1_PIN = (67, 16)
LI1_LABEL = (67, 5)
MET1 = (68, 20)
MET2 = (69, 20)

# ROUTER GRID (nm)
COLUMN_START, COLUMN_PITCH = SITE // 2, SITE
ROWS = [510 + 340 * k for k in range(6)]  # met1 rows between the rails
SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")
LEAST_ROWS = 2

# An mcon dropped on the pin at a row, with the router's met1 around it.
HALF_CUT = RULES["mcon"] // 2
PAD_X, PAD_Y = HALF_CUT + RULES["met1_enclosure_long"], HALF_CUT + RULES["met1_enclosure_short"]
MET1_SPACE = RULES["met1_space"]

# A router's via on the pin, with its met2 pad long in x or in y.
HALF_VIA = RULES["via"] // 2
VIA_PADS = [(HALF_VIA + RULES["via_enclosure_long"], HALF_VIA + RULES["via_enclosure"]),
            (HALF_VIA + RULES["via_enclosure"], HALF_VIA + RULES["via_enclosure_long"])]
MET2_SPACE = RULES["met2_space"]


class PinError(Exception):
    pass


@dataclass
class Access:
    pin: str
    column: int  # None where no column fits inside the pin
    rows: list  # nm, free rows

    @property
    def passed(self):
        return self.column is not None and len(self.rows) >= LEAST_ROWS

    def line(self):
        where = "off the routing grid" if self.column is None else f"column {self.column} (x = {column_x(self.column) / 1000:.2f} um)"
        rows = ", ".join(f"{row / 1000:.2f}" for row in self.rows) or "none"
        return f"{self.pin:<6} {where:<32} free rows {rows:<24} {'pass' if self.passed else 'FAIL'}"


def column_x(k):
    return COLUMN_START + COLUMN_PITCH * k


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def _overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"no GDS {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise PinError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise PinError(f"{path} must hold one top cell, found {len(tops)}")
    top = tops[0]
    # A merged met1 polygon is split into rectangles, since its bounding box would block rows that
    # only a bend of it reaches.
    pins, metal = [], {MET1: [], MET2: []}
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key == LI1_PIN:
            pins.append(_box(polygon))
        elif key in metal:
            try:
                metal[key].extend(rectangles(polygon))
            except LefError as error:
                raise PinError(f"{path}: {error}") from error
    labels = [label for label in top.get_labels() if (label.layer, label.texttype) == LI1_LABEL]
    return top.name, pins, metal[MET1], labels, metal[MET2]


def access(pins, met1, labels, met2=()):
    found = {}
    for label in labels:
        if label.text in SUPPLIES:
            continue
        x, y = round(label.origin[0] * 1000), round(label.origin[1] * 1000)
        shapes = [box for box in pins if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if shapes:
            found.setdefault(label.text, []).extend(shapes)
    if not found:
        raise PinError("no labelled li1 pin")

    results = []
    for pin, shapes in sorted(found.items()):
        best = Access(pin=pin, column=None, rows=[])
        for shape in shapes:
            first = -(-(shape[0] + HALF_CUT - COLUMN_START) // COLUMN_PITCH)
            last = (shape[2] - HALF_CUT - COLUMN_START) // COLUMN_PITCH
            for k in range(first, last + 1):
                x = column_x(k)
                rows = [row for row in ROWS
                        if shape[1] <= row - HALF_CUT and row + HALF_CUT <= shape[3]
                        and not any(_overlaps(box, _zone(x, row)) for box in met1)
                        and _via_fits(x, row, met2)]
                if best.column is None or len(rows) > len(best.rows):
                    best = Access(pin=pin, column=k, rows=rows)
        results.append(best)
    return results


def _via_fits(x, row, met2):
    for half_x, half_y in VIA_PADS:
        zone = (x - half_x - MET2_SPACE, row - half_y - MET2_SPACE, x + half_x + MET2_SPACE, row + half_y + MET2_SPACE)
        if not any(_overlaps(box, zone) for box in met2):
            return True
    return False


def _zone(x, row):
    return (x - PAD_X - MET1_SPACE, row - PAD_Y - MET1_SPACE, x + PAD_X + MET1_SPACE, row + PAD_Y + MET1_SPACE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.layout.pins")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            cell, pins, met1, labels, met2 = read(path)
            results = access(pins, met1, labels, met2)
        except PinError as error:
            print(f"pins: {error}", file=sys.stderr)
            failed = True
            continue
        for result in results:
            print(f"{cell}  {result.line()}")
            failed |= not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
