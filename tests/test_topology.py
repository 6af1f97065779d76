import copy
from pathlib import Path

import pytest
import yaml

from ondrip import topology
from ondrip.topology import TopologyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "topology"
CELL = "sabl_and2_1"


def shipped():
    source = yaml.safe_load((ROOT / "topology" / f"{CELL}.yaml").read_text())
    sizing = yaml.safe_load((ROOT / "sizing" / f"{CELL}.yaml").read_text())
    bounds = topology.read_bounds(ROOT / "sizing" / "bounds.csv")
    return copy.deepcopy(source), copy.deepcopy(sizing), bounds


def device(source, name):
    return next(entry for entry in source["devices"] if entry["name"] == name)


def refused(source, sizing, bounds, match):
    with pytest.raises(TopologyError, match=match) as caught:
        topology.parse(source, sizing, bounds)
    assert str(caught.value).startswith(f"{source['cell']}:")


# SHIPPED CELL

def test_shipped_cell_loads():
    cell = topology.load(CELL, ROOT)
    assert len(cell.devices) == 17
    assert cell.ports[:5] == ["A", "A_N", "B", "B_N", "CLK"]
    assert cell.device("MIPT").width == 1.0
    assert cell.device("MPT").model == "sky130_fd_pr__pfet_01v8_hvt"
    assert cell.variables["w_aon"] == {"minimum": 0.36, "maximum": 0.65, "step": 0.01}


# MODELS

@pytest.mark.parametrize("name, width, model", [
    ("MAON", 0.36, "sky130_fd_pr__special_nfet_01v8"),
    ("MAON", 0.39, "sky130_fd_pr__special_nfet_01v8"),
    ("MAON", 0.42, "sky130_fd_pr__nfet_01v8"),
    ("MPT", 0.42, "sky130_fd_pr__pfet_01v8_hvt"),
])
def test_model_by_width(name, width, model):
    source, sizing, bounds = shipped()
    device(source, name)["width"] = width
    assert topology.parse(source, sizing, bounds).device(name).model == model


@pytest.mark.parametrize("name, width", [("MAON", 0.40), ("MAON", 0.41), ("MAON", 0.35), ("MPT", 0.41), ("MPT", 0.36), ("MA", 0.652)])
def test_width_without_model_refused(name, width):
    source, sizing, bounds = shipped()
    device(source, name)["width"] = width
    refused(source, sizing, bounds, name)


def test_free_width_without_model_refused():
    source, sizing, bounds = shipped()
    sizing["widths"]["w_aon"] = 0.40
    refused(source, sizing, bounds, "MAON width 0.4 has no nfet_01v8 model")
    sizing["widths"]["w_aon"] = 0.39
    assert topology.parse(source, sizing, bounds).device("MAON").model == "sky130_fd_pr__special_nfet_01v8"


def test_length():
    source, sizing, bounds = shipped()
    device(source, "MF1")["length"] = 0.18
    cell = topology.parse(source, sizing, bounds)
    assert (cell.device("MF1").length, cell.device("MF2").length) == (0.18, 0.15)
    device(source, "MF1")["length"] = 0.145
    refused(source, sizing, bounds, "MF1 length 0.145 is under 0.15")
    sizing["length"] = 0.14
    refused(source, sizing, bounds, "sizing length")


# DEVICE ENTRIES

def test_unknown_kind_refused():
    source, sizing, bounds = shipped()
    device(source, "MA")["kind"] = "nokit_nfet"
    refused(source, sizing, bounds, "MA has unknown kind")


def test_missing_terminal_refused():
    source, sizing, bounds = shipped()
    del device(source, "MB")["body"]
    refused(source, sizing, bounds, "MB misses its body")


def test_missing_width_refused():
    source, sizing, bounds = shipped()
    del device(source, "MB")["width"]
    refused(source, sizing, bounds, "MB has no width")


