# Tests of the Liberty reader and the datasheets

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from quelm import datasheet
from quelm import kit
from quelm.datasheet import DatasheetError
from quelm.liberty_reader import Library, LibertyReadError, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SMALL = CASES / "small.lib"

# values.csv of signoff run signoff/quelm.toml, with the rows bias_iref added
# from the iref_mv that signoff sim signoff/quelm.toml bias printed. Refresh it
# when a design point or the Liberty changes. Its dff rows are written by hand,
# because no signoff run has measured CML_DFF yet.
VALUES = CASES / "values.csv"
CONFIG = CASES / "quelm.toml"
STAND_IN = CASES / "lib"
EXTRACTED = CASES / "extracted"

# Design-point load and the stand-in's RC rule, see the stand-in's generator
LOAD_F = 10e-15
STAND_IN_OHMS = 4139.2
STAND_IN_INNER_F = 5e-15


def small():
    return SMALL.read_text(encoding="utf-8")


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text, encoding="utf-8")
    return path


def copy_stand_in(folder, change=None):
    """The stand-in Liberty in folder, with an optional change to its text"""
    Path(folder).mkdir()
    for path in STAND_IN.glob("*.lib"):
        text = path.read_text(encoding="utf-8")
        write_case(folder, path.name, change(path.name, text) if change else text)
    return Path(folder)


def values_without(folder, drop):
    """The case values.csv without the lines that drop accepts"""
    lines = VALUES.read_text(encoding="utf-8").splitlines()
    kept = [line for line in lines if not drop(line)]
    assert len(kept) < len(lines), "the case change removed nothing"
    return write_case(folder, "values.csv", "\n".join(kept) + "\n")


def values_replaced(folder, old, new):
    text = VALUES.read_text(encoding="utf-8")
    assert old in text, f"{old} is not in the case values.csv"
    return write_case(folder, "values.csv", text.replace(old, new, 1))


# Interpolation

def test_interpolation_by_hand():
    library = Library(SMALL)
    arc = library.arc("BUF", "X", "A")

    # Slew 0.2 ns is half way from 0.1 to 0.3 ns, load 0.015 pF a quarter from
    # 0.01 to 0.03 pF, so cell_rise is 0.375 * 1 + 0.125 * 2 + 0.375 * 3 + 0.125 * 5
    rise = library.table(arc, "cell_rise", library.time).at(slew=0.2e-9, load=0.015e-12)
    print(f"reader: cell_rise at 0.2 ns and 0.015 pF is {rise * 1e9:.6f} ns, by hand 2.375 ns")
    assert rise == pytest.approx(2.375e-9, rel=1e-12)

    # Use the table's own index_1 of 0.1 and 0.5 ns, a quarter of the way at 0.2 ns
    fall = library.table(arc, "cell_fall", library.time).at(slew=0.2e-9, load=0.015e-12)
    print(f"reader: cell_fall with its own index_1 is {fall * 1e9:.6f} ns, by hand 2.8125 ns")
    assert fall == pytest.approx(2.8125e-9, rel=1e-12)

    # Read a table whose template puts the load first
    swapped = library.table(library.arc("BUF_SWAPPED", "X", "A"), "cell_rise", library.time)
    assert swapped.at(slew=0.2e-9, load=0.015e-12) == pytest.approx(2.375e-9, rel=1e-12)

    # Read a table over slew alone, in pJ scaled to J
    group = library.cell("BUF").child("pin", "A").child("internal_power")
    energy = library.table(group, "rise_power", library.energy).at(slew=0.15e-9)
    print(f"reader: rise_power over slew alone at 0.15 ns is {energy * 1e15:.4f} fJ, by hand 2.5 fJ")
    assert energy == pytest.approx(2.5e-15, rel=1e-12)

    # Read the units and simple figures
    assert library.area("BUF") == 2.5
    assert library.leakage_power("BUF") == pytest.approx(1.2e-6)
    assert library.pin_capacitance("BUF", "A") == pytest.approx(4e-15)


