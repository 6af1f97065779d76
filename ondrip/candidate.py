import argparse
import json
import sys
import time
from pathlib import Path

from ondrip import build, topology
from ondrip.layout import draw as layout, lef


def sizing(cell, root=".", widths=None, trims=None, variant=None):
    """The cell's sizing file with some widths, trims or the variant replaced."""
    given = topology.sizing_file(cell, root)
    given["widths"] = dict(given.get("widths") or {}, **(widths or {}))
    given["trims"] = dict(given.get("trims") or {}, **(trims or {}))
    if variant is not None:
        given["variant"] = variant
    return given


def describe(cell, name, widths=None, trims=None, variant=None, root="."):
    """The checked cell description of a candidate, named as its drawing and netlists are."""
    described = topology.load(cell, root, sizing(cell, root, widths, trims, variant))
    described.name = name
    return described


def draw(cell, name, widths=None, trims=None, variant=None, root=".", out="build/candidates"):
    """Draws a candidate of a cell under its own name: CDL, GDS and LEF in out/cdl, out/gds, out/lef.

    widths and trims map names to um and replace those of sizing/CELL.yaml, variant replaces its
    pull-down variant. Raises TopologyError or LayoutError for a candidate outside the bounds.
    """
    described = describe(cell, name, widths, trims, variant, root)
    return build.write_views(described, layout.load_plan(cell, root), Path(root) / out)


def config_text(names, out="build/candidates", name="ondrip_candidates", what="candidates"):
    """A signoff configuration that lists candidates drawn into out, for drc, lvs or signoff extract."""
    cells = ", ".join(f'"{cell}"' for cell in names)
    return "\n".join([
        f"# Written by ondrip.candidate: {what}.",
        'kind = "cells"',
        'kit = "sky130"',
        f'name = "{name}"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{out}/gds/{{cell}}.gds"',
        f'schematic = "{out}/cdl/{{cell}}.cdl"',
        f'lef = ["{out}/lef/{{cell}}.lef"]',
        'precharge = "!CLK"',
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.candidate",
                                     description="Draw a candidate of a cell under its own name.")
    parser.add_argument("cell")
    parser.add_argument("name", help="cell name of the candidate")
    parser.add_argument("--set", default="{}", help='JSON with "widths", "trims" and "variant"')
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/candidates")
    arguments = parser.parse_args(argv)
    try:
        point = json.loads(arguments.set)
        if not isinstance(point, dict) or set(point) - {"widths", "trims", "variant"}:
            raise ValueError("--set takes a mapping of widths, trims and variant")
        start = time.monotonic()
        paths = draw(arguments.cell, arguments.name, point.get("widths"), point.get("trims"), point.get("variant"),
                     arguments.root, arguments.out)
    except (ValueError, topology.TopologyError, layout.LayoutError, lef.LefError) as error:
        print(f"candidate: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name}: " + " ".join(str(path) for path in paths.values())
          + f" ({time.monotonic() - start:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
