# Tests of the CML_DFF datasheet

import math
import subprocess
import sys
from pathlib import Path

import pytest

from quelm import datasheet
from quelm import kit
from quelm import liberty
from quelm.datasheet import DatasheetError
from quelm.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

# Case inputs of the whole datasheet. No signoff run has measured CML_DFF yet,
# so the dff rows of values.csv are written by hand.
VALUES = CASES / "values.csv"
CONFIG = CASES / "quelm.toml"
STAND_IN = CASES / "lib"
EXTRACTED = CASES / "extracted"
DRC_LOG = CASES / "quelm_drc.txt"
LIBRARIES = {"tt": "quelm_tt_1p20V_25C", "ss": "quelm_ss_1p08V_125C"}

# Design-point load, the stand-in's RC rule and its flip-flop rules in ns and pJ
LOAD_F = 10e-15
STAND_IN_OHMS = 4139.2
STAND_IN_INNER_F = 5e-15
R_SCALES = {"tt": 1.0, "ss": 1.1}
CLOCK_SLEW_SHARE = 0.35
SLOWEST_CLOCK_OFFSET_NS = 0.021
SLOWEST_RISE_OFFSET_NS = 0.018
SETUP_RISE_NS = (0.016, 0.12, 0.04)
HOLD_FALL_NS = (-0.006, 0.04, -0.03)
ENERGY_OFFSETS_PJ = {"Q": (0.0004, 0.0002), "Q_N": (0.0003, 0.0001)}

# Tail current of each latch in the case values.csv, uA
TAILS_UA = {"tt": 96.1186, "ss": 89.0412}

# Pins of the stand-in, in the order of the schematic
PINS = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN"]
CAPACITANCES_FF = {"D": 4.8, "D_N": 4.9, "CLK": 26.2, "CLK_N": 27.1}

# Figures of the case values.csv that miss the lock's rows
CASE_MISSES = [("dff_delay_tt", "tt"), ("dff_toggle", "ss"), ("dff_held_share", "ss")]

# Start of the flip-flop in each stand-in library
CELL_START = "  cell (CML_DFF) {"
FF_GROUP = '    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n'


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text, encoding="utf-8")
    return path


def changed_cell(text, old, new, count=1):
    """The library text with old replaced by new inside CML_DFF alone"""
    start = text.index(CELL_START)
    head, cell = text[:start], text[start:]
    assert old in cell, f"{old!r} is not in the stand-in's CML_DFF"
    return head + cell.replace(old, new, count)


def swapped(text, one, other):
    """The text with every one and other exchanged"""
    assert one in text and other in text
    return text.replace(one, "\0").replace(other, one).replace("\0", other)


def stand_in_case(folder, change):
    """Both stand-in libraries in folder, each with change applied to its text"""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    for name in LIBRARIES.values():
        text = (STAND_IN / f"{name}.lib").read_text(encoding="utf-8")
        write_case(folder, f"{name}.lib", change(text))
    return folder


def by_hand(corner):
    """The stand-in's slew, CLK to Q, setup, hold in ns and leakage in W at the design-point load"""
    scale = R_SCALES[corner]
    rc = STAND_IN_OHMS * scale * (STAND_IN_INNER_F + LOAD_F)

    # Take the buffer's own slew, ln 4 R (C0 + C) / 0.9, on CLK and on D
    slew_ns = math.log(4) * rc / 0.9 * 1e9
    clock_ns = math.log(2) * rc * 1e9 + CLOCK_SLEW_SHARE * slew_ns + SLOWEST_CLOCK_OFFSET_NS
    rise_ns = math.log(2) * rc * 1e9 + CLOCK_SLEW_SHARE * slew_ns + SLOWEST_RISE_OFFSET_NS
    setup_ns = scale * (SETUP_RISE_NS[0] + (SETUP_RISE_NS[1] + SETUP_RISE_NS[2]) * slew_ns)
    hold_ns = scale * (HOLD_FALL_NS[0] + (HOLD_FALL_NS[1] + HOLD_FALL_NS[2]) * slew_ns)

    # Multiply VDD by both tail currents, as the stand-in writes it to 0.1 nW
    vdd = {"tt": 1.2, "ss": 1.08}[corner]
    leakage_w = round(vdd * 2 * TAILS_UA[corner] * 1000, 1) * 1e-9
    return {"slew_ns": slew_ns, "clock_ns": clock_ns, "rise_ns": rise_ns, "setup_ns": setup_ns, "hold_ns": hold_ns,
            "leakage_w": leakage_w}