def test_point_outside_the_table_fails():
    library = Library(SMALL)
    table = library.table(library.arc("BUF", "X", "A"), "cell_rise", library.time)

    # Take the four corners, then step just past each edge
    for slew in (0.1e-9, 0.3e-9):
        for load in (0.01e-12, 0.03e-12):
            table.at(slew=slew, load=load)
    for slew, load in ((0.1e-9 * (1 - 1e-6), 0.02e-12), (0.3e-9 * (1 + 1e-6), 0.02e-12),
                       (0.2e-9, 0.01e-12 * (1 - 1e-6)), (0.2e-9, 0.03e-12 * (1 + 1e-6))):
        with pytest.raises(LibertyReadError, match="outside the table"):
            table.at(slew=slew, load=load)
        print(f"reader: slew {slew * 1e9:.10g} ns and load {load * 1e12:.10g} pF refused")

    # Refuse a missing or an unused variable
    with pytest.raises(LibertyReadError, match="needs the load"):
        table.at(slew=0.2e-9)
    group = library.cell("BUF").child("pin", "A").child("internal_power")
    with pytest.raises(LibertyReadError, match="does not vary with load"):
        library.table(group, "rise_power", library.energy).at(slew=0.2e-9, load=0.02e-12)


@pytest.mark.parametrize("old, new, message", [
    ("        cell_fall (delay_2x2) {\n          index_1 (\"0.1, 0.5\");\n          values (\"2.0, 3.0\", \"4.0, 6.0\");\n        }\n", "", "no cell_fall"),
    ("  lu_table_template (delay_2x2) {", "  lu_table_template (delay_other) {", "does not define"),
    ('  time_unit : "1ns";\n', "", "no time_unit"),
    ('  time_unit : "1ns";', '  time_unit : "1us";', "time_unit"),
    ("    cell_leakage_power : 1200;\n", "", "no cell_leakage_power"),
    ("        related_pin : \"A\";\n        cell_rise", "        related_pin : \"B\";\n        cell_rise", "timing groups with related_pin A"),
])
def test_missing_group_fails(tmp_path, old, new, message):
    text = small()
    assert old in text
    path = write_case(tmp_path, "case.lib", text.replace(old, new, 1))

    # Read every figure that the datasheet asks of a cell
    with pytest.raises(LibertyReadError, match=message) as error:
        library = Library(path)
        arc = library.arc("BUF", "X", "A")
        library.table(arc, "cell_rise", library.time).at(slew=0.2e-9, load=0.02e-12)
        library.table(arc, "cell_fall", library.time).at(slew=0.2e-9, load=0.02e-12)
        library.leakage_power("BUF")
    print(f"reader: {error.value}")


@pytest.mark.parametrize("old, new, message", [
    ('"3.0, 5.0"', '"3.0, 5.O"', "not a number"),
    ('"3.0, 5.0"', '"3.0, nan"', "not a finite number"),
    ('"3.0, 5.0"', '"3.0"', "rows of 2 and 1"),
    ('"3.0, 5.0"', '"3.0, , 5.0"', "not a list of numbers"),
    ("capacitance : 0.004;", "capacitance : 0,004;", "not a number"),
    ("capacitance : 0.004;", "capacitance : 0;", "not positive"),
    ('index_1 ("0.1, 0.3");\n    index_2 ("0.01, 0.03");\n  }\n  lu_table_template (delay_swapped)',
     'index_1 ("0.3, 0.1");\n    index_2 ("0.01, 0.03");\n  }\n  lu_table_template (delay_swapped)', "does not rise"),
])
def test_garbled_number_fails(tmp_path, old, new, message):
    text = small()
    assert old in text
    library = Library(write_case(tmp_path, "case.lib", text.replace(old, new, 1)))
    with pytest.raises(LibertyReadError, match=message) as error:
        library.table(library.arc("BUF", "X", "A"), "cell_rise", library.time).at(slew=0.2e-9, load=0.02e-12)
        library.pin_capacitance("BUF", "A")
    print(f"reader: {error.value}")


