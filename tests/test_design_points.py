# Tests of the design-point table

import copy
import json
import math
import os
import shutil
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from quelm import design_points

from quelm.design_points import (CELLS, HOLD_FINGER_MIN_UM, LATCH_FINGERS, LATCH_WIDTHS, LATCHES,
                                 ROOT, STACK, DesignPointError, _rppd, load, rppd_length, rppd_ohms,
                                 sizes)

CASES = ROOT / "tests" / "cases" / "design_points"

# Case files that must fail, with the words the message must hold
FAILING = {
    "garbled.yaml": ["garbled.yaml", "does not parse", "line 10"],
    "not_mapping.yaml": ["not_mapping.yaml", "not a mapping"],
    "empty.yaml": ["empty.yaml", "not a mapping"],
    "no_library.yaml": ["no_library.yaml", "library section is missing"],
    "no_cells.yaml": ["no_cells.yaml", "cells section is missing"],
    "unknown_section.yaml": ["unknown_section.yaml", "unknown section corners"],
    "cells_not_mapping.yaml": ["cells_not_mapping.yaml", "cells section is not a mapping"],
    "missing_cell.yaml": ["CML_DFF:", "missing"],
    "unknown_cell.yaml": ["CML_BUF_X2:", "unknown cell"],
    "duplicate_cell.yaml": ["CML_BUF_X1:", "given twice"],
    "cell_not_mapping.yaml": ["CML_AND2:", "got 100"],
    "missing_key.yaml": ["CML_AND2:", "load_ff is missing"],
    "unknown_key.yaml": ["CML_XOR2:", "unknown key tail_ma = 100"],
    "wrong_type.yaml": ["CML_MUX2:", "tail_ua = '100' is not a number"],
    "bool_value.yaml": ["CML_DLAT:", "load_ff = True is not a number"],
    "nan_value.yaml": ["CML_DFF:", "tail_ua = nan is not a number"],
    "not_positive.yaml": ["CML_BIAS:", "filter_kohm = -4.0 is not positive"],
    "tail_0.yaml": ["CML_BUF_X1:", "tail_ua = 0 is not positive"],
    "tail_1001.yaml": ["CML_BUF_X1:", "tail_ua = 1001 is outside (0, 1000]"],
    "load_501.yaml": ["CML_AND2:", "load_ff = 501 is outside (0, 500]"],
    "swing_99.yaml": ["CML_MUX2:", "swing_mv = 99 is below 100 mV"],
    "swing_711_single.yaml": ["CML_BUF_X1: swing_mv = 711 leaves 0.369 V", "need 0.37 V"],
    "swing_611_stacked.yaml": ["CML_DLAT: swing_mv = 611 leaves 0.469 V", "need 0.47 V"],
    "swing_900.yaml": ["CML_BUF_X1: swing_mv = 900 leaves 0.18 V at 1.08 V for the pair and "
                       "the tail, which need 0.37 V"],
    "vdd_1p08.yaml": ["library:", "vdd_v = 1.08 is not 1.2"],
    "iref_0.yaml": ["library:", "iref_ua = 0 is not positive"],
    "mirror_0p5.yaml": ["library:", "mirror_tt = 0.5 is outside"],
    "mirror_1p21.yaml": ["library:", "mirror_tt = 1.21 is outside"],
    "cell_mirror_1p3.yaml": ["CML_BUF_X1:", "mirror_tt = 1.3 is outside"],
    "vbn_cells_0.yaml": ["CML_BIAS:", "vbn_cells = 0 is not positive"],
    "vbn_cells_2p5.yaml": ["CML_BIAS:", "vbn_cells = 2.5 is not a whole number"],
    "bias_iref_50.yaml": ["CML_BIAS:", "iref_ua = 50 differs"],
    "bias_mirror.yaml": ["CML_BIAS:", "unknown key mirror_tt"],
    "bias_missing_key.yaml": ["CML_BIAS:", "cap_l_um is missing"],
    "tapring_key.yaml": ["CML_TAPRING:", "unknown key tail_ua = 100"],
}

# Case files that must load, each at or next to a limit
LOADING = ["swing_710_single.yaml", "swing_610_stacked.yaml", "tail_1000.yaml", "load_500.yaml",
           "swing_100.yaml", "mirror_1p2.yaml", "cell_mirror_0p9.yaml", "sizes_ok.yaml"]

