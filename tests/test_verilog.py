# Tests of the Verilog specify delays, illegal-state window and models

import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from quelm import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
CELLS = ("CML_BUF_X1", "CML_BIAS")
TYPICAL = "lib/quelm_tt_1p20V_25C.lib"

# Hand-read values of the case Liberty files, (rise, fall) in ns
HAND = {
    # row 2 (0.08 ns), column 1 (0.01 pF) of 0.0211, 0.0277, 0.0205 and 0.0269 plus 0.01 a row and 0.001 a column
    "grid.lib": {"X": (0.0421, 0.0487), "X_N": (0.0415, 0.0479)},
    # weights 0.6, 0.2, 0.15 and 0.05 of v00, v01, v10 and v11, slew share 0.2 and load share 0.25
    "between.lib": {"X": (0.0540, 0.0660), "X_N": (0.0450, 0.0740)},
}


@pytest.fixture(autouse=True)
def buffer_and_bias(monkeypatch):
    """Write the models of the two cells that cells_copy copies, whatever make lib lists."""
    monkeypatch.setattr(verilog.liberty, "CELLS", {name: verilog.liberty.KNOWN[name] for name in CELLS})


def cells_copy(folder, buffer_model=None):
    """The Verilog models in a folder of their own, the buffer's replaced by a case."""
    for cell in CELLS:
        (folder / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.v", folder / cell)
    if buffer_model is not None:
        shutil.copy(buffer_model, folder / "CML_BUF_X1" / "CML_BUF_X1.v")
    return folder


def run(liberty, cells_dir, capsys):
    """Run quelm.verilog in this process and return its code, output and error."""
    code = verilog.main(["--liberty", str(liberty), "--cells-dir", str(cells_dir)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


def specify_lines(text):
    return re.findall(r"^\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$", text, re.MULTILINE)


@pytest.mark.parametrize("case", ["grid.lib", "between.lib"])
def test_delays_are_the_hand_read_table_values(tmp_path, capsys, case):
    cells = cells_copy(tmp_path / "cells")
    code, _, _ = run(CASES / case, cells, capsys)
    assert code == 0
    text = (cells / "CML_BUF_X1" / "CML_BUF_X1.v").read_text()

    # Compare each arc's rise and fall with the hand-read values
    found = {output: (float(rise), float(fall)) for related, output, rise, fall in specify_lines(text)}
    assert [(related, output) for related, output, _, _ in specify_lines(text)] == [("A", "X"), ("A", "X_N")]
    for output, (rise, fall) in HAND[case].items():
        print(f"verilog: {case} A => {output}: written {found[output]}, by hand ({rise}, {fall})")
        assert found[output] == pytest.approx((rise, fall), abs=1e-9)

    # Check the comment lines of the block
    assert f"  // at an input slew of {verilog.SLEW_NS} ns and a load of {verilog.LOAD_PF} pF on each output" in text
    assert f"--liberty {CASES / case} --cells-dir {cells}" in text


def test_bias_model_is_left_as_it_is(tmp_path, capsys):
    cells = cells_copy(tmp_path / "cells")
    code, out, _ = run(CASES / "grid.lib", cells, capsys)
    assert code == 0
    assert "CML_BIAS has no arcs" in out
    assert (cells / "CML_BIAS" / "CML_BIAS.v").read_bytes() == (ROOT / "cells" / "CML_BIAS" / "CML_BIAS.v").read_bytes()


@pytest.mark.parametrize("start", ["plain", "committed"])
def test_block_is_replaced_not_added_when_run_twice(tmp_path, capsys, start):
    model = CASES / "plain" / "CML_BUF_X1.v" if start == "plain" else None
    cells = cells_copy(tmp_path / "cells", model)
    path = cells / "CML_BUF_X1" / "CML_BUF_X1.v"

    # Run once on the case Liberty and twice on another
    texts = []
    for liberty in ("between.lib", "grid.lib", "grid.lib"):
        code, _, _ = run(CASES / liberty, cells, capsys)
        assert code == 0
        texts.append(path.read_text())
    print(texts[-1])
    assert texts[1] == texts[2]
    for text in texts:
        assert text.count(verilog.BEGIN) == 1 and text.count(verilog.END) == 1
        assert len(re.findall(r"^\s*specify$", text, re.MULTILINE)) == 1
        assert len(re.findall(r"^\s*endspecify$", text, re.MULTILINE)) == 1
        assert text.rstrip().endswith("endmodule\n`endcelldefine")
        assert len(specify_lines(text)) == 2

    # Check that the second Liberty's values replaced the first one's
    assert dict((output, (float(rise), float(fall))) for _, output, rise, fall in specify_lines(texts[2])) == \
        {output: values for output, values in HAND["grid.lib"].items()}


@pytest.mark.parametrize("case, message", [
    ("two_begins", "has 2 begin and 1 end markers"),
    ("two_blocks", "has 2 begin and 2 end markers"),
    ("outside_markers", "holds a specify block outside the markers"),
    ("markers_and_outside", "holds a specify block outside the markers"),
    ("end_before_begin", "marker"),
], ids=["two_begins", "two_blocks", "outside_markers", "markers_and_outside", "end_before_begin"])
def test_bad_model_fails(tmp_path, capsys, case, message):
    cells = cells_copy(tmp_path / "cells", CASES / case / "CML_BUF_X1.v")
    before = (cells / "CML_BUF_X1" / "CML_BUF_X1.v").read_bytes()
    code, _, error = run(CASES / "grid.lib", cells, capsys)
    assert code == 1
    assert re.search(message, error), error
    assert (cells / "CML_BUF_X1" / "CML_BUF_X1.v").read_bytes() == before


def test_missing_model_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path / "cells")
    (cells / "CML_BUF_X1" / "CML_BUF_X1.v").unlink()
    code, _, error = run(CASES / "grid.lib", cells, capsys)
    assert code == 1
    assert "cannot read" in error


def test_table_point_outside_the_tables_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path / "cells")
    before = (cells / "CML_BUF_X1" / "CML_BUF_X1.v").read_bytes()
    code, _, error = run(CASES / "outside.lib", cells, capsys)
    assert code == 1
    assert "slew 8e-11 lies outside the table" in error
    assert (cells / "CML_BUF_X1" / "CML_BUF_X1.v").read_bytes() == before


def test_missing_liberty_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path / "cells")
    code, _, error = run(tmp_path / "none.lib", cells, capsys)
    assert code == 1
    assert "Liberty file not found" in error