@pytest.mark.parametrize("old, new, message", [
    ("    area : 2.5;\n", "    area : 2.5\n", "no ';'"),
    ("  cell (BUF) {", "  cell (BUF {", "inside the arguments"),
    ("        }\n      }\n      internal_power", "        }\n      internal_power", "ends inside"),
])
def test_garbled_syntax_fails(tmp_path, old, new, message):
    text = small()
    assert old in text
    with pytest.raises(LibertyReadError, match=message) as error:
        Library(write_case(tmp_path, "case.lib", text.replace(old, new, 1)))
    print(f"reader: {error.value}")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="not found"):
        Library(tmp_path / "none.lib")
    with pytest.raises(LibertyReadError, match="not one library"):
        parse("library (a) { }\nlibrary (b) { }\n")
    print("reader: a missing file and two libraries in one file are refused")


# Values of the signoff run

def test_values_of_the_case_run():
    values = datasheet.Values(VALUES, CONFIG)
    value, source = values.get("buf_x1.delay_ps", "ps", "ss")
    print(f"values: buf_x1.delay_ps at ss is {value} from {source}")
    assert value == 53.3015
    assert source == f"signoff run {CONFIG}, bench buf_x1, ss"
    assert values.get("buf_x1.swing_mv", "mV", "tt")[0] == 395.02
    assert values.vdd("ss") == 1.08


def test_the_project_configuration_binds_the_buffer_figures():
    # Read signoff/quelm.toml with the limits it includes
    rows, corners = datasheet.spec_rows(ROOT / "signoff" / "quelm.toml")
    bound = set(rows.values())
    print(f"values: signoff/quelm.toml binds {len(rows)} rows at the corners {', '.join(corners)}")
    assert corners == {"tt": 1.2, "ss": 1.08}
    for figure, _ in list(datasheet.BUFFER_FIGURES.values()) + [datasheet.BIAS_FIGURES["mirror"]]:
        assert figure in bound, f"no row binds {figure}"


def test_corner_without_vdd_fails(tmp_path):
    # Drop the vdd of the ss corner from the configuration
    text = CONFIG.read_text(encoding="utf-8")
    line = 'process = "ss"\nvdd = 1.08\n'
    assert line in text
    config = write_case(tmp_path, "quelm.toml", text.replace(line, 'process = "ss"\n'))
    with pytest.raises(DatasheetError, match="gives no VDD for the corner ss") as error:
        datasheet.write(VALUES, config, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"values: {error.value}")
    assert not (tmp_path / "out").exists()


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv is not there") as error:
        datasheet.write(tmp_path / "values.csv", CONFIG, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"values: {error.value}")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("drop, message", [
    (lambda line: line.startswith("buf_x1_delay_ss,"), "no value of buf_x1.delay_ps at ss"),
    (lambda line: line.startswith("bias_iref,tt"), "no value of bias.iref_mv at tt"),
    (lambda line: line.startswith("buf_x1_toggle,"), "no value of buf_x1.toggle_ghz at tt"),
])
def test_missing_figure_fails(tmp_path, drop, message):
    values = values_without(tmp_path, drop)
    with pytest.raises(DatasheetError, match=message) as error:
        datasheet.write(values, CONFIG, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"values: {error.value}")
    assert "no datasheet written" in str(error.value)
    assert not (tmp_path / "out").exists()


def test_figure_that_no_row_binds_fails(tmp_path):
    # Drop the row bias_iref from the configuration
    text = CONFIG.read_text(encoding="utf-8")
    row = '[[spec]]\nname = "bias_iref"\nfigure = "bias.iref_mv"\n'
    assert row in text
    config = write_case(tmp_path, "quelm.toml", text.replace(row, ""))
    with pytest.raises(DatasheetError, match="no \\[\\[spec\\]\\] row of .* binds bias.iref_mv") as error:
        datasheet.write(VALUES, config, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"values: {error.value}")


