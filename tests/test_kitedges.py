from pathlib import Path

import gdstk
import pytest

from ondrip.layout import kitedges
from ondrip.layout.kitedges import KitError

CASES = Path(__file__).parent / "cases" / "kitedges"
INV, AND2, NAND2 = kitedges.LOGIC_CELLS
TAP = kitedges.TAP_CELL
WIDTHS = {INV: 1.38, AND2: 2.30, NAND2: 1.38, TAP: 0.46}


# SMALL KIT

def logic_shapes(width):
    return {
        "nwell": [((-0.19, 1.305), (width + 0.19, 2.91))],
        "nsdm": [((0, -0.19), (width, 1.015))],
        "psdm": [((0, 1.355), (width, 2.91))],
        "hvtp": [((0, 1.25), (width, 2.72))],
        "areaid.standardc": [((0, 0), (width, 2.72))],
        "li1": [((0, -0.085), (width, 0.085)), ((0, 2.635), (width, 2.805))],
    }


def tap_shapes(width):
    shapes = logic_shapes(width)
    shapes["nsdm"] = [((0, -0.19), (width, 0.19)), ((0, 1.395), (width, 2.53))]
    shapes["psdm"] = [((0, 0.19), (width, 0.975)), ((0, 2.53), (width, 2.91))]
    return shapes


def write_kit(tmp_path, changes=None, lef="cells.lef", tlef="site.tlef"):
    library = gdstk.Library()
    for name, width in WIDTHS.items():
        shapes = tap_shapes(width) if name == TAP else logic_shapes(width)
        shapes.update((changes or {}).get(name, {}))
        cell = library.new_cell(name)
        for layer_name, boxes in shapes.items():
            layer = kitedges.LAYERS[layer_name]
            rectangles = [gdstk.rectangle(*box) for box in boxes or []]
            if name == AND2 and layer_name == "li1":
                # strap merged into the ground rail, as the kit draws it
                rectangles.append(gdstk.rectangle((0.3, 0.0), (0.6, 0.5)))
            cell.add(*gdstk.boolean(rectangles, [], "or", layer=layer.number, datatype=layer.datatype))
    gds = tmp_path / "cells.gds"
    library.write_gds(gds)
    return {"lef": CASES / lef, "tlef": CASES / tlef, "gds": gds}


def nwell(width, bottom=1.305, right=0.19):
    return {"nwell": [((-0.19, bottom), (width + right, 2.91))]}


# KIT ON THIS MACHINE

def test_committed_file_matches_kit():
    paths = kitedges.kit_paths()
    committed = kitedges.EDGES_FILE.read_text()
    assert committed.splitlines()[0] == kitedges.HEADER.strip()
    assert committed == kitedges.render(kitedges.read_kit(paths))
    assert kitedges.main(["--check"]) == 0
    assert kitedges.load()["height"] == 2.72


def test_check_flags_stale_file(tmp_path, capsys):
    stale = tmp_path / "kit_edges.yaml"
    stale.write_text(kitedges.EDGES_FILE.read_text().replace("1.305", "1.3"))
    assert kitedges.main(["--check"], edges_file=stale) == 1
    assert "kit_edges.yaml differs from the kit" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="not found"):
        kitedges.kit_paths(tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kitedges.kit_paths()


# SMALL KIT CASES

def test_small_kit_reads(tmp_path):
    edges = kitedges.read_kit(write_kit(tmp_path))
    assert (edges["site_width"], edges["height"]) == (0.46, 2.72)
    assert edges["layers"]["nwell"] == {
        "gds": [64, 20],
        "y": [1.305, 2.91],
        "overhang": {"left": 0.19, "right": 0.19},
    }
    assert edges["layers"]["nsdm"]["y"] == [-0.19, 1.015]
    assert edges["rails"]["VGND"]["li1"]["y"] == [-0.085, 0.085]
    assert edges["rails"]["VPWR"]["met1"]["y"] == [2.48, 2.96]


def test_garbled_size_fails(tmp_path):
    with pytest.raises(KitError, match=r"cannot parse 'SIZE 1\.380 2\.720 ;'"):
        kitedges.read_kit(write_kit(tmp_path, lef="garbled_size.lef"))


def test_missing_site_fails(tmp_path):
    with pytest.raises(KitError, match="SITE unithd is defined in neither"):
        kitedges.read_kit(write_kit(tmp_path, tlef="cells.lef"))


@pytest.mark.parametrize("first, second", [(1.31, 1.305), (1.305, 1.31)])
def test_unequal_nwell_fails(tmp_path, first, second):
    changes = {INV: nwell(WIDTHS[INV], bottom=first), AND2: nwell(WIDTHS[AND2], bottom=second)}
    with pytest.raises(KitError, match="nwell edges disagree"):
        kitedges.read_kit(write_kit(tmp_path, changes))


@pytest.mark.parametrize("first, second", [(0.195, 0.19), (0.19, 0.195)])
def test_unequal_overhang_fails(tmp_path, first, second):
    changes = {INV: nwell(WIDTHS[INV], right=first), AND2: nwell(WIDTHS[AND2], right=second)}
    with pytest.raises(KitError, match="nwell edges disagree"):
        kitedges.read_kit(write_kit(tmp_path, changes))


def test_tap_nwell_must_agree(tmp_path):
    with pytest.raises(KitError, match="nwell edges disagree"):
        kitedges.read_kit(write_kit(tmp_path, {TAP: nwell(WIDTHS[TAP], bottom=1.3)}))


def test_missing_layer_fails(tmp_path):
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__nand2_1 hvtp \(78/44\) is missing"):
        kitedges.read_kit(write_kit(tmp_path, {NAND2: {"hvtp": None}}))


def test_short_rail_fails(tmp_path):
    short = {"li1": [((0, -0.085), (1.38, 0.085)), ((0, 2.635), (1.375, 2.805))]}
    with pytest.raises(KitError, match="no full-width rail at y = 2.720"):
        kitedges.read_kit(write_kit(tmp_path, {NAND2: short}))