# Device roles in the hand-written schematics
ROLES = {
    "CML_BUF_X1": {"MT": "tail", "M1": "pair", "M2": "pair", "XR1": "load", "XR2": "load"},
    "CML_BIAS": {"MD": "diode", "XRF": "filter", "MC": "cap"},
    "CML_DLAT": {"MT": "tail", "MC1": "clock", "MC2": "clock", "MD1": "track", "MD2": "track",
                 "MH1": "hold", "MH2": "hold", "XR1": "load", "XR2": "load"},
}

def run(*args):
    print("running design_points", *args)
    return subprocess.run([sys.executable, "-m", "quelm.design_points", *args], cwd=ROOT,
                          capture_output=True, text=True)


def write_table(tmp_path, table):
    path = tmp_path / "table.yaml"
    path.write_text(yaml.safe_dump(table), encoding="utf-8")
    return path


# Table

def test_committed_table_loads():
    table = load()
    assert list(table["cells"]) == [
        "CML_BUF_X1", "CML_BUF_X4", "CML_AND2", "CML_MUX2", "CML_XOR2", "CML_DLAT", "CML_DFF",
        "CML_BIAS", "CML_TAPRING"]
    assert set(table["cells"]) == set(CELLS)
    assert table["library"]["mirror_tt"] == 1.018
    assert [table["cells"][cell].get("mirror_tt") for cell in ("CML_DLAT", "CML_DFF")] == [0.978, 0.978]


def test_every_case_file_is_listed():
    listed = set(FAILING) | set(LOADING)
    present = {path.name for path in CASES.glob("*.yaml")}
    assert present == listed


@pytest.mark.parametrize("name", sorted(FAILING))
def test_case_fails(name):
    with pytest.raises(DesignPointError) as caught:
        load(CASES / name)
    print(name, "->", caught.value)
    for words in FAILING[name]:
        assert words in str(caught.value)


@pytest.mark.parametrize("name", LOADING)
def test_case_loads(name):
    assert set(load(CASES / name)["cells"]) == set(CELLS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignPointError, match="absent.yaml: cannot read"):
        load(tmp_path / "absent.yaml")


def test_directory_fails(tmp_path):
    with pytest.raises(DesignPointError, match="cannot read"):
        load(tmp_path)


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "latin.yaml"
    path.write_bytes(b"library: {vdd_v: 1.2}\n# \xff\xfe\n")
    with pytest.raises(DesignPointError, match="cannot read"):
        load(path)


def test_stack_of_every_logic_cell():
    assert STACK == {"CML_BUF_X1": 1, "CML_BUF_X4": 1, "CML_AND2": 2, "CML_MUX2": 2,
                     "CML_XOR2": 2, "CML_DLAT": 2, "CML_DFF": 2}
    assert CELLS == ["CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF", "CML_BUF_X4",
                     "CML_AND2", "CML_MUX2", "CML_XOR2", "CML_TAPRING"]


@pytest.mark.parametrize("cell", sorted(STACK))
def test_swing_limit_of_every_logic_cell(tmp_path, cell):
    # Limit at ss, 1080 mV less the knee, the headroom and 100 mV a pair,
    # 1080 - (220 + 50 + 100) = 710 mV for one pair, 610 mV for two
    limit = 710 if STACK[cell] == 1 else 610
    table = copy.deepcopy(load())

    # Load at the limit
    table["cells"][cell]["swing_mv"] = limit
    load(write_table(tmp_path, table))

    # Fail just past it
    table["cells"][cell]["swing_mv"] = limit + 1
    with pytest.raises(DesignPointError, match=f"{cell}: swing_mv = {limit + 1} leaves"):
        load(write_table(tmp_path, table))


# Resistor

def test_rppd_ohms_matches_pcell_label():
    # Label of the kit's PCell at w = 0.5, l = 0.975, b = 4
    assert rppd_ohms(0.5, 0.975, 4) == pytest.approx(4139.226, abs=0.001)


def test_rppd_ohms_sheet_resistance():
    assert rppd_ohms(0.5, 2.0, 0, rsh=250.0) == pytest.approx(250.0 * 2.0 / 0.506 + 140.0)


