import itertools
from pathlib import Path

import numpy as np
import pytest

from ondrip import balance, characterise, spice, topology

ROOT = Path(__file__).resolve().parents[1]
TT_LIBRARY = ROOT / "lib" / "ondrip__tt_025C_1v80.lib"
VDD = 1.8


@pytest.fixture(scope="module")
def cell():
    return topology.load("sabl_and2_1", ROOT)


@pytest.fixture(scope="module")
def driver():
    return balance.driver_edges(TT_LIBRARY)


@pytest.fixture(scope="module")
def edges(cell, driver):
    return balance.rail_edges(cell, driver, "direct")


# SEQUENCE

@pytest.mark.parametrize("count", [1, 2, 3, 4, 8])
def test_de_bruijn_holds_every_cyclic_pair_once(count):
    sequence = balance.de_bruijn(count)
    assert len(sequence) == count * count
    pairs = list(zip(sequence, sequence[1:] + sequence[:1]))
    assert sorted(pairs) == sorted(itertools.product(range(count), repeat=2))


def test_start_up_cycle_closes_the_sequence():
    order = balance.cycles(4)
    sequence = balance.de_bruijn(4)
    assert order[0] == sequence[-1] and order[1:17] == sequence
    assert len(balance.measured_pairs(order, 4)) == 16
    # the cycle after the sequence repeats the first measured pair
    assert (order[-2], order[-1]) == (order[0], order[1])


def test_sequence_missing_one_ordered_pair_fails():
    order = balance.cycles(4)
    broken = order[:5] + [order[4]] + order[6:]
    with pytest.raises(balance.BalanceError, match="missing"):
        balance.measured_pairs(broken, 4)


def test_sequence_driven_once_is_one_pair_short():
    with pytest.raises(balance.BalanceError, match="hold 15 pairs"):
        balance.measured_pairs(balance.de_bruijn(4), 4)


# FIGURES

@pytest.mark.parametrize("energies", [[50.0, 45.0, 47.0], [45.0, 47.0, 50.0], [47.0, 50.0, 45.0]])
def test_ned_takes_max_and_min_in_any_order(energies):
    assert balance.ned(energies) == pytest.approx(10.0)


def test_ned_of_two_unequal_values_both_orders():
    assert balance.ned([100.0, 80.0]) == pytest.approx(20.0)
    assert balance.ned([80.0, 100.0]) == pytest.approx(20.0)


def test_ned_just_past_the_limit():
    assert balance.ned([100.0, 99.0]) == pytest.approx(1.0)
    assert balance.ned([100.0, 98.99]) > 1.0
    assert balance.ned([98.99, 100.0]) > 1.0


def test_nsd_against_hand_figure():
    # mean 50, population standard deviation 5
    assert balance.nsd([45.0, 55.0]) == pytest.approx(10.0)
    assert balance.nsd([55.0, 45.0]) == pytest.approx(10.0)


@pytest.mark.parametrize("energies", [[], [50.0], [50.0, float("nan")], [50.0, -1.0], [50.0, 0.0], [50.0, float("inf")]])
def test_bad_energy_lists_fail(energies):
    with pytest.raises(balance.BalanceError):
        balance.ned(energies)
    with pytest.raises(balance.BalanceError):
        balance.nsd(energies)


def test_repeat_is_symmetric():
    assert balance.repeat_pct(100.0, 100.04) == pytest.approx(0.04)
    assert balance.repeat_pct(100.0, 99.96) == pytest.approx(0.04)


# TIMING FROM THE LIBERTY