@pytest.mark.parametrize("old, new, message", [
    ("buf_x1_tail,tt,101.669,uA", "buf_x1_tail,tt,101.6x9,uA", "not a number"),
    ("buf_x1_tail,tt,101.669,uA", "buf_x1_tail,tt,nan,uA", "not a finite number"),
    ("buf_x1_tail,tt,101.669,uA", "buf_x1_tail,tt,101.669,mA", "not uA"),
    ("buf_x1_tail,tt,101.669,uA,layout", "buf_x1_tail,tt,101.669,uA", "4 fields"),
    ("buf_x1_swing_tt,tt,395.02", "buf_x1_swing_tt,tt,395.03", "gives buf_x1.swing_mv at tt as"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "not row,where,value,unit,netlist"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    values = values_replaced(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=message) as error:
        datasheet.write(values, CONFIG, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"values: {error.value}")


def test_schematic_figure_says_so(tmp_path):
    values = datasheet.Values(values_replaced(tmp_path, "bias_mirror,ss,89.6067,uA,layout", "bias_mirror,ss,89.6067,uA,schematic"), CONFIG)
    _, source = values.get("bias.iout_ua", "uA", "ss")
    print(f"values: {source}")
    assert source.endswith(", schematic netlist")


# Liberty of the datasheet

def test_stand_in_is_what_its_generator_writes():
    spec = importlib.util.spec_from_file_location("write_stand_in", CASES / "write_stand_in.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for corner, about in generator.CORNERS.items():
        path = STAND_IN / f"{about['library']}.lib"
        assert path.read_text(encoding="utf-8") == generator.library(corner), f"{path} differs from its generator"
    print("stand-in: both libraries are what write_stand_in.py writes")


def test_missing_liberty_fails(tmp_path):
    folder = copy_stand_in(tmp_path / "lib")
    (folder / "quelm_ss_1p08V_125C.lib").unlink()
    with pytest.raises(DatasheetError, match="quelm_ss_1p08V_125C.lib: Liberty file not found") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"liberty: {error.value}")


def test_swapped_liberty_fails(tmp_path):
    # Give each corner the other corner's library
    folder = tmp_path / "lib"
    folder.mkdir()
    for name, other in (("quelm_tt_1p20V_25C.lib", "quelm_ss_1p08V_125C.lib"), ("quelm_ss_1p08V_125C.lib", "quelm_tt_1p20V_25C.lib")):
        write_case(folder, name, (STAND_IN / other).read_text(encoding="utf-8"))
    with pytest.raises(DatasheetError, match="nom_voltage 1.08 V is not the 1.2 V of the corner tt") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"liberty: {error.value}")


def test_liberty_without_arcs_fails(tmp_path):
    # Strip every timing group, as in the Liberty of pins and area only
    def strip(name, text):
        while "      timing () {" in text:
            start = text.index("      timing () {")
            end = text.index("      internal_power () {", start)
            text = text[:start] + text[end:]
        return text

    folder = copy_stand_in(tmp_path / "lib", strip)
    with pytest.raises(DatasheetError, match="the Liberty delay at 10 fF at tt is missing") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"liberty: {error.value}")
    assert not (tmp_path / "out").exists()


def test_liberty_with_another_pin_fails(tmp_path):
    folder = copy_stand_in(tmp_path / "lib", lambda name, text: text.replace("pin (VBN) {\n      direction : input;", "pin (VBP) {\n      direction : input;"))
    with pytest.raises(DatasheetError, match="has the pins") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"liberty: {error.value}")


def test_liberty_without_leakage_fails(tmp_path):
    folder = copy_stand_in(tmp_path / "lib", lambda name, text: text.replace("    cell_leakage_power :", "    cell_leakage :"))
    with pytest.raises(DatasheetError, match="static power at tt is missing") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED)
    print(f"liberty: {error.value}")


# Datasheets from the stand-in

@pytest.fixture(scope="module")
def stand_in_data():
    values = datasheet.Values(VALUES, CONFIG)
    libraries = datasheet.quelm_libraries(STAND_IN, values)
    return values, datasheet.buffer_data(values, libraries, datasheet.kit_libraries(), EXTRACTED / "CML_BUF_X1.spice")


