import gdstk
import pytest

from ondrip import build
from ondrip.layout import pins


def cell_gds(path, pin_boxes, met1_boxes=(), met2_boxes=()):
    top = gdstk.Cell("pin_case")
    for name, (x0, y0, x1, y1) in pin_boxes:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=67, datatype=16))
        top.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=67, texttype=5))
    for x0, y0, x1, y1 in met1_boxes:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=68, datatype=20))
    for x0, y0, x1, y1 in met2_boxes:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=69, datatype=20))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(path))
    return path


def run(path):
    return pins.access(*pins.read(path)[1:])


# A met2 wire across the pin column, below the row at 1.87 um: a via there has a pad 0.13 um
# high when it is long in x, so met2 whose top is 0.14 um under it leaves the row free.
VIA_BOTTOM = 1870 - pins.VIA_PADS[0][1]


# A column-3 pin (x = 1.61 um) spanning the rows at 1.87 and 2.21 um.
PIN = ("A", (1525, 1785, 1695, 2295))


def test_two_free_rows_pass(tmp_path):
    result, = run(cell_gds(tmp_path / "a.gds", [PIN]))
    assert result.column == 3 and result.rows == [1870, 2210] and result.passed


def test_one_free_row_fails(tmp_path):
    short = ("A", (1525, 1785, 1695, 2290))
    result, = run(cell_gds(tmp_path / "a.gds", [short]))
    assert result.rows == [1870] and not result.passed


def test_met1_at_the_spacing_leaves_the_row_free(tmp_path):
    clear = 1870 - pins.PAD_Y - pins.MET1_SPACE
    result, = run(cell_gds(tmp_path / "a.gds", [PIN], [(1000, clear - 140, 2200, clear)]))
    assert result.rows == [1870, 2210]


def test_met1_inside_the_spacing_blocks_the_row(tmp_path):
    clear = 1870 - pins.PAD_Y - pins.MET1_SPACE
    result, = run(cell_gds(tmp_path / "a.gds", [PIN], [(1000, clear - 135, 2200, clear + 5)]))
    assert result.rows == [2210] and not result.passed


def test_met2_at_the_spacing_under_the_via_leaves_the_row_free(tmp_path):
    top = VIA_BOTTOM - pins.MET2_SPACE
    result, = run(cell_gds(tmp_path / "a.gds", [PIN], met2_boxes=[(1000, top - 140, 2200, top)]))
    assert result.rows == [1870, 2210]


def test_met2_inside_the_spacing_blocks_the_via(tmp_path):
    top = VIA_BOTTOM - pins.MET2_SPACE + 5
    result, = run(cell_gds(tmp_path / "a.gds", [PIN], met2_boxes=[(1000, top - 140, 2200, top)]))
    assert result.rows == [2210] and not result.passed


def test_pin_off_the_grid_fails(tmp_path):
    off = ("A", (1530, 1785, 1700, 2295))
    result, = run(cell_gds(tmp_path / "a.gds", [off]))
    assert result.column is None and not result.passed


@pytest.mark.parametrize("blocked", [3, 4])
def test_the_column_with_more_free_rows_is_taken(tmp_path, blocked):
    wide = ("A", (1525, 1785, 2155, 2295))
    x = pins.column_x(blocked)
    result, = run(cell_gds(tmp_path / "a.gds", [wide], [(x - 100, 2180, x + 100, 2240)]))
    assert result.column == 7 - blocked and len(result.rows) == 2


def test_missing_gds_fails(tmp_path):
    with pytest.raises(pins.PinError, match="no GDS"):
        pins.read(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a gds file")
    with pytest.raises(pins.PinError):
        pins.read(path)


def test_cell_without_pins_fails(tmp_path):
    path = cell_gds(tmp_path / "a.gds", [], [(0, 0, 100, 100)])
    with pytest.raises(pins.PinError, match="no labelled li1 pin"):
        run(path)


def test_every_pin_of_the_drawn_cell_has_two_free_rows(tmp_path):
    paths = build.build("sabl_and2_1", out=tmp_path / "build")
    results = run(paths["gds"])
    assert {result.pin for result in results} == {"A", "A_N", "B", "B_N", "CLK", "X", "X_N"}
    assert all(result.passed for result in results)


def test_merged_met1_blocks_only_where_it_lies(tmp_path):
    # An L of met1 whose corner lies far from the pin: its bounding box would cover the pin's rows.
    path = tmp_path / "l.gds"
    top = gdstk.Cell("pin_case")
    x0, y0, x1, y1 = PIN[1]
    top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=67, datatype=16))
    top.add(gdstk.Label("A", ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=67, texttype=5))
    top.add(gdstk.Polygon([(0.0, 1.46), (3.0, 1.46), (3.0, 2.4), (2.86, 2.4), (2.86, 1.6), (0.0, 1.6)],
                          layer=68, datatype=20))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(path))
    result, = run(path)
    assert result.rows == [1870, 2210]