def test_driver_edges_come_from_the_corner_liberty(driver):
    # CLK arcs at 0.0531329 ns and 0.00130547 pF in the committed tt Liberty
    assert driver["X"].rise_delay == pytest.approx(0.2345356)
    assert driver["X"].rise_ramp == pytest.approx(0.0490098 / 0.6)
    assert driver["X"].fall_delay == pytest.approx(0.3573684)
    assert driver["X_N"].rise_delay == pytest.approx(0.2405564)
    assert driver["X_N"].fall_delay == pytest.approx(0.3656621)
    assert driver["X_N"].fall_ramp == pytest.approx(0.0587089 / 0.6)
    slow = balance.driver_edges(ROOT / "lib" / "ondrip__ss_100C_1v60.lib")
    for rail in ("X", "X_N"):
        assert slow[rail].rise_delay > driver[rail].rise_delay and slow[rail].fall_delay > driver[rail].fall_delay


def test_polarities_swap_the_driver_rails(cell, driver):
    direct = balance.rail_edges(cell, driver, "direct")
    swapped = balance.rail_edges(cell, driver, "swapped")
    assert direct["A"] == driver["X"] and direct["B_N"] == driver["X_N"]
    assert swapped["A"] == driver["X_N"] and swapped["B_N"] == driver["X"]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="cannot read"):
        balance.driver_edges(tmp_path / "none.lib")


def test_garbled_liberty_fails():
    with pytest.raises(balance.BalanceError):
        balance.driver_edges(ROOT / "tests" / "cases" / "second_opinion" / "garbled.lib")


def test_liberty_without_the_driver_fails():
    with pytest.raises(balance.BalanceError, match="no cell"):
        balance.driver_edges(TT_LIBRARY, cell="sabl_nokit_1")


# STIMULUS

def test_inputs_rise_and_fall_one_driver_delay_after_clk(cell, edges):
    order = balance.cycles(4)
    sources, timeline = balance.stimulus(cell, order, edges)
    clock_ramp = balance.CLOCK_SLEW * characterise.RAMP
    assert len(timeline) == 18
    for cycle in timeline:
        vector = list(characterise.vectors(cell))[cycle.vector]
        assert set(cycle.rails) == {rail for rail, level in vector.items() if level}
        for rail, (up, down) in cycle.rails.items():
            edge = edges[rail]
            assert up + edge.rise_ramp / 2 == pytest.approx(cycle.start + clock_ramp / 2 + edge.rise_delay)
            assert down + edge.fall_ramp / 2 == pytest.approx(cycle.fall + clock_ramp / 2 + edge.fall_delay)


def test_fall_scale_moves_only_the_fall(cell, edges):
    order = balance.cycles(4)
    _, normal = balance.stimulus(cell, order, edges)
    _, doubled = balance.stimulus(cell, order, edges, fall_scale=2.0)
    for first, second in zip(normal, doubled):
        for rail, (up, down) in first.rails.items():
            assert second.rails[rail][0] == pytest.approx(up)
            assert second.rails[rail][1] - down == pytest.approx(edges[rail].fall_delay)


def test_fall_past_the_cycle_fails(cell, edges):
    late = dict(edges)
    edge = edges["B_N"]
    late["B_N"] = balance.Edges(edge.rise_delay, edge.rise_ramp, balance.LOW + 0.1, edge.fall_ramp)
    with pytest.raises(balance.BalanceError, match="B_N must rise while CLK is high and be low"):
        balance.stimulus(cell, balance.cycles(4), late)


def test_rise_after_clk_falls_fails(cell, edges):
    late = dict(edges)
    edge = edges["A"]
    late["A"] = balance.Edges(balance.HIGH + 0.1, edge.rise_ramp, edge.fall_delay, edge.fall_ramp)
    with pytest.raises(balance.BalanceError, match="A must rise while CLK is high"):
        balance.stimulus(cell, balance.cycles(4), late)


# MEASUREMENT

