from pathlib import Path

from ondrip import netlist, topology

ROOT = Path(__file__).resolve().parents[1]


def read_cdl(text):
    lines = text.splitlines()
    header, footer = lines[0].split(), lines[-1].split()
    devices = {}
    for line in lines[1:-1]:
        name, drain, gate, source, body, model, width, length = line.split()
        devices[name] = (drain, gate, source, body, model, float(width[2:]), float(length[2:]))
    return header, footer, devices


def test_round_trip():
    cell = topology.load("sabl_and2_1", ROOT)
    header, footer, devices = read_cdl(netlist.cdl_text(cell))
    assert header == [".SUBCKT", "sabl_and2_1", *cell.ports]
    assert header[2:] == "A A_N B B_N CLK X X_N VGND VNB VPB VPWR".split()
    assert footer == [".ENDS", "sabl_and2_1"]
    assert list(devices) == [device.name for device in cell.devices]
    for device in cell.devices:
        assert devices[device.name] == (device.drain, device.gate, device.source, device.body, device.model, device.width, device.length)
    assert devices["MIPT"][4] == "sky130_fd_pr__pfet_01v8_hvt"
    assert devices["MINT"][4] == "sky130_fd_pr__nfet_01v8"


def test_numbers_without_noise():
    assert netlist.number(0.1 + 0.32) == "0.42"
    assert netlist.number(0.65) == "0.65"
    assert netlist.number(1.0) == "1"


def test_main_writes_file(tmp_path):
    output = tmp_path / "cdl" / "sabl_and2_1.cdl"
    assert netlist.main(["sabl_and2_1", str(output), "--root", str(ROOT)]) == 0
    assert output.read_text() == netlist.cdl_text(topology.load("sabl_and2_1", ROOT))


def test_main_missing_cell(tmp_path, capsys):
    assert netlist.main(["sabl_nocell_1", str(tmp_path / "out.cdl"), "--root", str(ROOT)]) == 1
    assert "sabl_nocell_1" in capsys.readouterr().err
    assert not (tmp_path / "out.cdl").exists()
