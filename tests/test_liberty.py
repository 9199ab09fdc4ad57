# Tests of the Liberty writer

import copy
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import quelm.liberty as liberty
from quelm.liberty import LibertyError, write_liberty
from quelm.liberty_reader import Library, LibertyReadError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
LEF_DIR = CASES / "lef"
CELLS_DIR = ROOT / "cells"
DATA = json.loads((CASES / "data.json").read_text(encoding="utf-8"))
COMMAND = "python3 -m quelm.characterise --corners tt ss --out-dir OUT"

# Thresholds by hand. The input delay threshold is 0.2 V of the 0.4 V input
# swing, the output delay threshold 100 (VDD - 0.2) / VDD, and the slew
# thresholds 20% and 80% of an edge's swing.
HAND = {
    "tt": {"input": 50.0, "output": 83.3333, "lower": 20.0, "upper": 80.0},   # 100/1.2
    "ss": {"input": 50.0, "output": 81.4815, "lower": 20.0, "upper": 80.0},   # 88/1.08
}
LIBRARIES = {"tt": ("quelm_tt_1p20V_25C", "1.2", "25"), "ss": ("quelm_ss_1p08V_125C", "1.08", "125")}

# Groups of each output pin, and the senses of the arcs
DELAY_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_GROUPS = ("rise_power", "fall_power")
SENSES = {"X": "positive_unate", "X_N": "negative_unate"}


@pytest.fixture(autouse=True)
def buffer_and_bias(monkeypatch):
    """Write the two cells of the case data, whatever make lib lists."""
    monkeypatch.setattr(liberty, "CELLS", {name: liberty.KNOWN[name] for name in ("CML_BUF_X1", "CML_BIAS")})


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


def write(tmp_path, corner, lef_dir=LEF_DIR, cells_dir=CELLS_DIR, data=DATA):
    """Write one corner's library and return its text"""
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, lef_dir, cells_dir, COMMAND, data)
    return output.read_text()


def refused(tmp_path, message, corner="tt", lef_dir=LEF_DIR, cells_dir=CELLS_DIR, data=DATA):
    """Check that writing fails with the message and leaves no file"""
    output = tmp_path / f"{corner}.lib"
    with pytest.raises(LibertyError, match=message) as caught:
        write_liberty(corner, output, lef_dir, cells_dir, COMMAND, data)
    print(f"liberty: refused, {caught.value}")
    assert not output.exists()


def test_case_data_has_distinct_numbers():
    # Every table entry differs from every other, so that a swap shows
    values = [value for arcs in DATA["cells"]["CML_BUF_X1"]["arcs"].values() for arc in arcs
              for group in DELAY_GROUPS + POWER_GROUPS for row in arc[group] for value in row]
    print(f"liberty: {len(values)} table values in the case data")
    assert len(values) == 2 * 6 * 25
    assert len(set(values)) == len(values)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_thresholds_by_hand(tmp_path, corner):
    text = write(tmp_path, corner)
    hand = HAND[corner]

    # Compare every threshold with the hand value
    for edge in ("rise", "fall"):
        for key, share in (("input_threshold_pct", "input"), ("output_threshold_pct", "output"),
                           ("slew_lower_threshold_pct", "lower"),
                           ("slew_upper_threshold_pct", "upper")):
            value = float(attribute(text, f"{key}_{edge}"))
            print(f"liberty: {corner} {key}_{edge} {value} against {hand[share]}")
            assert value == pytest.approx(hand[share], abs=1e-4)
    assert attribute(text, "slew_derate_from_library") == "1"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_thresholds_name_the_same_voltages_in_their_frames(tmp_path, corner):
    text = write(tmp_path, corner)
    vdd = float(LIBRARIES[corner][1])

    # Read the input threshold on the 0.4 V swing and the output threshold on VDD
    entry = vdd - 0.4 + 0.4 * float(attribute(text, "input_threshold_pct_rise")) / 100
    arrival = vdd * float(attribute(text, "output_threshold_pct_rise")) / 100
    print(f"liberty: {corner} input threshold at {entry:.5f} V, output threshold at {arrival:.5f} V")
    assert entry == pytest.approx(vdd - 0.2, abs=1e-9)
    assert arrival == pytest.approx(vdd - 0.2, abs=1e-5)

    # Read the slew thresholds on a full 0.4 V edge
    lower = vdd - 0.4 + 0.4 * float(attribute(text, "slew_lower_threshold_pct_rise")) / 100
    upper = vdd - 0.4 + 0.4 * float(attribute(text, "slew_upper_threshold_pct_rise")) / 100
    print(f"liberty: {corner} slew thresholds of a full edge at {lower:.5f} V and {upper:.5f} V")
    assert lower == pytest.approx(vdd - 0.32, abs=1e-9)
    assert upper == pytest.approx(vdd - 0.08, abs=1e-9)


def test_threshold_frames_in_the_header(tmp_path):
    text = write(tmp_path, "tt")

    # Find the comment right above the thresholds, which names each frame
    before = text[:text.index("  input_threshold_pct_rise")]
    comment = before[before.rindex("/*"):]
    print(comment)
    words = " ".join(comment.split())
    for phrase in ("input delay threshold is a share of the 0.4 V swing",
                   "output delay threshold is a share of VDD",
                   "slew thresholds are shares of each edge's own swing"):
        assert phrase in words


