from pathlib import Path

import gdstk
import pytest

from ondrip.layout import connect, kitedges
from ondrip.layout.connect import ConnectError
from ondrip.topology import Device
from tests.cases.layouts import Drawing, nand

GRID = 0.005
CASES = Path(__file__).parent / "cases" / "antenna"
NAND_WIDTH = 1.8  # reflection line of the flipped nand at half this


def extract(tmp_path, drawing):
    return connect.extract(drawing.write(tmp_path / "cell.gds"))


def counts(shapes):
    return {layer: len(polygons) for layer, polygons in shapes.items()}


# SYNTHETIC CELL

def test_nets_of_synthetic_cell(tmp_path):
    nets = extract(tmp_path, Drawing())
    assert set(nets.named) == {"A", "A_N", "CLK", "X", "X_N", "NX", "NY", "VGND", "VPWR", "VPB"}
    assert counts(nets.named["X"]) == {"li1": 2, "mcon": 1, "met1": 1}
    assert counts(nets.named["X_N"]) == {"li1": 2, "mcon": 1, "met1": 1}
    assert counts(nets.named["VGND"]) == {"li1": 2, "mcon": 2, "met1": 1}
    assert counts(nets.named["VPB"]) == {"nwell": 1}
    assert sorted(list(counts(node).items()) for node in nets.unnamed) == [[("li1", 1)], [("met1", 1)]]
    assert set(nets.islands.values()) == {1}
    assert nets.layout.box == ((0.0, 0.0), (1.84, 2.72))


def test_strap_one_grid_step_off_rail_is_open(tmp_path):
    nets = extract(tmp_path, Drawing().move("VGND.strap", dy=GRID))
    assert counts(nets.named["VGND"]) == {"li1": 1, "mcon": 2, "met1": 1}
    assert len(nets.unnamed) == 3


def test_corner_contact_does_not_join(tmp_path):
    drawing = Drawing().add("corner", "li1", (1.04, 2.0), (1.2, 2.05))
    nets = extract(tmp_path, drawing)
    assert counts(nets.named["CLK"]) == {"li1": 1}
    assert len(nets.unnamed) == 3


def test_corner_overlap_of_one_grid_step_joins(tmp_path):
    drawing = Drawing().add("corner", "li1", (1.04 - GRID, 2.0 - GRID), (1.2, 2.05))
    nets = extract(tmp_path, drawing)
    assert counts(nets.named["CLK"]) == {"li1": 2}


def test_mcon_joins_only_when_it_overlaps_both(tmp_path):
    # the jumper on met1 crosses over CLK on li1; the mcon below only abuts CLK
    drawing = Drawing().add("cut", "mcon", (0.835, 1.43), (1.005, 1.6))
    nets = extract(tmp_path, drawing)
    assert "met1" not in nets.named["CLK"]

    nets = extract(tmp_path, drawing.move("cut", dy=GRID))
    assert counts(nets.named["CLK"]) == {"li1": 1, "met1": 1, "mcon": 1}
    assert all("met1" not in node for node in nets.unnamed)


def test_repeated_label_on_one_node(tmp_path):
    nets = extract(tmp_path, Drawing().label("X.again", "li1.label", "X", (0.5, 2.3)))
    assert nets.islands["X"] == 1


def test_label_on_two_nodes_counts_islands(tmp_path):
    nets = extract(tmp_path, Drawing().label("X.spare", "li1.label", "X", (0.9, 2.2)))
    assert nets.islands["X"] == 2
    assert counts(nets.named["X"])["li1"] == 3
    assert len(nets.unnamed) == 1


# FAULTS

def test_bridge_between_labels_is_a_short(tmp_path):
    drawing = Drawing().add("bridge", "li1", (0.6, 0.9), (0.7, 1.0))  # NX to A
    with pytest.raises(ConnectError, match="short between A, NX"):
        extract(tmp_path, drawing)


def test_bridge_through_mcon_is_a_short(tmp_path):
    # the jumper lands on CLK at one end and on A_N's new met1 at the other
    drawing = Drawing().add("cut", "mcon", (0.835, 1.6), (1.005, 1.7))
    drawing.add("a_n.met1", "met1", (1.24, 1.0), (1.29, 1.7))
    drawing.add("a_n.cut", "mcon", (1.245, 1.1), (1.285, 1.3))
    with pytest.raises(ConnectError, match="short between A_N, CLK"):
        extract(tmp_path, drawing)


