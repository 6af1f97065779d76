import argparse
import sys
from pathlib import Path

from ondrip import netlist
from ondrip.layout import draw, gds, lef
from ondrip.topology import TopologyError, load


def write_views(cell, plan, out):
    """CDL, GDS and LEF of a checked cell description under out/cdl, out/gds and out/lef, named as the cell."""
    paths = {kind: Path(out) / kind / f"{cell.name}.{kind}" for kind in ("cdl", "gds", "lef")}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)

    netlist.write_cdl(cell, paths["cdl"])
    design = draw.generate(cell, plan)
    gds.write(design, paths["gds"], cell.name)
    lef.write_lef(cell, paths["gds"], paths["lef"])
    return paths


def build(name, root=".", out="build"):
    return write_views(load(name, root), draw.load_plan(name, root), Path(root) / out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    for name in args.cells:
        try:
            paths = build(name, args.root)
        except (TopologyError, draw.LayoutError) as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
        print(f"{name}: " + " ".join(str(p) for p in paths.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
