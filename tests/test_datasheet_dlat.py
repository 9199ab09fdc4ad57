# Tests of the CML_DLAT datasheet

import math
import subprocess
import sys
from pathlib import Path

import pytest

from quelm import datasheet
from quelm import kit
from quelm.datasheet import DatasheetError
from quelm.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LATCH = CASES / "latch.lib"

# Case inputs of the whole datasheet. The dlat rows of values.csv come from a
# later signoff run than the buffer's, and quelm_drc.txt is the deck's part of
# the log of make quelm-drc in that run's clean copy.
VALUES = CASES / "values.csv"
CONFIG = CASES / "quelm.toml"
STAND_IN = CASES / "lib"
EXTRACTED = CASES / "extracted"
DRC_LOG = CASES / "quelm_drc.txt"

# Design-point load, the stand-in's RC rule and its latch rules in ns
LOAD_F = 10e-15
STAND_IN_OHMS = 4139.2
STAND_IN_INNER_F = 5e-15
CLOCK_SLEW_SHARE = 0.30
SLOWEST_CLOCK_OFFSET_NS = 0.014
SETUP_FALL_NS = (0.022, 0.10, 0.05)
HOLD_RISE_NS = (-0.010, 0.05, -0.02)

# Figures of the case values.csv that miss the lock's rows
CASE_MISSES = [("dlat_delay_tt", "tt"), ("dlat_toggle", "tt"), ("dlat_delay_ss", "ss"), ("dlat_toggle", "ss")]


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text, encoding="utf-8")
    return path


def latch_case(folder, old=None, new=""):
    """The small latch case, with one change to its text"""
    text = LATCH.read_text(encoding="utf-8")
    if old is not None:
        assert old in text, f"{old!r} is not in the latch case"
        text = text.replace(old, new, 1)
    return kit.read_library(write_case(folder, "latch.lib", text))


def swapped(text, one, other):
    """The text with every one and other exchanged"""
    assert one in text and other in text
    return text.replace(one, "\0").replace(other, one).replace("\0", other)


# Latch figures of the small case

def test_latch_figures_by_hand():
    library = kit.read_library(LATCH)

    # Read the constraints at a grid point, data slew 0.08 ns and clock slew 0.32 ns
    rise, fall = kit.constraint(library, "CML_DLAT", "D", "GATE", kit.SETUP, 0.08e-9, 0.32e-9)
    print(f"latch: setup at 0.08 and 0.32 ns is {rise * 1e12:.4f} and {fall * 1e12:.4f} ps, by hand 50 and 53 ps")
    assert (rise, fall) == (pytest.approx(50e-12, abs=1e-18), pytest.approx(53e-12, abs=1e-18))
    rise, fall = kit.constraint(library, "CML_DLAT", "D", "GATE", kit.HOLD, 0.08e-9, 0.32e-9)
    assert (rise, fall) == (pytest.approx(-15e-12, abs=1e-18), pytest.approx(-17e-12, abs=1e-18))

    # Halfway on both axes, 0.045 ns and 0.2 ns, the setup rise is the mean of
    # 0.034, 0.046, 0.041 and 0.050 ns, and the hold fall that of -0.016,
    # -0.023, -0.011 and -0.017 ns
    rise, _ = kit.constraint(library, "CML_DLAT", "D", "GATE", kit.SETUP, 0.045e-9, 0.2e-9)
    _, fall = kit.constraint(library, "CML_DLAT", "D", "GATE", kit.HOLD, 0.045e-9, 0.2e-9)
    print(f"latch: setup rise {rise * 1e12:.4f} ps by hand 42.75 ps, hold fall {fall * 1e12:.4f} ps by hand -16.75 ps")
    assert rise == pytest.approx(42.75e-12, abs=1e-18)
    assert fall == pytest.approx(-16.75e-12, abs=1e-18)

    # At 0.045 ns and 10 fF each figure is the mean of its table's four corners
    figures = kit.latch_figures(library, "CML_DLAT", LOAD_F, 0.045e-9, ["Q", "Q_N"])
    hand = {"clock_to_output_rise_s": 66e-12, "clock_to_output_fall_s": 69e-12, "clock_to_output_s": 69e-12,
            "setup_rise_s": 35.75e-12, "setup_fall_s": 37.5e-12, "setup_s": 37.5e-12,
            "hold_rise_s": -9e-12, "hold_fall_s": -11.25e-12, "hold_s": -9e-12}
    for key, value in hand.items():
        print(f"latch: {key} {figures[key] * 1e12:.4f} ps, by hand {value * 1e12:g} ps")
        assert figures[key] == pytest.approx(value, abs=1e-18)
    assert figures["area_um2"] == 141.5232
    assert figures["data_input_f"] == pytest.approx(5.6e-15)
    assert figures["clock_input_f"] == pytest.approx(12.1e-15)