# Flip-flop figures of the stand-in

def test_stand_in_follows_the_liberty_writer():
    # Compare the ff group and the pin order with those that quelm.liberty writes
    storage = dict(liberty.KNOWN["CML_DFF"]["ff"], kind="ff")
    written = "\n".join(liberty.storage_lines(storage)) + "\n"
    for corner, name in LIBRARIES.items():
        library = kit.read_library(STAND_IN / f"{name}.lib")
        text = (STAND_IN / f"{name}.lib").read_text(encoding="utf-8")
        pins = [pin for pin, _ in library.pins("CML_DFF") if pin not in ("VDD", "VSS")]
        print(f"stand-in: {corner} CML_DFF pins {' '.join(pins)}")
        assert written == FF_GROUP
        assert FF_GROUP in text[text.index(CELL_START):]
        assert pins == PINS


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_figures_by_hand(corner):
    library = kit.read_library(STAND_IN / f"{LIBRARIES[corner]}.lib")
    hand = by_hand(corner)
    slew = kit.own_slew(library, "CML_BUF_X1", ["X", "X_N"], "A", LOAD_F)
    assert slew == pytest.approx(hand["slew_ns"] * 1e-9, abs=0.01e-12)
    figures = kit.flip_flop_figures(library, "CML_DFF", LOAD_F, slew, ["Q", "Q_N"])

    # CLK to Q is the Q fall, the slower rise that of Q, setup the rising D and hold the falling D
    for key, value in (("clock_to_output_s", hand["clock_ns"]), ("clock_to_output_fall_s", hand["clock_ns"]),
                       ("clock_to_output_rise_s", hand["rise_ns"]), ("setup_s", hand["setup_ns"]),
                       ("hold_s", hand["hold_ns"])):
        print(f"flip-flop: {corner} {key} {figures[key] * 1e12:.4f} ps, by hand {value * 1e3:.4f} ps")
        assert figures[key] == pytest.approx(value * 1e-9, abs=0.01e-12)

    # Each edge's energy is its offset less half of C VDD squared, so that a
    # cycle costs the mean of the four offsets, (0.0006 + 0.0004) / 2 = 0.0005 pJ
    energy_j = sum(rise + fall for rise, fall in ENERGY_OFFSETS_PJ.values()) / 2 * 1e-12
    power_w = hand["leakage_w"] + 1e9 * energy_j
    at_1ghz = kit.cmos_power(figures, 1e9)
    print(f"flip-flop: {corner} leakage {figures['leakage_w'] * 1e6:.4f} uW, a cycle {figures['energy_cycle_j'] * 1e15:.4f} fJ, "
          f"at 1 GHz {at_1ghz * 1e6:.4f} uW, by hand {power_w * 1e6:.4f} uW")
    assert figures["leakage_w"] == pytest.approx(hand["leakage_w"], rel=1e-12)
    assert figures["energy_cycle_j"] == pytest.approx(energy_j, abs=1e-22)
    assert at_1ghz == pytest.approx(power_w, abs=1e-12)

    # Read the area, the pins and VDD as written
    assert figures["area_um2"] == 243.1296
    assert figures["data_input_f"] == pytest.approx(4.8e-15)
    assert figures["clock_input_f"] == pytest.approx(26.2e-15)
    assert figures["vdd_v"] == {"tt": 1.2, "ss": 1.08}[corner]