def test_committed_model_is_what_the_typical_liberty_gives(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)

    # Run the command as a user would, from the repository
    command = [sys.executable, "-m", "quelm.verilog", "--liberty", TYPICAL, "--cells-dir", str(cells)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr

    # Compare everything but the line that names the command, which only a model with a specify block has
    models = sorted(model.stem for model in (ROOT / "cells").glob("*/*.v") if model.stem == model.parent.name)
    print(f"verilog: comparing the models of {', '.join(models)}")
    assert {"CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF"} <= set(models)
    for cell in models:
        committed = (ROOT / "cells" / cell / f"{cell}.v").read_text().splitlines()
        written = (cells / cell / f"{cell}.v").read_text().splitlines()
        named = int(any(line.startswith("  // Written by ") for line in written))
        assert len(committed) == len(written), cell
        differing = [(old, new) for old, new in zip(committed, written) if old != new]
        for old, new in differing:
            print(f"verilog: {cell} committed {old.strip()!r}, written {new.strip()!r}")
            assert old.startswith("  // Written by ") and new.startswith("  // Written by ")
            assert old.endswith(", from quelm_tt_1p20V_25C") and new.endswith(", from quelm_tt_1p20V_25C")
        assert len(differing) == named, cell
        print(f"verilog: {cell} committed model equals the written one apart from {named} command line")


# The latch, written only while quelm.liberty lists it

LATCH_CELLS = ("CML_BUF_X1", "CML_BIAS", "CML_DLAT")

# Hand-read values of the latch case at slew 0.08 ns and 0.01 pF, in ns. The
# delays sit on the grid at row 2 and column 1. The constraint tables are a
# row part plus a column part, 0, 0.008 and 0.02 down the data slews 0.02, 0.1
# and 0.3 ns and 0, 0.0007 and 0.0021 along the clock slews 0.04, 0.06 and 0.2
# ns, so that 0.08 ns gives 0.006 (share 0.75) plus 0.0009 (share 1/7).
LATCH_HAND = [
    "    (D => Q) = (0.0511, 0.0562);",
    "    (posedge GATE => (Q : D)) = (0.0813, 0.0964);",
    "    (D => Q_N) = (0.0515, 0.0566);",
    "    (posedge GATE => (Q_N : D)) = (0.0817, 0.0968);",
    "    $setuphold(negedge GATE, posedge D, 0.0269, 0.0469, notifier);",
    "    $setuphold(negedge GATE, negedge D, 0.0369, 0.0569, notifier);",
]


@pytest.fixture
def latch_cells(tmp_path, monkeypatch):
    """A copy of the three models, with quelm.liberty listing the latch."""
    monkeypatch.setattr(verilog.liberty, "CELLS", {name: verilog.liberty.KNOWN[name] for name in LATCH_CELLS})
    folder = tmp_path / "cells"
    for cell in LATCH_CELLS:
        (folder / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.v", folder / cell)
    return folder


def test_latch_specify_is_the_hand_read_table_values(capsys, latch_cells):
    code, _, _ = run(CASES / "latch.lib", latch_cells, capsys)
    assert code == 0
    text = (latch_cells / "CML_DLAT" / "CML_DLAT.v").read_text()

    # Compare the whole block between specify and endspecify
    body = text[text.index("  specify\n") + len("  specify\n"):text.index("  endspecify")]
    print(body)
    assert body.splitlines() == LATCH_HAND
    assert "  // setup and hold at a slew of 0.08 ns on both the data and the clock" in text
    assert text.count(verilog.BEGIN) == 1 and text.count(verilog.END) == 1

    # Check that the buffer's block came from the same library
    assert "(A => X) = (0.0421, 0.0487);" in (latch_cells / "CML_BUF_X1" / "CML_BUF_X1.v").read_text()


def test_latch_model_compiles_with_its_specify_block(tmp_path, capsys, latch_cells):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not found"
    code, _, _ = run(CASES / "latch.lib", latch_cells, capsys)
    assert code == 0

    # Compile as signoff does, and preprocess the paths and checks it reads
    model = latch_cells / "CML_DLAT" / "CML_DLAT.v"
    for words in (["-o", str(tmp_path / "latch.vvp")], ["-E", "-o", str(tmp_path / "latch.E.v")]):
        done = subprocess.run([iverilog, "-g2012", "-s", "CML_DLAT", *words, str(model)], capture_output=True, text=True)
        print(done.stdout + done.stderr)
        assert done.returncode == 0, done.stderr
        assert not re.search(r"warning|error", done.stdout + done.stderr, re.IGNORECASE)
    assert "$setuphold(negedge GATE, posedge D, 0.0269, 0.0469, notifier);" in (tmp_path / "latch.E.v").read_text()


def test_unlisted_model_gets_the_window_alone(tmp_path, capsys):
    cells = cells_copy(tmp_path / "cells")
    (cells / "CML_DLAT").mkdir()
    shutil.copy(ROOT / "cells" / "CML_DLAT" / "CML_DLAT.v", cells / "CML_DLAT")
    path = cells / "CML_DLAT" / "CML_DLAT.v"

    # Run twice, with CML_DLAT left out of the listed cells
    texts = []
    for _ in range(2):
        code, out, _ = run(CASES / "grid.lib", cells, capsys)
        assert code == 0
        assert "verilog: CML_DLAT is not among the cells of make lib, its model gets the window alone" in out
        texts.append(path.read_text())
    assert texts[0] == texts[1]

    # Check the window of the buffer's gap and an empty specify block
    block = texts[0][texts[0].index(verilog.BEGIN):texts[0].index(verilog.END)]
    print(block)
    assert "  localparam real WINDOW = 0.0072;" in block
    assert "    // CML_DLAT is not among the cells of make lib yet. make verilog writes" in block
    assert "$setuphold" not in block and "=>" not in block.split("  specify\n")[1]


def latch_case(tmp_path, old, new):
    """The latch case with one piece of text replaced, which must be there."""
    text = (CASES / "latch.lib").read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : hold_rising;",
     "pin D has setup against negedge GATE, not both setup and hold"),
    ("timing_type : setup_falling;", "timing_type : hold_falling;", "has two hold_falling groups for GATE"),
    ('function : "IQN";', 'function : "!D";', "its function !D is no state of a latch or flip-flop"),
    ("timing_type : rising_edge;", "timing_type : three_state_enable;", "the timing type three_state_enable"),
], ids=["hold on the other edge", "two holds", "edge arc without latch", "unknown type"])
def test_bad_latch_case_fails(tmp_path, capsys, latch_cells, old, new, message):
    before = (latch_cells / "CML_DLAT" / "CML_DLAT.v").read_bytes()
    code, _, error = run(latch_case(tmp_path, old, new), latch_cells, capsys)
    assert code == 1
    assert re.search(re.escape(message), error), error
    assert (latch_cells / "CML_DLAT" / "CML_DLAT.v").read_bytes() == before