@pytest.mark.parametrize("vdd", ["0.2", "0.1", "NaN"])
def test_thresholds_of_a_vdd_at_or_under_the_delay_threshold_fail(vdd):
    with pytest.raises(LibertyError, match="does not lie above the delay threshold") as caught:
        liberty.thresholds(vdd)
    print(f"liberty: VDD {vdd}: {caught.value}")


def test_thresholds_of_a_vdd_just_above_the_delay_threshold():
    found = liberty.thresholds("0.2001")
    print(f"liberty: VDD 0.2001 V gives an output threshold of {found['output_threshold_pct_rise']:.4f}%")
    assert float(found["output_threshold_pct_rise"]) == pytest.approx(100 * 0.0001 / 0.2001)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_library_header(tmp_path, corner):
    text = write(tmp_path, corner)
    name, vdd, temperature = LIBRARIES[corner]
    lines = text.splitlines()

    # Check the first line, the header comment and the library name
    assert lines[0] == f"/* Written by {COMMAND} */"
    assert f"/* Quelm MCML cells at corner {corner}, " in text
    assert "no timing arcs yet" not in text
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

    # Check supplies, directions and functions
    assert "pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;" in cell
    assert "pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;" in cell
    pins = re.findall(r"^    pin \((\w+)\)", cell, re.MULTILINE)
    assert pins == ["A", "A_N", "X", "X_N", "VBN"]
    for pin in ("A", "A_N", "VBN"):
        assert attribute(pin_group(cell, pin), "direction") == "input"
    for pin in ("X", "X_N"):
        group = pin_group(cell, pin)
        assert attribute(group, "direction") == "output"
        assert "      capacitance :" not in group
        assert attribute(group, "max_capacitance") == "0.04"
    assert attribute(pin_group(cell, "X"), "function") == "A"
    assert attribute(pin_group(cell, "X_N"), "function") == "!A"
    for pin in pins:
        group = pin_group(cell, pin)
        assert attribute(group, "related_power_pin") == "VDD"
        assert attribute(group, "related_ground_pin") == "VSS"


def test_capacitances_are_written_as_given(tmp_path):
    text = write(tmp_path, "tt")

    # Read each input's capacitance in its own pin group
    for cell, pin, given in (("CML_BUF_X1", "A", "0.00512"), ("CML_BUF_X1", "A_N", "0.00634"),
                             ("CML_BUF_X1", "VBN", "0.0117"), ("CML_BIAS", "IREF", "0.0456")):
        written = attribute(pin_group(cell_group(text, cell), pin), "capacitance")
        print(f"liberty: {cell} {pin} capacitance {written}, given {given}")
        assert written == given
        assert float(written) == DATA["cells"][cell]["capacitance"][pin]


def test_leakage_is_written_as_given(tmp_path):
    text = write(tmp_path, "tt")
    buffer = cell_group(text, "CML_BUF_X1")
    assert attribute(buffer, "cell_leakage_power") == "115003"
    assert attribute(cell_group(text, "CML_BIAS"), "cell_leakage_power") == "0"
    assert "leakage_power ()" not in cell_group(text, "CML_BIAS")

    # Pair each state with its value
    states = re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";\s*\}', buffer)
    print(f"liberty: leakage states {states}")
    assert states == [("120004", "A & !A_N"), ("110002", "!A & A_N")]


def test_bias_pins(tmp_path):
    cell = cell_group(write(tmp_path, "tt"), "CML_BIAS")
    assert re.findall(r"^    pin \((\w+)\)", cell, re.MULTILINE) == ["IREF", "VBN"]
    assert attribute(pin_group(cell, "IREF"), "direction") == "input"
    assert attribute(pin_group(cell, "VBN"), "direction") == "output"
    assert "function" not in cell
    assert "timing" not in cell


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tables_are_in_their_pin_and_group(tmp_path, corner):
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, DATA)
    library = Library(output)
    slews, loads = DATA["slews"], DATA["loads"]

    # Check the templates, rows by input slew and columns by load
    for name in (liberty.DELAY_TEMPLATE, liberty.ENERGY_TEMPLATE):
        template = library.templates[name]
        assert template.attribute("variable_1") in ("input_net_transition", "input_transition_time")
        assert template.attribute("variable_2") == "total_output_net_capacitance"
        assert [float(value) for value in template.arguments("index_1")[0].split(",")] == slews
        assert [float(value) for value in template.arguments("index_2")[0].split(",")] == loads

    # Compare every table of both outputs with the data, row by row
    for pin, sense in SENSES.items():
        arc, = DATA["cells"]["CML_BUF_X1"]["arcs"][pin]
        timing = library.arc("CML_BUF_X1", pin, "A")
        assert timing.attribute("timing_sense") == sense
        assert timing.attribute("timing_type") == "combinational"
        power = library.internal_power("CML_BUF_X1", pin, "A")
        for parent, groups in ((timing, DELAY_GROUPS), (power, POWER_GROUPS)):
            for group in groups:
                table = parent.child(group)
                assert [float(value) for value in table.arguments("index_1")[0].split(",")] == slews
                assert [float(value) for value in table.arguments("index_2")[0].split(",")] == loads
                rows = [[float(value) for value in row.split(",")] for row in table.arguments("values")]
                assert rows == arc[group], f"{pin} {group}"

                # Look up one point off the diagonal through the template's axes
                scale = library.energy if group in POWER_GROUPS else library.time
                found = library.table(parent, group, scale).at(slew=slews[1] * 1e-9, load=loads[3] * 1e-12) / scale
                assert found == pytest.approx(arc[group][1][3], rel=1e-9)
            print(f"liberty: {corner} {pin} {', '.join(groups)} as given")

    # Check one row as text, the first one of X cell_rise
    text = output.read_text()
    group = text[text.index("    pin (X) {"):]
    group = group[group.index("cell_rise ("):]
    assert group.split("values ( \\\n", 1)[1].splitlines()[0].strip() == '"1.1, 1.101, 1.102, 1.103, 1.104", \\'


