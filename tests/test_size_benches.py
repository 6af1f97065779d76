import csv
from pathlib import Path

import pytest

from ondrip import balance, characterise, netlist, recheck, size, spice, topology

ROOT = Path(__file__).resolve().parents[1]
CELL = "sabl_and2_1"
PARETO = ROOT / "doc" / "pareto" / f"{CELL}.csv"


def schematic(cell, path):
    """The CDL as an ngspice netlist: the kit's devices are subcircuits, so each M line becomes an X line."""
    netlist.write_cdl(cell, path.with_suffix(".cdl"))
    lines = [("X" + line) if line[:1] in "Mm" else line for line in path.with_suffix(".cdl").read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_narrow_bn_device_fails_the_all_source_figure(tmp_path):
    cell = size.read_space(CELL, ROOT).parse({"w_bn": 0.36, "variant": "b_direct"})
    assert cell.device("MBN").width == 0.36 and cell.device("MBN").model == topology.SPECIAL_NFET
    corner = characterise.read_corner(ROOT / size.LIMITS, "tt")
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner))
    path = schematic(cell, tmp_path / f"{CELL}.spice")
    library = balance.corner_library(size.CONFIG, "tt", ROOT)
    _, _, results = balance.balance(cell, header, path, library, corner.vdd, tmp_path)
    rows = dict(balance.figures(cell, results, corner.vdd, 4))
    print(f"w_bn 0.36 um, schematic at tt: ned_all_pct {rows['ned_all_pct']:.3f}, "
          f"ned_supply_pct {rows['ned_supply_pct']:.3f}, b_pair_ff {rows['b_pair_ff']:.3f}")
    assert rows["ned_all_pct"] > 1.0
    assert rows["ned_pct"] >= rows["ned_all_pct"]


def test_pareto_point_agrees_with_the_second_deck(tmp_path):
    with open(PARETO, newline="") as handle:
        rows = list(csv.DictReader(handle))
    chosen = next(row for row in rows if row["rank"] == "1")
    space = size.read_space(CELL, ROOT)
    values = {variable.name: type(variable.base)(chosen[variable.name]) for variable in space.variables}
    task = size.Task(CELL, int(chosen["index"]), values, str(ROOT), str(tmp_path), str(ROOT))
    size.draw_candidate(space, task, tmp_path)
    extracted = size.extract_candidate(space, task, tmp_path)
    deck = recheck.run_second_deck(ROOT, CELL, task.name, extracted, tmp_path / "second")
    for loop_name, deck_name in (("ned_supply_direct_tt", "ned_supply_pct"), ("ned_all_direct_tt", "ned_all_pct")):
        ratio = float(chosen[loop_name]) / deck[deck_name]
        print(f"point {chosen['index']}: {loop_name} {float(chosen[loop_name]):.4f}, deck {deck[deck_name]:.4f}, "
              f"ratio {ratio:.4f}")
        # the band of the second-opinion goals under signoff, which a factor of 2 or a swapped polarity leaves
        assert 0.95 <= ratio <= 1.05
