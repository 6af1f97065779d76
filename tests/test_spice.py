import os

import numpy as np
import pytest

from ondrip import spice


def raw_bytes(names, table, points=None):
    header = [
        "Title: case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def test_read_raw(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(raw_bytes(["time", "V(X)", "i(vdd)"], [[0.0, 0.0, 1e-6], [1e-9, 1.8, 2e-6]]))
    raw = spice.read_raw(path)
    assert list(raw) == ["time", "v(x)", "i(vdd)"]
    assert raw["v(x)"].tolist() == [0.0, 1.8]
    assert raw["i(vdd)"][1] == 2e-6


def test_read_raw_cut_short(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_bytes(["time", "v(x)"], [[0.0, 0.0]], points=3))
    with pytest.raises(spice.SpiceError, match="ends after 1 of 3 points"):
        spice.read_raw(path)


def test_read_raw_missing_or_text(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_raw(tmp_path / "none.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: case\nValues:\n 0 0\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.read_raw(text)


def test_read_raw_without_counts(tmp_path):
    path = tmp_path / "counts.raw"
    path.write_bytes(b"Title: case\nFlags: real\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(8))
    with pytest.raises(spice.SpiceError, match="no variable or point count"):
        spice.read_raw(path)


def test_library_name():
    assert spice.Corner("tt", "tt", 1.8, 25).library == "ondrip__tt_025C_1v80"
    assert spice.Corner("ss", "ss", 1.6, 100).library == "ondrip__ss_100C_1v60"


def test_header_needs_models(tmp_path):
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.header(spice.Corner("tt", "tt", 1.8, 25), tmp_path)


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.header(spice.Corner("tt", "tt", 1.8, 25))


def test_run_reports_errors(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.000000e-01" in spice.run(good, tmp_path / "good", "divider")
    bad = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(bad, tmp_path / "bad", "divider")


# PIPE SESSION

FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
for line in sys.stdin:
    line = line.strip()
    print(f"ngspice 1 -> {line}", flush=True)
    if line == "quit":
        break
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("alter") and len(line) > 200:
        print("alter: too many args.", flush=True)
    elif line == "crash":
        sys.exit(3)
    elif line.startswith("tran"):
        print("Error: timestep too small", flush=True)
    else:
        print(f"done {line}", flush=True)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return tmp_path / "run"


def test_session_reads_each_command_up_to_its_marker(fake_ngspice):
    with spice.Session("title\n.end\n", fake_ngspice, "case") as session:
        assert session.command("print v(x)") == ["ngspice 1 -> print v(x)\n", "done print v(x)\n",
                                                  "ngspice 1 -> echo ondrip_done_2\n"]
        assert session.command("destroy all")[1] == "done destroy all\n"
    assert (fake_ngspice / "case.sp").read_text() == "title\n.end\n"
    assert "done destroy all" in (fake_ngspice / "case.log").read_text()


def test_session_fails_on_an_error_line_a_refused_alter_and_an_early_end(fake_ngspice):
    with spice.Session("title\n.end\n", fake_ngspice, "case") as session:
        with pytest.raises(spice.SpiceError, match="timestep too small"):
            session.command("tran 1p 1n")
        with pytest.raises(spice.SpiceError, match="too many args"):
            session.command("alter @v1[pwl] = [ " + "0 " * 200 + "]")
        with pytest.raises(spice.SpiceError, match="ended during: crash"):
            session.command("crash")