def without(path):
    """A copy of the case data with one key removed, path as a list of keys"""
    data = copy.deepcopy(DATA)
    inner = data
    for key in path[:-1]:
        inner = inner[key]
    del inner[path[-1]]
    return data


@pytest.mark.parametrize("path, message", [
    (["cells", "CML_BUF_X1", "capacitance", "A"], "CML_BUF_X1: no measured capacitance of input A"),
    (["cells", "CML_BUF_X1", "capacitance", "VBN"], "CML_BUF_X1: no measured capacitance of input VBN"),
    (["cells", "CML_BIAS", "capacitance", "IREF"], "CML_BIAS: no measured capacitance of input IREF"),
], ids=["A", "VBN", "IREF"])
def test_missing_capacitance_fails(tmp_path, path, message):
    refused(tmp_path, message, data=without(path))


@pytest.mark.parametrize("pin", ["X", "X_N"])
def test_missing_arc_fails(tmp_path, pin):
    refused(tmp_path, f"CML_BUF_X1: no characterised arc into output {pin}",
            data=without(["cells", "CML_BUF_X1", "arcs", pin]))


def test_missing_cell_fails(tmp_path):
    refused(tmp_path, "CML_BIAS: the characterised data holds no such cell", data=without(["cells", "CML_BIAS"]))


def reshaped(pin, group, change):
    data = copy.deepcopy(DATA)
    change(data["cells"]["CML_BUF_X1"]["arcs"][pin][0][group])
    return data


@pytest.mark.parametrize("pin, group, change", [
    ("X", "cell_rise", lambda table: table.pop()),
    ("X_N", "fall_transition", lambda table: table.append(list(table[-1]))),
    ("X", "rise_power", lambda table: table[2].pop()),
    ("X_N", "cell_fall", lambda table: table[4].append(9.9)),
], ids=["row missing", "row added", "column missing", "column added"])
def test_table_of_the_wrong_shape_fails(tmp_path, pin, group, change):
    refused(tmp_path, f"{group}: table of .* does not match the 5 by 5 grid", data=reshaped(pin, group, change))


def with_value(path, value):
    data = copy.deepcopy(DATA)
    inner = data
    for key in path[:-1]:
        inner = inner[key]
    inner[path[-1]] = value
    return data


@pytest.mark.parametrize("path, value", [
    (["cells", "CML_BUF_X1", "arcs", "X", 0, "cell_rise", 2, 3], math.nan),
    (["cells", "CML_BUF_X1", "arcs", "X_N", 0, "fall_power", 0, 0], -math.inf),
    (["cells", "CML_BUF_X1", "capacitance", "VBN"], math.inf),
    (["cells", "CML_BUF_X1", "leakage", "!A & A_N"], math.nan),
    (["cells", "CML_BUF_X1", "cell_leakage"], math.inf),
    (["cells", "CML_BIAS", "capacitance", "IREF"], math.nan),
    (["slews", 4], math.nan),
    (["cells", "CML_BUF_X1", "arcs", "X", 0, "cell_fall", 1, 1], "0.04"),
], ids=["delay", "energy", "capacitance", "leakage state", "cell leakage", "bias capacitance", "index", "text"])
def test_value_that_is_no_finite_number_fails(tmp_path, path, value):
    refused(tmp_path, "is not a finite number", data=with_value(path, value))


@pytest.mark.parametrize("axis, order", [("slews", [0.01, 0.08, 0.03, 0.16, 0.32]), ("loads", [0.001, 0.003, 0.01, 0.01, 0.04])],
                         ids=["slews out of order", "loads repeated"])
def test_index_that_does_not_rise_fails(tmp_path, axis, order):
    refused(tmp_path, "rise", data=with_value([axis], order))


def test_missing_lef_fails(tmp_path):
    lef_dir = tmp_path / "lef"
    lef_dir.mkdir()
    shutil.copy(LEF_DIR / "CML_BUF_X1.lef", lef_dir)
    refused(tmp_path, "CML_BIAS.lef: LEF of CML_BIAS not found", lef_dir=lef_dir)


