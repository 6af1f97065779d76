import math
from pathlib import Path

import numpy as np
import pytest

from ondrip import balance, characterise, constraint, topology

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGE = balance.Edges(0.3, 0.09, 0.1, 0.08)


@pytest.fixture(scope="module")
def cell():
    return topology.load("sabl_and2_1", ROOT)


def edges_for(cell):
    return {slew: {rail: EDGE for pair in cell.inputs for rail in pair} for slew in constraint.TEMPLATE_SLEWS}


# PICKING

def test_first_failure_ends_the_scan_even_when_later_points_come_back():
    points = [[0.02, -0.01], [0.05, 0.04], [0.12, 0.0], [0.03, 0.02], [0.01, 0.0]]
    assert constraint.first_failure(points) == 3
    assert constraint.last_good(points, 0.01) == 2


def test_bound_just_past_fails_and_just_under_passes():
    assert constraint.last_good([[0.0999], [0.1001]], 0.01) == 1
    assert constraint.last_good([[-0.0999], [-0.1001]], 0.01) == 1
    assert constraint.first_failure([[0.0999], [0.0999]]) is None


def test_worst_vector_in_both_orders():
    assert constraint.last_good([[0.01, 0.02], [0.03, 0.11], [0.0, 0.0]], 0.01) == 1
    assert constraint.last_good([[0.02, 0.01], [0.11, 0.03], [0.0, 0.0]], 0.01) == 1
    assert constraint.last_good([[0.01, 0.02], [0.03, -0.11]], 0.01) == 1
    assert constraint.last_good([[0.02, 0.01], [-0.11, 0.03]], 0.01) == 1


def test_no_passing_point_raises():
    with pytest.raises(constraint.ConstraintError, match="no scanned arrival passes"):
        constraint.last_good([[0.2, 0.0], [0.0, 0.0]], 0.01)


def test_no_failure_within_range_raises():
    with pytest.raises(constraint.ConstraintError, match="window's end was not found"):
        constraint.last_good([[0.01], [0.02], [0.05]], 0.01)
    assert constraint.last_good([[0.01], [0.02]], 0.01, complete=False) is None


def test_garbled_points_raise():
    with pytest.raises(constraint.ConstraintError, match="not finite"):
        constraint.first_failure([[0.01], [math.nan]])
    with pytest.raises(constraint.ConstraintError, match="no measured cycle"):
        constraint.first_failure([[0.01], []])


def test_deviations_need_the_same_cycles():
    reference = {("moved", 0): 30.0, ("moved", 1): 31.0}
    assert constraint.deviations(reference, {("moved", 0): 30.05, ("moved", 1): 30.9}) == pytest.approx(
        {("moved", 0): 0.05, ("moved", 1): -0.1})
    with pytest.raises(constraint.ConstraintError, match="are not those of the reference"):
        constraint.deviations(reference, {("moved", 0): 30.05})
    with pytest.raises(constraint.ConstraintError, match="not finite"):
        constraint.deviations(reference, {("moved", 0): math.inf, ("moved", 1): 30.9})


# SCAN

def fake_simulation(shift_of):
    """Energies that move by shift_of(scan, arrival in ns) on every moved cycle."""
    def simulate(units, name):
        energies, residuals = {}, {}
        for scan, step in units:
            moved = shift_of(scan, step * scan.grid)
            for vector in (0, 1):
                energies[(scan, step, "moved", vector)] = 30.0 + vector + (moved if vector else 0.0)
                residuals[(scan, step, "moved", vector)] = 0.001 * step
        return energies, residuals
    return simulate


def test_scan_refines_the_grid_until_its_first_point_passes(cell):
    scan = constraint.Scan("fall", "A", 0.01, 0.01)
    results, _, _, _ = constraint.run_scans(cell, edges_for(cell), fake_simulation(lambda _, late: 12.0 * late), [scan])
    # 12 fJ/ns passes 0.1 fJ up to 8.3 ps: 160, 40 and 10 ps fail first, and 2.5 ps passes three times
    (found, good), = results.items()
    assert found.grid == pytest.approx(0.0025) and good == 3


def test_scan_is_not_rescued_by_later_points(cell):
    scan = constraint.Scan("rise", "B", 0.5, 1.5)

    def shift(_, late):
        return 0.15 if 0.15 < late < 0.25 else 0.0

    results, energies, _, reached = constraint.run_scans(cell, edges_for(cell), fake_simulation(shift), [scan])
    (found, good), = results.items()
    # 160 ps fails first; on 40 ps, 120 ps passes, 160 and 200 ps fail and 280 ps would pass again
    assert found.grid == pytest.approx(0.04) and good == 3
    assert reached[found] >= 4