def test_undefined_width_variable_refused():
    source, sizing, bounds = shipped()
    device(source, "MB")["width"] = "w_foot"
    refused(source, sizing, bounds, "MB uses undefined width variable w_foot")


# NETS

def test_input_on_one_gate_passes():
    cell = topology.parse(*shipped())
    terminals = [getattr(entry, terminal) for entry in cell.devices for terminal in topology.TERMINALS]
    assert terminals.count("A") == 1


def test_dangling_inner_net_refused():
    source, sizing, bounds = shipped()
    source["nets"].append("NZ")
    device(source, "MAON")["source"] = "NZ"
    refused(source, sizing, bounds, "net NZ has fewer than two terminals")


def test_unused_inner_net_refused():
    source, sizing, bounds = shipped()
    source["nets"].append("NZ")
    refused(source, sizing, bounds, "net NZ has fewer than two terminals")


def test_undeclared_net_refused():
    source, sizing, bounds = shipped()
    device(source, "MAON")["source"] = "NZ"
    refused(source, sizing, bounds, "MAON source uses net NZ")


# RAILS

def test_declared_single_rail_output_passes():
    cell = topology.load("sabl_q_1", CASES / "register")
    assert cell.single_rail == [{"name": "Q", "direction": "output"}]
    assert cell.widths["w_invp"] == 1.0


def test_undeclared_single_rail_output_refused():
    root = CASES / "register"
    source = yaml.safe_load((root / "topology" / "sabl_q_1.yaml").read_text())
    sizing = yaml.safe_load((root / "sizing" / "sabl_q_1.yaml").read_text())
    bounds = topology.read_bounds(root / "sizing" / "bounds.csv")
    source["single_rail"] = []
    refused(source, sizing, bounds, "port Q is in no rail pair")


def test_single_rail_entry_not_a_port_refused():
    source, sizing, bounds = shipped()
    source["single_rail"] = [{"name": "Q", "direction": "output"}]
    refused(source, sizing, bounds, "single-rail entry 'Q' is not a port")


@pytest.mark.parametrize("pair", [["X"], ["X", "X"], ["X", "X_N", "A"]])
def test_output_pair_without_complement_refused(pair):
    source, sizing, bounds = shipped()
    source["outputs"] = [pair]
    refused(source, sizing, bounds, "output pair .* needs exactly two distinct rails")


@pytest.mark.parametrize("pairs", [[["A", "A_N"], ["A", "A_N"], ["B", "B_N"]], [["A", "A_N"], ["A_N", "A"], ["B", "B_N"]]])
def test_pair_named_twice_refused(pairs):
    source, sizing, bounds = shipped()
    source["inputs"] = pairs
    refused(source, sizing, bounds, "is named twice")


def test_rail_in_two_pairs_refused():
    source, sizing, bounds = shipped()
    source["inputs"] = [["A", "A_N"], ["B", "B_N"], ["A", "X"]]
    refused(source, sizing, bounds, "rail A is in two pairs")


# FUNCTIONS

def test_function_not_complement_refused():
    source, sizing, bounds = shipped()
    source["function"]["X_N"] = "A_N & B_N"
    refused(source, sizing, bounds, "X_N is not the complement of X")


@pytest.mark.parametrize("text", ["A & (B", "A &", "A + B", "A & C"])
def test_malformed_function_refused(text):
    source, sizing, bounds = shipped()
    source["function"]["X"] = text
    refused(source, sizing, bounds, "function of X")


# SIZING

@pytest.mark.parametrize("value", [0.42, 1.00, 0.71])
def test_sizing_inside_bounds_passes(value):
    source, sizing, bounds = shipped()
    sizing["widths"]["w_pre"] = value
    assert topology.parse(source, sizing, bounds).device("MPT").width == value