@pytest.mark.parametrize("case, message", [
    ("no_size", "MACRO CML_BIAS has 0 SIZE statements"),
    ("garbled_size", "garbled SIZE 2,4 BY 7.560"),
])
def test_bad_lef_fails(tmp_path, case, message):
    refused(tmp_path, message, lef_dir=CASES / case)


def test_missing_schematic_fails(tmp_path):
    refused(tmp_path, "schematic not found", cells_dir=tmp_path)


def test_unknown_corner_fails(tmp_path):
    refused(tmp_path, "unknown corner nokit", corner="nokit")


def test_output_without_function_fails(tmp_path, monkeypatch):
    cells = {"CML_BUF_X1": {"functions": {"X": "A"}, "no_function": []}}
    monkeypatch.setattr(liberty, "CELLS", cells)
    refused(tmp_path, "output X_N has no function")


def test_function_of_no_input_fails(tmp_path, monkeypatch):
    cells = {"CML_BUF_X1": {"functions": {"X": "B", "X_N": "!A"}, "no_function": []}}
    monkeypatch.setattr(liberty, "CELLS", cells)
    refused(tmp_path, "function of X reads B")


def test_written_twice_is_identical(tmp_path):
    # Write the same data twice and compare bytes
    outputs = []
    for run in (1, 2):
        output = tmp_path / f"run_{run}.lib"
        write_liberty("tt", output, LEF_DIR, CELLS_DIR, COMMAND, json.loads(json.dumps(DATA)))
        print(f"liberty: run {run} wrote {output.stat().st_size} bytes")
        outputs.append(output.read_bytes())
    assert outputs[0] == outputs[1]
    assert outputs[0].decode().splitlines()[0] == f"/* Written by {COMMAND} */"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_without_warning(tmp_path, corner):
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, DATA)

    # Read the library, count its cells and report one arc
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {output}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell {LIBRARIES[corner][0]}/CML_BUF_X1\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log)
    assert result.returncode == 0, log
    assert "cells 2" in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log

    # Check the senses that OpenSTA takes from the arcs
    assert " A -> X\n  combinational\n  ^ -> ^\n  v -> v\n" in log
    assert " A -> X_N\n  combinational\n  ^ -> v\n  v -> ^\n" in log


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_without_warning(tmp_path, corner):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, DATA)

    # Read the library as cell types only
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {output}"], capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Imported 2 cell types from liberty file." in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    print(f"liberty: yosys imported 2 cell types at {corner}")


# The latch, written only while quelm.liberty lists it

LATCH_CASE = json.loads((CASES / "latch.json").read_text(encoding="utf-8"))
LATCH_CELLS = {name: liberty.KNOWN[name] for name in ("CML_BUF_X1", "CML_BIAS", "CML_DLAT")}
CONSTRAINT_GROUPS = ("rise_constraint", "fall_constraint")


def latch_data():
    """The case data of the buffer and the bias cell with the latch's added"""
    data = copy.deepcopy(DATA)
    data["cells"]["CML_DLAT"] = copy.deepcopy(LATCH_CASE["cell"])
    data["constraint_slews"] = list(LATCH_CASE["constraint_slews"])
    return data


@pytest.fixture
def with_latch(monkeypatch):
    monkeypatch.setattr(liberty, "CELLS", LATCH_CELLS)


def test_latch_case_data_has_distinct_numbers():
    # Every table entry of the latch differs from every other and from the buffer's
    cell = LATCH_CASE["cell"]
    values = [value for arcs in cell["arcs"].values() for arc in arcs
              for group in DELAY_GROUPS + POWER_GROUPS for row in arc[group] for value in row]
    values += [value for constraint in cell["constraints"]["D"] for group in CONSTRAINT_GROUPS
               for row in constraint[group] for value in row]
    print(f"liberty: {len(values)} table values in the latch case")
    assert len(values) == 4 * 6 * 25 + 4 * 9
    assert len(set(values)) == len(values)


def test_cells_not_listed_leave_the_latch_out(tmp_path):
    # Give the latch's data while CELLS lists the buffer and the bias cell only
    text = write(tmp_path, "tt", data=latch_data())
    assert "CML_DLAT" not in text
    assert liberty.CONSTRAINT_TEMPLATE not in text
    assert "First note of the latch case." not in text
    print("liberty: without CML_DLAT in CELLS the library holds no latch, template or note")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_group_and_pins(tmp_path, with_latch, corner):
    text = write(tmp_path, corner, data=latch_data())
    cell = cell_group(text, "CML_DLAT")

    # Check the area from the case LEF, the latch group and the pins in schematic order
    assert attribute(cell, "area") == "68.9472"
    assert '    latch (IQ, IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }' in cell
    pins = re.findall(r"^    pin \((\w+)\)", cell, re.MULTILINE)
    assert pins == ["D", "D_N", "GATE", "GATE_N", "Q", "Q_N", "VBN"]
    for pin in ("D", "D_N", "GATE", "GATE_N", "VBN"):
        group = pin_group(cell, pin)
        assert attribute(group, "direction") == "input"
        assert float(attribute(group, "capacitance")) == LATCH_CASE["cell"]["capacitance"][pin]
    assert attribute(pin_group(cell, "Q"), "function") == "IQ"
    assert attribute(pin_group(cell, "Q_N"), "function") == "IQN"

    # Check the six leakage states and the mean
    states = re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";\s*\}', cell)
    assert [(float(value), when) for value, when in states] == [(value, when) for when, value in LATCH_CASE["cell"]["leakage"].items()]
    assert attribute(cell, "cell_leakage_power") == "114337"
    print(f"liberty: {corner} CML_DLAT with {len(pins)} pins and {len(states)} leakage states")


