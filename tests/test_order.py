import copy

import pytest
import yaml

from ondrip import topology
from ondrip.layout import order, pulldown
from ondrip.layout.order import BAR, LOWER, MET2, MID, OrderError, Region

CELL = "sabl_and2_1"


@pytest.fixture(scope="module")
def cell():
    return topology.load(CELL)


@pytest.fixture(scope="module")
def network(cell):
    return order.network(cell, "NY")


@pytest.fixture(scope="module")
def plan():
    return pulldown.load_plan(CELL)


def test_committed_order_wires_with_n1_on_met2(network, plan):
    arrangement = order.check(network, plan["strips"], plan["wide"])
    assert arrangement.wires["N1"] == MET2 and arrangement.wires["W"] == BAR
    assert arrangement.wires["NX"] == MID and arrangement.wires["NY"] == LOWER
    assert arrangement.gates["MB"] == -arrangement.gates["MBN"]


def test_committed_order_needs_met2(network, plan):
    with pytest.raises(OrderError, match="needs the met2 segment for N1"):
        order.check(network, plan["strips"], plan["wide"], allow_met2=False)


def test_search_finds_no_order_without_met2_and_the_committed_one_with_it(network, plan):
    found, tried = order.search(network)
    assert found == [] and tried > 10000
    found, _ = order.search(network, allow_met2=True)
    assert found and found[0].strips == plan["strips"]


def test_crossing_arcs_are_refused(network):
    # NX and N1 alternate on one side, so their arcs at one level cross.
    regions = [Region(-3000, "NX", 1), Region(-2540, "N1", 2), Region(-2080, "NX", 2), Region(-1620, "N1", 1),
               Region(0, "VGND", 2)]
    wired, reason = order.wire(regions, [], network, allow_met2=False)
    assert wired is None and "cross" in reason


def test_arcs_apart_are_kept(network):
    regions = [Region(-3000, "NX", 1), Region(-2540, "NX", 2), Region(-1620, "N1", 1), Region(-1160, "N1", 2),
               Region(0, "VGND", 2), Region(920, "VGND", 1)]
    wired, reason = order.wire(regions, [], network, allow_met2=False)
    assert reason is None and wired[0]["NX"] == MID and wired[0]["N1"] == MID


def test_riser_inside_the_keep_out_is_refused(network):
    regions = [Region(-460, "NX", 2), Region(-1380, "NX", 2), Region(0, "VGND", 2)]
    wired, reason = order.wire(regions, [], network, allow_met2=False)
    assert wired is None and "rises 460 nm" in reason


def test_input_under_the_step_is_refused(network):
    # With W one pitch wide the leg can only drop beyond MBN, so B_N runs under the step.
    parts = {name: order.Part(name, "W", "N1", gate, kind) for name, gate, kind in
             (("MF2", "CLK", "clock"), ("MBN", "B_N", "input"))}
    regions = [Region(0, "VGND", 2), Region(460, "W", 2), Region(-460, "W", 2), Region(920, "VGND", 1)]
    gates = [(parts["MF2"], 230), (parts["MBN"], 690)]
    wired, reason = order.wire(regions, gates, network, allow_met2=False)
    assert wired is None and "input B_N runs under the step" in reason


def test_wide_region_gives_the_leg_its_place(network):
    parts = {name: order.Part(name, "W", "N1", gate, kind) for name, gate, kind in
             (("MF2", "CLK", "clock"), ("MBN", "B_N", "input"))}
    regions = [Region(0, "VGND", 2), Region(460, "W", 2, free=920), Region(-460, "W", 2)]
    gates = [(parts["MF2"], 230), (parts["MBN"], 1150)]
    wired, reason = order.wire(regions, gates, network, allow_met2=False)
    assert reason is None and wired[1] == 920


def test_device_facing_the_wrong_partner_is_refused(network, plan):
    strips = copy.deepcopy(plan["strips"])
    middle = strips[1]
    middle[middle.index("MB")], middle[middle.index("MBN")] = "MBN", "MB"
    middle[2], middle[4] = middle[4], middle[2]
    with pytest.raises(OrderError, match="sabl_and2_1"):
        order.check(network, strips, plan["wide"])


def test_garbled_section_fails_with_the_cell_name(cell, plan, tmp_path):
    for broken in ({**plan, "strips": [["NX", "MA"]]}, {**plan, "strips": "NX MA N1"},
                   {**plan, "tracks": {"W": 7}}, {**plan, "sites": 21}):
        with pytest.raises(pulldown.LayoutError, match=CELL):
            pulldown.section(cell, broken)
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / f"{CELL}.yaml").write_text("strips: [unclosed\n")
    with pytest.raises(pulldown.LayoutError, match=CELL):
        pulldown.load_plan(CELL, tmp_path)


def test_tracks_that_differ_from_the_wiring_fail(cell, plan):
    with pytest.raises(pulldown.LayoutError, match="differ from the wiring"):
        pulldown.section(cell, {**plan, "tracks": {"W": 0, "NX": 1, "N1": 1}})


def test_unknown_device_fails(cell, plan):
    strips = copy.deepcopy(plan["strips"])
    strips[1][1] = "MNOPE"
    with pytest.raises(pulldown.LayoutError, match="unknown device MNOPE"):
        pulldown.section(cell, {**plan, "strips": strips})


def test_command_fails_without_met2_and_prints_the_committed_order_with_it(capsys, plan):
    assert order.main([CELL]) == 1
    assert "0 wire" in capsys.readouterr().out
    assert order.main([CELL, "--met2", "--show", "1"]) == 0
    printed = capsys.readouterr().out
    assert " ".join(plan["strips"][1]) in printed and "N1 met2" in printed