@pytest.mark.parametrize("w, b", [(0.5, 0), (0.5, 1), (0.5, 4), (1.0, 2), (2.0, 3)])
@pytest.mark.parametrize("length", [0.5, 0.92, 0.975, 2.0, 7.385, 31.2])
def test_rppd_length_round_trip(length, w, b):
    assert rppd_length(rppd_ohms(w, length, b), w, b) == length


def test_rppd_length_rounds_to_nearest_grid():
    assert rppd_length(rppd_ohms(0.5, 0.9774, 4), 0.5, 4) == 0.975
    assert rppd_length(rppd_ohms(0.5, 0.9776, 4), 0.5, 4) == 0.98


def test_rppd_length_least_length():
    assert rppd_length(rppd_ohms(0.5, 0.5, 4), 0.5, 4) == 0.5
    with pytest.raises(DesignPointError, match="least length of 0.5 um"):
        rppd_length(rppd_ohms(0.5, 0.49, 4), 0.5, 4)


# Sizes

def test_sizes_buf_x1():
    size = sizes("CML_BUF_X1")
    assert size["tail"] == {"w": 12.0, "l": 0.26, "ng": 5}
    assert size["pair"] == {"w": 3.0, "l": 0.13, "ng": 2}
    # 400 mV / (100 uA * 1.018) = 3929.3 ohm, drawn in four legs of 1.3 um,
    # leff = 4 * 1.3 + 3 * (2 / 1.85 * 0.506 + 0.18) = 7.381 um,
    # R = 260 * 7.381 / 0.506 + 2 * 35 / 0.5 = 3932.7 ohm
    assert size["load"] == {"w": 0.5, "l": 1.3, "b": 3, "r_ohm": 3932.7}
    assert (size["tail_ua"], size["swing_mv"], size["load_ff"], size["stack"]) == (100, 400, 10, 1)


def test_load_folds_to_two_legs_when_four_are_too_short():
    # 1500 ohm needs leff = 1360 * 0.506 / 260 = 2.647 um, 0.12 um a leg in four legs
    load = _rppd("CML_TEST", "a short load", 1500, 0.5, (3, 1))
    assert load["b"] == 1 and load["l"] == pytest.approx(0.96, abs=0.005)


def test_sizes_bias():
    size = sizes("CML_BIAS")
    assert size["diode"] == {"w": 12.0, "l": 0.26, "ng": 5}
    assert size["filter"]["l"] == 0.92 and size["filter"]["b"] == 4
    assert size["filter"]["r_ohm"] == pytest.approx(4000, abs=10)
    assert size["cap"] == {"w": 2.0, "l": 2.0, "ng": 1}
    assert (size["iref_ua"], size["vbn_cells"]) == (100, 10)


def test_sizes_tapring():
    assert sizes("CML_TAPRING") == {"cell": "CML_TAPRING"}


@pytest.mark.parametrize("cell", CELLS)
def test_sizes_of_every_committed_cell(cell):
    assert sizes(cell)["cell"] == cell


def test_sizes_stacked_cell_matches_buffer():
    buffer = sizes("CML_BUF_X1")
    latch = sizes("CML_DLAT")
    assert latch["stack"] == 2
    assert {key: latch[key] for key in ("tail", "pair")} == {key: buffer[key] for key in ("tail", "pair")}

    # Each load from its own mirror, 400 mV / (100 uA * 1.018) for the buffer
    # and 400 mV / (100 uA * 0.978) for the latch
    assert buffer["load"]["r_ohm"] == pytest.approx(400 / (100 * 1.018) * 1000, rel=0.001)
    assert latch["load"]["r_ohm"] == pytest.approx(400 / (100 * 0.978) * 1000, rel=0.001)

    # Fold the latch's load in six legs for its taller lower band,
    # (7.687 - 5 * 0.727) / 6 = 0.675 um, as eight legs of 0.325 um would be
    # under the kit's least length
    assert (latch["load"]["b"], latch["load"]["l"]) == (5, 0.675)
    assert latch["track"] == {"w": 3.0, "l": 0.13, "ng": 2}
    assert latch["hold"] == {"w": 2.5, "l": 0.13, "ng": 4}
    assert latch["clock"] == {"w": 8.0, "l": 0.13, "ng": 2}


