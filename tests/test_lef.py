import re
from pathlib import Path

import gdstk
import pytest

from ondrip import topology
from ondrip.layout import connect, draw, gds, kitedges, lef
from ondrip.layout.lef import LefError
from ondrip.topology import Cell
from tests.cases.layouts import NAME, Drawing

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["A", "A_N", "CLK", "X", "X_N", "VGND", "VNB", "VPB", "VPWR"]
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
ANTENNA = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


def make_cell(ports=PORTS, name=NAME):
    return Cell(
        name=name,
        ports=list(ports),
        supplies={"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"},
        clock="CLK",
        precharge="!CLK",
        inputs=[["A", "A_N"]],
        outputs=[["X", "X_N"]],
        single_rail=[],
        function={},
        nets=["NX", "NY"],
        probes=[],
        mirror=[["X", "X_N"]],
        widths={},
        variables={},
    )


def write(tmp_path, drawing, cell=None):
    path = drawing.write(tmp_path / "cell.gds")
    return path, lef.lef_text(cell or make_cell(), path)


# LEF READING

def macro_of(text, name=NAME):
    return kitedges.blocks(text, "MACRO")[name]


def pin_order(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def pin_rects(text, pin):
    return kitedges.read_pin_rects(kitedges.blocks(macro_of(text), "PIN")[pin], pin)


def obstruction_rects(text):
    body = re.search(r"^  OBS$(.*?)^  END$", text, re.M | re.S).group(1)
    return kitedges.read_pin_rects(body, "OBS")


def pin_statements(text, pin, name=NAME):
    return list(kitedges.statements(kitedges.blocks(macro_of(text, name), "PIN")[pin]))


def antenna_figures(text, pin, name=NAME):
    figures = {}
    for line in pin_statements(text, pin, name):
        keyword, *values = line.rstrip(" ;").split()
        if keyword in ANTENNA:
            figures[keyword] = float(values[0])
    return figures


def polygons(rects):
    return [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]


def xor_area(first, second):
    return sum(polygon.area() for polygon in gdstk.boolean(first, second, "xor", precision=connect.PRECISION))


# MACRO

def test_header_and_size(tmp_path):
    _, text = write(tmp_path, Drawing())
    assert text.startswith(f"# Written by python -m ondrip.layout.lef from the drawn GDS of {NAME}.\nVERSION 5.8 ;\n")
    assert text.endswith("END LIBRARY\n")
    body = macro_of(text)
    assert kitedges.read_size(body, NAME) == (1840, 2720)
    lines = list(kitedges.statements(body))
    assert lines[:6] == [
        "CLASS CORE ;",
        f"FOREIGN {NAME} ;",
        "ORIGIN 0.000 0.000 ;",
        "SIZE 1.840 BY 2.720 ;",
        "SYMMETRY X Y R90 ;",
        "SITE unithd ;",
    ]


def test_size_follows_cell_box(tmp_path):
    drawing = Drawing().add("box", "areaid.standardc", (0, 0), (2.3, 2.72))
    _, text = write(tmp_path, drawing)
    assert "SIZE 2.300 BY 2.720 ;" in text


def test_pins_follow_port_order(tmp_path):
    _, text = write(tmp_path, Drawing())
    assert pin_order(text) == PORTS
    _, text = write(tmp_path, Drawing(), make_cell(reversed(PORTS)))
    assert pin_order(text) == PORTS[::-1]


def test_pin_properties(tmp_path):
    _, text = write(tmp_path, Drawing())
    assert pin_statements(text, "A")[:2] == ["DIRECTION INPUT ;", "USE SIGNAL ;"]
    assert pin_statements(text, "CLK")[:2] == ["DIRECTION INPUT ;", "USE CLOCK ;"]
    assert pin_statements(text, "X_N")[:2] == ["DIRECTION OUTPUT ;", "USE SIGNAL ;"]
    assert pin_statements(text, "VPWR")[:3] == ["DIRECTION INOUT ;", "USE POWER ;", "SHAPE ABUTMENT ;"]
    assert pin_statements(text, "VGND")[:3] == ["DIRECTION INOUT ;", "USE GROUND ;", "SHAPE ABUTMENT ;"]
    assert pin_statements(text, "VPB")[:2] == ["DIRECTION INOUT ;", "USE POWER ;"]
    assert pin_statements(text, "VNB")[:2] == ["DIRECTION INOUT ;", "USE GROUND ;"]
    assert "SHAPE ABUTMENT ;" not in pin_statements(text, "VPB")

    assert pin_rects(text, "VPWR") == {"met1": [(0, 2480, 1840, 2960)]}
    assert pin_rects(text, "VGND") == {"met1": [(0, -240, 1840, 240)]}
    assert pin_rects(text, "VPB") == {"nwell": [(-190, 1305, 2030, 2910)]}
    assert pin_rects(text, "VNB") == {"pwell": [(0, 0, 1840, 1305)]}


@pytest.mark.parametrize("main, extra", [(1.305, 1.25), (1.25, 1.305)])
def test_pwell_stops_at_lowest_nwell_edge(tmp_path, main, extra):
    drawing = Drawing().add("nwell", "nwell", (-0.19, main), (2.03, 2.91))
    drawing.add("nwell.extra", "nwell", (0.5, extra), (1.0, 1.4))
    _, text = write(tmp_path, drawing)
    assert pin_rects(text, "VNB") == {"pwell": [(0, 0, 1840, 1250)]}
    assert len(pin_rects(text, "VPB")["nwell"]) == 2


def test_pwell_label_above_nwell_edge_fails(tmp_path):
    drawing = Drawing().label("VNB", "pwell.label", "VNB", (0.23, 1.305))
    write(tmp_path, drawing)
    drawing.label("VNB", "pwell.label", "VNB", (0.23, 1.31))
    with pytest.raises(LefError, match="port VNB has no pwell label"):
        write(tmp_path, drawing)


def test_pin_shapes_stay_on_own_net(tmp_path):
    path, text = write(tmp_path, Drawing())
    nets = connect.extract(path)
    for pin in ("A", "A_N", "CLK", "X", "X_N"):
        rects = pin_rects(text, pin)
        for layer in ("li1", "met1"):
            own = nets.shapes(pin, layer)
            assert xor_area(polygons(rects.get(layer, [])), own) == pytest.approx(0, abs=1e-9)
    assert set(pin_rects(text, "X")) == {"li1", "met1"}
    assert len(pin_rects(text, "X")["li1"]) == 3  # the L-shaped arm is split


def test_pins_and_obstructions_cover_all_routing(tmp_path):
    path, text = write(tmp_path, Drawing())
    layout = connect.read_layout(path)
    for layer in ("li1", "met1"):
        rects = [rect for pin in PORTS for rect in pin_rects(text, pin).get(layer, [])]
        rects += obstruction_rects(text)[layer]
        assert xor_area(polygons(rects), layout.shapes[layer]) == pytest.approx(0, abs=1e-9)
    obstructions = obstruction_rects(text)
    assert (0, -85, 1840, 85) in obstructions["li1"]
    assert (0, 2635, 1840, 2805) in obstructions["li1"]
    assert obstructions["met1"] == [(600, 1500, 1240, 1700)]


def test_write_lef_and_command_line(tmp_path, capsys):
    drawing = Drawing(name="sabl_and2_1")
    for pin, left in (("B", 0.55), ("B_N", 1.09)):
        drawing.add(f"{pin}.li1", "li1", (left, 1.45), (left + 0.2, 1.55)).label(pin, "li1.label", pin, (left + 0.1, 1.5))
        drawing.add(f"{pin}.licon", "licon", (left + 0.015, 1.415), (left + 0.185, 1.585))
        drawing.add(f"{pin}.gate", "poly", (left + 0.025, 1.4), (left + 0.175, 1.95))
        drawing.add(f"{pin}.diff", "diff", (left - 0.1, 1.75), (left + 0.3, 1.9))
    gds = drawing.write(tmp_path / "sabl_and2_1.gds")
    out = tmp_path / "sabl_and2_1.lef"
    assert lef.main(["sabl_and2_1", str(gds), str(out), "--root", str(ROOT)]) == 0
    assert pin_order(out.read_text()) == ["A", "A_N", "B", "B_N", "CLK", "X", "X_N", "VGND", "VNB", "VPB", "VPWR"]

    assert lef.main(["nokit_cell", str(gds), str(out), "--root", str(ROOT)]) == 1
    assert "nokit_cell" in capsys.readouterr().err

    copy = tmp_path / "copy.lef"
    assert lef.write_lef(make_cell(), Drawing().write(tmp_path / "other.gds"), copy) == copy.read_text()


# ANTENNA AREAS

def test_antenna_statements_follow_the_kit(tmp_path):
    _, text = write(tmp_path, Drawing())
    assert pin_statements(text, "A")[:4] == ["DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAGATEAREA 0.030000 ;", "PORT"]
    assert pin_statements(text, "A_N")[:4] == ["DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAGATEAREA 0.030000 ;", "PORT"]
    assert pin_statements(text, "CLK")[:4] == ["DIRECTION INPUT ;", "USE CLOCK ;", "ANTENNAGATEAREA 0.050000 ;", "PORT"]
    assert pin_statements(text, "X")[:4] == ["DIRECTION OUTPUT ;", "USE SIGNAL ;", "ANTENNADIFFAREA 0.105000 ;", "PORT"]
    assert antenna_figures(text, "X_N") == {"ANTENNADIFFAREA": 0.105}
    for pin in SUPPLIES:
        assert antenna_figures(text, pin) == {}


def test_output_that_drives_a_gate_carries_both_figures(tmp_path):
    drawing = Drawing().add("X.gate.licon", "licon", (0.185, 1.0), (0.355, 1.17))
    drawing.add("X.gate", "poly", (0.2, 0.95), (0.35, 1.45))
    drawing.add("X.gate.diff", "diff", (0.1, 1.3), (0.45, 1.4))
    _, text = write(tmp_path, drawing)
    assert pin_statements(text, "X")[:5] == [
        "DIRECTION OUTPUT ;", "USE SIGNAL ;", "ANTENNAGATEAREA 0.015000 ;", "ANTENNADIFFAREA 0.105000 ;", "PORT",
    ]
    assert antenna_figures(text, "X_N") == {"ANTENNADIFFAREA": 0.105}


@pytest.mark.parametrize("removed, message", [
    ("A.licon", "input A reaches no transistor gate"),
    ("CLK.licon", "input CLK reaches no transistor gate"),
    ("X_N.licon", "output X_N reaches no diffusion"),
])
def test_pin_that_reaches_no_device_fails(tmp_path, removed, message):
    drawing = Drawing()
    del drawing.shapes[removed]
    with pytest.raises(LefError, match=message):
        write(tmp_path, drawing)


def test_input_on_diffusion_alone_fails(tmp_path):
    drawing = Drawing()
    del drawing.shapes["A.licon"]
    drawing.add("A.reach", "li1", (0.76, 0.78), (0.84, 1.05))
    drawing.add("A.diff.licon", "licon", (0.77, 0.8), (0.83, 0.9))  # right of the gate
    with pytest.raises(LefError, match="input A reaches no transistor gate"):
        write(tmp_path, drawing)


def test_built_cell_gate_areas_follow_the_topology(tmp_path):
    cell = topology.load("sabl_and2_1", ROOT)
    design = draw.generate(cell, draw.load_plan("sabl_and2_1", ROOT))
    text = lef.lef_text(cell, gds.write(design, tmp_path / "sabl_and2_1.gds", cell.name))
    outputs = {rail for pair in cell.outputs for rail in pair}
    signals = [port for port in cell.ports if port not in cell.supplies.values()]
    assert signals == ["A", "A_N", "B", "B_N", "CLK", "X", "X_N"]
    for port in signals:
        figures = antenna_figures(text, port, cell.name)
        gate = sum(device.width * device.length for device in cell.devices if device.gate == port)
        assert figures.get("ANTENNAGATEAREA", 0.0) == pytest.approx(gate, abs=1e-6)
        assert ("ANTENNADIFFAREA" in figures) == (port in outputs)


# RECTANGLES

def test_rectangles_of_u_shape():
    polygon = gdstk.Polygon([(0, 0), (0.3, 0), (0.3, 0.5), (0.2, 0.5), (0.2, 0.1), (0.1, 0.1), (0.1, 0.5), (0, 0.5)])
    boxes = sorted(lef.rectangles(polygon))
    assert boxes == [(0, 0, 300, 100), (0, 100, 100, 500), (200, 100, 300, 500)]


def test_rectangles_reject_slanted_edge():
    with pytest.raises(LefError, match="not on an axis"):
        lef.rectangles(gdstk.Polygon([(0, 0), (0.3, 0), (0.2, 0.3), (0, 0.3)]))


# BAD INPUT

def test_missing_cell_box_fails(tmp_path):
    drawing = Drawing()
    del drawing.shapes["box"]
    with pytest.raises(LefError, match="no areaid.standardc box"):
        write(tmp_path, drawing)


@pytest.mark.parametrize("corner, message", [
    ((1.845, 2.72), "not a multiple of the unithd site"),
    ((1.84, 2.725), "not the row height"),
])
def test_cell_box_off_the_site_grid_fails(tmp_path, corner, message):
    drawing = Drawing().add("box", "areaid.standardc", (0, 0), corner)
    with pytest.raises(LefError, match=message):
        write(tmp_path, drawing)


@pytest.mark.parametrize("port", ["A", "X_N", "VPWR", "VPB", "VNB"])
def test_port_without_label_fails(tmp_path, port):
    drawing = Drawing()
    del drawing.labels[port]
    with pytest.raises(LefError, match=f"port {port} has no"):
        write(tmp_path, drawing)


def test_wrong_cell_name_fails(tmp_path):
    with pytest.raises(LefError, match="holds cell sabl_test_1"):
        write(tmp_path, Drawing(), make_cell(name="sabl_other_1"))


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(LefError, match="cannot read GDS"):
        lef.lef_text(make_cell(), garbled)


# KIT ON THIS MACHINE

def test_kit_cell_matches_kit_macro(tmp_path):
    name = "sky130_fd_sc_hd__and2_1"
    paths = kitedges.kit_paths()
    source = kitedges.read_library(paths["gds"])[name]
    library = gdstk.Library()
    library.add(source.copy(name))
    library.write_gds(str(tmp_path / "and2.gds"))
    cell = make_cell(["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], name=name)
    cell.clock, cell.inputs, cell.outputs = None, [], []
    cell.single_rail = [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"}, {"name": "X", "direction": "output"}]
    text = lef.lef_text(cell, tmp_path / "and2.gds")

    kit = macro_of(paths["lef"].read_text(), name)
    kit_pins = kitedges.blocks(kit, "PIN")
    ours = kitedges.blocks(macro_of(text, name), "PIN")
    assert kitedges.read_size(macro_of(text, name), name) == kitedges.read_size(kit, name)
    for pin in ("A", "B", "X", "VGND", "VPWR", "VPB"):
        kit_rects = kitedges.read_pin_rects(kit_pins[pin], pin)
        our_rects = kitedges.read_pin_rects(ours[pin], pin)
        assert set(our_rects) == set(kit_rects)
        for layer in kit_rects:
            assert xor_area(polygons(our_rects[layer]), polygons(kit_rects[layer])) == pytest.approx(0, abs=1e-9)
        kit_statements = [line for line in kitedges.statements(kit_pins[pin])
                          if line.split()[0] in ("DIRECTION", "USE", *ANTENNA)]
        assert pin_statements(text, pin, name)[:len(kit_statements)] == kit_statements
    kit_obstructions = kitedges.read_pin_rects(re.search(r"^  OBS$(.*?)^  END$", kit, re.M | re.S).group(1), "OBS")
    assert xor_area(polygons(obstruction_rects(text)["li1"]), polygons(kit_obstructions["li1"])) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("short", ["dfxtp_1", "dlymetal6s2s_1", "mux2_1"])
def test_kit_antenna_figures(tmp_path, short):
    # dfxtp_1 has a CLOCK pin, and the X of dlymetal6s2s_1 also drives a gate inside the cell
    name = f"sky130_fd_sc_hd__{short}"
    paths = kitedges.kit_paths()
    library = gdstk.Library()
    library.add(kitedges.read_library(paths["gds"])[name].copy(name))
    library.write_gds(str(tmp_path / "kit.gds"))
    kit_pins = kitedges.blocks(macro_of(paths["lef"].read_text(), name), "PIN")
    kit_statements = {pin: list(kitedges.statements(body)) for pin, body in kit_pins.items()}

    cell = make_cell(list(kit_pins), name=name)
    cell.inputs, cell.outputs = [], []
    cell.clock = next((pin for pin, lines in kit_statements.items() if "USE CLOCK ;" in lines), None)
    cell.single_rail = [
        {"name": pin, "direction": "input" if "DIRECTION INPUT ;" in lines else "output"}
        for pin, lines in kit_statements.items() if pin not in SUPPLIES and pin != cell.clock
    ]
    text = lef.lef_text(cell, tmp_path / "kit.gds")

    compared = 0
    for pin, lines in kit_statements.items():
        wanted = [line for line in lines if line.split()[0] in ("DIRECTION", "USE", *ANTENNA)]
        assert pin_statements(text, pin, name)[:len(wanted)] == wanted
        compared += sum(line.split()[0] in ANTENNA for line in wanted)
    assert compared >= 3
