import gdstk
import pytest

from ondrip import licon15

LICON = (0.265, 0.805, 0.435, 0.975)  # um, off the round figures on purpose
POLY = (0.185, 0.725, 0.515, 1.055)


def grown(left, bottom=None, right=None, top=None):
    x0, y0, x1, y1 = LICON
    bottom, right, top = (left if side is None else side for side in (bottom, right, top))
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


def write(path, shapes, offset=None):
    cell = gdstk.Cell("probe")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    if offset:
        top = gdstk.Cell("block")
        top.add(gdstk.Reference(cell, offset))
        library.add(top)
    library.write_gds(str(path))
    return path


def poly_licon(*npc):
    return [(licon15.POLY, POLY), (licon15.LICON, LICON)] + [(licon15.NPC, box) for box in npc]


# ENCLOSURE

def test_short_enclosure_fails(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.09)))
    assert licon15.main([str(path)]) == 1
    printed = capsys.readouterr().out
    assert "probe: poly licon at (0.265, 0.805) um, npc encloses it by 0.090 um, 4 of 4 sides short" in printed
    assert "1 of 1 poly licons (4 sides)" in printed


def test_exact_enclosure_passes(tmp_path):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10)))
    assert licon15.main([str(path)]) == 0


def test_one_short_side_fails(tmp_path):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10, top=0.09)))
    [result] = licon15.check_file(path)
    assert [(violation.enclosure, violation.short_sides) for violation in result.violations] == [(90, 1)]


def test_merged_npc_passes(tmp_path):
    x0, y0, x1, y1 = grown(0.10)
    halves = (x0, y0, 0.35, y1), (0.35, y0, x1, y1)
    path = write(tmp_path / "cell.gds", poly_licon(*halves))
    assert licon15.main([str(path)]) == 0


def test_subcell_is_flattened(tmp_path, capsys):
    path = write(tmp_path / "block.gds", poly_licon(grown(0.09)), offset=(10, 20))
    assert licon15.main([str(path)]) == 1
    assert "block: poly licon at (10.265, 20.805) um" in capsys.readouterr().out


def test_diffusion_licon_is_not_counted(tmp_path):
    diffusion = [(licon15.DIFF, (2.0, 0.5, 2.6, 1.3)), (licon15.LICON, (2.2, 0.8, 2.37, 0.97))]
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10)) + diffusion)
    [result] = licon15.check_file(path)
    assert (result.checked, result.violations) == (1, [])


# NOTHING CHECKED

def test_missing_gds_fails(tmp_path, capsys):
    assert licon15.main([str(tmp_path / "none.gds")]) == 1
    assert "FAIL, no such GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(licon15.Licon15Error, match="cannot read"):
        licon15.check_file(path)
    assert licon15.main([str(path)]) == 1


def test_no_poly_licon_fails(tmp_path, capsys):
    shapes = [(licon15.DIFF, (0.0, 0.0, 0.6, 0.8)), (licon15.LICON, (0.2, 0.3, 0.37, 0.47)), (licon15.POLY, POLY)]
    path = write(tmp_path / "cell.gds", shapes)
    assert licon15.main([str(path)]) == 1
    assert "no poly licon in probe" in capsys.readouterr().out