def test_latch_notes_close_the_header(tmp_path, with_latch):
    lines = write(tmp_path, "tt", data=latch_data()).splitlines()
    end = lines.index("   its datasheet states the power that IREF delivers into it.")
    print("\n".join(lines[:end + 3]))
    assert lines[end + 1:end + 4] == ["   First note of the latch case.", "   Second note of the latch case. */", ""]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_arcs_in_their_pin_and_group(tmp_path, with_latch, corner):
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, latch_data())
    library = Library(output)
    slews, loads = DATA["slews"], DATA["loads"]

    # Check the type and sense of each arc, D through the open latch and GATE as it opens
    kinds = {"D": ("combinational", {"Q": "positive_unate", "Q_N": "negative_unate"}),
             "GATE": ("rising_edge", {"Q": "non_unate", "Q_N": "non_unate"})}
    for pin in ("Q", "Q_N"):
        for arc in LATCH_CASE["cell"]["arcs"][pin]:
            related = arc["related_pin"]
            timing = library.arc("CML_DLAT", pin, related)
            assert timing.attribute("timing_type") == kinds[related][0]
            assert timing.attribute("timing_sense") == kinds[related][1][pin]
            power = library.internal_power("CML_DLAT", pin, related)

            # Look up one point off the diagonal of each table
            for parent, groups in ((timing, DELAY_GROUPS), (power, POWER_GROUPS)):
                for group in groups:
                    scale = library.energy if group in POWER_GROUPS else library.time
                    found = library.table(parent, group, scale).at(slew=slews[3] * 1e-9, load=loads[1] * 1e-12) / scale
                    assert found == pytest.approx(arc[group][3][1], rel=1e-9), f"{pin} {related} {group}"
            print(f"liberty: {corner} {related} -> {pin} {kinds[related][0]} {kinds[related][1][pin]} as given")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_setup_and_hold_in_their_group(tmp_path, with_latch, corner):
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, latch_data())
    library = Library(output)
    slews = LATCH_CASE["constraint_slews"]

    # Check the template, rows by the data's slew and columns by the clock's
    template = library.templates[liberty.CONSTRAINT_TEMPLATE]
    assert template.attribute("variable_1") == "constrained_pin_transition"
    assert template.attribute("variable_2") == "related_pin_transition"

    # Look up the points off the diagonal, where exchanged axes show
    for constraint in LATCH_CASE["cell"]["constraints"]["D"]:
        timing = library.constraint("CML_DLAT", "D", "GATE", constraint["type"])
        for group in CONSTRAINT_GROUPS:
            table = library.table(timing, group, library.time)
            for row, column in ((0, 2), (2, 0), (1, 2)):
                found = table.at(constrained=slews[row] * 1e-9, related=slews[column] * 1e-9) / 1e-9
                assert found == pytest.approx(constraint[group][row][column], rel=1e-9)
            print(f"liberty: {corner} {constraint['type']} {group} of D against GATE as given")


def test_latch_without_hold_fails(tmp_path, with_latch):
    data = latch_data()
    data["cells"]["CML_DLAT"]["constraints"]["D"].pop()
    refused(tmp_path, r"the data input D has the constraints \['setup_falling'\], not hold_falling, setup_falling", data=data)


def test_latch_without_constraint_slews_fails(tmp_path, with_latch):
    data = latch_data()
    del data["constraint_slews"]
    refused(tmp_path, "holds constraints but no constraint_slews", data=data)


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["constraints"]["D"][0].update(type="setup_rising"), "timing type setup_rising"),
    (lambda cell: cell["constraints"].update(Q=cell["constraints"]["D"]), "gives a constraint to Q, which is no input"),
    (lambda cell: cell["constraints"].update(E=[]), "gives constraints to E, which are no pins"),
    (lambda cell: cell["constraints"]["D"][1]["fall_constraint"].pop(), "fall_constraint: table of 2 rows does not match the 3 by 3 grid"),
    (lambda cell: cell["constraints"]["D"][0]["rise_constraint"][1].append(0.5), "rise_constraint: table of 3 rows does not match the 3 by 3 grid"),
    (lambda cell: cell["arcs"]["Q"][1].update(type="falling_edge"), "timing type falling_edge"),
    (lambda cell: cell["arcs"].update(Q_N=[]), "no characterised arc into output Q_N"),
    (lambda cell: cell["constraints"]["D"][1]["rise_constraint"][2].__setitem__(2, math.nan), "is not a finite number"),
], ids=["constraint type", "constraint on an output", "constraint on no pin", "row missing", "column added",
        "arc type", "no arc", "not a number"])