@pytest.mark.parametrize("change", ["none", "delay edges", "constraint edges", "outputs"])
def test_larger_edge_in_both_orders(tmp_path, change):
    text = (STAND_IN / f"{LIBRARIES['tt']}.lib").read_text(encoding="utf-8")
    outputs = ["Q", "Q_N"]

    # Exchange the rise and fall tables of CML_DFF, or the order of the outputs
    start = text.index(CELL_START)
    head, cell = text[:start], text[start:]
    if change == "delay edges":
        cell = swapped(cell, "cell_rise (delay_5x5)", "cell_fall (delay_5x5)")
    elif change == "constraint edges":
        cell = swapped(cell, "rise_constraint", "fall_constraint")
    elif change == "outputs":
        outputs.reverse()
    library = kit.read_library(write_case(tmp_path, "case.lib", head + cell))
    hand = by_hand("tt")
    figures = kit.flip_flop_figures(library, "CML_DFF", LOAD_F, hand["slew_ns"] * 1e-9, outputs)
    print(f"flip-flop: {change} exchanged, CLK to Q {figures['clock_to_output_s'] * 1e12:.3f} ps, "
          f"setup {figures['setup_s'] * 1e12:.3f} ps, hold {figures['hold_s'] * 1e12:.3f} ps")

    # Check that the larger edge wins, and that the hold is the less negative
    assert figures["clock_to_output_s"] == pytest.approx(hand["clock_ns"] * 1e-9, abs=0.01e-12)
    assert figures["setup_s"] == pytest.approx(hand["setup_ns"] * 1e-9, abs=0.01e-12)
    assert figures["hold_s"] == pytest.approx(hand["hold_ns"] * 1e-9, abs=0.01e-12)
    if change == "delay edges":
        assert figures["clock_to_output_rise_s"] == pytest.approx(hand["clock_ns"] * 1e-9, abs=0.01e-12)


@pytest.mark.parametrize("old, new, message", [
    (FF_GROUP, "", "has no ff"),
    ('      clocked_on : "CLK";', '      clocked_on : "CLK_N";', 'clocked on "?CLK_N'),
    ('      clocked_on : "CLK";', '      clocked_on : "D";', 'clocked on "?D"? with'),
    ('      next_state : "D";', '      next_state : "D_N";', 'next state "?D_N'),
    ("        timing_type : rising_edge;", "        timing_type : falling_edge;", "not rising_edge"),
    ("        timing_type : setup_rising;", "        timing_type : setup_falling;", "0 timing groups of type setup_rising"),
    ("        timing_type : hold_rising;", "        timing_type : setup_rising;", "2 timing groups of type setup_rising"),
    ('      internal_power () {\n        related_pin : "CLK";', '      internal_power () {\n        related_pin : "CLK_N";',
     "0 internal_power groups with related_pin CLK"),
    ("    cell_leakage_power : 230684.6;\n", "", "no cell_leakage_power"),
    ("      capacitance : 0.0262;", "      capacitance : 0.02b2;", "not a number"),
])
def test_missing_or_garbled_flip_flop_fails(tmp_path, old, new, message):
    text = changed_cell((STAND_IN / f"{LIBRARIES['tt']}.lib").read_text(encoding="utf-8"), old, new)
    library = kit.read_library(write_case(tmp_path, "case.lib", text))
    with pytest.raises(KitError, match=message) as error:
        kit.flip_flop_figures(library, "CML_DFF", LOAD_F, by_hand("tt")["slew_ns"] * 1e-9, ["Q", "Q_N"])
    print(f"flip-flop: {error.value}")


def test_slew_past_the_delay_table_fails():
    library = kit.read_library(STAND_IN / f"{LIBRARIES['tt']}.lib")
    with pytest.raises(KitError, match="outside the table"):
        kit.flip_flop_figures(library, "CML_DFF", LOAD_F, 0.2e-9 * (1 + 1e-6), ["Q", "Q_N"])
    print("flip-flop: a slew just past the delay table is refused")


# The kit's flip-flop

def test_kit_flip_flop_by_hand():
    library = kit.read_library(kit.library_path("tt"))

    # At a slew of 0.0186 ns, the first row of each table of sg13g2_dfrbp_1 in
    # the typical library, 10 fF lies 0.009 / 0.0224 = 0.401786 of the way
    # from 0.001 to 0.0234 pF. CLK to Q rises in 0.189861 + 0.401786 x 0.058763
    # = 0.213471 ns and falls in 0.172332 + 0.401786 x 0.051347 = 0.192962 ns.
    # Setup and hold are the first entries, setup fall 0.114924 ns and hold
    # fall -0.0317875 ns.
    figures = kit.flip_flop_figures(library, kit.KIT_FLIP_FLOP, LOAD_F, 0.0186e-9, ["Q"])
    hand = {"clock_to_output_rise_s": 213.4711e-12, "clock_to_output_fall_s": 192.9625e-12,
            "clock_to_output_s": 213.4711e-12, "setup_s": 114.924e-12, "hold_s": -31.7875e-12}
    for key, value in hand.items():
        print(f"kit: {kit.KIT_FLIP_FLOP} {key} {figures[key] * 1e12:.4f} ps, by hand {value * 1e12:.4f} ps")
        assert figures[key] == pytest.approx(value, abs=0.001e-12)

    # The area and pins as the kit's Liberty gives them
    print(f"kit: {kit.KIT_FLIP_FLOP} area {figures['area_um2']} um2, by hand 52.6176 um2")
    assert figures["area_um2"] == 52.6176
    assert figures["data_input_f"] == pytest.approx(1.54954e-15)
    assert figures["clock_input_f"] == pytest.approx(2.79631e-15)
    assert figures["leakage_w"] == pytest.approx(567.01e-12)

    # The CLK to Q energies at the same point are 0.0368526 pJ rising and
    # 0.0375294 pJ falling, and the load adds 0.01 pF x 1.2 V squared / 2
    assert figures["energy_cycle_j"] == pytest.approx((0.0368526 + 0.0375294) / 2 * 1e-12 + 7.2e-15, abs=1e-19)


def test_kit_flip_flop_at_both_corners():
    for corner in ("tt", "ss"):
        library = kit.read_library(kit.library_path(corner))
        figures = kit.flip_flop_figures(library, kit.KIT_FLIP_FLOP, LOAD_F, 0.1e-9, ["Q"])
        print(f"kit: {kit.KIT_FLIP_FLOP} at {corner}, 100 ps: CLK to Q {figures['clock_to_output_s'] * 1e12:.2f} ps, "
              f"setup {figures['setup_s'] * 1e12:.2f} ps, hold {figures['hold_s'] * 1e12:.2f} ps")
        assert figures["clock_to_output_s"] == max(figures["clock_to_output_rise_s"], figures["clock_to_output_fall_s"])
        assert figures["energy_cycle_j"] > 0


def test_kit_latch_is_no_flip_flop():
    # The kit's latch has a latch group and no ff group
    library = kit.read_library(kit.library_path("tt"))
    with pytest.raises(KitError, match="has no ff") as error:
        kit.flip_flop_figures(library, kit.KIT_LATCH, LOAD_F, 0.1e-9, ["Q"])
    print(f"kit: {error.value}")


# Rows not met

@pytest.fixture(scope="module")
def limits():
    return datasheet.spec_limits(CONFIG)


@pytest.mark.parametrize("figure, corner, value, missed", [
    ("dff.delay_ps", "tt", 70.0, []),
    ("dff.delay_ps", "tt", 70.0001, [("dff_delay_tt", "at most 70")]),
    ("dff.delay_ps", "ss", 95.0, []),
    ("dff.delay_ps", "ss", 95.0001, [("dff_delay_ss", "at most 95")]),
    ("dff.toggle_ghz", "tt", 4.0, []),
    ("dff.toggle_ghz", "tt", 3.9999, [("dff_toggle", "at least 4")]),
    ("dff.held_share", "ss", 0.8, []),
    ("dff.held_share", "ss", 0.7999, [("dff_held_share", "at least 0.8")]),
    ("dff.headroom_mv", "ss", 49.9999, [("dff_headroom", "at least 50")]),
    ("dff.tail_ua", "ss", 110.0001, []),
    ("dff.tail_ua", "tt", 110.0001, [("dff_tail_tt", "at most 110")]),
    ("dff.tail_ua", "tt", 79.9999, [("dff_tail", "at least 80"), ("dff_tail_tt", "at least 90")]),
    ("dff.swing_mv", "ss", 480.0001, [("dff_swing", "at most 480")]),
])
def test_rows_just_past_each_limit(limits, figure, corner, value, missed):
    found = datasheet.misses(limits, figure, corner, value)
    print(f"rows: {figure} = {value:g} at {corner} misses {found or 'nothing'}")
    assert found == missed


