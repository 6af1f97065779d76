from pathlib import Path

import pytest

from ondrip import flowlog

CASES = Path(__file__).parent / "cases" / "flowlog"


# The cases are kept as .txt, since logs are never committed, and become the flow's .log names here.
@pytest.fixture
def logs(tmp_path):
    def folder(name):
        target = tmp_path / name
        target.mkdir()
        for case in (CASES / name).glob("*.txt"):
            (target / f"{case.stem}.log").write_text(case.read_text())
        return target
    return folder


def test_route_iterations_and_antennas(logs):
    rows, antennas = flowlog.read_route(logs("clean") / "5_2_route.log")
    assert rows == [(0, "optimization", 14), (1, "optimization", 2), (2, "optimization", 6), (3, "guides tiles", 0)]
    assert antennas == (8, 8)


def test_step_times(logs):
    steps = flowlog.read_steps(logs("clean"))
    assert [(step.name, step.wall_s) for step in steps] == [("2_1_floorplan", 1.74), ("5_2_route", 16.63)]
    assert steps[1].cpu_s == pytest.approx(25.24)


# GNU time writes h:mm:ss once a step passes an hour, so 1:02:03 is 3723 s.
def test_step_time_past_an_hour(tmp_path):
    (tmp_path / "4_1_cts.log").write_text("Elapsed time: 1:02:03[h:]min:sec. CPU time: user 3700.00 sys 20.50 (99%).\n")
    assert flowlog.read_steps(tmp_path)[0].wall_s == 3723


def test_clean_run_passes(tmp_path, logs):
    assert flowlog.main([str(logs("clean")), "--stages", "2_1_floorplan", "5_2_route",
                         "--summary", str(tmp_path / "summary.txt")]) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert "3   guides tiles                         0" in text
    assert "8 nets and 8 pins in violation" in text


def test_one_violation_left_fails(logs):
    assert flowlog.main([str(logs("late"))]) == 1


def test_iteration_without_a_count_fails(logs):
    with pytest.raises(flowlog.FlowLogError, match="iteration 1 has no violation count"):
        flowlog.read_route(logs("garbled") / "5_2_route.log")


def test_missing_step_fails(logs):
    assert flowlog.main([str(logs("clean")), "--stages", "2_1_floorplan", "4_1_cts"]) == 1


def test_missing_route_log_fails(tmp_path, logs):
    (tmp_path / "2_1_floorplan.log").write_text((logs("clean") / "2_1_floorplan.log").read_text())
    with pytest.raises(flowlog.FlowLogError, match="no detailed-route log"):
        flowlog.summary(tmp_path)


def test_unfinished_step_fails(tmp_path):
    (tmp_path / "5_2_route.tmp.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flowlog.FlowLogError, match="did not finish"):
        flowlog.read_steps(tmp_path)


def test_half_an_antenna_count_fails(tmp_path, logs):
    text = (logs("clean") / "5_2_route.log").read_text().replace("[INFO ANT-0001] Found 8 pin violations.\n", "")
    (tmp_path / "5_2_route.log").write_text(text)
    with pytest.raises(flowlog.FlowLogError, match="only its net count"):
        flowlog.read_route(tmp_path / "5_2_route.log")
