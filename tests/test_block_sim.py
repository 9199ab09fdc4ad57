# Logic simulation of the register

from pathlib import Path

import pytest

from bench_support import run_verilog

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "block" / "tb_register.v"
NETLIST = ROOT / "block" / "quelm_block.v"


def simulate(folder, netlist):
    """Compile and run the register testbench, returning (exit status, printout)."""
    status, text = run_verilog(folder, BENCH, netlist)
    print(text)
    return status, text


def test_register_shifts_the_pattern_four_clocks(tmp_path):
    status, text = simulate(tmp_path, NETLIST)
    assert status == 0
    assert "tb_register: PASS" in text


@pytest.mark.parametrize("old, new, what", [
    # Drop the fourth stage, the retiming latch then takes the third
    ("CML_DFF stage4 (.D(s3), .D_N(s3_N), .CLK(k3), .CLK_N(k3_N), .Q(s4), .Q_N(s4_N),",
     "CML_DFF stage4 (.D(s3), .D_N(s3_N), .CLK(k3), .CLK_N(k3_N), .Q(s4x), .Q_N(s4x_N),", "three stages"),
    # Retime while the clock is high instead of low
    (".GATE(k4_N), .GATE_N(k4)", ".GATE(k4), .GATE_N(k4_N)", "the latch on the high clock"),
])
def test_register_that_misses_the_pattern_fails(tmp_path, old, new, what):
    text = NETLIST.read_text(encoding="utf-8")
    assert old in text
    netlist = tmp_path / "quelm_block.v"
    netlist.write_text(text.replace(old, new, 1).replace("wire s4, s4_N;", "wire s4, s4_N;\n  wire s4x, s4x_N;\n  assign s4 = s3;\n  assign s4_N = s3_N;") if what == "three stages" else text.replace(old, new, 1), encoding="utf-8")
    print(f"block sim: register with {what}")
    status, text = simulate(tmp_path, netlist)
    assert status != 0
    assert "tb_register: FAIL" in text