# Illegal-state window

FLIP_FLOP_CELLS = ("CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF")

# Window of each case by hand, from the written values at 0.08 ns and 0.01 pF.
# grid.lib and between.lib take it from a falling X and a rising X_N. latch.lib
# and flipflop.lib take it from a rising Q and a falling Q_N in a cell after
# CML_BUF_X1, the fall coming later in the latch and the rise in the flip-flop.
WINDOWS = {
    # X fall 0.0487 less X_N rise 0.0415, against X rise 0.0421 to X_N fall 0.0479
    "grid.lib": ("0.0072", "CML_BUF_X1 A => X fall, X_N rise", ("CML_BUF_X1", "CML_BIAS")),
    # X fall 0.0660 less X_N rise 0.0450, against X rise 0.0540 to X_N fall 0.0740
    "between.lib": ("0.0210", "CML_BUF_X1 A => X fall, X_N rise", ("CML_BUF_X1", "CML_BIAS")),
    # Q_N fall 0.0968 less Q rise 0.0813, against 7.2 ps of the buffer
    "latch.lib": ("0.0155", "CML_DLAT posedge GATE => Q rise, Q_N fall", LATCH_CELLS),
    # Q rise 0.1200 less Q_N fall 0.1020, against 15.5 ps of the latch
    "flipflop.lib": ("0.0180", "CML_DFF posedge CLK => Q rise, Q_N fall", FLIP_FLOP_CELLS),
}

