import tomllib
from pathlib import Path

import pytest

from ondrip import extract, pairs, topology

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
CELL = "sabl_and2_1"
BENCH = f"pairs_{CELL}"
PAIR_OF = {"out_t": "out_t_out_f", "out_f": "out_t_out_f", "x": "x_x_n", "x_n": "x_x_n", "nx": "nx_ny", "ny": "nx_ny",
           "a": "a_a_n", "a_n": "a_a_n", "b": "b_b_n", "b_n": "b_b_n"}


def under_signoff(monkeypatch, netlist):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def printed(capsys):
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            assert name not in figures
            figures[name] = float(value)
    return figures, output


# BENCH UNDER SIGNOFF

@pytest.mark.parametrize("case, out_f, difference", [("pairs_true_larger", 1.40, 0.05), ("pairs_false_larger", 1.50, -0.05)])
def test_bench_prints_every_pair(monkeypatch, capsys, case, out_f, difference):
    under_signoff(monkeypatch, CASES / f"{case}.spice")
    assert pairs.main([CELL]) == 0
    figures, output = printed(capsys)
    assert output.out.startswith("# at tt\n")
    assert len(figures) == 5 * 16
    assert figures["out_t_ff"] == pytest.approx(1.45)
    assert figures["out_f_ff"] == pytest.approx(out_f)
    assert (figures["out_t_clk_ff"], figures["out_f_clk_ff"], figures["out_t_out_f_ff"]) == pytest.approx((0.6, 0.14, 0.6))
    assert figures["out_t_out_f_diff_ff"] == pytest.approx(difference)
    assert figures["a_a_n_diff_ff"] == pytest.approx(-0.02)
    assert figures["nx_ny_ff"] == pytest.approx(0.04)


@pytest.mark.parametrize("case, sign", [("parts_true_larger", 1), ("parts_false_larger", -1)])
def test_bench_prints_every_part(monkeypatch, capsys, case, sign):
    under_signoff(monkeypatch, CASES / f"{case}.spice")
    assert pairs.main([CELL]) == 0
    figures, _ = printed(capsys)
    larger, smaller = ("out_t", "out_f") if sign > 0 else ("out_f", "out_t")
    assert (figures[f"{larger}_clk_ff"], figures[f"{smaller}_clk_ff"]) == pytest.approx((0.6, 0.14))
    assert (figures[f"{larger}_sources_ff"], figures[f"{smaller}_sources_ff"]) == pytest.approx((0.13, 0.09))
    assert (figures[f"{larger}_ground_ff"], figures[f"{smaller}_ground_ff"]) == pytest.approx((0.76, 0.655))
    assert (figures[f"{larger}_rest_ff"], figures[f"{smaller}_rest_ff"]) == pytest.approx((0.13, 0.12))
    assert figures["out_t_out_f_ff"] == pytest.approx(0.61)
    differences = {part: figures[f"out_t_out_f_{part}_diff_ff"] for part in ("clk", "sources", "ground", "rest")}
    assert differences == pytest.approx({"clk": sign * 0.46, "sources": sign * 0.04, "ground": sign * 0.105,
                                         "rest": sign * 0.01})
    assert figures["out_t_out_f_diff_ff"] == pytest.approx(sum(differences.values()))
    assert (figures["nx_sources_ff"], figures["ny_sources_ff"], figures["nx_ny_sources_diff_ff"]) == (0, 0, 0)
    for net, pair in PAIR_OF.items():
        parts = [figures[f"{net}_{part}_ff"] for part in ("clk", "sources", "ground", "rest")] + [figures[f"{pair}_ff"]]
        assert sum(parts) == pytest.approx(figures[f"{net}_ff"], abs=1e-5)


@pytest.mark.parametrize("case, difference", [("sense_under_limit", 0.099), ("sense_past_limit", 0.101),
                                              ("parts_under_limit", 0.099), ("parts_past_limit", 0.101)])
def test_bench_prints_the_difference_near_the_limit(monkeypatch, capsys, case, difference):
    under_signoff(monkeypatch, CASES / f"{case}.spice")
    assert pairs.main([CELL]) == 0
    assert printed(capsys)[0]["out_t_out_f_diff_ff"] == pytest.approx(difference)


@pytest.mark.parametrize("case, message", [
    ("empty", "holds no capacitor, as a schematic would"),
    ("pairs_garbled_line", "pairs_garbled_line.spice:15: capacitor line needs a name, two nets and a value"),
    ("missing_ny", "net NY has no capacitor"),
    ("parts_missing_vpb", "net VPB has no capacitor"),
    ("absent", "no extracted netlist"),
])
def test_bench_fails_without_figures(monkeypatch, capsys, case, message):
    under_signoff(monkeypatch, CASES / f"{case}.spice")
    assert pairs.main([CELL]) == 1
    figures, output = printed(capsys)
    assert figures == {}
    assert output.err.startswith("pairs: FAIL, ")
    assert message in output.err


def test_bench_outside_signoff_needs_a_netlist(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert pairs.main([CELL]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    assert pairs.main([CELL, "--netlist", str(CASES / "pairs_true_larger.spice")]) == 0
    assert printed(capsys)[0]["x_x_n_diff_ff"] == pytest.approx(0.0)


def row(true_net, false_net):
    return extract.PairRow(CELL, true_net, false_net, true_ff=1.0, false_ff=1.0, true_clock_ff=0.1, false_clock_ff=0.1,
                           between_ff=0.0, true_sources_ff=0.2, false_sources_ff=0.2, true_ground_ff=0.5,
                           false_ground_ff=0.5, true_rest_ff=0.2, false_rest_ff=0.2)


@pytest.mark.parametrize("second, repeated", [(("X_X", "N"), "x_x_n_ff"), (("X_GROUND", "Y"), "x_ground_ff"),
                                              (("X_REST", "Y"), "x_rest_ff")])
def test_figure_names_that_collide_fail(second, repeated):
    with pytest.raises(pairs.PairsError, match=rf"the figure names (.*, )?{repeated}(, .*)? would be printed twice"):
        pairs.figures([row("X", "X_N"), row(*second)], "CLK")


def test_every_figure_is_a_field_of_the_pair_table():
    cell = topology.load(CELL, ROOT)
    rows = extract.pair_table(extract.read_netlist(CASES / "parts_true_larger.spice", CELL), cell)
    found = dict(pairs.figures(rows, cell.clock))
    assert len(found) == 16 * len(rows)
    assert found["x_x_n_diff_ff"] == rows[1].difference_ff
    assert found["out_t_out_f_ground_diff_ff"] == rows[0].ground_difference_ff


# SIGNOFF CONFIGURATION

def test_every_held_pair_has_its_row():
    config = tomllib.loads((ROOT / "signoff" / "ondrip.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == BENCH)
    assert bench["cell"] == CELL and bench["command"].endswith(f"-m ondrip.pairs {CELL}")
    rows = {row["figure"]: row for row in config["spec"] if row["figure"].startswith(f"{BENCH}.")}

    cell = topology.load(CELL, ROOT)
    held = [pair for pair, limit in extract.mirror_pairs(cell) if limit is not None]
    assert held == [["OUT_T", "OUT_F"], ["X", "X_N"]]
    for true_net, false_net in held:
        row = rows.pop(f"{BENCH}.{pairs.names(true_net, false_net, cell.clock)['difference_ff']}")
        assert (row["min"], row["max"], row["unit"]) == (-extract.LIMIT, extract.LIMIT, "fF")
        assert not row.get("stretch", False)
    assert rows == {}
