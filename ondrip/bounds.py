import argparse
import random
import sys
import time
from pathlib import Path

from ondrip import candidate, topology
from ondrip.layout import draw as layout, lef

OUT = "build/bounds"
CONFIG = "ondrip_bounds"

# CASES
# Every width and trim at its least value, every one at its greatest, and the two crossings, so
# that each trim's ends are drawn beside both ends of the widths. The two alternating cases put
# neighbouring variables at opposite ends, so that devices of two widths meet.
CASES = {
    "low": "least",
    "high": "greatest",
    "low_trimmed": ("least", "greatest"),
    "high_untrimmed": ("greatest", "least"),
    "crossed": "alternate",
    "crossed_back": "alternate back",
}


def ends(row):
    allowed = topology.values(row)
    return {"least": allowed[0], "greatest": allowed[-1]}


def _pick(rows, rule):
    picked = {}
    for index, (name, row) in enumerate(rows.items()):
        end = rule
        if rule.startswith("alternate"):
            end = "least" if (index % 2 == 0) == (rule == "alternate") else "greatest"
        picked[name] = ends(row)[end]
    return picked


def _draw_value(rng, row):
    """A bound end or a grid value, each end with a chance of 0.3."""
    allowed = topology.values(row)
    chance = rng.random()
    if chance < 0.3:
        return allowed[0]
    if chance < 0.6:
        return allowed[-1]
    return rng.choice(allowed)


def sample(cell_name, count, seed, root="."):
    """Name, widths, trims and variant of count points inside the bounds, from a fixed seed.

    The variants take turns, and each variable and trim is drawn on its own, so that points
    between the ends and mixed ends are drawn too.
    """
    cell = topology.load(cell_name, root)
    rng = random.Random(seed)
    variants = cell.variants or [None]
    found = []
    for index in range(count):
        variant = variants[index % len(variants)]
        widths = {name: _draw_value(rng, row) for name, row in cell.variables.items()}
        trims = {name: _draw_value(rng, row) for name, row in cell.trim_bounds.items()}
        name = "_".join(part for part in (cell_name, variant, f"sample{index}") if part)
        found.append((name, widths, trims, variant))
    return found


def candidates(cell_name, root="."):
    """Name, widths, trims and variant of every bound candidate of a cell."""
    cell = topology.load(cell_name, root)
    found = []
    for variant in cell.variants or [None]:
        for case, rule in CASES.items():
            width_rule, trim_rule = rule if isinstance(rule, tuple) else (rule, rule)
            widths = _pick(cell.variables, width_rule)
            trims = _pick(cell.trim_bounds, trim_rule)
            name = "_".join(part for part in (cell_name, variant, case) if part)
            found.append((name, widths, trims, variant))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.bounds",
                                     description="Draw every cell at both ends of its bounds, one candidate a case and variant.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--sample", type=int, default=0, help="points inside the bounds to draw as well, per cell")
    parser.add_argument("--seed", type=int, default=18, help="seed of those points")
    arguments = parser.parse_args(argv)
    names = []
    try:
        for cell in arguments.cells:
            points = candidates(cell, arguments.root) + sample(cell, arguments.sample, arguments.seed, arguments.root)
            for name, widths, trims, variant in points:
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
