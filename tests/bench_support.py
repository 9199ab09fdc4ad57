# Shared inputs of the bench tests

import os
import re
import shutil
import subprocess
from pathlib import Path

from quelm import bench
from quelm import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
MODELS = [ROOT / "cells" / cell / f"{cell}.v" for cell in ("CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF")]

# Room around a ratio to its hand estimate
ESTIMATE_ROOM = 1.25


def write_header(folder):
    """The tt header, with the kit's path filled in."""
    text = (CASES / "header_tt.spice").read_text(encoding="utf-8")
    path = Path(folder) / "header.spice"
    path.write_text(text.replace("${PDK_ROOT}", os.environ["PDK_ROOT"]), encoding="utf-8")
    return path


def kit_subcircuits(text):
    """A CDL text with each kit MOS called as the subcircuit it is."""
    return re.sub(r"(?m)^M", "XM", text)


def run_deck(folder, name, deck, outputs):
    """Run a deck of a test with the bench's runner and read its first table."""
    bench.run_ngspice(folder, name, deck, outputs)
    return measure.read_table(Path(folder) / outputs[0])


def estimate_window(ratio):
    """Lowest and highest ratio of a figure to its hand estimate that passes."""
    return ratio / ESTIMATE_ROOM, ratio * ESTIMATE_ROOM


def run_verilog(folder, testbench, netlist):
    """Compile a testbench with a block netlist and the cells' models in Icarus Verilog and run it.

    Returns (exit status, printout). The models keep their specify delays and power pins.
    """
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = Path(folder) / f"{Path(testbench).stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-DUSE_POWER_PINS", "-o", str(program), str(testbench),
                               str(netlist)] + [str(model) for model in MODELS], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr
