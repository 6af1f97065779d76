import gdstk
import pytest

from ondrip.layout import polylicon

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
    return [(polylicon.POLY, POLY), (polylicon.LICON, LICON)] + [(polylicon.NPC, box) for box in npc]


# ENCLOSURE

def test_short_enclosure_fails(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.09)))
    assert polylicon.main([str(path)]) == 1
    printed = capsys.readouterr().out
    assert "probe: poly licon at (0.265, 0.805) um, npc encloses it by 0.090 um, 4 of 4 sides short" in printed
    assert "1 of 1 poly licons (4 sides)" in printed


def test_exact_enclosure_passes(tmp_path):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10)))
    assert polylicon.main([str(path)]) == 0


def test_one_short_side_fails(tmp_path):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10, top=0.09)))
    [result] = polylicon.check_file(path)
    assert [(violation.enclosure, violation.short_sides) for violation in result.violations] == [(90, 1)]


def test_merged_npc_passes(tmp_path):
    x0, y0, x1, y1 = grown(0.10)
    halves = (x0, y0, 0.35, y1), (0.35, y0, x1, y1)
    path = write(tmp_path / "cell.gds", poly_licon(*halves))
    assert polylicon.main([str(path)]) == 0


def test_subcell_is_flattened(tmp_path, capsys):
    path = write(tmp_path / "block.gds", poly_licon(grown(0.09)), offset=(10, 20))
    assert polylicon.main([str(path)]) == 1
    assert "block: poly licon at (10.265, 20.805) um" in capsys.readouterr().out


def test_diffusion_licon_is_not_counted(tmp_path):
    diffusion = [(polylicon.DIFF, (2.0, 0.5, 2.6, 1.3)), (polylicon.LICON, (2.2, 0.8, 2.37, 0.97))]
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10)) + diffusion)
    [result] = polylicon.check_file(path)
    assert (result.checked, result.violations) == (1, [])


# NOTHING CHECKED

def test_missing_gds_fails(tmp_path, capsys):
    assert polylicon.main([str(tmp_path / "none.gds")]) == 1
    assert "FAIL, no such GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(polylicon.PolyLiconError, match="cannot read"):
        polylicon.check_file(path)
    assert polylicon.main([str(path)]) == 1


def test_no_poly_licon_fails(tmp_path, capsys):
    shapes = [(polylicon.DIFF, (0.0, 0.0, 0.6, 0.8)), (polylicon.LICON, (0.2, 0.3, 0.37, 0.47)), (polylicon.POLY, POLY)]
    path = write(tmp_path / "cell.gds", shapes)
    assert polylicon.main([str(path)]) == 1
    assert "no poly licon in probe" in capsys.readouterr().out


# SPACING TO DIFFUSION

def diffusion_below(gap):
    x0, y0, x1, _ = LICON
    return (polylicon.DIFF, (x0 - 0.2, y0 - gap - 0.4, x1 + 0.2, y0 - gap))


def test_licon_at_the_spacing_passes(tmp_path):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10)) + [diffusion_below(0.19)])
    assert polylicon.main([str(path)]) == 0


def test_licon_inside_the_spacing_fails(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", poly_licon(grown(0.10)) + [diffusion_below(0.18)])
    assert polylicon.main([str(path)]) == 1
    assert "poly licon at (0.265, 0.805) um lies 0.180 um from diffusion" in capsys.readouterr().out


def test_spacing_is_measured_across_a_corner(tmp_path):
    x0, y0, _, _ = LICON
    corner = (polylicon.DIFF, (x0 - 0.5, y0 - 0.5, x0 - 0.13, y0 - 0.13))
    [result] = polylicon.check_file(write(tmp_path / "cell.gds", poly_licon(grown(0.10)) + [corner]))
    assert [item.spacing for item in result.crowded] == [183]
