# Verilog specify delays from the typical Liberty

import argparse
import re
import shlex
import sys
from pathlib import Path

from quelm import liberty
from quelm.liberty_reader import Library, LibertyReadError

ROOT = Path(__file__).resolve().parent.parent

# Table point of the delays, the design-point load at a middle slew
SLEW_NS = 0.08
LOAD_PF = 0.01

# Markers around the generated part of a model
BEGIN = "  // specify begin"
END = "  // specify end"


class VerilogError(Exception):
    pass


def delays(library, cell, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """[(input, output, rise ns, fall ns)] of every arc of one cell at one table point."""
    found = []
    group = library.cell(cell)
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            related = timing.attribute("related_pin").strip('"')
            values = []
            for kind in ("cell_rise", "cell_fall"):
                table = library.table(timing, kind, library.time)
                values.append(table.at(slew=slew_ns * 1e-9, load=load_pf * 1e-12) / 1e-9)
            found.append((related, pin.name, values[0], values[1]))
    return found


def specify(arcs, command, library_name):
    """The generated specify block, between its markers."""
    lines = [BEGIN,
             f"  // Written by {command}, from {library_name}",
             f"  // at an input slew of {SLEW_NS} ns and a load of {LOAD_PF} pF on each output",
             "  specify"]
    for related, pin, rise, fall in arcs:
        lines.append(f"    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", END]
    return "\n".join(lines)


def rewrite(model, block):
    """The model's text with its generated part replaced, or added before endmodule."""
    try:
        text = Path(model).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"cannot read {model} ({error})") from None
    begins, ends = text.count(BEGIN), text.count(END)
    if (begins, ends) not in ((0, 0), (1, 1)):
        raise VerilogError(f"{model} has {begins} begin and {ends} end markers of its specify block, not one of each")
    if begins and text.index(END) < text.index(BEGIN):
        raise VerilogError(f"{model} has the end marker of its specify block before the begin marker")

    # Refuse a specify block outside the generated part
    outside = re.sub(rf"{re.escape(BEGIN)}.*?{re.escape(END)}", "", text, flags=re.DOTALL)
    if re.search(r"^\s*specify\b", outside, re.MULTILINE):
        raise VerilogError(f"{model} holds a specify block outside the markers")
    if begins:
        return re.sub(rf"{re.escape(BEGIN)}.*?{re.escape(END)}", lambda _: block, text, flags=re.DOTALL)
    if text.count("endmodule") != 1:
        raise VerilogError(f"{model} does not hold exactly one endmodule")
    return text.replace("endmodule", block + "\nendmodule", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.verilog",
                                     description="Write the specify delays of the cells' Verilog models.")
    parser.add_argument("--liberty", default="build/lib/quelm_tt_1p20V_25C.lib", help="typical Liberty")
    parser.add_argument("--cells-dir", default="cells", help="folder of CELL/CELL.v")
    args = parser.parse_args(argv)
    command = shlex.join(["make", "verilog"] if args.liberty == "build/lib/quelm_tt_1p20V_25C.lib" and args.cells_dir == "cells"
                         else ["python3", "-m", "quelm.verilog", "--liberty", args.liberty, "--cells-dir", args.cells_dir])

    # Build every model before writing any, so that an error leaves all of them as they were
    try:
        library = Library(args.liberty)
        written = {}
        for cell in liberty.CELLS:
            arcs = delays(library, cell)
            if not arcs:
                print(f"verilog: {cell} has no arcs, its model keeps no specify block", flush=True)
                continue
            model = Path(args.cells_dir) / cell / f"{cell}.v"
            written[model] = rewrite(model, specify(arcs, command, library.name))
            for related, pin, rise, fall in arcs:
                print(f"verilog: {cell} ({related} => {pin}) rise {rise * 1000:.1f} ps, fall {fall * 1000:.1f} ps", flush=True)
    except (VerilogError, LibertyReadError) as error:
        print(f"verilog: ERROR: {error}", file=sys.stderr)
        return 1

    # Write the models
    for model, text in written.items():
        model.write_text(text, encoding="utf-8")
        print(f"verilog: wrote {model}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