def test_scan_raises_on_the_finest_grid(cell):
    scan = constraint.Scan("fall", "B_N", 0.01, 0.01)
    with pytest.raises(constraint.ConstraintError, match="fall of B_N at CLK slew 0.01 ns.*no scanned arrival passes"):
        constraint.run_scans(cell, edges_for(cell), fake_simulation(lambda _, late: 100.0 * late), [scan])


def test_scan_raises_when_nothing_fails(cell):
    scan = constraint.Scan("rise", "A_N", 0.01, 0.01)
    with pytest.raises(constraint.ConstraintError, match="window's end was not found"):
        constraint.run_scans(cell, edges_for(cell), fake_simulation(lambda _, late: 0.0), [scan])


# TIMING AND STIMULUS

def test_values_count_to_the_right_edge():
    rise = constraint.Scan("rise", "A", 0.01, 0.01, 0.04)
    fall = constraint.Scan("fall", "A", 0.01, 0.01, 0.04)
    # rise: the CLK fall's 50% less the rail's; fall: the next CLK rise's 50% less the rail's
    assert constraint.constraint_value(rise, EDGE, 0) == pytest.approx(rise.high - 0.3)
    assert constraint.constraint_value(rise, EDGE, 3) == pytest.approx(rise.high - 0.3 - 0.12)
    assert constraint.constraint_value(fall, EDGE, 2) == pytest.approx(fall.low - 0.1 - 0.08)
    assert rise.high == pytest.approx(balance.HIGH - balance.CLOCK_SLEW * characterise.RAMP + 0.01 * characterise.RAMP)


def test_stretched_phases_move_the_edges_and_the_value():
    plain = constraint.Scan("rise", "A", 0.01, 0.01, 0.04)
    stretched = constraint.Scan("rise", "A", 0.01, 0.01, 0.04, stretch=3.0)
    assert stretched.high == pytest.approx(plain.high + 3.0)
    assert stretched.low == pytest.approx(plain.low + 3.0)
    # the same arrival after the CLK rise lies 3 ns further from the CLK fall
    assert constraint.constraint_value(stretched, EDGE, 2) == pytest.approx(
        constraint.constraint_value(plain, EDGE, 2) + 3.0)
    fall = constraint.Scan("fall", "A", 0.01, 0.01, 0.04, stretch=3.0)
    assert constraint.constraint_value(fall, EDGE, 0) == pytest.approx(fall.low - 0.1)

def crossing(source, rising):
    """50% time of the first edge of the given sense."""
    for (t0, v0), (t1, v1) in zip(source.points, source.points[1:]):
        if v0 != v1 and (v1 > v0) == rising:
            return t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0)
    return None


@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_only_the_scanned_rail_moves(cell, kind):
    scan = constraint.Scan(kind, "A", 0.01, 1.5, 0.02)
    edges = edges_for(cell)
    bench_sources, slots = constraint.chain(cell, [(scan, 0)], edges)
    late_sources, late_slots = constraint.chain(cell, [(scan, 3)], edges)
    assert [slot.start for slot in slots] == [slot.start for slot in late_slots]
    assert [slot.vector for slot in slots if slot.role == "moved"] == [0, 1]
    for rail, source in bench_sources.items():
        if rail != "A":
            assert source.points == late_sources[rail].points
    first = crossing(bench_sources["A"], kind == "rise")
    second = crossing(late_sources["A"], kind == "rise")
    assert second - first == pytest.approx(0.06)
    # the other edge keeps the bench's time
    assert crossing(bench_sources["A"], kind != "rise") == pytest.approx(crossing(late_sources["A"], kind != "rise"))


def test_fall_units_end_with_the_rail_low(cell):
    scan = constraint.Scan("fall", "B_N", 0.01, 0.01)
    cycles = constraint.unit_cycles(cell, scan)
    vectors = list(characterise.vectors(cell))
    assert [role for role, _ in cycles] == ["before", "moved", "before", "moved", "after"]
    assert all(vectors[index]["B_N"] == (role == "moved") for role, index in cycles)


def test_measure_needs_the_supply_and_the_whole_run(cell):
    scan = constraint.Scan("rise", "A", 0.01, 0.01)
    _, slots = constraint.chain(cell, [(scan, 0)], edges_for(cell))
    time = np.linspace(0, slots[-1].end, 2000)
    probes = {f"v(xdut.{net.lower()})": np.zeros_like(time) for net in cell.probes}
    raw = {"time": time * 1e-9, "i(vpwr)": np.full_like(time, -1e-6), **probes}
    energies, residuals = constraint.measure(cell, characterise.Waves(raw, VDD, "case"), slots)
    assert set(key[2] for key in energies) == {"moved"}
    assert all(value == pytest.approx(VDD * 1e-6 * (slots[1].end - slots[1].start) * 1e6) for value in energies.values())
    missing = {key: value for key, value in raw.items() if key != "i(vpwr)"}
    with pytest.raises(characterise.CharacteriseError, match="no vector i\\(vpwr\\)"):
        constraint.measure(cell, characterise.Waves(missing, VDD, "case"), slots)
    short = {key: value[:1000] for key, value in raw.items()}
    with pytest.raises(constraint.ConstraintError, match="before the last cycle ends"):
        constraint.measure(cell, characterise.Waves(short, VDD, "case"), slots)