def test_latch_clock_widens_with_the_swing():
    # 8 um at 400 mV and below, 0.04 um per mV above, so 12 um at 500 mV
    table = copy.deepcopy(load())
    table["cells"]["CML_DLAT"]["swing_mv"] = 500
    assert sizes("CML_DLAT", table)["clock"]["w"] == 12.0
    table["cells"]["CML_DLAT"]["swing_mv"] = 300
    assert sizes("CML_DLAT", table)["clock"]["w"] == 8.0


# Tail of 12 um per 100 uA in fingers of at most 2.4 um, each finger on the
# 5 nm grid, so 15.6 um takes 7 fingers of 2.23 um and 20.4 um 9 of 2.265 um
@pytest.mark.parametrize("tail_ua, tail, pair", [
    (130, {"w": 15.61, "l": 0.26, "ng": 7}, {"w": 3.9, "l": 0.13, "ng": 3}),
    (150, {"w": 18.0, "l": 0.26, "ng": 8}, {"w": 4.5, "l": 0.13, "ng": 3}),
    (170, {"w": 20.385, "l": 0.26, "ng": 9}, {"w": 5.1, "l": 0.13, "ng": 4}),
    (30, {"w": 3.6, "l": 0.26, "ng": 2}, {"w": 0.9, "l": 0.13, "ng": 1}),
])
def test_sizes_fingers(tail_ua, tail, pair):
    table = copy.deepcopy(load())
    table["cells"]["CML_DLAT"]["tail_ua"] = tail_ua

    # Raise the swing so that the load stays above the rppd's least length
    table["cells"]["CML_DLAT"]["swing_mv"] = 500
    size = sizes("CML_DLAT", table)
    assert (size["tail"], size["pair"]) == (tail, pair)


@pytest.mark.parametrize("tail_ua, tail", [
    (30, {"w": 3.6, "l": 0.26, "ng": 2}),
    (500, {"w": 60.0, "l": 0.26, "ng": 25}),
])
def test_tail_scales_with_the_current(tail_ua, tail):
    # 12 um per 100 uA, so 3.6 um at 30 uA in 2 fingers of 1.8 um and 60 um
    # at 500 uA in 25 fingers of 2.4 um
    table = copy.deepcopy(load())
    table["cells"]["CML_BUF_X1"]["tail_ua"] = tail_ua
    size = sizes("CML_BUF_X1", table)
    print("CML_BUF_X1 at", tail_ua, "uA, tail", size["tail"])
    assert size["tail"] == tail


# Hold pair of 2.5 um per 100 uA in 4 fingers, tail_ua / 160 um a finger,
# which is HOLD_FINGER_MIN_UM = 0.5 um at 80 uA. Below it the pair takes 2
# fingers. 79 uA gives 1.975 / 4 = 0.494 um, so 2 fingers of 0.9875 um, drawn
# at 0.99 um on the 5 nm grid. 81 uA gives 2.025 / 4 = 0.506 um, drawn at
# 0.505 um. 70 and 100 uA are the study grid's points on either side.
@pytest.mark.parametrize("cell, tail_ua, hold", [
    ("CML_DLAT", 70, {"w": 1.75, "l": 0.13, "ng": 2}),
    ("CML_DLAT", 79, {"w": 1.98, "l": 0.13, "ng": 2}),
    ("CML_DLAT", 80, {"w": 2.0, "l": 0.13, "ng": 4}),
    ("CML_DLAT", 81, {"w": 2.02, "l": 0.13, "ng": 4}),
    ("CML_DLAT", 100, {"w": 2.5, "l": 0.13, "ng": 4}),
    # CML_DFF's 3 um at 100 uA reaches 0.5 um a finger at 66.7 uA: 66 uA gives
    # 1.98 / 4 = 0.495 um, 67 uA gives 2.01 / 4 = 0.5025 um, drawn at 0.5 um
    ("CML_DFF", 66, {"w": 1.98, "l": 0.13, "ng": 2}),
    ("CML_DFF", 67, {"w": 2.0, "l": 0.13, "ng": 4}),
    ("CML_DFF", 100, {"w": 3.0, "l": 0.13, "ng": 4}),
])
def test_hold_fingers_around_the_least_finger(cell, tail_ua, hold):
    assert HOLD_FINGER_MIN_UM == 0.5 and LATCH_FINGERS["hold"] == 4
    assert LATCH_WIDTHS["CML_DLAT"]["hold"] == 2.5 and LATCH_WIDTHS["CML_DFF"]["hold"] == 3.0
    table = copy.deepcopy(load())
    table["cells"][cell]["tail_ua"] = tail_ua
    size = sizes(cell, table)
    print(cell, "at", tail_ua, "uA, hold", size["hold"])
    assert size["hold"] == hold