def test_bad_latch_data_fails(tmp_path, with_latch, change, message):
    data = latch_data()
    change(data["cells"]["CML_DLAT"])
    refused(tmp_path, message, data=data)


def test_constraints_of_a_cell_without_a_latch_fail(tmp_path):
    data = copy.deepcopy(DATA)
    data["cells"]["CML_BUF_X1"]["constraints"] = copy.deepcopy(LATCH_CASE["cell"]["constraints"])
    data["constraint_slews"] = LATCH_CASE["constraint_slews"]
    refused(tmp_path, "CML_BUF_X1: the characterised data gives constraints to a cell without a latch", data=data)


@pytest.mark.parametrize("key, value, message", [
    ("enable", "CLK", "the enable of its latch reads CLK, which is no input"),
    ("data_in", "Q", "the data_in of its latch reads Q, which is no input"),
], ids=["enable", "data_in"])
def test_latch_fed_by_no_input_fails(tmp_path, monkeypatch, key, value, message):
    entry = copy.deepcopy(liberty.KNOWN["CML_DLAT"])
    entry["latch"][key] = value
    monkeypatch.setattr(liberty, "CELLS", {**LATCH_CELLS, "CML_DLAT": entry})
    refused(tmp_path, message, data=latch_data())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_the_latch_without_warning(tmp_path, with_latch, corner):
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, latch_data())

    # Read the library and report the latch's arcs
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {output}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell {LIBRARIES[corner][0]}/CML_DLAT\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log)
    assert result.returncode == 0, log
    assert "cells 3" in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log

    # Check the roles that OpenSTA gives the latch's arcs and constraints
    assert " Q output function=IQ\n" in log and " Q_N output function=IQN\n" in log
    assert " GATE -> D\n  setup\n  v -> ^\n  v -> v\n" in log
    assert " GATE -> D\n  hold\n  v -> ^\n  v -> v\n" in log
    for output in ("Q", "Q_N"):
        assert f" D -> {output}\n  Latch D to Q\n" in log
        assert f" GATE -> {output}\n  Latch En to Q\n  ^ -> ^\n  ^ -> v\n" in log


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_the_latch_without_warning(tmp_path, with_latch, corner):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, latch_data())

    # Read the library as cell types only
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {output}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Imported 3 cell types from liberty file." in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    print(f"liberty: yosys imported 3 cell types at {corner}")


def test_reader_refuses_a_constraint_it_does_not_hold(tmp_path, with_latch):
    output = tmp_path / "tt.lib"
    write_liberty("tt", output, LEF_DIR, CELLS_DIR, COMMAND, latch_data())
    library = Library(output)
    with pytest.raises(LibertyReadError, match="has 0 timing groups of type setup_rising with related_pin GATE") as caught:
        library.constraint("CML_DLAT", "D", "GATE", "setup_rising")
    print(caught.value)
    with pytest.raises(LibertyReadError, match="has 0 timing groups of type hold_falling with related_pin GATE_N"):
        library.constraint("CML_DLAT", "D", "GATE_N", "hold_falling")


def test_reader_refuses_a_template_with_one_axis_twice(tmp_path, with_latch):
    output = tmp_path / "tt.lib"
    write_liberty("tt", output, LEF_DIR, CELLS_DIR, COMMAND, latch_data())
    text = output.read_text().replace("    variable_2 : related_pin_transition;", "    variable_2 : constrained_pin_transition;")
    output.write_text(text)
    library = Library(output)
    timing = library.constraint("CML_DLAT", "D", "GATE", "setup_falling")
    with pytest.raises(LibertyReadError, match="gives the constrained axis twice") as caught:
        library.table(timing, "rise_constraint", library.time)
    print(caught.value)


# The flip-flop, written only while quelm.liberty lists it

FLIP_FLOP_CASE = json.loads((CASES / "flip_flop.json").read_text(encoding="utf-8"))
MAKE_LIB_CELLS = ("CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF")

# The cells of make lib as quelm.liberty lists them, read before any test narrows them
LISTED = list(liberty.CELLS)
FLIP_FLOP_STATES = 8


def flip_flop_data():
    """The latch case's data with the flip-flop's added"""
    data = latch_data()
    data["cells"]["CML_DFF"] = copy.deepcopy(FLIP_FLOP_CASE["cell"])
    return data


@pytest.fixture
def with_flip_flop(monkeypatch):
    monkeypatch.setattr(liberty, "CELLS", {name: liberty.KNOWN[name] for name in MAKE_LIB_CELLS})


def test_make_lib_writes_the_flip_flop():
    # make lib characterises the four cells of release one drawn so far, CML_DFF among them
    print(f"liberty: make lib writes {', '.join(LISTED)}")
    assert LISTED == list(MAKE_LIB_CELLS)