@pytest.mark.parametrize("change", ["none", "delay edges", "constraint edges", "outputs"])
def test_larger_edge_in_both_orders(tmp_path, change):
    text = LATCH.read_text(encoding="utf-8")
    outputs = ["Q", "Q_N"]

    # Exchange the rise and fall tables, or the order of the outputs
    if change == "delay edges":
        text = swapped(text, "cell_rise (delay_2x2)", "cell_fall (delay_2x2)")
    elif change == "constraint edges":
        text = swapped(text, "rise_constraint", "fall_constraint")
    elif change == "outputs":
        outputs.reverse()
    library = kit.read_library(write_case(tmp_path, "latch.lib", text))
    figures = kit.latch_figures(library, "CML_DLAT", LOAD_F, 0.045e-9, outputs)
    print(f"latch: {change} exchanged, clock to output {figures['clock_to_output_s'] * 1e12:.3f} ps, "
          f"setup {figures['setup_s'] * 1e12:.3f} ps, hold {figures['hold_s'] * 1e12:.3f} ps")

    # Check that the larger edge wins, and that the hold is the less negative
    assert figures["clock_to_output_s"] == pytest.approx(69e-12, abs=1e-18)
    assert figures["setup_s"] == pytest.approx(37.5e-12, abs=1e-18)
    assert figures["hold_s"] == pytest.approx(-9e-12, abs=1e-18)
    if change == "delay edges":
        assert figures["clock_to_output_rise_s"] == pytest.approx(69e-12, abs=1e-18)
    if change == "constraint edges":
        assert figures["setup_rise_s"] == pytest.approx(37.5e-12, abs=1e-18)
        assert figures["hold_fall_s"] == pytest.approx(-9e-12, abs=1e-18)


@pytest.mark.parametrize("old, new, message", [
    ('    latch (IQ, IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }\n', "", "has no latch"),
    ('      enable : "GATE";', '      enable : "GATE_N";', "enabled by GATE_N"),
    ("        timing_type : setup_falling;", "        timing_type : setup_rising;", "0 timing groups of type setup_falling"),
    ("        timing_type : hold_falling;", "        timing_type : setup_falling;", "2 timing groups of type setup_falling"),
    ("        fall_constraint (constraint_3x3) {\n          values (\"-0.012", "        other (constraint_3x3) {\n          values (\"-0.012",
     "no fall_constraint"),
    ("        timing_type : rising_edge;", "        timing_type : combinational;", "not rising_edge"),
    ('"0.038, 0.041, 0.050"', '"0.038, 0.04l, 0.050"', "not a number"),
    ('"0.038, 0.041, 0.050"', '"0.038, 0.041"', "rows of 3 and 2 and 3"),
])
def test_missing_or_garbled_latch_fails(tmp_path, old, new, message):
    library = latch_case(tmp_path, old, new)
    with pytest.raises(KitError, match=message) as error:
        kit.latch_figures(library, "CML_DLAT", LOAD_F, 0.045e-9, ["Q", "Q_N"])
    print(f"latch: {error.value}")


def test_point_outside_the_constraint_table_fails():
    library = kit.read_library(LATCH)
    with pytest.raises(KitError, match="outside the table"):
        kit.latch_figures(library, "CML_DLAT", LOAD_F, 0.32e-9 * (1 + 1e-6), ["Q"])
    print("latch: a slew just past the constraint table is refused")


# The kit's latch