def test_sizes_mirror_override():
    table = load(CASES / "cell_mirror_0p9.yaml")
    size = sizes("CML_BUF_X1", table)
    assert size["load"]["l"] == rppd_length(400 / (100 * 0.9) * 1000, 0.5, 3)
    assert size["load"]["l"] > 1.3
    assert sizes("CML_AND2", table)["load"]["l"] == 1.3


def test_sizes_load_folds_less_at_low_resistance():
    size = sizes("CML_BUF_X4")
    # 982.3 ohm at w = 2 um takes two legs of 2.48 um, too long, and four legs
    # would be under the kit's least length. The load narrows by 0.9 a step
    # until two legs and the width fit 2.1 um, which 1.06 um misses by
    # 1.212 + 1.06 = 2.27 um. At 0.95 um,
    # leff = (982.3 - 70 / 0.95) * 0.956 / 260 = 3.341 um, l = (3.341 - 1.214) / 2
    assert size["load"]["w"] == 0.95
    assert size["load"]["b"] == 1
    assert size["load"]["l"] == pytest.approx(1.065, abs=0.005)
    assert abs(size["load"]["r_ohm"] - 400 / (400 * 1.018) * 1000) < 5


def test_sizes_load_too_short():
    # A load below the heads' own resistance cannot be drawn in any fold
    with pytest.raises(DesignPointError, match="CML_BUF_X1: a test load asks for an rppd of 100.0 ohm"):
        design_points._rppd("CML_BUF_X1", "a test load", 100.0)


def test_sizes_pair_too_narrow():
    table = copy.deepcopy(load())
    table["cells"]["CML_BUF_X1"]["tail_ua"] = 5
    assert sizes("CML_BUF_X1", table)["pair"]["w"] == 0.15
    table["cells"]["CML_BUF_X1"]["tail_ua"] = 4
    with pytest.raises(DesignPointError, match="CML_BUF_X1: pair w = 0.12"):
        sizes("CML_BUF_X1", table)


def test_sizes_unknown_cell():
    with pytest.raises(DesignPointError, match="CML_NOPE: unknown cell"):
        sizes("CML_NOPE")


# Schematics

def cdl_value(key, text):
    # Read lengths in um and counts as integers
    if key in ("m", "ng", "b"):
        if not re.fullmatch(r"\d+", text):
            raise ValueError(f"{key}={text} is not a count")
        return int(text)
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)(u|n)?", text)
    if not match:
        raise ValueError(f"{key}={text} is not a length")
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def cdl_devices(path):
    devices = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip() or line.startswith("*") or line.upper().startswith((".SUBCKT", ".ENDS")):
            continue
        tokens = line.split()
        if tokens[0][0] not in "MX":
            raise ValueError(f"{path.name}:{number}: unparsed line {line!r}")

        # Read the parameters, which end the line
        first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        params = {}
        for token in tokens[first:]:
            if "=" not in token:
                raise ValueError(f"{path.name}:{number}: unparsed token {token!r}")
            key, text = token.split("=", 1)
            params[key] = cdl_value(key, text)
        devices[tokens[0]] = params
    return devices


def cdl_mismatches(cell, path, size):
    devices = cdl_devices(path)
    problems = [f"{name} missing" for name in ROLES[cell] if name not in devices]
    problems += [f"{name} has no role" for name in devices if name not in ROLES[cell]]
    for name, params in devices.items():
        if name not in ROLES[cell]:
            continue
        want = size[ROLES[cell][name]]
        for key in ("w", "l", "ng", "b"):
            if key in want and (key not in params or not math.isclose(params[key], want[key],
                                                                      abs_tol=1e-9)):
                problems.append(f"{name} {key} = {params.get(key)}, design point {want[key]}")
        if params.get("m", 1) != 1:
            problems.append(f"{name} m = {params['m']}")
    return problems