def synthetic_waves(cell, timeline, supply_current, rail_current=0.0, residual=0.0):
    """Outputs that evaluate as the function says, constant source currents and flat inner nodes."""
    time = np.arange(0.0, timeline[-1].end + 1.0, 0.001)
    vectors = list(characterise.vectors(cell))
    raw = {"time": time * 1e-9, "i(vpwr)": np.full_like(time, -supply_current)}
    for rail in characterise.output_rails(cell):
        wave = np.zeros_like(time)
        for cycle in timeline:
            if characterise.rises(cell, rail, vectors[cycle.vector]):
                wave[(time >= cycle.start + 0.5) & (time <= cycle.fall + 0.2)] = VDD
        raw[f"v({rail.lower()})"] = wave
    for net in cell.probes:
        raw[f"v(xdut.{net.lower()})"] = np.full_like(time, residual * VDD)
    for port in characterise.driven(cell):
        raw[f"i(v{port.lower()})"] = np.full_like(time, -rail_current)
    return characterise.Waves(raw, VDD, "case")


def test_energy_per_cycle_against_hand_figure(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    # 10 uA for one 4 ns cycle at 1.8 V is 72 fJ
    measured = balance.measure(cell, synthetic_waves(cell, timeline, 10e-6), timeline)
    assert measured.supply == pytest.approx([72.0] * 18, rel=1e-6)
    rows = dict(balance.figures(cell, {"direct": measured}, VDD, 4))
    assert rows["ned_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows["energy_fj"] == pytest.approx(72.0, rel=1e-6)


def test_all_source_energy_adds_clock_and_rising_inputs(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    measured = balance.measure(cell, synthetic_waves(cell, timeline, 10e-6, rail_current=1e-6), timeline)
    cycle = timeline[1]
    windows = (cycle.fall - cycle.start) + sum(down - up for up, down in cycle.rails.values())
    # 1 uA from each source over its window, times VDD
    assert measured.every_source[1] - measured.supply[1] == pytest.approx(1e-6 * windows * 1e-9 * VDD * 1e15, rel=1e-4)


def test_residual_and_pair_charge(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    measured = balance.measure(cell, synthetic_waves(cell, timeline, 10e-6, rail_current=1e-6, residual=0.2),
                               timeline)
    assert measured.residual == pytest.approx(0.2)
    rows = dict(balance.figures(cell, {"direct": measured}, VDD, 4, rails_capacitance=0.5))
    assert rows["residual_pct"] == pytest.approx(20.0)
    assert rows["rail_dc_pct"] == 0.5
    # 1 uA over each rail's own window, the true rail on the driver's X and the false one on X_N
    def window(rail):
        return np.mean([down - up for cycle in timeline[1:-1] for name, (up, down) in cycle.rails.items() if name == rail])

    assert rows["a_pair_ff"] == pytest.approx(1e-6 * (window("A") - window("A_N")) * 1e-9 * 1e15 / VDD)


def test_pair_charge_sign(cell):
    order = balance.cycles(4)
    measured = balance.Measured([50.0] * 18, [70.0] * 18, 0.0, {"A": 2.0, "A_N": 1.82, "B": 1.0, "B_N": 1.18}, order)
    rows = dict(balance.figures(cell, {"direct": measured}, VDD, 4))
    assert rows["a_pair_ff"] == pytest.approx(0.1)
    assert rows["b_pair_ff"] == pytest.approx(-0.1)


def test_worse_of_supply_and_all_source_ned(cell):
    order = balance.cycles(4)
    supply = [50.0] * 18
    supply[3] = 49.0
    every = [70.0] * 18
    measured = balance.Measured(supply, every, 0.0, {"A": 1, "A_N": 1, "B": 1, "B_N": 1}, order)
    rows = dict(balance.figures(cell, {"direct": measured}, VDD, 4))
    assert rows["ned_pct"] == pytest.approx(2.0) and rows["ned_all_pct"] == 0.0
    swapped = balance.Measured(every, supply, 0.0, {"A": 1, "A_N": 1, "B": 1, "B_N": 1}, order)
    assert dict(balance.figures(cell, {"direct": swapped}, VDD, 4))["ned_pct"] == pytest.approx(2.0)


def test_start_up_and_repeat_cycles_stay_out_of_ned(cell):
    order = balance.cycles(4)
    supply = [50.0] * 18
    supply[0] = 60.0
    supply[-1] = 50.01
    measured = balance.Measured(supply, supply, 0.0, {"A": 1, "A_N": 1, "B": 1, "B_N": 1}, order)
    rows = dict(balance.figures(cell, {"direct": measured}, VDD, 4))
    assert rows["ned_pct"] == 0.0
    assert rows["repeat_pct"] == pytest.approx(0.02)


def test_wrong_output_fails(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    waves = synthetic_waves(cell, timeline, 10e-6)
    waves.raw["v(x)"] = np.zeros_like(waves.time)
    with pytest.raises(balance.BalanceError, match="end of evaluation"):
        balance.measure(cell, waves, timeline)


def rail_high_in(waves, timeline, rail, cycle_index, level):
    """Sets one output rail to level (share of VDD) over the evaluation of one cycle."""
    cycle = timeline[cycle_index]
    inside = (waves.time >= cycle.start + 0.5) & (waves.time <= cycle.fall + 0.2)
    wave = waves.raw[f"v({rail.lower()})"].copy()
    wave[inside] = level * VDD
    waves.raw[f"v({rail.lower()})"] = wave


# Cycle 1 holds A = 1 and B = 1, so X must rise and X_N must stay low.
@pytest.mark.parametrize("rail, level, wrong", [("X", 0.899, 1), ("X", 0.901, 0), ("X_N", 0.101, 1), ("X_N", 0.099, 0)])
def test_wrong_cycle_just_past_each_level_is_counted(cell, edges, rail, level, wrong):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    vector = list(characterise.vectors(cell))[timeline[1].vector]
    assert (vector["A"], vector["B"]) == (1, 1)
    waves = synthetic_waves(cell, timeline, 10e-6)
    rail_high_in(waves, timeline, rail, 1, level)
    measured = balance.measure(cell, waves, timeline, count_wrong=True)
    assert len(measured.wrong) == wrong
    assert measured.supply == pytest.approx([72.0] * 18, rel=1e-6)
    if wrong:
        assert "cycle 1 " in measured.wrong[0] and rail in measured.wrong[0]
        with pytest.raises(balance.BalanceError, match=f"cycle 1 at .*: {rail} "):
            balance.measure(cell, waves, timeline)


def test_wrong_cycles_add_up_over_the_polarities(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    waves = synthetic_waves(cell, timeline, 10e-6)
    clean = balance.measure(cell, waves, timeline, count_wrong=True)
    for index in (1, 2):
        rail_high_in(waves, timeline, "X_N", index, 1.0)
    broken = balance.measure(cell, waves, timeline, count_wrong=True)
    assert len(broken.wrong) == 2 and not clean.wrong
    for first, second in ((clean, broken), (broken, clean)):
        rows = dict(balance.figures(cell, {"direct": first, "swapped": second}, VDD, 4))
        assert rows["wrong_cycles"] == 2
    assert dict(balance.figures(cell, {"direct": clean}, VDD, 4))["wrong_cycles"] == 0


def test_missing_vector_fails(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges)
    waves = synthetic_waves(cell, timeline, 10e-6)
    del waves.raw["v(xdut.nx)"]
    with pytest.raises(characterise.CharacteriseError, match="no vector"):
        balance.measure(cell, waves, timeline)


# NGSPICE OUTPUT

def test_missing_raw_file_fails(cell, tmp_path, monkeypatch):
    monkeypatch.setattr(balance.spice, "run", lambda deck, folder, name: "")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        balance.balance(cell, "header.spice", "cell.spice", TT_LIBRARY, VDD, tmp_path)


def test_garbled_raw_file_fails(cell, tmp_path, monkeypatch):
    def garble(deck, folder, name):
        (Path(folder) / "balance.raw").write_bytes(b"Title: balance\nNo. Variables: 3\nBinary:\n\x00\x01")
        return ""

    monkeypatch.setattr(balance.spice, "run", garble)
    with pytest.raises(spice.SpiceError):
        balance.balance(cell, "header.spice", "cell.spice", TT_LIBRARY, VDD, tmp_path)


def test_deck_probes_the_labelled_inner_nets(cell, driver):
    _, transients = balance.plan(cell, TT_LIBRARY)
    text = balance.deck(cell, "header.spice", "cell.spice", transients, VDD)
    assert "v(xdut.nx) v(xdut.ny) v(xdut.n1) v(xdut.w)" in text
    assert text.count("\noption method=gear reltol=3e-5") == 2 and text.count(" 0 0.005n") == 2
    assert "write balance0.raw" in text and "write balance1.raw" in text
    # VPB shares the cell's own VPWR source
    assert "xdut a a_n b b_n clk x x_n 0 0 vpwr vpwr sabl_and2_1" in text


def test_reference_run_repeats_the_direct_stimulus(cell):
    _, transients = balance.plan(cell, TT_LIBRARY, reference=True)
    assert [transient.name for transient in transients] == ["direct", "reference"]
    assert transients[1].sources is transients[0].sources
    text = balance.deck(cell, "header.spice", "cell.spice", transients, VDD)
    assert "option method=gear reltol=1e-5" in text and " 0 0.001n" in text


# SLOW RAILS

def test_slow_rails_ramp_every_rail_at_each_slew(cell):
    transients = balance.slow_plan(cell, (0.5, 1.5))
    assert [transient.name for transient in transients] == ["slew_500ps", "slew_1500ps"]
    clock_ramp = balance.CLOCK_SLEW * characterise.RAMP
    for slew, transient in zip((0.5, 1.5), transients):
        timeline = transient.timeline
        assert len(timeline) == 18 and timeline[1].start - timeline[0].start == pytest.approx(10.0)
        for cycle in timeline:
            assert cycle.fall - cycle.start == pytest.approx(5.0)
            for up, down in cycle.rails.values():
                # 50% points 1.5 ns after those of CLK, on a 0-100% ramp of slew / 0.6
                ramp = slew / 0.6
                assert up + ramp / 2 == pytest.approx(cycle.start + clock_ramp / 2 + 1.5)
                assert down + ramp / 2 == pytest.approx(cycle.fall + clock_ramp / 2 + 1.5)
        values = transient.sources["A"].pwl(VDD)
        points = list(zip(values[0::2], values[1::2]))
        rise = next(index for index in range(1, len(points)) if points[index][1] > points[index - 1][1])
        assert points[rise][0] - points[rise - 1][0] == pytest.approx(slew / 0.6 * 1e-9)


def test_slow_rails_take_a_coarser_step(cell):
    transients = balance.slow_plan(cell, balance.SLOW_SLEWS)
    text = balance.deck(cell, "header.spice", "cell.spice", transients, VDD)
    assert text.count(" 0 0.01n") == 3 and " 0 0.005n" not in text
    _, bench = balance.plan(cell, TT_LIBRARY)
    assert all(transient.step == balance.STEP_LIMIT for transient in bench)


def test_slow_rail_that_starts_before_clk_fails(cell):
    # The ramp starts half its length before its 50% point, which lies 1.544 ns after CLK starts
    # to rise: a 1.86 ns slew ramps 3.10 ns and starts 6 ps too early, while 1.85 ns fits.
    with pytest.raises(balance.BalanceError, match="must rise while CLK is high"):
        balance.slow_plan(cell, (1.86,))
    assert len(balance.slow_plan(cell, (1.85,))) == 1


@pytest.mark.parametrize("slews", [(), (0.5, 0.0), (-1.0,)])
def test_slow_rails_need_positive_slews(cell, slews):
    with pytest.raises(balance.BalanceError, match="slew"):
        balance.slow_plan(cell, slews)


def test_slow_figures_add_the_wrong_cycles_of_every_run(cell):
    transients = balance.slow_plan(cell, (0.5, 1.0))
    timeline = transients[0].timeline
    waves = synthetic_waves(cell, timeline, 10e-6)
    clean = balance.measure(cell, waves, timeline, count_wrong=True)
    rail_high_in(waves, timeline, "X_N", 1, 1.0)
    broken = balance.measure(cell, waves, timeline, count_wrong=True)
    for first, second in ((clean, broken), (broken, clean)):
        rows = dict(balance.slow_figures({"slew_500ps": first, "slew_1000ps": second}))
        assert rows["wrong_cycles"] == 1
        assert rows["wrong_cycles_slew_500ps"] + rows["wrong_cycles_slew_1000ps"] == 1
    assert dict(balance.slow_figures({"slew_500ps": clean}))["wrong_cycles"] == 0


def test_slow_rails_take_no_driver_timing_options(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert balance.main(["sabl_and2_1", "--slow-rails", "--reference"]) == 1
    assert "--slow-rails sets every edge itself" in capsys.readouterr().err


def test_slow_rails_under_signoff_read_no_liberty(monkeypatch, tmp_path, capsys):
    def refuse(*arguments):
        raise balance.BalanceError("the Liberty was read")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(balance, "corner_library", refuse)
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))):
        monkeypatch.setenv(name, value)
    assert balance.main(["sabl_and2_1", "--slow-rails"]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert balance.main(["sabl_and2_1"]) == 1
    assert "the Liberty was read" in capsys.readouterr().err


def test_slow_rails_without_a_netlist_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    arguments = ["sabl_and2_1", "--slow-rails", "--corner", "ss", "--netlist", str(tmp_path / "none.spice"),
                 "--folder", str(tmp_path)]
    assert balance.main(arguments) == 1
    assert "no netlist" in capsys.readouterr().err


# RAIL DIFFERENCE

def test_rail_difference_of_an_extracted_netlist(cell):
    assert balance.has_capacitors(ROOT / "tests" / "cases" / "extract" / "x_larger.spice")
    assert balance.rail_difference(cell, ROOT / "tests" / "cases" / "extract" / "x_larger.spice") > 0
    assert balance.rail_difference(cell, ROOT / "tests" / "cases" / "extract" / "x_n_larger.spice") < 0


def test_schematic_has_no_capacitors(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt sabl_and2_1 A X\nXM1 X A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert not balance.has_capacitors(path)


# COMMAND LINE

def test_outside_signoff_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(ROOT)
    assert balance.main(["sabl_and2_1"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    arguments = ["sabl_and2_1", "--corner", "tt", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]
    assert balance.main(arguments) == 1
    assert "no netlist" in capsys.readouterr().err


# MISMATCH BATCH

def test_mismatch_batch_seeds_and_statistics(cell, tmp_path, monkeypatch):
    corner = spice.Corner("tt", "tt", VDD, 25)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    models = tmp_path / spice.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n.lib tt_mm\n.param MC_MM_SWITCH=1\n.include mm.spice\n.endl tt_mm\n")
    seen = {}

    def fake(cell, header, netlist, library, vdd, folder, fall_scale, load, count_wrong, slews):
        seed = int(Path(folder).name.split("_")[1])
        seen[seed] = Path(header).read_text()
        assert count_wrong and slews is None
        return [("ned_pct", float(6 + seed)), ("energy_fj", 50.0), ("wrong_cycles", float(seed == 2))], []

    monkeypatch.setattr(balance, "run_once", fake)
    rows, lines = balance.mismatch_batch(cell, corner, "cell.spice", TT_LIBRARY, tmp_path, 3, 2, 1.0, balance.LOAD,
                                         count_wrong=True)
    assert sorted(seen) == [1, 2, 3]
    assert ".param MC_MM_SWITCH=1\n" in seen[2] and ".option seed=2" in seen[2]
    # 7, 8 and 9: mean 8, sample sigma 1
    rows = dict(rows)
    assert {name: rows[name] for name in rows if not name.startswith("wrong")} == pytest.approx(
        {"ned_pct_mean": 8.0, "ned_pct_sigma": 1.0, "ned_pct_3sigma": 11.0,
         "energy_fj_mean": 50.0, "energy_fj_sigma": 0.0, "energy_fj_3sigma": 50.0})
    assert rows["wrong_cycles_mean"] == pytest.approx(1 / 3)
    assert len(lines) == 3 and lines[1].endswith("wrong_cycles 1")


def test_mismatch_batch_of_one_fails(cell, tmp_path):
    with pytest.raises(balance.BalanceError, match="at least two"):
        balance.mismatch_batch(cell, spice.Corner("tt", "tt", VDD, 25), "cell.spice", TT_LIBRARY, tmp_path, 1, 1,
                               1.0, balance.LOAD)


# POLARITIES AND ACCURACY

def measured_with(supply, charges=None):
    order = balance.cycles(4)
    charges = charges or {"A": 1.0, "A_N": 1.0, "B": 1.0, "B_N": 1.0}
    return balance.Measured(list(supply), list(supply), 0.0, charges, order)


@pytest.mark.parametrize("worse", ["direct", "swapped"])
def test_worst_polarity_sets_ned_in_either_order(cell, worse):
    flat = [50.0] * 18
    skewed = [50.0] * 18
    skewed[5] = 48.0
    results = {"direct": measured_with(skewed if worse == "direct" else flat),
               "swapped": measured_with(skewed if worse == "swapped" else flat)}
    rows = dict(balance.figures(cell, results, VDD, 4))
    assert rows["ned_pct"] == pytest.approx(4.0)
    assert rows[f"ned_supply_{worse}_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(0.18, -0.36), (-0.36, 0.18)])
def test_pair_keeps_the_larger_difference_with_its_sign(cell, first, second):
    results = {"direct": measured_with([50.0] * 18, {"A": 1.0 + first, "A_N": 1.0, "B": 1.0, "B_N": 1.0}),
               "swapped": measured_with([50.0] * 18, {"A": 1.0 + second, "A_N": 1.0, "B": 1.0, "B_N": 1.0})}
    rows = dict(balance.figures(cell, results, VDD, 4))
    assert rows["a_pair_ff"] == pytest.approx(-0.2)
    assert rows["a_pair_direct_ff"] == pytest.approx(first / VDD)
    assert rows["a_pair_swapped_ff"] == pytest.approx(second / VDD)


@pytest.mark.parametrize("offset", [+0.051, -0.051])
def test_accuracy_just_past_the_limit_in_both_senses(offset):
    reference = measured_with([50.0] * 18)
    shifted = [50.0] * 18
    shifted[7] = 50.0 * (1 + offset / 100)
    assert balance.accuracy(measured_with(shifted), reference, 4) == pytest.approx(0.051)


def test_accuracy_leaves_out_the_start_up_and_repeat_cycles():
    reference = measured_with([50.0] * 18)
    shifted = [50.0] * 18
    shifted[0] = shifted[17] = 60.0
    assert balance.accuracy(measured_with(shifted), reference, 4) == 0.0


def test_late_inputs_rise_before_clk_falls(cell, edges):
    _, timeline = balance.stimulus(cell, balance.cycles(4), edges, late=0.6)
    clock_ramp = balance.CLOCK_SLEW * characterise.RAMP
    for cycle in timeline:
        for rail, (up, down) in cycle.rails.items():
            assert up + edges[rail].rise_ramp / 2 == pytest.approx(cycle.fall + clock_ramp / 2 - 0.6)


def test_inputs_later_than_clk_fall_fail(cell, edges):
    with pytest.raises(balance.BalanceError, match="must rise while CLK is high"):
        balance.stimulus(cell, balance.cycles(4), edges, late=-0.2)