def test_kit_latch_by_hand():
    library = kit.read_library(kit.library_path("tt"))

    # At a slew of 0.0186 ns the constraints are the first entry of each table
    # of sg13g2_dlhq_1 in the typical library: setup rise 0.102698 and fall
    # 0.0464586 ns, hold rise -0.0953624 and fall -0.0366779 ns. GATE to Q at
    # 10 fF lies 0.009 / 0.0224 = 0.401786 of the way from 0.001 to 0.0234 pF,
    # rise 0.150504 + 0.401786 x 0.066621 = 0.177271 ns and fall
    # 0.16055 + 0.401786 x 0.05664 = 0.183307 ns.
    figures = kit.latch_figures(library, kit.KIT_LATCH, LOAD_F, 0.0186e-9, ["Q"])
    hand = {"setup_s": 102.698e-12, "hold_s": -36.6779e-12, "clock_to_output_rise_s": 177.2714e-12,
            "clock_to_output_fall_s": 183.3071e-12, "clock_to_output_s": 183.3071e-12}
    for key, value in hand.items():
        print(f"kit: {kit.KIT_LATCH} {key} {figures[key] * 1e12:.4f} ps, by hand {value * 1e12:.4f} ps")
        assert figures[key] == pytest.approx(value, abs=0.001e-12)
    assert figures["area_um2"] == 30.8448
    assert figures["data_input_f"] == pytest.approx(2.28262e-15)
    assert figures["clock_input_f"] == pytest.approx(2.28336e-15)

    # Halfway between 0.0186 and 0.51636 ns on both axes, the setup rise is the
    # mean of 0.102698, 0.0876004, 0.214394 and 0.190985 ns
    rise, fall = kit.constraint(library, kit.KIT_LATCH, "D", "GATE", kit.SETUP, 0.26748e-9, 0.26748e-9)
    print(f"kit: setup at 0.26748 ns rise {rise * 1e12:.4f} ps by hand 148.9193 ps, fall {fall * 1e12:.4f} ps")
    assert rise == pytest.approx(148.91935e-12, abs=0.001e-12)
    assert fall == pytest.approx(40.4813e-12, abs=0.001e-12)


def test_kit_latch_at_both_corners():
    for corner in ("tt", "ss"):
        library = kit.read_library(kit.library_path(corner))
        figures = kit.latch_figures(library, kit.KIT_LATCH, LOAD_F, 0.1e-9, ["Q"])
        print(f"kit: {kit.KIT_LATCH} at {corner}, 100 ps: GATE to Q {figures['clock_to_output_s'] * 1e12:.2f} ps, "
              f"setup {figures['setup_s'] * 1e12:.2f} ps, hold {figures['hold_s'] * 1e12:.2f} ps")
        assert figures["clock_to_output_s"] == max(figures["clock_to_output_rise_s"], figures["clock_to_output_fall_s"])


# Rows not met

@pytest.fixture(scope="module")
def limits():
    return datasheet.spec_limits(CONFIG)


@pytest.mark.parametrize("figure, corner, value, missed", [
    ("dlat.delay_ps", "tt", 70.0, []),
    ("dlat.delay_ps", "tt", 70.0001, [("dlat_delay_tt", "at most 70")]),
    ("dlat.delay_ps", "ss", 80.0, []),
    ("dlat.delay_ps", "ss", 95.0001, [("dlat_delay_ss", "at most 95")]),
    ("dlat.toggle_ghz", "ss", 4.0, []),
    ("dlat.toggle_ghz", "ss", 3.9999, [("dlat_toggle", "at least 4")]),
    ("dlat.swing_mv", "ss", 440.0001, []),
    ("dlat.swing_mv", "tt", 440.0001, [("dlat_swing_tt", "at most 440")]),
    ("dlat.swing_mv", "tt", 319.9999, [("dlat_swing", "at least 320"), ("dlat_swing_tt", "at least 360")]),
])
def test_rows_just_past_each_limit(limits, figure, corner, value, missed):
    found = datasheet.misses(limits, figure, corner, value)
    print(f"rows: {figure} = {value:g} at {corner} misses {found or 'nothing'}")
    assert found == missed


def test_case_rows_are_the_lock_rows(limits):
    # Compare the case's latch rows with those of signoff/quelm.toml and its limits
    figures = {figure for figure, _ in datasheet.LATCH_FIGURES.values()}
    project = [row for row in datasheet.spec_limits(ROOT / "signoff" / "quelm.toml") if row["figure"] in figures]
    case = [row for row in limits if row["figure"] in figures]
    print(f"rows: {len(project)} rows of the project bind the latch's figures")
    assert sorted(project, key=lambda row: row["name"]) == sorted(case, key=lambda row: row["name"])
    assert {row["name"] for row in project} >= {"dlat_delay_tt", "dlat_delay_ss", "dlat_toggle"}