@pytest.mark.parametrize("cell", sorted(ROLES))
def test_schematic_carries_design_point(cell):
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    problems = cdl_mismatches(cell, path, sizes(cell))
    print(cell, "schematic", problems or "matches")
    assert problems == []


@pytest.mark.parametrize("name, cell, problem", [
    ("CML_BUF_X1_long_load.cdl", "CML_BUF_X1", "XR2 l = 1.305, design point 1.3"),
    ("CML_BUF_X1_tail_fingers.cdl", "CML_BUF_X1", "MT ng = 1, design point 5"),
    ("CML_BUF_X1_missing_device.cdl", "CML_BUF_X1", "M2 missing"),
])
def test_schematic_case_differs(name, cell, problem):
    assert cdl_mismatches(cell, CASES / name, sizes(cell)) == [problem]


def test_schematic_garbled_line_fails():
    with pytest.raises(ValueError, match="unparsed token 'um'"):
        cdl_mismatches("CML_BIAS", CASES / "CML_BIAS_garbled.cdl", sizes("CML_BIAS"))


# Command line

def test_cli_check_passes():
    result = run("check", str(CASES / "sizes_ok.yaml"))
    print(result.stdout, result.stderr)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert lines[-1] == "design points: 9 cells ok"
    assert [line.split()[0] for line in lines[:-1]] == CELLS
    assert "load w 0.5 l 1.3 b 3 (3932.7 ohm)" in lines[0]


def test_cli_check_committed_table():
    result = run("check")
    print(result.stdout, result.stderr)
    assert result.returncode == 0


@pytest.mark.parametrize("name", ["garbled.yaml", "swing_711_single.yaml", "absent.yaml"])
def test_cli_check_fails(name):
    result = run("check", str(CASES / name))
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("design points: ERROR: ")
    assert result.stdout.strip() == ""


def test_cli_check_fails_on_sizes(tmp_path):
    table = load(CASES / "sizes_ok.yaml")
    table["cells"]["CML_AND2"]["tail_ua"] = 4
    result = run("check", str(write_table(tmp_path, table)))
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("design points: ERROR: CML_AND2: pair w = 0.12")
    assert "cells ok" not in result.stdout


def test_cli_sizes_to_file(tmp_path):
    out = tmp_path / "sizes.json"
    result = run("sizes", "CML_BUF_X1", "--out", str(out))
    assert result.returncode == 0
    assert json.loads(out.read_text(encoding="utf-8")) == sizes("CML_BUF_X1")


def test_cli_sizes_to_stdout():
    result = run("sizes", "CML_BIAS")
    assert result.returncode == 0
    assert json.loads(result.stdout) == sizes("CML_BIAS")


def test_cli_sizes_unknown_cell():
    result = run("sizes", "CML_NOPE")
    assert result.returncode == 1
    assert result.stderr.strip() == "design points: ERROR: CML_NOPE: unknown cell"


# Height of the latch loads

def test_rppd_height_lies_just_above_the_kits_pcell(tmp_path):
    # Second measure: the kit's PCell drawn by KLayout at eight folds
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    done = subprocess.run([klayout, "-zz", "-r", str(CASES / "rppd_heights.rb")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("rppd ")]
    assert done.returncode == 0 and len(lines) == 8, done.stdout + done.stderr
    for _, w, l, b, drawn in lines:
        fitted = design_points.rppd_height(float(w), float(l), int(b))
        print(f"rppd w {w} l {l} b {b}: drawn {float(drawn):.3f} um, fitted {fitted:.3f} um")
        assert 0 <= fitted - float(drawn) <= 0.012


# Hold pair at a low swing

@pytest.mark.parametrize("swing, hold", [(300, 4.5), (399, 2.52), (400, 2.5), (500, 2.5)])
def test_hold_pair_widens_under_400_mv(swing, hold):
    # 2.5 um at 100 uA, times 1 + 0.008 per mV under 400 mV: 4.5 um at 300 mV
    table = copy.deepcopy(load())
    table["cells"]["CML_DLAT"]["swing_mv"] = swing
    size = design_points.sizes("CML_DLAT", table)
    print(f"design points: hold pair {size['hold']['w']} um at {swing} mV")
    assert size["hold"]["w"] == pytest.approx(hold, abs=0.011)
