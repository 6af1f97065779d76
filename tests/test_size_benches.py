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
    # w_bn reaches MBN only in the apart variants, where it has a region of its own
    cell = size.read_space(CELL, ROOT).parse({"w_bn": 0.36, "variant": "b_apart"})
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


@pytest.fixture(scope="module")
def second_deck(tmp_path_factory):
    """The chosen point of the committed Pareto table, drawn and extracted again, in the loop's bench and in the
    second-opinion deck.

    Both run on the drawing of today's generator, which may differ from the one that the table's run drew.
    """
    folder = tmp_path_factory.mktemp("pareto")
    with open(PARETO, newline="") as handle:
        rows = list(csv.DictReader(handle))
    chosen = next(row for row in rows if row["rank"] == "1")
    space = size.read_space(CELL, ROOT)
    values = {variable.name: type(variable.base)(chosen[variable.name]) for variable in space.variables}
    task = size.Task(CELL, int(chosen["index"]), values, str(ROOT), str(folder), str(ROOT))
    cell, _ = size.draw_candidate(space, task, folder)
    extracted = size.extract_candidate(space, task, folder)
    corner = characterise.read_corner(ROOT / size.LIMITS, "tt")
    library = balance.corner_library(size.CONFIG, "tt", ROOT)
    ours = size.simulate_corner(cell, corner, extracted, library, folder / "loop")
    deck = recheck.run_second_deck(ROOT, CELL, task.name, extracted, folder / "second")
    pairs = [(ours[loop_name], deck[deck_name]) for loop_name, deck_name in
             (("ned_supply_direct_pct", "ned_supply_pct"), ("ned_all_direct_pct", "ned_all_pct"))]
    print(f"point {chosen['index']}: loop against second deck " + ", ".join(f"{a:.4f} / {b:.4f}" for a, b in pairs))
    return pairs


# The second deck runs at reltol 1e-4, where a cycle of the extracted cell read up to 0.063% off, so
# NED, a difference of two cycles, may move by 0.13 points. A factor of 2 at the chosen point's
# 1.2 to 1.4% is about 0.6 points.
def test_pareto_point_agrees_with_the_second_deck(second_deck):
    for ours, theirs in second_deck:
        assert abs(ours - theirs) <= 0.13


# The 5% band of the second-opinion goals under signoff, set at 2.96% NED, is about 0.07 points at
# the chosen point. On the drawing of the sizing run the VPWR figure read 0.947 against the loop's
# record; on today's drawing and Liberty the two benches read 0.956 and 1.014.
def test_pareto_point_within_the_goal_band(second_deck):
    for ours, theirs in second_deck:
        assert 0.95 <= ours / theirs <= 1.05
