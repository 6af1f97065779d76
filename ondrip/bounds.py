import argparse
import sys
import time
from pathlib import Path

from ondrip import candidate, topology
from ondrip.layout import draw as layout, lef

OUT = "build/bounds"
CONFIG = "ondrip_bounds"

# CASES
# Every width and trim at its least value, every one at its greatest, and the two crossings, so
# that each trim's ends are drawn beside both ends of the widths.
CASES = {
    "low": ("least", "least"),
    "high": ("greatest", "greatest"),
    "low_trimmed": ("least", "greatest"),
    "high_untrimmed": ("greatest", "least"),
}


def ends(row):
    allowed = topology.values(row)
    return {"least": allowed[0], "greatest": allowed[-1]}


def candidates(cell_name, root="."):
    """Name, widths, trims and variant of every bound candidate of a cell."""
    cell = topology.load(cell_name, root)
    found = []
    for variant in cell.variants or [None]:
        for case, (width_end, trim_end) in CASES.items():
            widths = {name: ends(row)[width_end] for name, row in cell.variables.items()}
            trims = {name: ends(row)[trim_end] for name, row in cell.trim_bounds.items()}
            name = "_".join(part for part in (cell_name, variant, case) if part)
            found.append((name, widths, trims, variant))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.bounds",
                                     description="Draw every cell at both ends of its bounds, one candidate a case and variant.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    names = []
    try:
        for cell in arguments.cells:
            for name, widths, trims, variant in candidates(cell, arguments.root):
                start = time.monotonic()
                candidate.draw(cell, name, widths, trims, variant, arguments.root, arguments.out)
                print(f"bounds: drew {name} in {time.monotonic() - start:.2f} s")
                names.append(name)
    except (topology.TopologyError, layout.LayoutError, lef.LefError) as error:
        print(f"bounds: {error}", file=sys.stderr)
        return 1
    config = Path(arguments.root) / arguments.out / f"{CONFIG}.toml"
    config.write_text(candidate.config_text(names, arguments.out, CONFIG, "the bound candidates of every cell"))
    print(f"bounds: wrote {config} with {len(names)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