@pytest.mark.parametrize("value, match", [
    (1.01, "outside its bounds"),
    (0.41, "outside its bounds"),
    (0.425, "off its step"),
])
def test_sizing_outside_bounds_refused(value, match):
    source, sizing, bounds = shipped()
    sizing["widths"]["w_pre"] = value
    refused(source, sizing, bounds, f"w_pre = {value} is {match}")


def test_sizing_misses_variable_refused():
    source, sizing, bounds = shipped()
    del sizing["widths"]["w_sap"]
    refused(source, sizing, bounds, "misses variable w_sap")


def test_sizing_unknown_variable_refused():
    source, sizing, bounds = shipped()
    sizing["widths"]["w_foot"] = 0.42
    refused(source, sizing, bounds, "unknown variable w_foot")


def test_sizing_changes_fixed_refused():
    source, sizing, bounds = shipped()
    sizing["widths"]["w_invn"] = 0.42
    refused(source, sizing, bounds, "changes fixed w_invn")


def test_free_variable_without_bounds_refused():
    source, sizing, bounds = shipped()
    bounds = [row for row in bounds if row["variable"] != "w_aon"]
    refused(source, sizing, bounds, "w_aon has no bounds row")


# PROBES AND MIRROR

def test_unknown_probe_refused():
    source, sizing, bounds = shipped()
    source["probes"].append("NZ")
    refused(source, sizing, bounds, "probe NZ")


def test_unknown_mirror_net_refused():
    source, sizing, bounds = shipped()
    source["mirror"].append(["W", "NZ"])
    refused(source, sizing, bounds, "mirror entry .* names unknown net NZ")


def test_sense_sources_are_read():
    cell = topology.load(CELL, ROOT)
    assert cell.sense_sources == ["NX", "NY"]
    assert cell.mirror == [["OUT_T", "OUT_F"], ["X", "X_N"]]


def test_sense_sources_may_be_left_out():
    source, sizing, bounds = shipped()
    del source["sense_sources"]
    assert topology.parse(source, sizing, bounds).sense_sources == []


@pytest.mark.parametrize("value, match", [
    (["NX"], r"sense_sources \['NX'\] is not a pair of two nets"),
    (["NX", "NX"], "is not a pair of two nets"),
    (["NX", "NZ"], "sense_sources .* names unknown net NZ"),
    ("NX NY", "sense_sources must be a list of names"),
])
def test_broken_sense_sources_refused(value, match):
    source, sizing, bounds = shipped()
    source["sense_sources"] = value
    refused(source, sizing, bounds, match)


@pytest.mark.parametrize("key, value, match", [
    ("sense_sources", ["NX", "OUT_F"], r"net OUT_F is in two pairs, \['OUT_T', 'OUT_F'\] and \['NX', 'OUT_F'\]"),
    ("mirror", [["OUT_T", "OUT_F"], ["X_N", "X"]], r"net X is in two pairs, \[.X_N., .X.\] and \[.X., .X_N.\]"),
    ("mirror", [["OUT_T", "OUT_F"], ["A", "NY"]], r"net A is in two pairs"),
])
def test_net_in_two_pairs_refused(key, value, match):
    source, sizing, bounds = shipped()
    source[key] = value
    refused(source, sizing, bounds, match)


# FILES

def test_missing_topology_refused(tmp_path):
    with pytest.raises(TopologyError, match="sabl_nocell_1: cannot read"):
        topology.load("sabl_nocell_1", tmp_path)


def test_missing_sizing_refused(tmp_path):
    (tmp_path / "topology").mkdir()
    (tmp_path / "topology" / f"{CELL}.yaml").write_text((ROOT / "topology" / f"{CELL}.yaml").read_text())
    with pytest.raises(TopologyError, match=f"{CELL}: cannot read .*sizing"):
        topology.load(CELL, tmp_path)


def test_garbled_yaml_refused():
    with pytest.raises(TopologyError, match="sabl_garbled_1: .* is not valid YAML"):
        topology.load("sabl_garbled_1", CASES / "garbled")
