import pytest

from ondrip.layout import mirror
from ondrip.layout.mirror import LayerResult, MirrorError
from tests.cases.layouts import Drawing

GRID = 0.005


def results(comparison):
    return {result.layer: result for result in comparison.layers}


def failing(comparison):
    return [result.layer for result in comparison.layers if not result.passed]


# SYMMETRIC PAIRS

def test_symmetric_pair_passes(tmp_path, capsys):
    path = Drawing().write(tmp_path / "cell.gds")
    comparison = mirror.compare(path)
    assert comparison.passed
    assert comparison.centre == pytest.approx(0.92)
    layers = results(comparison)
    assert layers["li1"].first_area == pytest.approx(layers["li1"].second_area)
    assert layers["licon"].first_area == pytest.approx(0.0289)
    assert layers["diff"].first_area == pytest.approx(0.105)

    report = tmp_path / "mirror.txt"
    assert mirror.main([str(path), "--report", str(report)]) == 0
    printed = capsys.readouterr().out
    assert "mirror X/X_N: pass" in printed
    assert report.read_text() == printed


def test_other_pair_passes(tmp_path):
    path = Drawing().write(tmp_path / "cell.gds")
    assert mirror.main([str(path), "--pair", "NX", "NY"]) == 0


# ASYMMETRIC PAIRS

@pytest.mark.parametrize("moved, dx", [("X_N.strap", GRID), ("X.strap", -GRID)])
def test_strap_moved_one_grid_step_fails(tmp_path, capsys, moved, dx):
    path = Drawing().move(moved, dx=dx).write(tmp_path / "cell.gds")
    comparison = mirror.compare(path)
    assert failing(comparison) == ["li1"]
    li1 = results(comparison)["li1"]
    assert li1.xor_area == pytest.approx(2 * GRID * 0.2, abs=1e-6)
    assert li1.offset == pytest.approx(GRID)
    assert mirror.main([str(path)]) == 1
    assert "mirror X/X_N: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("side, low", [("X", (0.6, 2.35)), ("X_N", (1.235, 2.35))])
def test_extra_shape_on_either_side_fails(tmp_path, side, low):
    high = (low[0] + GRID, low[1] + GRID)  # one grid square, abutting the strap end
    path = Drawing().add(f"{side}.extra", "li1", low, high).write(tmp_path / "cell.gds")
    comparison = mirror.compare(path)
    assert failing(comparison) == ["li1"]
    li1 = results(comparison)["li1"]
    assert li1.xor_area == pytest.approx(GRID * GRID, rel=1e-3)
    assert li1.offset == pytest.approx(GRID)


@pytest.mark.parametrize("moved", ["X_N.diff", "X.diff"])
def test_diffusion_under_the_net_is_compared(tmp_path, moved):
    path = Drawing().move(moved, dy=GRID).write(tmp_path / "cell.gds")
    assert failing(mirror.compare(path)) == ["diff"]


def test_missing_mcon_fails(tmp_path):
    drawing = Drawing()
    del drawing.shapes["X_N.mcon"]
    comparison = mirror.compare(drawing.write(tmp_path / "cell.gds"))
    assert failing(comparison) == ["mcon", "met1"]
    assert results(comparison)["mcon"].offset == float("inf")


def test_tolerance_limit():
    assert LayerResult("li1", 1.0, 1.0, mirror.TOLERANCE, 0.0).passed
    assert not LayerResult("li1", 1.0, 1.0, 1.01 * mirror.TOLERANCE, 0.0).passed


# BAD INPUT

def test_missing_label_fails(tmp_path, capsys):
    drawing = Drawing()
    del drawing.labels["X_N"]
    path = drawing.write(tmp_path / "cell.gds")
    with pytest.raises(MirrorError, match="net X_N has no labelled shape"):
        mirror.compare(path)
    assert mirror.main([str(path)]) == 1
    assert "net X_N has no labelled shape" in capsys.readouterr().err


def test_missing_cell_box_fails(tmp_path, capsys):
    drawing = Drawing()
    del drawing.shapes["box"]
    report = tmp_path / "mirror.txt"
    assert mirror.main([str(drawing.write(tmp_path / "cell.gds")), "--report", str(report)]) == 1
    assert "no areaid.standardc box" in capsys.readouterr().err
    assert "FAIL" in report.read_text()


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    assert mirror.main([str(garbled)]) == 1
    assert mirror.main([str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().err.count("cannot read GDS") == 2