def test_static_power_is_vdd_times_tail(stand_in_data):
    values, data = stand_in_data
    for corner in ("tt", "ss"):
        static = data["corners"][corner]["static"][0]
        tail = values.get("buf_x1.tail_ua", "uA", corner)[0]
        expected = values.vdd(corner) * tail
        print(f"datasheet: static power at {corner} {static:.3f} uW against VDD x tail = {values.vdd(corner)} V x {tail} uA = {expected:.3f} uW")
        assert static == pytest.approx(expected, rel=0.05)


def test_committed_liberty_leakage_is_vdd_times_tail():
    # Hold the characteriser's leakage to the tail current of the recorded run
    values = datasheet.Values(VALUES, CONFIG)
    libraries = datasheet.quelm_libraries(ROOT / "lib", values)
    for corner, library in libraries.items():
        static = library.leakage_power("CML_BUF_X1") * 1e6
        tail = values.get("buf_x1.tail_ua", "uA", corner)[0]
        print(f"liberty: {library.path.name} leakage {static:.3f} uW against {values.vdd(corner)} V x {tail} uA")
        assert static == pytest.approx(values.vdd(corner) * tail, rel=0.05)


def test_liberty_delay_and_slew_by_hand(stand_in_data):
    _, data = stand_in_data

    # The stand-in's transition is ln 4 R (C0 + C) + 0.1 s, so the own slew is
    # ln 4 R (C0 + C) / 0.9, and its slower delay ln 2 R (C0 + C) + 0.25 s
    for corner, scale in (("tt", 1.0), ("ss", 1.1)):
        rc = STAND_IN_OHMS * scale * (STAND_IN_INNER_F + LOAD_F)
        slew = math.log(4) * rc / 0.9
        delay = math.log(2) * rc + 0.25 * slew
        figures = data["corners"][corner]
        print(f"datasheet: {corner} slew {figures['slew'][0]:.3f} ps by hand {slew * 1e12:.3f} ps, "
              f"delay {figures['liberty_delay'][0]:.3f} ps by hand {delay * 1e12:.3f} ps")
        assert figures["slew"][0] == pytest.approx(slew * 1e12, abs=0.01)
        assert figures["liberty_delay"][0] == pytest.approx(delay * 1e12, abs=0.01)


def test_crossover_of_the_comparison(stand_in_data):
    _, data = stand_in_data
    static_w = data["corners"]["tt"]["static"][0] * 1e-6

    # Check that each crossover is where the powers meet
    for name, hertz in data["crossovers"].items():
        figures = data["kit"][name]["tt"]
        print(f"datasheet: {name} meets {static_w * 1e6:.2f} uW at {hertz / 1e9:.4f} GHz")
        assert kit.cmos_power(figures, hertz) == pytest.approx(static_w, rel=1e-12)
    name, hertz = data["greatest"]
    assert hertz == max(data["crossovers"].values())
    assert name == "sg13g2_buf_1"