def test_case_rows_are_the_lock_rows(limits):
    # Compare the case's flip-flop rows with those of signoff/quelm.toml and its limits
    figures = {figure for figure, _ in datasheet.FLIP_FLOP_FIGURES.values()}
    project = [row for row in datasheet.spec_limits(ROOT / "signoff" / "quelm.toml") if row["figure"] in figures]
    case = [row for row in limits if row["figure"] in figures]
    print(f"rows: {len(project)} rows of the project bind the flip-flop's figures")
    assert sorted(project, key=lambda row: row["name"]) == sorted(case, key=lambda row: row["name"])
    assert {row["figure"] for row in case} == figures


# Datasheet from the stand-in

@pytest.fixture(scope="module")
def stand_in_data():
    values = datasheet.Values(VALUES, CONFIG)
    libraries = datasheet.quelm_libraries(STAND_IN, values)
    return values, datasheet.flip_flop_data(values, libraries, datasheet.kit_libraries())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_datasheet_figures_by_hand(stand_in_data, corner):
    _, data = stand_in_data
    hand = by_hand(corner)
    figures = data["corners"][corner]
    print(f"datasheet: {corner} slew {figures['slew'][0]:.3f} ps by hand {hand['slew_ns'] * 1e3:.3f}, CLK to Q "
          f"{figures['clock_to_q'][0]:.3f} by hand {hand['clock_ns'] * 1e3:.3f}, setup {figures['setup'][0]:.3f} by hand "
          f"{hand['setup_ns'] * 1e3:.3f}, hold {figures['hold'][0]:.3f} by hand {hand['hold_ns'] * 1e3:.3f} ps")
    assert figures["slew"][0] == pytest.approx(hand["slew_ns"] * 1e3, abs=0.01)
    assert figures["clock_to_q"][0] == pytest.approx(hand["clock_ns"] * 1e3, abs=0.01)
    assert figures["setup"][0] == pytest.approx(hand["setup_ns"] * 1e3, abs=0.01)
    assert figures["hold"][0] == pytest.approx(hand["hold_ns"] * 1e3, abs=0.01)
    assert figures["static"][0] == pytest.approx(hand["leakage_w"] * 1e6, rel=1e-12)
    assert figures["area"][0] == 243.1296
    assert figures["clock_to_q"][1] == f"{STAND_IN}, {LIBRARIES[corner]}"

    # Take the larger pin of each pair, as the rows of the figure table say
    print(f"datasheet: {corner} inputs {figures['data_input'][0]:.3f} and {figures['clock_input'][0]:.3f} fF, "
          f"the larger of D and D_N {CAPACITANCES_FF['D_N']} and of CLK and CLK_N {CAPACITANCES_FF['CLK_N']} fF")
    assert figures["data_input"][0] == pytest.approx(max(CAPACITANCES_FF["D"], CAPACITANCES_FF["D_N"]))
    assert figures["clock_input"][0] == pytest.approx(max(CAPACITANCES_FF["CLK"], CAPACITANCES_FF["CLK_N"]))


def test_static_power_is_vdd_times_both_tails(stand_in_data):
    values, data = stand_in_data
    for corner in ("tt", "ss"):
        static = data["corners"][corner]["static"][0]
        expected = values.vdd(corner) * 2 * values.get("dff.tail_ua", "uA", corner)[0]
        print(f"datasheet: flip-flop static power at {corner} {static:.3f} uW against VDD x 2 tails {expected:.3f} uW")
        assert static == pytest.approx(expected, rel=0.05)


def test_case_misses_are_listed(stand_in_data):
    _, data = stand_in_data
    found = [(miss["row"], miss["corner"]) for miss in data["misses"]]
    print(f"datasheet: rows not met {found}")
    assert found == CASE_MISSES


def test_kit_flip_flop_at_the_flip_flop_slew(stand_in_data):
    # Read the kit's flip-flop again at the slew that the datasheet took
    _, data = stand_in_data
    for corner in ("tt", "ss"):
        slew = data["corners"][corner]["slew"][0] * 1e-12
        library = kit.read_library(kit.library_path(corner))
        again = kit.flip_flop_figures(library, kit.KIT_FLIP_FLOP, LOAD_F, slew, ["Q"])
        print(f"datasheet: {kit.KIT_FLIP_FLOP} at {corner} read again at {slew * 1e12:.3f} ps")
        assert data["kit"][corner] == pytest.approx(again, rel=1e-9)