def test_label_off_every_shape_fails(tmp_path):
    drawing = Drawing().label("A", "li1.label", "A", (0.675, 1.55))  # over the met1 jumper only
    with pytest.raises(ConnectError, match="label A at \\(0.675, 1.550\\) lies on no li1 shape"):
        extract(tmp_path, drawing)


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    library.new_cell("first")
    library.new_cell("second")
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(ConnectError, match="expected one top cell"):
        connect.extract(tmp_path / "two.gds")


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(ConnectError, match="cannot read GDS"):
        connect.extract(garbled)
    with pytest.raises(ConnectError, match="cannot read GDS"):
        connect.extract(tmp_path / "absent.gds")


# DEVICE AREAS

def flipped(drawing):
    """Reflect the drawing left to right, so every strip's regions come in the other order."""
    drawing.shapes = {key: (layer, [(round(NAND_WIDTH - x, 3), y) for x, y in points])
                      for key, (layer, points) in drawing.shapes.items()}
    drawing.labels = {key: (layer, text, (round(NAND_WIDTH - x, 3), y))
                      for key, (layer, text, (x, y)) in drawing.labels.items()}
    return drawing


def device_areas(tmp_path, drawing, net, flip=False):
    nets = connect.extract((flipped(drawing) if flip else drawing).write(tmp_path / "cell.gds"))
    return connect.device_areas(nets, net)


@pytest.mark.parametrize("flip", [False, True])
def test_pin_on_two_gates_sums_both(tmp_path, flip):
    assert device_areas(tmp_path, nand(), "A", flip) == pytest.approx((0.15 * 0.65 + 0.15 * 1.0, 0))
    assert device_areas(tmp_path, nand(), "B", flip) == pytest.approx((0.2 * 0.65 + 0.2 * 1.0, 0))


@pytest.mark.parametrize("flip", [False, True])
def test_output_diffusion_sums_its_regions(tmp_path, flip):
    assert device_areas(tmp_path, nand(), "Y", flip) == pytest.approx((0, 0.3 * 0.65 + 0.35 * 1.0))


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("corner, area", [
    ((0.74, 0.54), 0.35 * 0.65),  # middle nfet region
    ((1.315, 0.54), 0.4 * 0.65),  # right nfet region
    ((0.215, 1.915), 0.4 * 1.0),  # left pfet region
    ((1.24, 1.915), 0.25 * 1.0),  # right pfet region
])
def test_contact_takes_only_its_own_region(tmp_path, flip, corner, area):
    x, y = corner
    drawing = nand().add("P.licon", "licon", (x, y), (x + 0.17, y + 0.17))
    drawing.add("P.li1", "li1", (x - 0.04, y - 0.04), (x + 0.21, y + 0.21))
    drawing.label("P", "li1.label", "P", (x + 0.085, y + 0.085))
    assert device_areas(tmp_path, drawing, "P", flip) == pytest.approx((0, area))


def test_gate_pad_drawn_apart_from_the_gate(tmp_path):
    drawing = nand()
    layer, points = drawing.shapes["A.gate"]
    drawing.shapes["A.gate"] = (layer, [(x, max(y, 0.0)) for x, y in points])  # now only abuts its pad
    assert device_areas(tmp_path, drawing, "A") == pytest.approx((0.15 * 0.65 + 0.15 * 1.0, 0))
    drawing.move("A.gate", dy=GRID)
    assert device_areas(tmp_path, drawing, "A") == (0, 0)


def test_li1_without_licon_reaches_nothing(tmp_path):
    drawing = nand()
    del drawing.shapes["Y.n.licon"], drawing.shapes["Y.p.licon"]
    assert device_areas(tmp_path, drawing, "Y") == (0, 0)