@pytest.mark.parametrize("bound", ['max = "70"', "max = nan", 'corners = "tt"'])
def test_garbled_row_fails(tmp_path, bound):
    text = CONFIG.read_text(encoding="utf-8")
    old = 'name = "dlat_delay_tt"\nfigure = "dlat.delay_ps"\nmax = 70\ncorners = ["tt"]'
    assert old in text
    key = bound.split(" ")[0]
    new = "\n".join(line if not line.startswith(f"{key} =") else bound for line in old.splitlines())
    config = write_case(tmp_path, "quelm.toml", text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match="dlat_delay_tt has") as error:
        datasheet.spec_limits(config)
    print(f"rows: {error.value}")


# Hold-drain spacing

def test_drain_spacing_of_the_case_log():
    spacing, least, source = datasheet.drain_spacing(DRC_LOG, "CML_DLAT", "make quelm-drc")
    print(f"drains: {spacing} um apart against {least} um, from {source}")
    assert (spacing, least) == (5.175, 2.0)
    assert source == f"make quelm-drc, {DRC_LOG}"


@pytest.mark.parametrize("old, new, message", [
    ("hold drains 5.175 um apart", "hold drains 5.l75 um apart", "'5.l75' of CML_DLAT is not a number"),
    ("hold drains 5.175 um apart", "hold drains 0 um apart", "not a positive number"),
    ("quelm.drc: CML_DLAT hold drains", "quelm.drc: CML_DLAT hold drain", "0 times, not once"),
    ("(Q.drain.a, 2.0 um)", "(Q.drain.a, 2.0 um)\nquelm.drc: CML_DLAT hold drains 4.9 um apart (Q.drain.a, 2.0 um)",
     "2 times, not once"),
])
def test_garbled_drain_log_fails(tmp_path, old, new, message):
    text = DRC_LOG.read_text(encoding="utf-8")
    assert old in text
    log = write_case(tmp_path, "quelm_drc.txt", text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message) as error:
        datasheet.drain_spacing(log, "CML_DLAT", "make quelm-drc")
    print(f"drains: {error.value}")


def test_missing_drain_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="the log of make quelm-drc is not there"):
        datasheet.drain_spacing(tmp_path / "quelm_drc.txt", "CML_DLAT", "make quelm-drc")
    print("drains: a missing log is refused")


def signoff_run(folder, commands):
    """A signoff run's folder with values.csv and the clean logs of the commands given"""
    (folder / "spec").mkdir(parents=True)
    (folder / "faults" / "ring_open").mkdir(parents=True)
    write_case(folder / "spec", "values.csv", VALUES.read_text(encoding="utf-8"))

    # Put a patched run's log of the same command in a subfolder, which must be left
    write_case(folder / "faults" / "ring_open", "command.log.cmd", "cd /tmp/copy && bash -eo pipefail -c 'make quelm-drc'\n")
    for name, command in commands.items():
        write_case(folder / "faults", f"clean-{name}.log.cmd", f"cd /tmp/copy && bash -eo pipefail -c '{command}'\n")
        write_case(folder / "faults", f"clean-{name}.log", DRC_LOG.read_text(encoding="utf-8"))
    return folder / "spec" / "values.csv"


def test_signoff_drc_log_is_the_clean_one(tmp_path):
    values = signoff_run(tmp_path / "quelm", {"2325322b": "make quelm-drc", "0a1b2c3d": "make gds"})
    log = datasheet.signoff_drc_log(values)
    print(f"drains: the clean log of make quelm-drc is {log}")
    assert log == tmp_path / "quelm" / "faults" / "clean-2325322b.log"


@pytest.mark.parametrize("commands, count", [({"0a1b2c3d": "make gds"}, 0),
                                             ({"2325322b": "make quelm-drc", "3f4e5d6c": "make quelm-drc"}, 2)])
def test_signoff_drc_log_none_or_two_fails(tmp_path, commands, count):
    values = signoff_run(tmp_path / "quelm", commands)
    with pytest.raises(DatasheetError, match=f"holds {count} clean logs of make quelm-drc") as error:
        datasheet.signoff_drc_log(values)
    print(f"drains: {error.value}")


# Datasheet from the stand-in

@pytest.fixture(scope="module")
def stand_in_data():
    values = datasheet.Values(VALUES, CONFIG)
    libraries = datasheet.quelm_libraries(STAND_IN, values)
    drain = datasheet.drain_spacing(DRC_LOG, "CML_DLAT", "make quelm-drc")
    return values, datasheet.latch_data(values, libraries, datasheet.kit_libraries(), drain, EXTRACTED / "CML_DLAT.spice")


