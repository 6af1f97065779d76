import gdstk
import pytest

from ondrip import connect, kitedges
from ondrip.connect import ConnectError
from tests.cases.layouts import Drawing

GRID = 0.005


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
