"""Tests of the minimal Liberty writer"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import quelm.liberty as liberty
from quelm.liberty import LibertyError, main, write_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
LEF_DIR = CASES / "lef"
CELLS_DIR = ROOT / "cells"

# Thresholds by hand, 100 (VDD - d) / VDD
HAND = {
    "tt": {"delay": 83.3333, "lower": 73.3333, "upper": 93.3333},   # 100/1.2, 88/1.2, 112/1.2
    "ss": {"delay": 81.4815, "lower": 70.3704, "upper": 92.5926},   # 88/1.08, 76/1.08, 100/1.08
}
LIBRARIES = {"tt": ("quelm_tt_1p20V_25C", "1.2", "25"), "ss": ("quelm_ss_1p08V_125C", "1.08", "125")}


def attribute(text, name):
    """Return the value of a simple library attribute"""
    found = re.findall(rf"^\s*{name}\s*:\s*([^;]+);", text, re.MULTILINE)
    assert len(found) == 1, f"{name} found {len(found)} times"
    return found[0].strip().strip('"')


def cell_group(text, cell):
    """Return the text of one cell group"""
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start)
    return text[start:end]


def pin_group(text, pin):
    """Return the text of one pin group inside a cell group"""
    start = text.index(f"    pin ({pin}) {{")
    end = text.index("\n    }", start)
    return text[start:end]


def write(tmp_path, corner, lef_dir=LEF_DIR, cells_dir=CELLS_DIR):
    """Write one corner's library and return its text"""
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, lef_dir, cells_dir)
    return output.read_text()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_thresholds_by_hand(tmp_path, corner):
    text = write(tmp_path, corner)
    hand = HAND[corner]

    # Compare every threshold with the hand value
    for edge in ("rise", "fall"):
        for key, share in (("input_threshold_pct", "delay"), ("output_threshold_pct", "delay"),
                           ("slew_lower_threshold_pct", "lower"),
                           ("slew_upper_threshold_pct", "upper")):
            value = float(attribute(text, f"{key}_{edge}"))
            print(f"liberty: {corner} {key}_{edge} {value} against {hand[share]}")
            assert value == pytest.approx(hand[share], abs=1e-4)
    assert attribute(text, "slew_derate_from_library") == "1"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_library_header(tmp_path, corner):
    text = write(tmp_path, corner)
    name, vdd, temperature = LIBRARIES[corner]
    lines = text.splitlines()

    # Check the first line, the header comment and the library name
    assert lines[0].startswith(f"/* Written by python3 -m quelm.liberty --corner {corner} -o ")
    assert "no timing arcs yet" in text
    assert f"library ({name}) {{" in lines

    # Check nominal values, units and the voltage map
    assert attribute(text, "nom_voltage") == vdd
    assert attribute(text, "nom_temperature") == temperature
    assert attribute(text, "nom_process") == "1"
    assert attribute(text, "voltage") == vdd
    assert attribute(text, "temperature") == temperature
    assert attribute(text, "delay_model") == "table_lookup"
    for key, unit in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
                      ("leakage_power_unit", "1nW"), ("pulling_resistance_unit", "1kohm")):
        assert attribute(text, key) == unit
    assert "  capacitive_load_unit (1, pf);" in lines
    assert f"  voltage_map (VDD, {vdd});" in lines
    assert "  voltage_map (VSS, 0);" in lines
    assert f"  operating_conditions ({name}) {{" in lines
    print(f"liberty: {name} header as specified")


def test_area_is_lef_size(tmp_path):
    text = write(tmp_path, "tt")

    # Multiply the SIZE of each case LEF
    for cell in ("CML_BUF_X1", "CML_BIAS"):
        lef = (LEF_DIR / f"{cell}.lef").read_text()
        width, height = re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups()
        area = float(attribute(cell_group(text, cell), "area"))
        print(f"liberty: {cell} area {area} from {width} x {height}")
        assert area == pytest.approx(float(width) * float(height), abs=1e-9)
    assert attribute(cell_group(text, "CML_BUF_X1"), "area") == "25.4016"
    assert attribute(cell_group(text, "CML_BIAS"), "area") == "18.144"


