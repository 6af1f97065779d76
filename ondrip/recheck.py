import argparse
import json
import re
import sys
from pathlib import Path

from ondrip import balance, characterise, size, spice

FIGURES = ("ned_supply_pct", "ned_all_pct")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


class RecheckError(RuntimeError):
    pass


def bench_path(root, cell):
    return Path(root) / "benches" / f"second_opinion_balance_{cell}.sp"


def second_deck(bench_text, cell, candidate, header, netlist):
    """The second-opinion deck of the cell on a candidate's netlist, with a corner header of our own."""
    lines = bench_text.splitlines()
    body = []
    found = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == "xdut" and words[-1] == cell:
            line = " ".join(words[:-1] + [candidate])
            found = True
        body.append(line)
    if not found:
        raise RecheckError(f"the deck has no Xdut line on {cell}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def read_measures(log):
    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in FIGURES:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RecheckError(f"the second deck printed no {', '.join(missing)}")
    return values


def run_second_deck(root, cell, candidate, netlist, folder):
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = characterise.read_corner(root / size.LIMITS, "tt")
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    deck = second_deck(bench_path(root, cell).read_text(), cell, candidate, header.resolve(),
                       Path(netlist).resolve())
    return read_measures(spice.run(deck, folder, "second_opinion_balance"))


def mismatch(root, cell, point, netlist, folder, samples, jobs):
    """NED of the point over mismatch samples at tt: mean, sigma and mean plus three sigma."""
    corner = characterise.read_corner(Path(root) / size.LIMITS, "tt")
    described = size.read_space(cell, root).parse(point["values"], point["name"])
    library = balance.corner_library(size.CONFIG, "tt", root)
    rows, _ = balance.mismatch_batch(described, corner, Path(netlist).resolve(), library, folder, samples, jobs,
                                     1.0, balance.LOAD)
    rows = dict(rows)
    return {"samples": samples, **{key: rows[f"ned_pct_{key}"] for key in ("mean", "sigma", "3sigma")}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.recheck",
                                     description="Run the chosen point of a sizing run in the second-opinion deck.")
    parser.add_argument("cell")
    parser.add_argument("--folder", type=Path, help="default build/size/CELL")
    parser.add_argument("--index", type=int, help="a point other than the chosen one")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs of the mismatch samples")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path("build") / "size" / arguments.cell
    try:
        records = size.read_records(folder / "evaluations.jsonl")
        if arguments.index is None:
            ranked = size.rank(records)
            if not ranked:
                raise RecheckError("no point finished")
            point = ranked[0]
        else:
            point = next((record for record in records if record["index"] == arguments.index), None)
            if point is None or point["status"] != "ok":
                raise RecheckError(f"point {arguments.index} did not finish")
        netlist = folder / "runs" / point["name"] / "build" / "extracted" / f"{point['name']}.spice"
        deck = run_second_deck(".", arguments.cell, point["name"], netlist, folder / "recheck")
        tt = point["corners"]["tt"]
        loop = {"ned_supply_pct": tt["ned_supply_direct_pct"], "ned_all_pct": tt["ned_all_direct_pct"]}
        result = {"index": point["index"], "loop": loop, "deck": deck}
        if arguments.samples:
            result["mismatch"] = mismatch(".", arguments.cell, point, netlist, folder / "mismatch",
                                          arguments.samples, arguments.jobs)
            print(f"recheck: point {point['index']} ned_pct over {arguments.samples} mismatch samples at tt: mean "
                  f"{result['mismatch']['mean']:.3f}%, mean plus three sigma {result['mismatch']['3sigma']:.3f}%")
    except (size.SizeError, RecheckError, spice.SpiceError, balance.BalanceError, characterise.CharacteriseError,
            OSError, KeyError) as error:
        print(f"recheck: FAIL, {error}", file=sys.stderr)
        return 1
    (folder / "recheck.json").write_text(json.dumps(result, indent=1) + "\n")
    for name in FIGURES:
        print(f"recheck: point {point['index']} {name} loop {loop[name]:.4f} deck {deck[name]:.4f} "
              f"ratio {loop[name] / deck[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
