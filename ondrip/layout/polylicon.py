import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

# GDS LAYERS
LICON = (66, 44)
POLY = (66, 20)
DIFF = (65, 20)
TAP = (65, 44)
NPC = (95, 20)

ENCLOSURE = 100  # nm, licon.15
SPACING = 190  # nm, licon.14
UNIT = 1e-9  # m per user unit, so that coordinates read in nm
PRECISION = 0.1  # nm, boolean operations
BIN = 2000  # nm, side of a square of the shape index


class PolyLiconError(Exception):
    pass


@dataclass
class Violation:
    cell: str
    corner: tuple  # nm, lower left of the licon's bounding box
    enclosure: int  # nm, widest margin held on every side, or None where npc misses part of the licon
    short_sides: int  # sides of the bounding box without 0.10 um of npc beyond them

    def line(self):
        x, y = (value / 1000 for value in self.corner)
        found = "npc does not cover it" if self.enclosure is None else f"npc encloses it by {self.enclosure / 1000:.3f} um"
        return f"licon.15 {self.cell}: poly licon at ({x:.3f}, {y:.3f}) um, {found}, {self.short_sides} of 4 sides short"


@dataclass
class Crowded:
    cell: str
    corner: tuple  # nm, lower left of the licon's bounding box
    spacing: int  # nm, distance to the nearest diffusion or tap

    def line(self):
        x, y = (value / 1000 for value in self.corner)
        return f"licon.14 {self.cell}: poly licon at ({x:.3f}, {y:.3f}) um lies {self.spacing / 1000:.3f} um from diffusion"


@dataclass
class Result:
    cell: str
    checked: int
    violations: list
    crowded: list


# SHAPE INDEX

class Index:
    def __init__(self, polygons):
        self.polygons = polygons
        self.bins = defaultdict(list)
        for number, polygon in enumerate(polygons):
            for key in _bins(polygon.bounding_box()):
                self.bins[key].append(number)

    def near(self, box):
        numbers = {number for key in _bins(box) for number in self.bins.get(key, ())}
        return [self.polygons[number] for number in sorted(numbers)
                if _touches(self.polygons[number].bounding_box(), box)]


def _bins(box):
    (x0, y0), (x1, y1) = box
    for column in range(math.floor(x0 / BIN), math.floor(x1 / BIN) + 1):
        for row in range(math.floor(y0 / BIN), math.floor(y1 / BIN) + 1):
            yield column, row


def _touches(first, second):
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1


# GEOMETRY

def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def _overlaps(shape, index):
    nearby = index.near(shape.bounding_box())
    return bool(nearby) and _area(gdstk.boolean(shape, nearby, "and", precision=PRECISION)) > PRECISION ** 2 / 2


def _covered(licon, margin, npc):
    grown = gdstk.offset(licon, margin, join="miter", precision=PRECISION) if margin else [licon]
    nearby = [polygon for box in (shape.bounding_box() for shape in grown) for polygon in npc.near(box)]
    if not nearby:
        return False
    return _area(gdstk.boolean(grown, nearby, "not", precision=PRECISION)) <= PRECISION ** 2 / 2