def test_buffer_pins(tmp_path):
    cell = cell_group(write(tmp_path, "ss"), "CML_BUF_X1")

    # Check supplies, directions, functions and the placeholder capacitance
    assert "pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;" in cell
    assert "pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;" in cell
    pins = re.findall(r"^    pin \((\w+)\)", cell, re.MULTILINE)
    assert pins == ["A", "A_N", "X", "X_N", "VBN"]
    for pin in ("A", "A_N", "VBN"):
        group = pin_group(cell, pin)
        assert attribute(group, "direction") == "input"
        assert attribute(group, "capacitance") == "0.005"
    assert attribute(pin_group(cell, "X"), "function") == "A"
    assert attribute(pin_group(cell, "X_N"), "function") == "!A"
    for pin in pins:
        group = pin_group(cell, pin)
        assert attribute(group, "related_power_pin") == "VDD"
        assert attribute(group, "related_ground_pin") == "VSS"


def test_bias_pins(tmp_path):
    cell = cell_group(write(tmp_path, "tt"), "CML_BIAS")
    assert re.findall(r"^    pin \((\w+)\)", cell, re.MULTILINE) == ["IREF", "VBN"]
    assert attribute(pin_group(cell, "IREF"), "direction") == "input"
    assert attribute(pin_group(cell, "VBN"), "direction") == "output"
    assert "function" not in cell


def test_missing_lef_fails(tmp_path):
    lef_dir = tmp_path / "lef"
    lef_dir.mkdir()
    shutil.copy(LEF_DIR / "CML_BUF_X1.lef", lef_dir)
    output = tmp_path / "tt.lib"
    with pytest.raises(LibertyError, match="CML_BIAS.lef: LEF of CML_BIAS not found"):
        write_liberty("tt", output, lef_dir, CELLS_DIR)
    assert not output.exists()


@pytest.mark.parametrize("case, message", [
    ("no_size", "MACRO CML_BIAS has 0 SIZE statements"),
    ("garbled_size", "garbled SIZE 2,4 BY 7.560"),
])
def test_bad_lef_fails(tmp_path, case, message):
    with pytest.raises(LibertyError, match=message):
        write_liberty("tt", tmp_path / "tt.lib", CASES / case, CELLS_DIR)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(LibertyError, match="schematic not found"):
        write_liberty("tt", tmp_path / "tt.lib", LEF_DIR, tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(LibertyError, match="unknown corner nokit"):
        write_liberty("nokit", tmp_path / "x.lib", LEF_DIR, CELLS_DIR)


def test_output_without_function_fails(tmp_path, monkeypatch):
    cells = {"CML_BUF_X1": {"functions": {"X": "A"}, "no_function": []}}
    monkeypatch.setattr(liberty, "CELLS", cells)
    with pytest.raises(LibertyError, match="output X_N has no function"):
        write_liberty("tt", tmp_path / "tt.lib", LEF_DIR, CELLS_DIR)


def test_function_of_no_input_fails(tmp_path, monkeypatch):
    cells = {"CML_BUF_X1": {"functions": {"X": "B", "X_N": "!A"}, "no_function": []}}
    monkeypatch.setattr(liberty, "CELLS", cells)
    with pytest.raises(LibertyError, match="function of X reads B"):
        write_liberty("tt", tmp_path / "tt.lib", LEF_DIR, CELLS_DIR)


def test_written_twice_is_identical(tmp_path):
    output = tmp_path / "tt.lib"
    command = [sys.executable, "-m", "quelm.liberty", "--corner", "tt", "-o", str(output),
               "--lef-dir", str(LEF_DIR)]

    # Run the command twice and compare bytes
    outputs = []
    for run in (1, 2):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(f"liberty: run {run}: {result.stdout.strip()}")
        assert result.returncode == 0, result.stderr
        outputs.append(output.read_bytes())
    assert outputs[0] == outputs[1]
    assert outputs[0].decode().splitlines()[0] == (
        f"/* Written by python3 -m quelm.liberty --corner tt -o {output} --lef-dir {LEF_DIR} */")


def test_cli_fails_on_missing_lef(tmp_path, capsys):
    output = tmp_path / "tt.lib"
    assert main(["--corner", "tt", "-o", str(output), "--lef-dir", str(tmp_path)]) == 1
    assert "LEF of CML_BUF_X1 not found" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_without_warning(tmp_path, corner):
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR)

    # Read the library and count its cells
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {output}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log)
    assert result.returncode == 0, log
    assert "cells 2" in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_without_warning(tmp_path, corner):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR)

    # Read the library as cell types only
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {output}"], capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Imported 2 cell types from liberty file." in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    print(f"liberty: yosys imported 2 cell types at {corner}")