def test_wiring_of_the_case_netlist_by_hand(stand_in_data):
    # The case netlist's capacitors, added up in its header
    _, data = stand_in_data
    wiring = data["wiring"]
    print(f"wiring: Q {wiring['nets']['Q']['other_ff']} fF, Q_N {wiring['nets']['Q_N']['other_ff']} fF, "
          f"between {wiring['between']['ff']} fF")
    assert wiring["nets"]["Q"]["other_ff"] == pytest.approx(1.8)
    assert wiring["nets"]["Q_N"]["other_ff"] == pytest.approx(2.1)
    assert wiring["between"]["ff"] == pytest.approx(0.6)


def test_latch_datasheet_without_its_netlist_fails(tmp_path):
    values = datasheet.Values(VALUES, CONFIG)
    libraries = datasheet.quelm_libraries(STAND_IN, values)
    drain = datasheet.drain_spacing(DRC_LOG, "CML_DLAT", "make quelm-drc")
    with pytest.raises(DatasheetError, match="the wiring of CML_DLAT cannot be read"):
        datasheet.latch_data(values, libraries, datasheet.kit_libraries(), drain, tmp_path / "CML_DLAT.spice")


def test_latch_figures_of_the_stand_in_by_hand(stand_in_data):
    _, data = stand_in_data

    # The stand-in's own buffer slew is ln 4 R (C0 + C) / 0.9, its slowest GATE
    # to Q the Q_N rise ln 2 R (C0 + C) + 0.3 s + 14 ps, its larger setup the
    # falling D and its larger hold the rising D, each linear in both slews
    for corner, scale in (("tt", 1.0), ("ss", 1.1)):
        rc = STAND_IN_OHMS * scale * (STAND_IN_INNER_F + LOAD_F)
        slew_ns = math.log(4) * rc / 0.9 * 1e9
        clock_ns = math.log(2) * rc * 1e9 + CLOCK_SLEW_SHARE * slew_ns + SLOWEST_CLOCK_OFFSET_NS
        setup_ns = scale * (SETUP_FALL_NS[0] + (SETUP_FALL_NS[1] + SETUP_FALL_NS[2]) * slew_ns)
        hold_ns = scale * (HOLD_RISE_NS[0] + (HOLD_RISE_NS[1] + HOLD_RISE_NS[2]) * slew_ns)
        figures = data["corners"][corner]
        print(f"datasheet: {corner} slew {figures['slew'][0]:.3f} ps by hand {slew_ns * 1e3:.3f}, GATE to Q "
              f"{figures['clock_to_q'][0]:.3f} by hand {clock_ns * 1e3:.3f}, setup {figures['setup'][0]:.3f} by hand "
              f"{setup_ns * 1e3:.3f}, hold {figures['hold'][0]:.3f} by hand {hold_ns * 1e3:.3f} ps")
        assert figures["slew"][0] == pytest.approx(slew_ns * 1e3, abs=0.01)
        assert figures["clock_to_q"][0] == pytest.approx(clock_ns * 1e3, abs=0.01)
        assert figures["setup"][0] == pytest.approx(setup_ns * 1e3, abs=0.01)
        assert figures["hold"][0] == pytest.approx(hold_ns * 1e3, abs=0.01)

        # Take the larger pin of each pair
        assert figures["data_input"][0] == pytest.approx(5.7)
        assert figures["clock_input"][0] == pytest.approx(13.3)


def test_static_power_is_vdd_times_tail(stand_in_data):
    values, data = stand_in_data
    for corner in ("tt", "ss"):
        static = data["corners"][corner]["static"][0]
        expected = values.vdd(corner) * values.get("dlat.tail_ua", "uA", corner)[0]
        print(f"datasheet: latch static power at {corner} {static:.3f} uW against VDD x tail {expected:.3f} uW")
        assert static == pytest.approx(expected, rel=0.05)


def test_case_misses_are_listed(stand_in_data):
    _, data = stand_in_data
    found = [(miss["row"], miss["corner"]) for miss in data["misses"]]
    print(f"datasheet: rows not met {found}")
    assert found == CASE_MISSES


