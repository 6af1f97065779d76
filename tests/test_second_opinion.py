from pathlib import Path

import pytest

from ondrip import second_opinion
from ondrip.second_opinion import SecondOpinionError

CASES = Path(__file__).parent / "cases" / "second_opinion"
DECK = Path(__file__).parent.parent / "benches" / "second_opinion_sabl_and2_1.sp"


def small(name="small.lib"):
    library = second_opinion.read_library(CASES / name)
    return library, library.get_group("cell", "sabl_and2_1")


def figures(name="small.lib", slew=0.05, load=0.004, **arc):
    library, cell = small(name)
    return second_opinion.liberty_figures(library, cell, slew, load, **arc)


def edited(tmp_path, old, new, name="small.lib"):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    library = second_opinion.read_library(path)
    return library, library.get_group("cell", "sabl_and2_1")


# TABLE LOOKUP

@pytest.mark.parametrize("slew, load, delay", [
    (0.01, 0.001, 0.200),
    (0.05, 0.004, 0.211),
    (0.2, 0.001, 0.220),
    (0.01, 0.02, 0.202),
    (0.2, 0.02, 0.222),
])
def test_grid_points(slew, load, delay):
    assert figures(slew=slew, load=load).delay_ns == pytest.approx(delay)


def test_slew_table_at_same_point():
    assert figures().slew_ns == pytest.approx(0.071)


def test_six_printed_digits_are_on_the_grid():
    assert figures(slew=0.0500003, load=0.00400002).delay_ns == pytest.approx(0.211)


@pytest.mark.parametrize("slew, load", [
    (0.05 * (1 + 2e-5), 0.004),
    (0.05, 0.004 * (1 - 2e-5)),
    (0.1, 0.004),
    (0.05, 0.01),
    (0.004, 0.05),
])
def test_off_grid_point_fails(slew, load):
    with pytest.raises(SecondOpinionError, match="not a point"):
        figures(slew=slew, load=load)


def test_axes_from_template_in_either_order():
    assert figures("template_axes.lib") == figures()


