import argparse
import sys
from pathlib import Path

from ondrip import netlist
from ondrip.layout import draw, gds, lef
from ondrip.topology import TopologyError, load


def build(name, root=".", out="build"):
    root, out = Path(root), Path(root) / out
    cell = load(name, root)
    paths = {
        "cdl": out / "cdl" / f"{name}.cdl",
        "gds": out / "gds" / f"{name}.gds",
        "lef": out / "lef" / f"{name}.lef",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)

    netlist.write_cdl(cell, paths["cdl"])
    design = draw.generate(cell, draw.load_plan(name, root))
    gds.write(design, paths["gds"], name)
    lef.write_lef(cell, paths["gds"], paths["lef"])
    return paths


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