def test_bench_edges_follow_the_clock_slew():
    rows = [[0.1 * row + 0.001 * column for column in range(7)] for row in range(7)]
    tables = {"delay_rise": rows, "slew_rise": rows, "delay_fall": rows, "slew_fall": rows}
    result = {"slews": list(characterise.SLEWS), "clock_arcs": {"X": tables, "X_N": tables}}
    column = characterise.LOADS.index(balance.LOAD)
    assert constraint.bench_edges(result, 0.01)["X"].rise_delay == pytest.approx(0.001 * column)
    assert constraint.bench_edges(result, 1.5)["X_N"].fall_delay == pytest.approx(0.6 + 0.001 * column)
    share = (0.5 - characterise.SLEWS[4]) / (characterise.SLEWS[5] - characterise.SLEWS[4])
    assert constraint.bench_edges(result, 0.5)["X"].rise_delay == pytest.approx(0.4 + 0.1 * share + 0.001 * column)
    with pytest.raises(constraint.ConstraintError, match="outside the delay tables"):
        constraint.bench_edges(result, 2.0)


# CHAIN DEPTH

def test_chain_depth_by_hand():
    # 0.25 + (n - 1) 0.22 + 1.2 <= 2.0 holds up to n = 3 (1.89 ns) and not at 4 (2.11 ns)
    assert constraint.chain_depth(0.25, 0.22, 1.2, 2.0) == 3
    assert constraint.chain_depth(0.25, 0.22, 1.2, 2.11) == 4
    assert constraint.chain_depth(0.25, 0.22, 1.2, 2.1099) == 3
    assert constraint.chain_depth(0.25, 0.22, 1.8, 2.0) == 0
    with pytest.raises(constraint.ConstraintError, match="positive arc delay"):
        constraint.chain_depth(0.25, 0.0, 1.2, 2.0)
    with pytest.raises(constraint.ConstraintError, match="finite"):
        constraint.chain_depth(math.nan, 0.22, 1.2, 2.0)


# REPORT

def test_report_lists_every_table_and_the_chain_depth(cell):
    tables = {rail: {"rise": [[1.5, 1.4, 1.3], [2.0, 1.9, 1.8], [3.5, 3.4, 3.3]],
                     "fall": [[1.2, 1.2, 1.1], [1.8, 1.8, 1.7], [3.0, 3.0, 2.9]]}
              for pair in cell.inputs for rail in pair}
    delays = [[0.3] * 7 for _ in range(7)]
    result = {"vdd": 1.6, "temp": 100, "clock_arcs": {"X": {"delay_rise": delays}, "X_N": {"delay_rise": delays}},
              "input_arcs": [{"delay": [[0.35] * 7 for _ in range(7)]}],
              "constraints": {"template": [0.01, 0.5, 1.5], "tables": tables, "cost": {"cycles": 12},
                              "scans": [{"kind": "rise", "rail": "A", "clock_slew": 0.01, "rail_slew": 0.01,
                                         "grid_ns": 0.04, "residual_pct": 0.5}],
                              "window_ends": [{"kind": "rise", "clock_slew": 0.01, "rail_slew": 0.01,
                                               "ned_bench_pct": 2.5, "ned_window_pct": 2.4}]}}
    text = constraint.report_text({"ss": result}, "abc1234")
    assert "commit\nabc1234" in text
    assert text.count("rise_constraint") == 4 and text.count("fall_constraint") == 4
    assert "1.5000 / 1.4000 / 1.3000" in text
    assert "0.500% of VDD (rise of A" in text
    # 0.3 + (n - 1) 0.35 + setup <= H, with the setup interpolated at 53 ps on both pins
    setup = constraint.depth_figures(result)[2]
    share = (0.0531329 - 0.01) / 0.49
    assert setup == pytest.approx(1.5 + 0.5 * share - 0.1 * share)
    assert constraint.chain_depth(0.3, 0.35, setup, 2.0) == 1
    assert constraint.chain_depth(0.3, 0.35, setup, 5.0) == 10
    assert "   * - 5 ns\n     - 10" in text
    with pytest.raises(constraint.ConstraintError, match="no constraint scan"):
        constraint.report_text({"ss": {"vdd": 1.6, "temp": 100}}, "abc1234")