def test_kit_latch_at_the_latch_slew(stand_in_data):
    # Read the kit's latch again at the slew that the datasheet took
    _, data = stand_in_data
    for corner in ("tt", "ss"):
        slew = data["corners"][corner]["slew"][0] * 1e-12
        library = kit.read_library(kit.library_path(corner))
        again = kit.latch_figures(library, kit.KIT_LATCH, LOAD_F, slew, ["Q"])
        print(f"datasheet: {kit.KIT_LATCH} at {corner} read again at {slew * 1e12:.3f} ps")
        assert data["kit"][corner] == pytest.approx(again, rel=1e-9)


def test_missing_dlat_figure_fails(tmp_path):
    lines = VALUES.read_text(encoding="utf-8").splitlines()
    kept = [line for line in lines if not line.startswith("dlat_delay_ss,")]
    assert len(kept) == len(lines) - 1
    values = write_case(tmp_path, "values.csv", "\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="CML_DLAT: .*no value of dlat.delay_ps at ss") as error:
        datasheet.write(values, CONFIG, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED, drc_log=DRC_LOG)
    print(f"datasheet: {error.value}")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    ('    latch (IQ, IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }\n', "", "has no latch"),
    ("        timing_type : hold_falling;\n", "        timing_type : hold_rising;\n", "0 timing groups of type hold_falling"),
    ("      max_capacitance : 0.01;\n", "", "has no max_capacitance"),
])
def test_stand_in_without_latch_part_fails(tmp_path, old, new, message):
    # Change the latch in both corners' libraries
    folder = tmp_path / "lib"
    folder.mkdir()
    for path in STAND_IN.glob("*.lib"):
        text = path.read_text(encoding="utf-8")
        assert old in text
        write_case(folder, path.name, text.replace(old, new))
    with pytest.raises(DatasheetError, match=f"CML_DLAT: .*{message}") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED, drc_log=DRC_LOG)
    print(f"datasheet: {error.value}")
    assert "no datasheet written" in str(error.value)
    assert not (tmp_path / "out").exists()


def test_whole_latch_datasheet_written(tmp_path):
    out = tmp_path / "datasheets"
    arguments = ["--values", str(VALUES), "--config", str(CONFIG), "--lib-dir", str(STAND_IN), "--out", str(out),
                 "--extracted-dir", str(EXTRACTED), "--drc-log", str(DRC_LOG)]
    done = subprocess.run([sys.executable, "-m", "quelm.datasheet"] + arguments, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0

    # Check the first line and the sections in order
    text = (out / "CML_DLAT.rst").read_text(encoding="utf-8")
    assert text.splitlines()[0].startswith(".. Written by python3 -m quelm.datasheet --values ")
    assert "nan" not in text.lower().split()
    sections = ["Pins\n----", "Normal use\n----------", "Figures\n-------", "tt, 1.20 V and 25 C\n~~~",
                "ss, 1.08 V and 125 C\n~~~", "Rows not met\n------------", "Hold-stage drains\n-----------------",
                "Beside the kit's latch\n----------------------"]
    places = [text.index(section) for section in sections]
    assert places == sorted(places)

    # Check the design, the figures and their runs, in the text unwrapped
    words = " ".join(text.split())
    assert "clock pair (8 um wide, 0.13 um long, 2 fingers)" in words
    assert "The critical charge of CML_DLAT is not measured yet." in words
    assert f"signoff run {CONFIG}, bench dlat, tt" in text
    assert f"{STAND_IN}, quelm_ss_1p08V_125C" in text
    assert "     - 85.73\n     - ps" in text
    assert "     - 36.35\n     - ps" in text
    assert "     - -7.131\n     - ps" in text
    assert "     - 114.6\n     - uW" in text

    # Check each row not met, the drains and the kit's latch
    for row, corner in CASE_MISSES:
        assert f"     - {corner}\n     - " in text and f"     - {row}\n" in text
    assert text.count("     - not met\n") == len(CASE_MISSES)
    assert "     - at most 70 ps\n" in text and "     - at least 4 GHz\n" in text
    assert "lie 5.175 um apart" in words and f"The figure comes from make quelm-drc, {DRC_LOG}." in words
    assert "CML_DLAT takes 4.6 times the area of sg13g2_dlhq_1." in words
    assert "   * - Area (um2)\n     - 141.5\n     - 30.84\n" in text
    print(f"datasheet: {len(text.splitlines())} lines of CML_DLAT written")