def test_whole_datasheet_written(tmp_path):
    out = tmp_path / "datasheets"
    arguments = ["--values", str(VALUES), "--config", str(CONFIG), "--lib-dir", str(STAND_IN), "--out", str(out),
                 "--extracted-dir", str(EXTRACTED), "--drc-log", str(CASES / "quelm_drc.txt")]
    done = subprocess.run([sys.executable, "-m", "quelm.datasheet"] + arguments, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0

    # Check the first line, the sections and the figures
    buffer = (out / "CML_BUF_X1.rst").read_text(encoding="utf-8")
    bias = (out / "CML_BIAS.rst").read_text(encoding="utf-8")
    for text in (buffer, bias):
        assert text.splitlines()[0].startswith(".. Written by python3 -m quelm.datasheet --values ")
        assert "nan" not in text.lower().split()
        for section in ("Pins\n----", "Normal use\n----------", "Figures\n-------"):
            assert section in text
        assert text.index("Pins") < text.index("Normal use") < text.index("Figures")
    assert "The critical charge of CML_BUF_X1 is not measured yet." in buffer
    assert "The critical charge of CML_BIAS is not measured yet." in bias
    assert f"signoff run {CONFIG}, bench buf_x1, tt" in buffer
    assert f"{STAND_IN}, quelm_ss_1p08V_125C" in buffer
    assert "Beside the kit's buffers" in buffer
    assert "draws less than sg13g2_buf_1 above 4.49 GHz" in buffer

    # Check the static power and the IREF power as written
    assert "     - 116.1\n     - uW" in buffer
    assert "     - 97.16\n     - uW" in buffer
    assert "     - 55.03\n     - uW" in bias
    assert "Pair balance\n------------" in buffer and "     - 6.667\n" in buffer
    print(f"datasheet: {len(buffer.splitlines())} and {len(bias.splitlines())} lines written")


def test_command_fails_with_a_message(tmp_path):
    done = subprocess.run([sys.executable, "-m", "quelm.datasheet", "--values", str(tmp_path / "values.csv"),
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "datasheet: ERROR:" in done.stderr and "values.csv is not there" in done.stderr
    assert not (tmp_path / "out").exists()


def test_show_gives_four_digits():
    for value, text in ((395.02, "395.0"), (96.7586, "96.76"), (6.30746, "6.307"), (116110.3, "116110"), (0.0054930, "0.005493")):
        assert datasheet.show(value) == text
    with pytest.raises(DatasheetError):
        datasheet.show(math.nan)
    print("datasheet: figures keep four significant digits")


# Pair balance

def write_netlist(folder, lines):
    return write_case(folder, "CML_BUF_X1.spice", "\n".join([".subckt CML_BUF_X1 A A_N X X_N VBN VDD VSS"] + lines + [".ends"]) + "\n")


def test_wiring_capacitance_by_hand():
    # X 0.5 + 1.0 fF, X_N 0.5 + 0.9 + 0.2 fF, as the case's header works out
    totals = datasheet.wiring_capacitance(EXTRACTED / "CML_BUF_X1.spice", ("X", "X_N"))
    assert totals["X"] == pytest.approx(1.5, abs=1e-9)
    assert totals["X_N"] == pytest.approx(1.6, abs=1e-9)


def test_mismatch_in_both_orders():
    assert datasheet.mismatch_pct(1.5, 1.6) == pytest.approx(100 * 0.1 / 1.5)
    assert datasheet.mismatch_pct(1.6, 1.5) == pytest.approx(100 * 0.1 / 1.5)


@pytest.mark.parametrize("other, over", [(1.0499, False), (1.0501, True), (0.9524, False), (0.9523, True)])
def test_balance_limit_both_sides(other, over):
    # 5% of the smaller side, with the other side larger and smaller
    balance = {"wiring": ({"X": 1.0, "X_N": other}, datasheet.mismatch_pct(1.0, other), "case")}
    assert datasheet.unbalanced(balance) == (["wiring"] if over else [])


def test_net_without_capacitor_fails(tmp_path):
    path = write_netlist(tmp_path, ["Cw0 X VSS 1f"])
    with pytest.raises(DatasheetError, match="no capacitor on X_N"):
        datasheet.wiring_capacitance(path, ("X", "X_N"))


@pytest.mark.parametrize("line, message", [("Cw0 X VSS", "has no value"), ("Cw0 X X_N one", "is no number"),
                                           ("Cw0 X X_N -1f", "not a finite positive")])
def test_garbled_capacitor_fails(tmp_path, line, message):
    path = write_netlist(tmp_path, [line, "Cw1 X_N VSS 1f"])
    with pytest.raises(DatasheetError, match=message):
        datasheet.wiring_capacitance(path, ("X", "X_N"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DatasheetError, match="run make extract"):
        datasheet.wiring_capacitance(tmp_path / "CML_BUF_X1.spice", ("X", "X_N"))


def test_released_buffer_pairs_agree():
    # The committed typical Liberty and the netlist that make extract wrote
    library = Library(ROOT / "lib" / "quelm_tt_1p20V_25C.lib")
    library.source = "lib/quelm_tt_1p20V_25C.lib"
    balance = datasheet.pair_balance(ROOT / "build" / "extracted" / "CML_BUF_X1.spice", library)
    for kind, (sides, pct, source) in balance.items():
        print(f"pair balance: {kind} {sides} differ by {pct:.2f}%, {source}")
    assert datasheet.unbalanced(balance) == []