# Hand-read values of the flip-flop, constant constraint tables and delays on the grid
FLIP_FLOP_HAND = [
    "    (posedge CLK => (Q : D)) = (0.1200, 0.1000);",
    "    (posedge CLK => (Q_N : D)) = (0.1010, 0.1020);",
    "    $setuphold(posedge CLK, posedge D, 0.0300, 0.0200, notifier);",
    "    $setuphold(posedge CLK, negedge D, 0.0350, 0.0250, notifier);",
]


def listed_copy(folder, monkeypatch, cells):
    """A copy of the committed models of some cells, with quelm.liberty listing exactly those."""
    monkeypatch.setattr(verilog.liberty, "CELLS", {name: verilog.liberty.KNOWN.get(name, {}) for name in cells})
    for cell in cells:
        (folder / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.v", folder / cell)
    return folder


def generated(text):
    """The generated part of a model, between its markers."""
    return text[text.index(verilog.BEGIN):text.index(verilog.END)]


def case_text(tmp_path, case, old, new, after=()):
    """A case Liberty with one text replaced at its first place after a chain of other texts."""
    text = (CASES / case).read_text()
    position = 0
    for marker in after:
        position = text.index(marker, position)
    assert old in text[position:], old
    position = text.index(old, position)
    path = tmp_path / f"changed_{case}"
    path.write_text(text[:position] + new + text[position + len(old):])
    return path


@pytest.mark.parametrize("case", sorted(WINDOWS))
def test_window_is_the_largest_pair_gap(tmp_path, capsys, monkeypatch, case):
    window, source, cells = WINDOWS[case]
    folder = listed_copy(tmp_path / "cells", monkeypatch, cells)
    code, out, _ = run(CASES / case, folder, capsys)
    assert code == 0
    assert f"verilog: illegal-state window {float(window) * 1000:.1f} ps, from {source}" in out

    # Check every model with arcs for the same window
    for cell in cells:
        text = (folder / cell / f"{cell}.v").read_text()
        if cell == "CML_BIAS":
            assert "WINDOW" not in text
            continue
        block = generated(text)
        print(f"verilog: {case} {cell} {re.search(r'localparam real WINDOW = .*;', block).group(0)}")
        assert f"  localparam real WINDOW = {window};" in block
        assert f"  // the library at that point, {source}" in block


def test_window_from_the_first_cell(tmp_path, capsys, monkeypatch):
    # Lower X_N's rise at the table point to 0.0215, so that the buffer's 27.2 ps, the first cell's, is the largest
    liberty = case_text(tmp_path, "flipflop.lib", '"0.0405, 0.0415, 0.0425"', '"0.0405, 0.0215, 0.0425"',
                        ("cell (CML_BUF_X1)", "pin (X_N)", "cell_rise"))
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    code, out, _ = run(liberty, folder, capsys)
    assert code == 0
    assert "verilog: illegal-state window 27.2 ps, from CML_BUF_X1 A => X fall, X_N rise" in out
    assert "  localparam real WINDOW = 0.0272;" in (folder / "CML_DFF" / "CML_DFF.v").read_text()


def test_window_from_the_other_direction_of_a_pair(tmp_path, capsys, monkeypatch):
    # Lower Q_N's rise at the table point to 0.0790, so that Q falling at 0.1000 gives 21.0 ps, above 18.0
    liberty = case_text(tmp_path, "flipflop.lib", '"0.1000, 0.1010, 0.1030"', '"0.1000, 0.0790, 0.1030"',
                        ("cell (CML_DFF)", "pin (Q_N)", "cell_rise"))
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    code, out, _ = run(liberty, folder, capsys)
    assert code == 0
    assert "verilog: illegal-state window 21.0 ps, from CML_DFF posedge CLK => Q fall, Q_N rise" in out


def test_flip_flop_specify_is_the_hand_read_table_values(tmp_path, capsys, monkeypatch):
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    code, _, _ = run(CASES / "flipflop.lib", folder, capsys)
    assert code == 0
    text = (folder / "CML_DFF" / "CML_DFF.v").read_text()

    # Compare the whole block between specify and endspecify
    body = text[text.index("  specify\n") + len("  specify\n"):text.index("  endspecify")]
    print(body)
    assert body.splitlines() == FLIP_FLOP_HAND

    # Check the repeated checks for Icarus Verilog
    assert "  always @(posedge CLK) begin" in text
    assert ("    if (D_fall_time != CLK_rise_time && D_fall_time > CLK_rise_time - 0.0350 "
            "&& D_fall_time < CLK_rise_time + 0.0250)") in text


@pytest.mark.parametrize("old, new, message", [
    ('function : "IQN";\n      timing () {\n        related_pin : "CLK";', 'function : "IQN";\n      timing_removed () {\n        related_pin : "CLK";',
     "has the function IQN and no timing arc"),
    ('timing_type : hold_rising;', 'timing_type : setup_rising;', "has two setup_rising groups for CLK"),
    ('next_state : "D";', 'next_state : "D & D_N";', "has the data D&D_N, which is no single pin"),
    ('timing_type : rising_edge;\n        cell_rise (case_delay) {\n          values ( \\\n            "0.1000',
     'timing_type : rising_edge;\n        cell_riser (case_delay) {\n          values ( \\\n            "0.1000', "has no cell_rise"),
], ids=["Q_N without its arc", "two setups", "garbled next_state", "missing cell_rise"])
def test_bad_flip_flop_case_fails(tmp_path, capsys, monkeypatch, old, new, message):
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    before = {cell: (folder / cell / f"{cell}.v").read_bytes() for cell in FLIP_FLOP_CELLS}
    code, _, error = run(case_text(tmp_path, "flipflop.lib", old, new, ("cell (CML_DFF)",)), folder, capsys)
    assert code == 1
    assert message in error, error
    assert {cell: (folder / cell / f"{cell}.v").read_bytes() for cell in FLIP_FLOP_CELLS} == before


def test_flip_flop_without_setup_and_hold_fails(tmp_path, capsys, monkeypatch):
    text = (CASES / "flipflop.lib").read_text()
    flip_flop = text.index("cell (CML_DFF)")
    start = text.index("      timing () {", flip_flop)
    end = text.index("    pin (D_N)", flip_flop)
    liberty = tmp_path / "no_checks.lib"
    liberty.write_text(text[:start] + "    }\n" + text[end:])
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    code, _, error = run(liberty, folder, capsys)
    assert code == 1
    assert "CML_DFF has a ff group and no setup and hold" in error, error


# Q_N's arc from D of the latch, and two texts that take it away
LATCH_Q_N_D_ARC = 'related_pin : "D";\n        timing_sense : negative_unate;\n        timing_type : combinational;'


@pytest.mark.parametrize("new, message", [
    ('related_pin : "GATE";\n        timing_sense : negative_unate;\n        timing_type : combinational;',
     "CML_DLAT pin Q_N has no arc from D, which Q has"),
    ('related_pin : "GATE";\n        timing_sense : non_unate;\n        timing_type : rising_edge;',
     "CML_DLAT pin Q_N has two arcs from posedge GATE"),
], ids=["moved to another pin", "second edge arc"])
def test_missing_arc_of_one_output_fails(tmp_path, capsys, monkeypatch, new, message):
    liberty = case_text(tmp_path, "flipflop.lib", LATCH_Q_N_D_ARC, new, ("cell (CML_DLAT)", "pin (Q_N)"))
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    before = {cell: (folder / cell / f"{cell}.v").read_bytes() for cell in FLIP_FLOP_CELLS}
    code, _, error = run(liberty, folder, capsys)
    assert code == 1
    assert message in error, error
    assert {cell: (folder / cell / f"{cell}.v").read_bytes() for cell in FLIP_FLOP_CELLS} == before


# Simulations of the models with iverilog

def tool(name):
    """The path of a simulation tool, which must be installed."""
    path = shutil.which(name)
    assert path, f"{name} not found, the model tests need Icarus Verilog (Debian package iverilog)"
    return path


def simulate(folder, testbench, models, defines=(), timed=False):
    """Compile a testbench with the models, run it and return its output."""
    compiled = folder / f"{Path(testbench).stem}.vvp"
    command = [tool("iverilog"), "-g2012", *(["-gspecify"] if timed else []), *[f"-D{name}" for name in defines],
               "-o", str(compiled), str(testbench), *map(str, models)]
    print("run:", shlex.join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr

    # Run it
    command = [tool("vvp"), "-n", str(compiled)]
    print("run:", shlex.join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    return done.stdout


def judge(output, expected_checks):
    """Require every check of a testbench to pass, and all of them to have run."""
    lines = [line for line in output.splitlines() if line.startswith("check ")]
    misses = [line for line in lines if not line.endswith(tuple(": ok, " + value for value in "01xz"))]
    assert not misses, "\n".join(misses)
    assert f"done, {expected_checks} checks, 0 misses" in output
    assert len(lines) == expected_checks


# Testbenches on the models of the flip-flop case, each with its number of checks
BENCHES = {"CML_BUF_X1": ("tb_buffer.v", 40), "CML_DLAT": ("tb_latch.v", 48), "CML_DFF": ("tb_flip_flop.v", 58)}


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power pins"])
@pytest.mark.parametrize("cell", sorted(BENCHES))
def test_model_start_up_illegal_pairs_and_checks(tmp_path, capsys, monkeypatch, cell, power):
    folder = listed_copy(tmp_path / "cells", monkeypatch, FLIP_FLOP_CELLS)
    code, _, _ = run(CASES / "flipflop.lib", folder, capsys)
    assert code == 0
    assert "  localparam real WINDOW = 0.0180;" in (folder / cell / f"{cell}.v").read_text()

    # Simulate without specify delays, so that each x shows at once
    testbench, expected_checks = BENCHES[cell]
    output = simulate(tmp_path, CASES / testbench, [folder / cell / f"{cell}.v"], ["USE_POWER_PINS"] if power else [])
    assert "window 0.0180 ns, step 0.00001 ns" in output
    judge(output, expected_checks)


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power pins"])
def test_committed_models_in_a_chain_with_their_delays(tmp_path, power):
    models = [ROOT / "cells" / cell / f"{cell}.v" for cell in ("CML_BUF_X1", "CML_DFF", "CML_DLAT")]
    output = simulate(tmp_path, CASES / "tb_chain.v", models, ["USE_POWER_PINS"] if power else [], timed=True)
    judge(output, 39)

    # Work out the buffer's gap from its specify delays, rise of one output against fall of the other
    text = models[0].read_text()
    delays = {output: (float(rise), float(fall)) for _, output, rise, fall in specify_lines(text)}
    gap = max(abs(delays["X"][0] - delays["X_N"][1]), abs(delays["X"][1] - delays["X_N"][0]))
    window = float(re.search(r"localparam real WINDOW = (\S+);", text).group(1))

    # Check that both pairs pass through the buffer's whole gap, which the window covers
    for pair in ("data", "clock"):
        longest = float(re.search(rf"illegal states at the {pair} pair: .* longest (\S+) ns", output).group(1))
        print(f"verilog: {pair} pair's longest illegal state {longest * 1000:.2f} ps, "
              f"buffer gap {gap * 1000:.2f} ps, window {window * 1000:.2f} ps")
        assert longest == pytest.approx(gap, abs=1e-6)
        assert longest <= window + 1e-6


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power pins"])
def test_committed_models_compile_alone(tmp_path, power):
    for model in sorted((ROOT / "cells").glob("*/CML_*.v")):
        command = [tool("iverilog"), "-g2012", *(["-DUSE_POWER_PINS"] if power else []), "-s", model.stem,
                   "-o", str(tmp_path / f"{model.stem}.vvp"), str(model)]
        print("run:", shlex.join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        print(done.stdout + done.stderr)
        assert done.returncode == 0, done.stderr
        assert not re.search(r"warning|error", done.stdout + done.stderr, re.IGNORECASE)


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power pins"])
def test_committed_models_have_power_pins_only_when_asked(tmp_path, power):
    for model in sorted((ROOT / "cells").glob("*/CML_*.v")):
        command = [tool("iverilog"), "-g2012", *(["-DUSE_POWER_PINS"] if power else []), "-E",
                   "-o", str(tmp_path / f"{model.stem}.E.v"), str(model)]
        print("run:", shlex.join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr

        # Read the port list of the preprocessed module
        text = (tmp_path / f"{model.stem}.E.v").read_text()
        ports = re.search(rf"module\s+{model.stem}\s*\(([^;]*)\);", text).group(1)
        names = [name.strip() for name in ports.split(",")]
        print(f"verilog: {model.stem} ports {' '.join(names)}")
        assert ("VDD" in names and "VSS" in names) == power
        assert re.search(r"^\s*inout VDD, VSS;", text, re.MULTILINE) if power else "VDD" not in text


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power pins"])
def test_yosys_reads_every_model(power):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    command = [yosys, "-p", f"read_verilog {'-DUSE_POWER_PINS ' if power else ''}cells/*/*.v"]
    print("run:", shlex.join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:] + done.stderr)
    assert done.returncode == 0, done.stderr
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.IGNORECASE)

    # Check that it read each model
    for model in sorted((ROOT / "cells").glob("*/*.v")):
        assert f"Parsing Verilog input from `{model.relative_to(ROOT)}'" in done.stdout, model


def test_unlisted_model_without_any_pair_in_the_library_fails(tmp_path, capsys, monkeypatch):
    folder = listed_copy(tmp_path / "cells", monkeypatch, ("CML_BIAS",))
    (folder / "CML_DFF").mkdir()
    shutil.copy(ROOT / "cells" / "CML_DFF" / "CML_DFF.v", folder / "CML_DFF")
    before = (folder / "CML_DFF" / "CML_DFF.v").read_bytes()
    code, _, error = run(CASES / "grid.lib", folder, capsys)
    assert code == 1
    assert "no cell has an output pair with arcs, so there is no illegal-state window" in error
    assert (folder / "CML_DFF" / "CML_DFF.v").read_bytes() == before