def _largest(holds, low, high):
    """Largest nm in low..high at which holds is true, given that it holds at low and not at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def _enclosure(licon, npc):
    if not _covered(licon, 0, npc):
        return None
    return _largest(lambda margin: _covered(licon, margin, npc), 0, ENCLOSURE)


# The kit's deck marks each short edge, so the sides are counted too.
def _short_sides(licon, npc):
    (x0, y0), (x1, y1) = licon.bounding_box()
    strips = [((x0 - ENCLOSURE, y0), (x0, y1)), ((x1, y0), (x1 + ENCLOSURE, y1)),
              ((x0, y0 - ENCLOSURE), (x1, y0)), ((x0, y1), (x1, y1 + ENCLOSURE))]
    return sum(not _covered(gdstk.rectangle(*strip), 0, npc) for strip in strips)


def _spacing(licon, diffusion):
    """Distance in nm from a licon to the nearest diffusion or tap, or None when SPACING or more."""
    def reaches(distance):
        grown = gdstk.offset(licon, distance, join="round", tolerance=PRECISION, precision=PRECISION)
        nearby = [polygon for box in (shape.bounding_box() for shape in grown) for polygon in diffusion.near(box)]
        return bool(nearby) and _area(gdstk.boolean(grown, nearby, "and", precision=PRECISION)) > PRECISION ** 2 / 2

    if not reaches(SPACING - 1):
        return None
    return _largest(lambda distance: not reaches(distance), 0, SPACING - 1)


# CHECK

def check_cell(cell):
    def layer(pair):
        return cell.get_polygons(layer=pair[0], datatype=pair[1])

    poly = Index(layer(POLY))
    diffusion = Index(layer(DIFF) + layer(TAP))
    npc = Index(layer(NPC))
    checked = 0
    violations, crowded = [], []
    for licon in layer(LICON):
        if not _overlaps(licon, poly) or _overlaps(licon, diffusion):
            continue
        checked += 1
        corner = tuple(round(value) for value in licon.bounding_box()[0])
        if not _covered(licon, ENCLOSURE, npc):
            violations.append(Violation(cell.name, corner, _enclosure(licon, npc), _short_sides(licon, npc)))
        spacing = _spacing(licon, diffusion)
        if spacing is not None:
            crowded.append(Crowded(cell.name, corner, spacing))
    violations.sort(key=lambda violation: violation.corner)
    crowded.sort(key=lambda item: item.corner)
    return Result(cell.name, checked, violations, crowded)


def read_cells(path, names=()):
    path = Path(path)
    if not path.is_file():
        raise PolyLiconError("no such GDS")
    try:
        library = gdstk.read_gds(str(path), unit=UNIT)
    except OSError as error:
        raise PolyLiconError(f"cannot read GDS ({error})") from error
    if names:
        cells = {cell.name: cell for cell in library.cells}
        missing = [name for name in names if name not in cells]
        if missing:
            raise PolyLiconError(f"no cell {', '.join(missing)}")
        return [cells[name] for name in names]
    tops = library.top_level()
    if len(tops) != 1:
        names = sorted(cell.name for cell in tops)
        found = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "") or "none"
        raise PolyLiconError(f"expected one top cell, found {found}; name the cell with --cell")
    return tops


def check_file(path, names=()):
    results = [check_cell(cell) for cell in read_cells(path, names)]
    empty = [result.cell for result in results if not result.checked]
    if empty:
        raise PolyLiconError(f"no poly licon in {', '.join(empty)}, so nothing was checked")
    return results


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.layout.polylicon",
                                     description="Check every poly licon for licon.15 (npc around it by 0.10 um) "
                                                 "and licon.14 (0.19 um from diffusion and tap).")
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="cell to check in place of the top cell, repeatable")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.gds:
        try:
            results = check_file(path, arguments.cell)
        except PolyLiconError as error:
            print(f"polylicon {path}: FAIL, {error}")
            status = 1
            continue
        for result in results:
            for violation in result.violations:
                print(violation.line())
            sides = sum(violation.short_sides for violation in result.violations)
            verdict = "FAIL" if result.violations else "pass"
            print(f"licon.15 {path} {result.cell}: {len(result.violations)} of {result.checked} poly licons "
                  f"({sides} sides) enclosed by less than {ENCLOSURE / 1000:.2f} um of npc, {verdict}")
            for item in result.crowded:
                print(item.line())
            verdict = "FAIL" if result.crowded else "pass"
            print(f"licon.14 {path} {result.cell}: {len(result.crowded)} of {result.checked} poly licons "
                  f"closer than {SPACING / 1000:.2f} um to diffusion or tap, {verdict}")
            if result.violations or result.crowded:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