def test_unknown_template_variable_fails(tmp_path):
    library, cell = edited(tmp_path, 'variable_2 : "input_net_transition"', 'variable_2 : "related_pin_transition"',
                           "template_axes.lib")
    with pytest.raises(SecondOpinionError, match="variables"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


def test_short_values_row_fails(tmp_path):
    library, cell = edited(tmp_path, '"0.220, 0.221, 0.222"); }', '"0.220, 0.221"); }')
    with pytest.raises(SecondOpinionError, match="values"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


def test_word_in_values_fails(tmp_path):
    library, cell = edited(tmp_path, '"0.210, 0.211, 0.212"', '"0.210, fast, 0.212"')
    with pytest.raises(SecondOpinionError, match="numbers"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


# EDGE AND ARC CHOICE

def test_rise_taken_where_rise_is_slower():
    picked = figures(output="X", related="A", edge="rise")
    assert (picked.delay_ns, picked.slew_ns) == pytest.approx((0.211, 0.071))


def test_rise_taken_where_rise_is_faster():
    picked = figures(output="X_N", related="A_N", edge="rise")
    assert (picked.delay_ns, picked.slew_ns) == pytest.approx((0.111, 0.041))


def test_fall_taken_when_asked():
    assert figures(output="X", related="A", edge="fall").delay_ns == pytest.approx(0.111)
    assert figures(output="X_N", related="A_N", edge="fall").delay_ns == pytest.approx(0.211)


def test_capacitance_follows_edge_in_both_orders():
    assert figures(related="A", edge="rise").capacitance_pf == pytest.approx(0.0014)
    assert figures(related="A", edge="fall").capacitance_pf == pytest.approx(0.0016)
    assert figures(output="X_N", related="A_N", edge="rise").capacitance_pf == pytest.approx(0.0016)
    assert figures(output="X_N", related="A_N", edge="fall").capacitance_pf == pytest.approx(0.0014)


def test_clock_arcs_are_not_taken():
    assert figures(related="B").delay_ns == pytest.approx(0.411)
    with pytest.raises(SecondOpinionError, match="0 combinational"):
        figures(related="CLK")


def test_missing_rise_table_fails(tmp_path):
    library, cell = edited(tmp_path, 'cell_rise ("delay_3x3") { index_1 ("0.01, 0.05, 0.2"); index_2 ("0.001, 0.004, 0.02"); values ("0.200',
                           'cell_fall ("delay_3x3") { index_1 ("0.01, 0.05, 0.2"); index_2 ("0.001, 0.004, 0.02"); values ("0.200')
    with pytest.raises(SecondOpinionError, match="cell_rise appears 0 times"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


def test_negative_unate_arc_fails(tmp_path):
    library, cell = edited(tmp_path, 'related_pin : "A"; timing_sense : "positive_unate"',
                           'related_pin : "A"; timing_sense : "negative_unate"')
    with pytest.raises(SecondOpinionError, match="negative_unate"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


def test_missing_rise_capacitance_fails(tmp_path):
    library, cell = edited(tmp_path, 'pin ("A") { direction : "input"; capacitance : 0.0016; rise_capacitance : 0.0014;',
                           'pin ("A") { direction : "input"; capacitance : 0.0016;')
    with pytest.raises(SecondOpinionError, match="rise_capacitance"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


# UNITS AND CORNER

def test_picosecond_library_is_scaled(tmp_path):
    library, cell = edited(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"')
    picked = second_opinion.liberty_figures(library, cell, 0.05e-3, 0.004)
    assert picked.delay_ns == pytest.approx(0.211e-3)


def test_femtofarad_library_is_scaled(tmp_path):
    library, cell = edited(tmp_path, 'capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")')
    picked = second_opinion.liberty_figures(library, cell, 0.05, 0.004e-3)
    assert picked.capacitance_pf == pytest.approx(0.0014e-3)


def test_unknown_time_unit_fails(tmp_path):
    library, cell = edited(tmp_path, 'time_unit : "1ns"', 'time_unit : "1us"')
    with pytest.raises(SecondOpinionError, match="time_unit"):
        second_opinion.liberty_figures(library, cell, 0.05, 0.004)


def test_corner_of_library_checked():
    library, _ = small()
    second_opinion.check_corner(library, 1.8, 25)
    second_opinion.check_corner(library, 1.8009, 25.009)
    with pytest.raises(SecondOpinionError, match="nom_voltage"):
        second_opinion.check_corner(library, 1.8011, 25)
    with pytest.raises(SecondOpinionError, match="nom_voltage"):
        second_opinion.check_corner(library, 1.6, 25)
    with pytest.raises(SecondOpinionError, match="nom_temperature"):
        second_opinion.check_corner(library, 1.8, 25.011)
    with pytest.raises(SecondOpinionError, match="nom_temperature"):
        second_opinion.check_corner(library, 1.8, 100)


# CONFIGURATION

def test_corner_names_pick_their_library():
    assert second_opinion.corner_libraries("corners.toml", "tt", CASES) == [CASES / "small.lib"]
    assert second_opinion.corner_libraries("corners.toml", "ss", CASES) == [CASES / "template_axes.lib"]


def test_committed_configuration_maps_both_corners():
    root = Path(__file__).parent.parent
    assert second_opinion.corner_patterns("signoff/ondrip.toml", "tt", root) == ["lib/ondrip__tt_025C_1v80.lib"]
    assert second_opinion.corner_patterns("signoff/ondrip.toml", "ss", root) == ["lib/ondrip__ss_100C_1v60.lib"]


def test_corner_without_lib_fails():
    with pytest.raises(SecondOpinionError, match="no lib"):
        second_opinion.corner_libraries("corners.toml", "ff", CASES)


def test_missing_liberty_fails():
    with pytest.raises(SecondOpinionError, match="no Liberty file"):
        second_opinion.corner_libraries("corners.toml", "sf", CASES)
    with pytest.raises(SecondOpinionError, match="cannot read Liberty"):
        second_opinion.read_library(CASES / "absent.lib")


def test_missing_configuration_fails():
    with pytest.raises(SecondOpinionError, match="cannot read configuration"):
        second_opinion.corner_libraries("absent.toml", "tt", CASES)


def test_garbled_liberty_fails():
    with pytest.raises(SecondOpinionError, match="cannot parse"):
        second_opinion.read_library(CASES / "garbled.lib")


def test_cell_in_two_libraries_fails():
    with pytest.raises(SecondOpinionError, match="2 times"):
        second_opinion.find_cell([CASES / "small.lib", CASES / "template_axes.lib"], "sabl_and2_1")


def test_cell_in_no_library_fails():
    with pytest.raises(SecondOpinionError, match="0 times"):
        second_opinion.find_cell([CASES / "small.lib"], "sabl_or2_1")


# NGSPICE OUTPUT

def test_measures_read():
    measures = second_opinion.read_measures((CASES / "run_ss.out").read_text())
    assert measures["arc_delay"] == pytest.approx(3.769712e-10)
    assert measures["reference_full"] == pytest.approx(6.60495e-10)


def test_simulated_figures():
    measures = second_opinion.read_measures((CASES / "run_ss.out").read_text())
    simulated = second_opinion.simulated_figures(measures, 1.6)
    assert simulated["delay_ns"] == pytest.approx(0.3769712)
    assert simulated["slew_ns"] == pytest.approx(0.1056734)
    assert simulated["capacitance_pf"] == pytest.approx(20e-6 * (5.79661e-10 - 0.5005e-9) / 1.6 * 1e12)
    assert simulated["reference_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_failed_measure_fails():
    with pytest.raises(SecondOpinionError, match="arc_xn_peak"):
        second_opinion.read_measures((CASES / "run_failed_measure.out").read_text())


def test_cut_output_fails():
    with pytest.raises(SecondOpinionError, match="arc_x_early appears 0 times"):
        second_opinion.read_measures((CASES / "run_cut.out").read_text())


@pytest.mark.parametrize("value", ["3.76x9712e-10", "nan", "failed", ""])
def test_garbled_number_fails(value):
    text = (CASES / "run_ss.out").read_text().replace("3.769712e-10", value, 1)
    with pytest.raises(SecondOpinionError, match="arc_delay"):
        second_opinion.read_measures(text)


def test_empty_output_fails():
    with pytest.raises(SecondOpinionError, match="0 times"):
        second_opinion.read_measures("")


def test_repeated_measure_fails():
    text = (CASES / "run_ss.out").read_text()
    with pytest.raises(SecondOpinionError, match="2 times"):
        second_opinion.read_measures(text + "cap_full = 1e-10\n")


# CELL STATE GUARDS

def measures_with(**changes):
    measures = second_opinion.read_measures((CASES / "run_tt.out").read_text())
    measures.update(changes)
    return measures


@pytest.mark.parametrize("name", ["arc_x_early", "arc_xn_peak"])
def test_rail_at_rest_just_under_limit_passes(name):
    second_opinion.simulated_figures(measures_with(**{name: 0.179}), 1.8)


@pytest.mark.parametrize("name", ["arc_x_early", "arc_xn_peak"])
def test_rail_at_rest_just_past_limit_fails(name):
    with pytest.raises(SecondOpinionError):
        second_opinion.simulated_figures(measures_with(**{name: 0.181}), 1.8)


def test_output_short_of_rail_fails():
    second_opinion.simulated_figures(measures_with(arc_x_end=1.621), 1.8)
    with pytest.raises(SecondOpinionError, match="X ended"):
        second_opinion.simulated_figures(measures_with(arc_x_end=1.619), 1.8)


# DECK

def test_deck_filled(tmp_path):
    library, _ = small()
    limits = second_opinion.thresholds(library)
    deck = tmp_path / "deck.sp"
    values = second_opinion.write_deck(DECK, deck, "h.spice", "n.spice", 1.8, 0.0531329, 0.00340849, limits)
    text = deck.read_text()
    assert "${" not in text and "$" not in text
    assert float(values["a_end"]) - float(values["a_start"]) == pytest.approx(0.0531329 / 0.6, rel=1e-5)
    assert "Cload x_arc 0 3.40849e-15" in text
    assert "VAL=0.9 RISE=1 TARG v(x_arc) VAL=0.9" in text
    assert "VAL=0.36 RISE=1" in text and "VAL=1.44 RISE=1" in text
    assert text.splitlines()[0].startswith("second opinion")


# COMMAND LINE

def run_main(monkeypatch, tmp_path, log, corner="tt", vdd="1.8", temp="25"):
    monkeypatch.chdir(CASES)
    for name, value in {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp,
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(second_opinion, "run_ngspice", lambda deck, folder: (CASES / log).read_text())
    return second_opinion.main(["--config", "corners.toml", "--deck", str(DECK), "--slew-ns", "0.05", "--load-pf", "0.004"])


def test_command_prints_ratios(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "run_tt.out") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["a_x_delay_ps"]) == pytest.approx(220.8033, rel=1e-5)
    assert float(printed["a_x_delay_ratio"]) == pytest.approx(211 / 220.8033, rel=1e-5)
    assert float(printed["a_x_slew_ratio"]) == pytest.approx(71 / 69.35991, rel=1e-5)
    assert float(printed["a_cap_ratio"]) == pytest.approx(1.4 / float(printed["a_cap_ff"]), rel=1e-5)
    assert (tmp_path / "second_opinion.sp").exists()


def test_command_fails_on_failed_measure(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "run_failed_measure.out") == 1
    assert "FAIL" in capsys.readouterr().err


def test_command_fails_on_wrong_corner_library(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "run_ss.out", corner="ss", vdd="1.6", temp="100") == 1
    assert "nom_voltage" in capsys.readouterr().err


def test_command_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert second_opinion.main(["--config", str(CASES / "corners.toml")]) == 1