def test_missing_dff_figure_fails(tmp_path):
    lines = VALUES.read_text(encoding="utf-8").splitlines()
    kept = [line for line in lines if not line.startswith("dff_delay_ss,")]
    assert len(kept) == len(lines) - 1
    values = write_case(tmp_path, "values.csv", "\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="CML_DFF: .*no value of dff.delay_ps at ss") as error:
        datasheet.write(values, CONFIG, STAND_IN, tmp_path / "out", extracted_dir=EXTRACTED, drc_log=DRC_LOG)
    print(f"datasheet: {error.value}")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    (FF_GROUP, "", "has no ff"),
    ('      clocked_on : "CLK";', '      clocked_on : "CLK_N";', 'clocked on "?CLK_N'),
    ("        timing_type : hold_rising;\n", "        timing_type : hold_falling;\n", "0 timing groups of type hold_rising"),
])
def test_stand_in_without_flip_flop_part_fails(tmp_path, old, new, message):
    # Change the flip-flop in both corners' libraries
    folder = stand_in_case(tmp_path / "lib", lambda text: changed_cell(text, old, new))
    with pytest.raises(DatasheetError, match=f"CML_DFF: .*{message}") as error:
        datasheet.write(VALUES, CONFIG, folder, tmp_path / "out", extracted_dir=EXTRACTED, drc_log=DRC_LOG)
    print(f"datasheet: {error.value}")
    assert "no datasheet written" in str(error.value)
    assert not (tmp_path / "out").exists()


def test_whole_flip_flop_datasheet_written(tmp_path):
    out = tmp_path / "datasheets"
    arguments = ["--values", str(VALUES), "--config", str(CONFIG), "--lib-dir", str(STAND_IN), "--out", str(out),
                 "--extracted-dir", str(EXTRACTED), "--drc-log", str(DRC_LOG)]
    done = subprocess.run([sys.executable, "-m", "quelm.datasheet"] + arguments, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0

    # Check the first line and the sections in order
    text = (out / "CML_DFF.rst").read_text(encoding="utf-8")
    assert text.splitlines()[0] == ".. Written by python3 -m quelm.datasheet " + " ".join(arguments)
    assert "nan" not in text.lower().split()
    sections = ["CML_DFF\n=======", "Pins\n----", "Normal use\n----------", "Figures\n-------", "tt, 1.20 V and 25 C\n~~~",
                "ss, 1.08 V and 125 C\n~~~", "Rows not met\n------------",
                "Beside the kit's flip-flop\n--------------------------"]
    places = [text.index(section) for section in sections]
    assert places == sorted(places)

    # Check the design, the figures and their runs, in the text unwrapped
    words = " ".join(text.split())
    assert "clock pair (4 um wide, 0.13 um long, 2 fingers)" in words
    assert "The critical charge of CML_DFF is not measured yet." in words
    assert f"signoff run {CONFIG}, bench dff, tt" in text
    assert f"{STAND_IN}, quelm_ss_1p08V_125C" in text
    for figure, unit in (("97.51", "ps"), ("31.30", "ps"), ("-5.044", "ps"), ("230.7", "uW"), ("192.3", "uW"),
                         ("83.10", "ps"), ("0.9340", "")):
        assert f"     - {figure}\n     - {unit}\n" in text, f"{figure} {unit} is not in the figure tables"

    # Check each row not met and the kit's flip-flop, the power at 1 GHz being 230.6846 + 0.5 uW
    for row, corner in CASE_MISSES:
        assert f"     - {corner}\n     - " in text and f"     - {row}\n" in text
    assert text.count("     - not met\n") == len(CASE_MISSES)
    assert "     - at most 70 ps\n" in text and "     - at least 4 GHz\n" in text
    assert "   * - Area (um2)\n     - 243.1\n     - 52.62\n" in text
    assert "   * - Power at 1 GHz at tt (uW)\n     - 231.2\n" in text
    assert "CML_DFF takes 4.6 times the area of sg13g2_dfrbp_1." in words
    print(f"datasheet: {len(text.splitlines())} lines of CML_DFF written")
