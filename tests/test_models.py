import time
from pathlib import Path

import pytest

from ondrip import balance, characterise, size, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "sabl_and2_1"
ORDER = [3, 0, 1, 2, 3]  # a start-up cycle and four measured ones


# SECTION READER

def library(tmp_path, text):
    models = tmp_path / spice.MODELS
    models.parent.mkdir(parents=True)
    models.write_text(text)
    return models


def test_section_becomes_absolute_includes(tmp_path):
    models = library(tmp_path, "* kit\n.lib tt\n.param MC_MM_SWITCH=0\n\n* models\n.include continuous/a.spice\n"
                               ".endl tt\n.lib ss\n.include continuous/b.spice\n.endl ss\n")
    text = spice.header(spice.Corner("tt", "tt", 1.8, 25), tmp_path)
    assert text.splitlines() == [".param MC_MM_SWITCH=0", f".include {models.parent}/continuous/a.spice",
                                 ".temp 25", ".param vdd=1.8"]


def test_mismatch_section_and_seed(tmp_path):
    library(tmp_path, ".lib tt\n.include t.spice\n.endl tt\n.lib tt_mm\n.param MC_MM_SWITCH=1\n"
                      ".include m.spice\n.endl tt_mm\n")
    lines = spice.header(spice.Corner("tt", "tt", 1.8, 25), tmp_path, seed=3).splitlines()
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert lines[1].endswith("/m.spice")
    assert ".option seed=3" in lines


def test_library_line_on_request(tmp_path):
    models = library(tmp_path, ".lib ss\n.include s.spice\n.endl ss\n")
    text = spice.header(spice.Corner("ss", "ss", 1.6, 100), tmp_path, library=True)
    assert text.splitlines()[0] == f".lib {models} ss"


@pytest.mark.parametrize("text, message", [
    (".lib ff\n.include f.spice\n.endl ff\n", "no complete section tt"),
    (".lib tt\n.include t.spice\n", "no complete section tt"),
    (".lib tt\n.param x=1\n.endl tt\n", "includes no model file"),
    (".lib tt\n.model n nmos\n.endl tt\n", "not read"),
    (".lib tt\n.lib other.spice ss\n.endl tt\n", "not read"),
])
def test_section_refused(tmp_path, text, message):
    library(tmp_path, text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.header(spice.Corner("tt", "tt", 1.8, 25), tmp_path)


# BOTH WAYS ON THE EXTRACTED CELL
# The same short balance transient runs with a .lib line and with the section's .include lines,
# and every printed cycle energy must agree to the last digit.

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    space = size.read_space(CELL, ROOT)
    task = size.Task(CELL, 0, space.base(), str(ROOT), str(folder), str(ROOT))
    cell, _ = size.draw_candidate(space, task, folder)
    return cell, size.extract_candidate(space, task, folder), folder


def short_run(cell, netlist, corner, folder, library_line):
    edges = balance.rail_edges(cell, balance.driver_edges(balance.corner_library(size.CONFIG, corner.name, ROOT)),
                               "direct")
    sources, timeline = balance.stimulus(cell, ORDER, edges)
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text(spice.header(corner, library=library_line))
    transient = balance.Transient("direct", sources, timeline)
    started = time.monotonic()
    spice.run(balance.deck(cell, header, netlist.resolve(), [transient], corner.vdd), folder, "balance")
    seconds = time.monotonic() - started
    waves = characterise.Waves(spice.read_raw(folder / "balance0.raw"), corner.vdd, folder.name)
    measured = balance.measure(cell, waves, timeline)
    printed = [f"{value:.6g}" for value in measured.supply + measured.every_source]
    return printed, seconds


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_include_lines_print_the_same_energies(extracted, corner_name):
    cell, netlist, folder = extracted
    corner = characterise.read_corner(ROOT / size.LIMITS, corner_name)
    included, included_s = short_run(cell, netlist, corner, folder / f"{corner_name}_include", False)
    whole, whole_s = short_run(cell, netlist, corner, folder / f"{corner_name}_lib", True)
    print(f"{corner_name}: .include lines {included_s:.2f} s, .lib line {whole_s:.2f} s, "
          f"{len(ORDER)} cycles")
    assert len(included) == 2 * len(ORDER)
    assert included == whole