def test_flip_flop_case_data_has_distinct_numbers():
    # Every table entry of the flip-flop differs from every other and from the latch's
    cell = FLIP_FLOP_CASE["cell"]
    values = [value for arcs in cell["arcs"].values() for arc in arcs
              for group in DELAY_GROUPS + POWER_GROUPS for row in arc[group] for value in row]
    values += [value for constraint in cell["constraints"]["D"] for group in CONSTRAINT_GROUPS
               for row in constraint[group] for value in row]
    latch = [value for arcs in LATCH_CASE["cell"]["arcs"].values() for arc in arcs
             for group in DELAY_GROUPS + POWER_GROUPS for row in arc[group] for value in row]
    print(f"liberty: {len(values)} table values in the flip-flop case")
    assert len(values) == 2 * 6 * 25 + 4 * 9
    assert len(set(values)) == len(values)
    assert not set(values) & set(latch)


def test_cells_not_listed_leave_the_flip_flop_out(tmp_path, with_latch):
    # Give the flip-flop's data while CELLS lists the other three
    text = write(tmp_path, "tt", data=flip_flop_data())
    assert "CML_DFF" not in text
    assert "ff (" not in text
    assert "First note of the flip-flop case." not in text
    print("liberty: without CML_DFF in CELLS the library holds no flip-flop and no note of it")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_group_and_pins(tmp_path, with_flip_flop, corner):
    text = write(tmp_path, corner, data=flip_flop_data())
    cell = cell_group(text, "CML_DFF")

    # Check the area from the case LEF, 17.76 um by 7.56 um, the ff group and the pins in schematic order
    assert attribute(cell, "area") == "134.2656"
    assert '    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }' in cell
    assert "latch (" not in cell
    pins = re.findall(r"^    pin \((\w+)\)", cell, re.MULTILINE)
    assert pins == ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN"]
    for pin in ("D", "D_N", "CLK", "CLK_N", "VBN"):
        group = pin_group(cell, pin)
        assert attribute(group, "direction") == "input"
        assert float(attribute(group, "capacitance")) == FLIP_FLOP_CASE["cell"]["capacitance"][pin]
    for pin, function in (("Q", "IQ"), ("Q_N", "IQN")):
        group = pin_group(cell, pin)
        assert attribute(group, "function") == function
        assert attribute(group, "max_capacitance") == "0.01"

    # Check the eight leakage states and their mean, 236004.5 written to six digits
    states = re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";\s*\}', cell)
    assert [(float(value), when) for value, when in states] == [(value, when) for when, value in FLIP_FLOP_CASE["cell"]["leakage"].items()]
    assert len(states) == FLIP_FLOP_STATES
    assert attribute(cell, "cell_leakage_power") == "236004"
    print(f"liberty: {corner} CML_DFF with {len(pins)} pins and {len(states)} leakage states")


def test_flip_flop_notes_follow_the_latch_notes(tmp_path, with_flip_flop):
    lines = write(tmp_path, "tt", data=flip_flop_data()).splitlines()
    end = lines.index("   its datasheet states the power that IREF delivers into it.")
    print("\n".join(lines[:end + 5]))
    assert lines[end + 1:end + 6] == ["   First note of the latch case.", "   Second note of the latch case.",
                                      "   First note of the flip-flop case.", "   Second note of the flip-flop case. */", ""]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_arcs_in_their_pin_and_group(tmp_path, with_flip_flop, corner):
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, flip_flop_data())
    library = Library(output)
    slews, loads = DATA["slews"], DATA["loads"]

    # Check the one arc into each output, from the rise of CLK, and look up a point off the diagonal of each table
    for pin in ("Q", "Q_N"):
        arc, = FLIP_FLOP_CASE["cell"]["arcs"][pin]
        timing = library.arc("CML_DFF", pin, "CLK")
        assert timing.attribute("timing_type") == "rising_edge"
        assert timing.attribute("timing_sense") == "non_unate"
        power = library.internal_power("CML_DFF", pin, "CLK")
        for parent, groups in ((timing, DELAY_GROUPS), (power, POWER_GROUPS)):
            for group in groups:
                scale = library.energy if group in POWER_GROUPS else library.time
                found = library.table(parent, group, scale).at(slew=slews[1] * 1e-9, load=loads[4] * 1e-12) / scale
                assert found == pytest.approx(arc[group][1][4], rel=1e-9), f"{pin} {group}"
        assert len(library.cell("CML_DFF").child("pin", pin).children("timing")) == 1
        print(f"liberty: {corner} CLK -> {pin} rising_edge non_unate as given")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_setup_and_hold_in_their_group(tmp_path, with_flip_flop, corner):
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, flip_flop_data())
    library = Library(output)
    slews = FLIP_FLOP_CASE["constraint_slews"]

    # Look up the points off the diagonal, where exchanged axes show, against the rise of CLK
    for constraint in FLIP_FLOP_CASE["cell"]["constraints"]["D"]:
        timing = library.constraint("CML_DFF", "D", "CLK", constraint["type"])
        for group in CONSTRAINT_GROUPS:
            table = library.table(timing, group, library.time)
            for row, column in ((0, 2), (2, 0), (1, 2)):
                found = table.at(constrained=slews[row] * 1e-9, related=slews[column] * 1e-9) / 1e-9
                assert found == pytest.approx(constraint[group][row][column], rel=1e-9)
            print(f"liberty: {corner} {constraint['type']} {group} of D against CLK as given")

    # Check that D_N, like the latch's, carries no constraint of its own
    assert not library.cell("CML_DFF").child("pin", "D_N").children("timing")


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["constraints"]["D"][0].update(type="setup_falling"),
     "timing type setup_falling, not one of setup_rising, hold_rising"),
    (lambda cell: cell["constraints"]["D"].pop(), r"the data input D has the constraints \['setup_rising'\], not hold_rising, setup_rising"),
    (lambda cell: cell["constraints"]["D"][1].update(related_pin="CLK_N"), "times D against CLK_N, not against the clock CLK"),
    (lambda cell: cell["constraints"].update(Q_N=cell["constraints"]["D"]), "gives a constraint to Q_N, which is no input"),
    (lambda cell: cell["constraints"]["D"][0]["rise_constraint"].pop(), "rise_constraint: table of 2 rows does not match the 3 by 3 grid"),
    (lambda cell: cell["arcs"]["Q"][0].update(type="falling_edge"), "timing type falling_edge"),
    (lambda cell: cell["arcs"].pop("Q"), "CML_DFF: no characterised arc into output Q"),
    (lambda cell: cell["capacitance"].pop("CLK_N"), "CML_DFF: no measured capacitance of input CLK_N"),
    (lambda cell: cell["constraints"]["D"][1]["fall_constraint"][0].__setitem__(1, math.inf), "is not a finite number"),
], ids=["falling constraint", "no hold", "against CLK_N", "constraint on an output", "row missing", "arc type", "no arc",
        "no CLK_N capacitance", "not a number"])
