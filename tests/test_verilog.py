import subprocess
from pathlib import Path

import pytest

from ondrip import topology, verilog

ROOT = Path(__file__).resolve().parents[1]

TESTBENCH = """\
// Exhaustive check of the sabl_and2_1 model over both clock phases.
`timescale 1ns / 1ps
module testbench;
    reg A, B, CLK;
    wire X, X_N;
    integer code, errors;
    sabl_and2_1 dut (.A(A), .A_N(!A), .B(B), .B_N(!B), .CLK(CLK), .X(X), .X_N(X_N));
    initial begin
        errors = 0;
        for (code = 0; code < 8; code = code + 1) begin
            {CLK, A, B} = code;
            #1;
            if (X !== (CLK & A & B) || X_N !== (CLK & !(A & B))) errors = errors + 1;
        end
        if (errors == 0) $display("PASS");
        $finish;
    end
endmodule
"""


@pytest.fixture
def cell():
    return topology.load("sabl_and2_1", ROOT)


def test_text(cell):
    text = verilog.functional_text(cell)
    first = text.splitlines()[0]
    assert first.startswith("// ") and first.count(".") == 1 and first.endswith(".")
    assert "module sabl_and2_1 (" in text and "endmodule" in text
    assert "`ifdef USE_POWER_PINS" in text
    assert "assign X = CLK & (A & B);" in text
    assert "assign X_N = CLK & ((A_N & B) | B_N);" in text
    ports = text.split("module sabl_and2_1 (")[1].split(");")[0]
    assert ports.split("`ifdef")[0].split(",") == ["\n    A", "\n    A_N", "\n    B", "\n    B_N", "\n    CLK", "\n    X", "\n    X_N\n"]


def test_output_without_function_refused(cell):
    del cell.function["X_N"]
    with pytest.raises(ValueError, match="no function for output X_N"):
        verilog.functional_text(cell)


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_compiles(cell, tmp_path, defines):
    model = verilog.write_functional(cell, tmp_path / "sabl_and2_1.v")
    result = subprocess.run(["iverilog", "-Wall", *defines, "-o", str(tmp_path / "model.vvp"), str(model)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_simulation(cell, tmp_path):
    model = verilog.write_functional(cell, tmp_path / "sabl_and2_1.v")
    bench = tmp_path / "testbench.v"
    bench.write_text(TESTBENCH)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(bench), str(model)], check=True, capture_output=True)
    result = subprocess.run(["vvp", str(compiled)], capture_output=True, text=True, check=True)
    assert "PASS" in result.stdout
