import math
from pathlib import Path

import pytest

from ondrip import balance, characterise, liberty, second_opinion_constraint as chain, topology

ROOT = Path(__file__).resolve().parents[1]
EDGE = balance.Edges(0.3, 0.09, 0.1, 0.08)


@pytest.fixture(scope="module")
def cell():
    return topology.load("sabl_and2_1", ROOT)


def test_worst_deviation_keeps_the_larger_in_both_orders():
    assert chain.worst_deviation([30.0, 31.0], [30.05, 30.8]) == pytest.approx(-0.2)
    assert chain.worst_deviation([31.0, 30.0], [30.8, 30.05]) == pytest.approx(-0.2)
    assert chain.worst_deviation([30.0, 31.0], [30.15, 30.9]) == pytest.approx(0.15)


def test_worst_deviation_refuses_garbled_runs():
    with pytest.raises(chain.ChainError, match="cycles against"):
        chain.worst_deviation([30.0, 31.0], [30.0])
    with pytest.raises(chain.ChainError, match="cycles against"):
        chain.worst_deviation([], [])
    with pytest.raises(chain.ChainError, match="not finite"):
        chain.worst_deviation([30.0], [math.nan])


@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_cycles_measure_every_vector_that_raises_a(cell, kind):
    timeline = chain.cycles(cell, kind)
    measured = [cycle for cycle in timeline if cycle.measured]
    assert [cycle.vector["A"] for cycle in measured] == [1, 1]
    assert {cycle.vector["B"] for cycle in measured} == {0, 1}
    assert all(cycle.vector["A"] == 0 for cycle in timeline if not cycle.measured)
    assert timeline[-1].measured is (kind == "rise")


def test_targets_count_from_the_right_edge(cell):
    edges = {"A": EDGE, "A_N": balance.Edges(0.5, 0.09, 0.4, 0.08)}
    ramp = chain.CLOCK_SLEW * characterise.RAMP
    rise = chain.cycles(cell, "rise")
    found = chain.targets("rise", rise, edges, 1.5, (0.01, 0.04))
    first = next(cycle for cycle in rise if cycle.measured)
    assert found["reference"][0] == pytest.approx(first.start + ramp / 2 + 0.3)
    assert found["inside"][0] == pytest.approx(first.fall + ramp / 2 - 1.5 - 0.01)
    assert found["outside"][0] == pytest.approx(first.fall + ramp / 2 - 1.5 + 0.04)
    fall = chain.cycles(cell, "fall")
    found = chain.targets("fall", fall, edges, 1.8, (0.002, 0.008))
    first = next(cycle for cycle in fall if cycle.measured)
    assert found["reference"][0] == pytest.approx(first.fall + ramp / 2 + 0.1)
    assert found["outside"][0] == pytest.approx(first.end + ramp / 2 - 1.8 + 0.008)


def test_shifted_clock_moves_only_the_measured_cycles(cell):
    timeline = chain.cycles(cell, "fall")
    edges = balance.rail_edges(cell, {"X": EDGE, "X_N": EDGE}, "direct")
    plain = chain.stimulus(cell, "fall", timeline, edges, 0.0)
    moved = chain.stimulus_shifted(cell, "fall", timeline, edges, [0.05, 0.05])
    assert plain["clk_b"].points == moved["clk_b"].points
    assert len(plain["clk_a"].points) == len(moved["clk_a"].points)
    shifted = [later[0] - earlier[0] for earlier, later in zip(plain["clk_a"].points, moved["clk_a"].points)]
    assert sorted({round(value, 9) for value in shifted}) == [0.0, 0.05]
    with pytest.raises(chain.ChainError, match="shifts for 2 measured cycles"):
        chain.stimulus_shifted(cell, "fall", timeline, edges, [0.05])


def test_constraint_is_read_for_a_and_its_kind(tmp_path):
    from tests.test_liberty import CORNER, result_for

    cell = topology.load("sabl_and2_1", ROOT)
    path = tmp_path / "case.lib"
    path.write_text(liberty.library_text(CORNER, [(cell, result_for(cell), 22.5216)]))
    # A is the first rail: rise 1 + row 0.01 + column 0.001, fall 1.5 + the same
    assert chain.constraint_at(path, "rise", 0.01) == pytest.approx(1.0)
    assert chain.constraint_at(path, "fall", 0.5) == pytest.approx(1.501)
    with pytest.raises(chain.ChainError, match="outside the table"):
        chain.constraint_at(path, "rise", 2.0)
    with pytest.raises(chain.ChainError, match="cannot read"):
        chain.constraint_at(tmp_path / "none.lib", "rise", 0.01)
