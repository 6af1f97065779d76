import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ondrip import size

ROOT = Path(__file__).resolve().parents[1]
CELL = "sabl_and2_1"


def figures(ned=2.0, delay=0.4, **changes):
    rows = {"ned_pct": ned, "ned_supply_pct": ned, "ned_all_pct": ned, "nsd_pct": 0.8, "energy_fj": 50.0,
            "energy_all_fj": 80.0, "residual_pct": 0.001, "delay_ns": delay}
    rows.update(changes)
    return rows


def record(index, ned=2.0, delay=0.4, area=27.5, ss_ned=None, values=None):
    return {"index": index, "name": f"{CELL}_s{index:04d}", "values": values or {"w": index}, "status": "ok",
            "step": None, "error": None, "area_um2": area,
            "corners": {"tt": figures(ned, delay), "ss": figures(ned if ss_ned is None else ss_ned, delay)}}


# ORDER

@pytest.mark.parametrize("first, second", [
    ({"ned": 1.0}, {"ned": 2.0}),
    ({"ned": 1.0, "delay": 0.5}, {"ned": 1.0, "delay": 0.4}),
    ({"ned": 1.0, "delay": 0.4, "area": 30.0}, {"ned": 1.0, "delay": 0.4, "area": 27.5}),
])
def test_lexicographic_order_in_both_orders(first, second):
    better_first = size.objective(record(0, **first)) < size.objective(record(1, **second))
    for a, b in ((record(0, **first), record(1, **second)), (record(1, **second), record(0, **first))):
        ranked = size.rank([a, b], band=0.0)
        worse, better = (second, first) if better_first else (first, second)
        assert size.objective(ranked[0]) == size.objective(record(9, **better))
        assert size.objective(ranked[1]) == size.objective(record(9, **worse))


def test_ned_outranks_delay_and_area():
    slow_small = record(0, ned=1.0, delay=0.9, area=40.0)
    fast = record(1, ned=1.5, delay=0.3, area=20.0)
    assert size.rank([fast, slow_small], band=size.TIE_BAND)[0] is slow_small


@pytest.mark.parametrize("worse_corner", ["tt", "ss"])
def test_worst_corner_sets_the_objective(worse_corner):
    point = record(0, ned=1.0)
    point["corners"][worse_corner]["ned_pct"] = 3.0
    assert size.objective(point)[0] == 3.0


# TIE BAND

def test_tie_inside_the_noise_floor_counts_only_at_ranking():
    lower = record(0, ned=1.00, delay=0.50)
    faster = record(1, ned=1.04, delay=0.40)
    assert size.objective(lower) < size.objective(faster)  # the search sees the lower NED
    assert size.rank([lower, faster])[0] is faster  # ranking sees a tie and takes the faster
    assert size.rank([faster, lower])[0] is faster


def test_just_past_the_noise_floor_is_no_tie():
    lower = record(0, ned=1.00, delay=0.50)
    faster = record(1, ned=1.06, delay=0.40)
    assert size.rank([faster, lower])[0] is lower
    assert size.rank([lower, faster])[0] is lower


# FAILED CANDIDATES

def failed_task(tmp_path):
    space = size.read_space(CELL, ROOT)
    return space, size.Task(CELL, 7, space.base(), str(ROOT), str(tmp_path / "s0007"), str(ROOT))


def test_drawing_failure_is_recorded(tmp_path, monkeypatch):
    _, task = failed_task(tmp_path)

    def broken(space, task, folder):
        raise ValueError("no room for the gate contact")

    monkeypatch.setattr(size, "draw_candidate", broken)
    result = size.evaluate(task)
    assert result["status"] == "failed" and result["step"] == "draw"
    assert "gate contact" in result["error"]


def test_extraction_failure_is_recorded(tmp_path, monkeypatch):
    _, task = failed_task(tmp_path)
    monkeypatch.setattr(size, "draw_candidate", lambda space, task, folder: (None, {"lef": tmp_path / "x.lef"}))
    monkeypatch.setattr(size, "lef_area", lambda path: 27.5)

    def broken(space, task, folder):
        raise size.SizeError("signoff extract exited with status 1")

    monkeypatch.setattr(size, "extract_candidate", broken)
    result = size.evaluate(task)
    assert result["status"] == "failed" and result["step"] == "extract"


@pytest.mark.parametrize("garbage", [
    {"ned_pct": math.nan}, {"ned_pct": -0.5}, {"ned_pct": 140.0}, {"energy_fj": 0.0}, {"delay_ns": math.inf},
    {"delay_ns": None},
])
def test_garbage_figures_are_a_failure(tmp_path, monkeypatch, garbage):
    _, task = failed_task(tmp_path)
    monkeypatch.setattr(size, "draw_candidate", lambda space, task, folder: (None, {"lef": tmp_path / "x.lef"}))
    monkeypatch.setattr(size, "lef_area", lambda path: 27.5)
    monkeypatch.setattr(size, "extract_candidate", lambda space, task, folder: tmp_path / "x.spice")
    monkeypatch.setattr(size.balance, "corner_library", lambda config, corner, root=".": tmp_path / "x.lib")
    corners = []

    def simulated(cell, corner, netlist, library, folder):
        corners.append(corner.name)
        return figures(**garbage) if corner.name == "ss" else figures()

    monkeypatch.setattr(size, "simulate_corner", simulated)
    result = size.evaluate(task)
    assert corners == ["tt", "ss"]
    assert result["status"] == "failed" and result["step"] == "simulate"
    assert size.objective(result) == (math.inf, math.inf, math.inf)
    assert size.rank([result, record(1, ned=9.0)])[0]["index"] == 1
    assert len(size.rank([result])) == 0