def magic_areas(path):
    """Sum W L over the gates and AD or AS over the terminals of each net in a Magic netlist."""
    gates, regions = {}, {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        drain, gate, source = fields[1:4]
        values = {key: float(value) for key, value in (field.split("=") for field in fields[6:])}
        gates[gate] = gates.get(gate, 0.0) + values["w"] * values["l"]
        regions[drain] = regions.get(drain, 0.0) + values["ad"]
        regions[source] = regions.get(source, 0.0) + values["as"]
    return gates, regions


def test_areas_agree_with_magic(tmp_path):
    gates, regions = magic_areas(CASES / "nand_case.spice")
    assert set(gates) == {"A", "B"}
    nets = connect.extract(nand().write(tmp_path / "nand_case.gds"))
    for net in ("A", "B", "Y"):
        gate, diffusion = connect.device_areas(nets, net)
        assert gate == pytest.approx(gates.get(net, 0.0), rel=0.01, abs=1e-6)
        assert diffusion == pytest.approx(regions.get(net, 0.0), rel=0.01, abs=1e-6)
    assert regions["Y"] == pytest.approx(0.545)


# KIT ON THIS MACHINE

def test_kit_cell_nets_match_kit_pins(tmp_path):
    paths = kitedges.kit_paths()
    cell = kitedges.read_library(paths["gds"])["sky130_fd_sc_hd__and2_1"]
    library = gdstk.Library()
    library.add(cell.copy(cell.name))
    library.write_gds(str(tmp_path / "and2.gds"))
    nets = connect.extract(tmp_path / "and2.gds")

    macro = kitedges.blocks(paths["lef"].read_text(), "MACRO")["sky130_fd_sc_hd__and2_1"]
    pins = kitedges.blocks(macro, "PIN")
    for pin in ("A", "B", "X"):
        rects = kitedges.read_pin_rects(pins[pin], pin)["li1"]
        boxes = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]
        assert connect.area(nets.shapes(pin, "li1")) == pytest.approx(connect.area(boxes), abs=1e-6)
    for rail in ("VGND", "VPWR"):
        assert connect.area(nets.shapes(rail, "met1")) == pytest.approx(2.3 * 0.48, abs=1e-6)


# GATE NETS

def gate_layout(tmp_path, second_gate=False):
    """An inverter-like strip: X's contact between one or two gates whose poly reaches li1 above."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("gates")

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    diff, poly, licon, li1 = (65, 20), (66, 20), (66, 44), (67, 20)
    box(diff, -0.8, 0.0, 0.8, 0.4)
    box(licon, 0.0, 0.1, 0.17, 0.27)
    box(li1, 0.0, 0.0, 0.17, 0.6)
    top.add(gdstk.Label("X", (0.08, 0.5), layer=67, texttype=5))
    box(licon, 0.55, 0.1, 0.72, 0.27)
    box(li1, 0.55, -0.2, 0.72, 0.6)
    top.add(gdstk.Label("VGND", (0.6, 0.5), layer=67, texttype=5))
    gates = [(0.3, 0.45, 0.25, 0.6)] + ([(-0.45, -0.3, -0.6, -0.25)] if second_gate else [])
    for x0, x1, pad0, pad1 in gates:
        box(poly, x0, -0.2, x1, 1.2)
        box(poly, min(x0, pad0), 0.9, max(x1, pad1), 1.2)
        box(licon, min(x0, pad0) + 0.03, 0.97, min(x0, pad0) + 0.2, 1.14)
        box(li1, min(x0, pad0), 0.9, max(x1, pad1), 1.2)
    path = tmp_path / "gates.gds"
    library.write_gds(path)
    return path


def inverter(gate="OUT_T", second=None):
    devices = [Device("MN", "nfet_01v8", "sky130_fd_pr__nfet_01v8", "X", gate, "VGND", "VNB", 0.42, 0.15)]
    if second:
        devices.append(Device("MP", "nfet_01v8", "sky130_fd_pr__nfet_01v8", "X", second, "VGND", "VNB", 0.42, 0.15))
    return devices


def test_gate_beside_a_labelled_drain_is_named(tmp_path):
    nets = connect.extract(gate_layout(tmp_path))
    assert len(nets.unnamed) == 1
    named = connect.name_gates(nets, inverter())
    assert named.unnamed == []
    assert counts(named.named["OUT_T"]) == {"li1": 1}
    assert named.islands["OUT_T"] == 1
    assert "OUT_T" not in nets.named


def test_gate_is_not_named_when_the_devices_disagree(tmp_path):
    nets = connect.extract(gate_layout(tmp_path))
    named = connect.name_gates(nets, inverter(second="CLK"))
    assert "OUT_T" not in named.named and "CLK" not in named.named
    assert len(named.unnamed) == 1


def test_gates_reaching_two_nodes_fail(tmp_path):
    nets = connect.extract(gate_layout(tmp_path, second_gate=True))
    with pytest.raises(ConnectError, match="the gates beside X reach 2 unlabelled nodes, so OUT_T cannot be named"):
        connect.name_gates(nets, inverter())