def test_bad_flip_flop_data_fails(tmp_path, with_flip_flop, change, message):
    data = flip_flop_data()
    change(data["cells"]["CML_DFF"])
    refused(tmp_path, message, data=data)


def test_latch_timed_against_the_rise_fails(tmp_path, with_flip_flop):
    # The latch closes on the fall of GATE, so a rising setup is no check of it
    data = flip_flop_data()
    data["cells"]["CML_DLAT"]["constraints"]["D"][1].update(type="hold_rising")
    refused(tmp_path, "timing type hold_rising, not one of setup_falling, hold_falling", data=data)


def test_flip_flop_without_its_data_fails(tmp_path, with_flip_flop):
    refused(tmp_path, "CML_DFF: the characterised data holds no such cell", data=latch_data())


@pytest.mark.parametrize("key, value, message", [
    ("clocked_on", "GATE", "the clocked_on of its flip-flop reads GATE, which is no input"),
    ("next_state", "Q", "the next_state of its flip-flop reads Q, which is no input"),
    ("clocked_on", "!CLK", "the clocked_on of its flip-flop is !CLK, not one input pin"),
    ("clocked_on", "CLK & CLK_N", "the clocked_on of its flip-flop is CLK & CLK_N, not one input pin"),
], ids=["clock", "data", "inverted clock", "combined clock"])
def test_flip_flop_with_a_bad_clock_or_data_fails(tmp_path, monkeypatch, key, value, message):
    entry = copy.deepcopy(liberty.KNOWN["CML_DFF"])
    entry["ff"][key] = value
    monkeypatch.setattr(liberty, "CELLS", {**{name: liberty.KNOWN[name] for name in MAKE_LIB_CELLS}, "CML_DFF": entry})
    refused(tmp_path, message, data=flip_flop_data())


def test_cell_with_a_latch_and_a_flip_flop_fails(tmp_path, monkeypatch):
    entry = copy.deepcopy(liberty.KNOWN["CML_DFF"])
    entry["latch"] = {"states": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"}
    monkeypatch.setattr(liberty, "CELLS", {**{name: liberty.KNOWN[name] for name in MAKE_LIB_CELLS}, "CML_DFF": entry})
    refused(tmp_path, "CML_DFF: quelm.liberty gives it both a latch and a flip-flop", data=flip_flop_data())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_the_flip_flop_without_warning(tmp_path, with_flip_flop, corner):
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, flip_flop_data())

    # Read the library and report the flip-flop's arcs
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {output}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell {LIBRARIES[corner][0]}/CML_DFF\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log)
    assert result.returncode == 0, log
    assert "cells 4" in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log

    # Check the roles that OpenSTA gives the flip-flop's arcs and constraints
    assert " Q output function=IQ\n" in log and " Q_N output function=IQN\n" in log
    assert " IQ internal\n" in log and " IQN internal\n" in log
    assert " CLK -> D\n  setup\n  ^ -> ^\n  ^ -> v\n" in log
    assert " CLK -> D\n  hold\n  ^ -> ^\n  ^ -> v\n" in log
    for output in ("Q", "Q_N"):
        assert f" CLK -> {output}\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n" in log
    assert " D -> Q" not in log and "CLK_N ->" not in log


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_the_flip_flop_without_warning(tmp_path, with_flip_flop, corner):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    output = tmp_path / f"{corner}.lib"
    write_liberty(corner, output, LEF_DIR, CELLS_DIR, COMMAND, flip_flop_data())

    # Read the library as cell types only
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {output}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Imported 4 cell types from liberty file." in log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    print(f"liberty: yosys imported 4 cell types at {corner}")