def test_missing_figure_is_a_failure():
    rows = figures()
    del rows["nsd_pct"]
    with pytest.raises(size.SizeError, match="nsd_pct"):
        size.check_figures("tt", rows)


# BUDGET AND RECORDS

def small_space():
    variables = [size.Variable("w_a", tuple(round(0.42 + 0.01 * k, 2) for k in range(24)), 0.42),
                 size.Variable("w_b", tuple(round(0.42 + 0.01 * k, 2) for k in range(24)), 0.65)]
    return size.Space(CELL, ROOT, {}, {"widths": {"w_a": 0.42, "w_b": 0.65}}, [], variables)


def fake_evaluate(task):
    """A bowl with its least at w_a 0.50, w_b 0.55, and every fifth candidate failing."""
    if task.index % 5 == 4:
        return {"index": task.index, "name": task.name, "values": task.values, "status": "failed",
                "step": "extract", "error": "SizeError: planted", "corners": {}, "area_um2": None}
    ned = 1 + 20 * ((task.values["w_a"] - 0.50) ** 2 + (task.values["w_b"] - 0.55) ** 2)
    return {**record(task.index, ned=ned, values=task.values), "name": task.name}


@pytest.mark.parametrize("budget", [7, 60])
def test_budget_stops_by_count(tmp_path, monkeypatch, budget):
    monkeypatch.setattr(size, "evaluate", fake_evaluate)
    lines = []
    with ThreadPoolExecutor(max_workers=3) as executor:
        records = size.run(small_space(), budget, executor, tmp_path, seed=1, jobs=3, progress=lines.append)
    assert len(records) == budget
    assert [r["index"] for r in records] == list(range(budget))
    assert len({json.dumps(r["values"], sort_keys=True) for r in records}) == budget
    assert lines[-1].startswith(f"size: {budget} of {budget} evaluations")


def test_search_is_repeatable_and_finds_the_bowl(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "evaluate", fake_evaluate)
    runs = []
    for _ in range(2):
        with ThreadPoolExecutor(max_workers=2) as executor:
            runs.append(size.run(small_space(), 60, executor, tmp_path, seed=1, jobs=2, progress=lambda line: None))
    assert [r["values"] for r in runs[0]] == [r["values"] for r in runs[1]]
    best = size.rank(runs[0], band=0.0)[0]
    assert best["values"] in ({"w_a": 0.50, "w_b": 0.55}, {"w_a": 0.49, "w_b": 0.55}, {"w_a": 0.50, "w_b": 0.56})


def test_sweep_reaches_both_ends_of_every_bound():
    space = small_space()
    points = size.sweep_points(space, 5)
    for variable in space.variables:
        seen = {point[variable.name] for point in points}
        assert variable.choices[0] in seen and variable.choices[-1] in seen


def test_budget_under_thirty_a_variable_is_refused():
    space = small_space()
    assert size.budget_for(space) == 60
    assert size.budget_for(space, given=61) == 61
    with pytest.raises(size.SizeError, match="under 30"):
        size.budget_for(space, given=59)


def test_records_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "evaluate", fake_evaluate)
    path = tmp_path / "evaluations.jsonl"
    with ThreadPoolExecutor(max_workers=1) as executor:
        records = size.run(small_space(), 10, executor, tmp_path, seed=1, jobs=1, progress=lambda line: None,
                           records_path=path)
    back = size.read_records(path)
    assert back == json.loads(json.dumps(records))
    assert [r["status"] for r in back].count("failed") == 2


@pytest.mark.parametrize("damage, message", [
    (lambda text: text + "{not json\n", "not a JSON record"),
    (lambda text: text.replace('"ss"', '"ff"', 1), "no figures at ss"),
    (lambda text: text.replace('"status": "ok"', '"status": "done"', 1), "status 'done'"),
])
def test_garbled_record_file_fails(tmp_path, damage, message):
    path = tmp_path / "evaluations.jsonl"
    path.write_text(damage(json.dumps(record(0)) + "\n"))
    with pytest.raises(size.SizeError, match=message):
        size.read_records(path)


# SPACE

def test_space_follows_the_bounds_and_the_reader():
    space = size.read_space(CELL, ROOT)
    names = [variable.name for variable in space.variables]
    assert names[:2] == ["w_pre", "w_sap"]
    aon = next(variable for variable in space.variables if variable.name == "w_aon")
    # nfets under 0.42 um exist only at 0.36 and 0.39 um
    assert aon.choices[:3] == (0.36, 0.39, 0.42) and aon.choices[-1] == 0.65


def test_values_go_to_the_mapping_that_holds_them():
    sizing = {"widths": {"w_bn": 0.65}, "trims": {"clk_t": 0.0}}
    changed = size.with_values(sizing, {"w_bn": 0.36, "clk_t": 0.2, "variant": "a_direct"})
    assert changed == {"widths": {"w_bn": 0.36}, "trims": {"clk_t": 0.2}, "variant": "a_direct"}
    assert sizing["widths"]["w_bn"] == 0.65
    with pytest.raises(size.SizeError, match="no value for w_x"):
        size.with_values(sizing, {"w_x": 0.5})


def test_candidate_configuration_lists_the_candidate_alone():
    text = size.candidate_config("sabl_and2_1_s0003", {"cell_name": CELL, "library": {"precharge": "!CLK"},
                                                      "cell": [{"name": CELL, "legal": "(A ^ A_N)"},
                                                               {"name": "other", "legal": "x"}]})
    assert 'cells = ["sabl_and2_1_s0003"]' in text
    assert 'legal = "(A ^ A_N)"' in text and "other" not in text


def test_unknown_variable_is_refused(capsys):
    assert size.main([CELL, "--root", str(ROOT), "--variables", "w_pre", "w_none"]) == 1
    assert "w_none" in capsys.readouterr().err
