# Verilog specify delays and illegal-state window from the typical Liberty

import argparse
import re
import shlex
import sys
from pathlib import Path

from quelm import liberty
from quelm.liberty_reader import Library, LibertyReadError

ROOT = Path(__file__).resolve().parent.parent

# Table point of the delays, the design-point load at a middle slew, and of
# setup and hold, that slew on both the data and the clock
SLEW_NS = 0.08
LOAD_PF = 0.01

# Written values in ns, to 0.1 ps
DIGITS = 4

# Timing types of the paths and of the setup and hold checks, each with its clock edge
PATHS = {"combinational": None, "rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising": "posedge", "hold_rising": "posedge", "setup_falling": "negedge", "hold_falling": "negedge"}

# State groups of a sequential cell and the attribute that names their data
STATE_GROUPS = {"latch": "data_in", "ff": "next_state"}

# Second pin of a pair
COMPLEMENT = "_N"

# Markers around the generated part of a model
BEGIN = "  // specify begin"
END = "  // specify end"


class VerilogError(Exception):
    pass


def timing_type(timing):
    return timing.attribute("timing_type") if timing.has("timing_type") else "combinational"


def written(value):
    """A value in ns as the model holds it."""
    return round(value, DIGITS)


def delays(library, cell, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """[(input, output, rise ns, fall ns, clock edge or None, data)] of every arc of one cell at one table point.

    The data of an arc from a latch's enable or a flip-flop's clock is its
    data input, written with the output's polarity as + or -, and None for
    other arcs. An output with a function and no arc fails.
    """
    found = []
    group = library.cell(cell)
    states = [state for kind in STATE_GROUPS for state in group.children(kind)]
    for pin in group.children("pin"):
        timings = pin.children("timing")
        if pin.has("function") and not any(timing_type(timing) in PATHS for timing in timings):
            raise VerilogError(f"{pin.where()} has the function {pin.attribute('function')} and no timing arc")
        for timing in timings:
            kind = timing_type(timing)
            if kind in CHECKS:
                continue
            if kind not in PATHS:
                raise VerilogError(f"{timing.where()} has the timing type {kind}, which quelm.verilog does not write")
            related = timing.attribute("related_pin").strip('"')
            values = []
            for table_kind in ("cell_rise", "cell_fall"):
                table = library.table(timing, table_kind, library.time)
                values.append(table.at(slew=slew_ns * 1e-9, load=load_pf * 1e-12) / 1e-9)
            found.append((related, pin.name, values[0], values[1], PATHS[kind], edge_data(states, pin) if PATHS[kind] else None))
    return found


def edge_data(states, pin):
    """The data input of the latch or flip-flop behind an output, '+D' for its state and '-D' for the inverse."""
    function = pin.attribute("function").strip('"').replace(" ", "")
    for state in states:
        data = state.attribute(STATE_GROUPS[state.kind]).strip('"').replace(" ", "")
        if not re.fullmatch(r"[A-Za-z_]\w*", data):
            raise VerilogError(f"{state.where()} has the data {data}, which is no single pin")
        for sign, name in zip("+-", state.names):
            if function == name:
                return f"{sign}{data}"
    raise VerilogError(f"{pin.where()} has an edge arc, and its function {function} is no state of a latch or flip-flop of the cell")


def checks(library, cell, slew_ns=SLEW_NS):
    """[(input, clock, clock edge, data edge, setup ns, hold ns)] of one cell at one table point.

    A rise_constraint is the limit of a rising data edge and a fall_constraint
    of a falling one. Each setup needs its hold on the same clock edge.
    """
    found = {}
    group = library.cell(cell)
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            kind = timing_type(timing)
            if kind not in CHECKS:
                continue
            related = timing.attribute("related_pin").strip('"')
            for table_kind, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                table = library.table(timing, table_kind, library.time)
                value = table.at(constrained=slew_ns * 1e-9, related=slew_ns * 1e-9) / 1e-9
                key = (pin.name, related, CHECKS[kind], data_edge)
                limits = found.setdefault(key, {})
                if kind.split("_")[0] in limits:
                    raise VerilogError(f"{pin.where()} has two {kind} groups for {related}")
                limits[kind.split("_")[0]] = value
    lines = []
    for (pin, related, clock_edge, data_edge), limits in found.items():
        if sorted(limits) != ["hold", "setup"]:
            raise VerilogError(f"{cell} pin {pin} has {' and '.join(sorted(limits))} against {clock_edge} {related}, not both setup and hold")
        lines.append((pin, related, clock_edge, data_edge, limits["setup"], limits["hold"]))

    # Refuse a latch or flip-flop without its checks
    states = [state.kind for kind in STATE_GROUPS for state in group.children(kind)]
    if states and not lines:
        raise VerilogError(f"{cell} has a {states[0]} group and no setup and hold")
    return lines


def gaps(cell, arcs):
    """[(gap ns, arc)] of each output pair of one cell, one for each direction of its edge.

    An edge of a pair's input moves one output up and the other down, so the
    pair is illegal for the time between the rise of one and the fall of the
    other. The gap is taken from the written values, which are what a
    simulation sees. Both outputs of a pair need the same arcs.
    """
    by_output = {}
    for related, pin, rise, fall, edge, _ in arcs:
        if (edge, related) in by_output.setdefault(pin, {}):
            raise VerilogError(f"{cell} pin {pin} has two arcs from {(edge + ' ') if edge else ''}{related}")
        by_output[pin][(edge, related)] = (written(rise), written(fall))
    found = []
    for pin in sorted(by_output):
        if pin.endswith(COMPLEMENT) and pin[:-len(COMPLEMENT)] in by_output:
            continue
        complement = pin[:-len(COMPLEMENT)] if pin.endswith(COMPLEMENT) else pin + COMPLEMENT
        if complement not in by_output:
            raise VerilogError(f"{cell} pin {pin} has arcs and its pair's other output {complement} has none")
        for key in sorted(set(by_output[pin]) | set(by_output[complement]), key=str):
            for first, second in ((pin, complement), (complement, pin)):
                if key not in by_output[first]:
                    edge, related = key
                    raise VerilogError(f"{cell} pin {first} has no arc from {(edge + ' ') if edge else ''}{related}, which {second} has")
            edge, related = key
            source = f"{cell} {(edge + ' ') if edge else ''}{related}"
            (pin_rise, pin_fall), (complement_rise, complement_fall) = by_output[pin][key], by_output[complement][key]
            found.append((round(abs(pin_rise - complement_fall), DIGITS), f"{source} => {pin} rise, {complement} fall"))
            found.append((round(abs(pin_fall - complement_rise), DIGITS), f"{source} => {pin} fall, {complement} rise"))
    return found


def window(found):
    """(gap ns, arc) of the largest gap, the first in the library's order among equal ones."""
    largest = max(gap for gap, _ in found)
    return next((gap, arc) for gap, arc in found if gap == largest)


def icarus_checks(limits):
    """Lines that repeat each $setuphold for Icarus Verilog, which makes no timing checks."""
    if not limits:
        return []

    # Name the time of each clock and data edge
    clocks = sorted({(related, clock_edge) for _, related, clock_edge, _, _, _ in limits})
    datas = sorted({(pin, data_edge) for pin, _, _, data_edge, _, _ in limits})
    edge_name = {"posedge": "rise", "negedge": "fall"}
    time = {key: f"{key[0]}_{edge_name[key[1]]}_time" for key in clocks + datas}

    # A data edge inside (clock - setup, clock + hold) and not in the clock's own time step
    def violation(pin, related, clock_edge, data_edge, setup, hold):
        clock, data = time[(related, clock_edge)], time[(pin, data_edge)]
        return (f"if ({data} != {clock} && {data} > {clock} - {setup:.{DIGITS}f} && {data} < {clock} + {hold:.{DIGITS}f})",
                "notifier = (notifier === 1'b0);")

    lines = ["`ifdef __ICARUS__",
             "  // Repeat each $setuphold, because Icarus Verilog makes no timing checks. A data",
             "  // edge in the clock's own time step is no violation, so that a zero-delay",
             "  // simulation, in which data moves at the clock edge, runs without x.",
             f"  realtime {', '.join(f'{name} = -1.0e9' for name in time.values())};"]
    for key in clocks + datas:
        is_clock = key in clocks
        lines += ["", f"  // Check {'setup' if is_clock else 'hold'} at {key[1]} {key[0]}",
                  f"  always @({key[1]} {key[0]}) begin",
                  f"    {time[key]} = $realtime;"]
        for limit in limits:
            pin, related, clock_edge, data_edge = limit[:4]
            if (is_clock and key == (related, clock_edge)) or (not is_clock and key == (pin, data_edge)):
                condition, action = violation(*limit)
                lines += [f"    {condition}", f"      {action}"]
        lines.append("  end")
    lines.append("`endif")
    return lines


def window_lines(gap_arc):
    if gap_arc is None:
        raise VerilogError("no cell has an output pair with arcs, so there is no illegal-state window")
    gap, arc = gap_arc
    return [f"  // illegal-state window, the largest gap between the edges of an output pair of",
            f"  // the library at that point, {arc}",
            f"  localparam real WINDOW = {gap:.{DIGITS}f};"]


def specify(arcs, command, library_name, limits, gap_arc):
    """The generated part of a model, between its markers."""
    lines = [BEGIN,
             f"  // Written by {command}, from {library_name}",
             f"  // at an input slew of {SLEW_NS} ns and a load of {LOAD_PF} pF on each output"]
    if limits:
        lines.append(f"  // setup and hold at a slew of {SLEW_NS} ns on both the data and the clock")
    lines += window_lines(gap_arc)
    lines.append("  specify")
    for related, pin, rise, fall, edge, data in arcs:

        # Leave out the polarity of an edge path, as the kit's models do,
        # because Yosys reads +: and -: as part selects and stops
        if edge:
            lines.append(f"    ({edge} {related} => ({pin} : {data[1:]})) = ({rise:.{DIGITS}f}, {fall:.{DIGITS}f});")
        else:
            lines.append(f"    ({related} => {pin}) = ({rise:.{DIGITS}f}, {fall:.{DIGITS}f});")
    for pin, related, clock_edge, data_edge, setup, hold in limits:
        lines.append(f"    $setuphold({clock_edge} {related}, {data_edge} {pin}, {setup:.{DIGITS}f}, {hold:.{DIGITS}f}, notifier);")
    lines.append("  endspecify")
    lines += icarus_checks(limits)
    lines.append(END)
    return "\n".join(lines)


def unlisted(cell, command, library_name, gap_arc):
    """The generated part of a model whose cell make lib does not list yet, its window alone."""
    return "\n".join([BEGIN,
                      f"  // Written by {command}, from {library_name}",
                      f"  // at an input slew of {SLEW_NS} ns and a load of {LOAD_PF} pF on each output",
                      *window_lines(gap_arc),
                      "  specify",
                      f"    // {cell} is not among the cells of make lib yet. make verilog writes",
                      "    // its delays, setup and hold here once the Liberty holds it.",
                      "  endspecify",
                      END])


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


def unlisted_models(cells_dir):
    """Models under the cells folder with markers, whose cell make lib does not list."""
    found = []
    for model in sorted(Path(cells_dir).glob("*/*.v")):
        if model.stem != model.parent.name or model.stem in liberty.CELLS:
            continue
        try:
            text = model.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise VerilogError(f"cannot read {model} ({error})") from None
        if BEGIN in text or END in text:
            found.append(model)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.verilog",
                                     description="Write the specify delays and the illegal-state window of the cells' Verilog models.")
    parser.add_argument("--liberty", default="build/lib/quelm_tt_1p20V_25C.lib", help="typical Liberty")
    parser.add_argument("--cells-dir", default="cells", help="folder of CELL/CELL.v")
    args = parser.parse_args(argv)
    command = shlex.join(["make", "verilog"] if args.liberty == "build/lib/quelm_tt_1p20V_25C.lib" and args.cells_dir == "cells"
                         else ["python3", "-m", "quelm.verilog", "--liberty", args.liberty, "--cells-dir", args.cells_dir])

    # Build every model before writing any, so that an error leaves all of them as they were
    try:
        library = Library(args.liberty)

        # Read every cell's arcs and checks
        cells = {}
        for cell in liberty.CELLS:
            cells[cell] = (delays(library, cell), checks(library, cell))

        # Take the largest gap of any cell, since a model's inputs see its driver's gap
        found = [gap for cell, (arcs, _) in cells.items() for gap in gaps(cell, arcs)]
        gap_arc = window(found) if found else None
        if gap_arc:
            print(f"verilog: illegal-state window {gap_arc[0] * 1000:.1f} ps, from {gap_arc[1]}", flush=True)

        # Build the models of the listed cells
        written_models = {}
        for cell, (arcs, limits) in cells.items():
            if not arcs and not limits:
                print(f"verilog: {cell} has no arcs, its model keeps no specify block", flush=True)
                continue
            model = Path(args.cells_dir) / cell / f"{cell}.v"
            written_models[model] = rewrite(model, specify(arcs, command, library.name, limits, gap_arc))
            for related, pin, rise, fall, edge, _ in arcs:
                print(f"verilog: {cell} ({(edge + ' ') if edge else ''}{related} => {pin}) "
                      f"rise {rise * 1000:.1f} ps, fall {fall * 1000:.1f} ps", flush=True)
            for pin, related, clock_edge, data_edge, setup, hold in limits:
                print(f"verilog: {cell} {data_edge} {pin} against {clock_edge} {related} "
                      f"setup {setup * 1000:.1f} ps, hold {hold * 1000:.1f} ps", flush=True)

        # Give the models of unlisted cells the window alone
        for model in unlisted_models(args.cells_dir):
            written_models[model] = rewrite(model, unlisted(model.stem, command, library.name, gap_arc))
            print(f"verilog: {model.stem} is not among the cells of make lib, its model gets the window alone", flush=True)
    except (VerilogError, LibertyReadError) as error:
        print(f"verilog: ERROR: {error}", file=sys.stderr)
        return 1

    # Write the models
    for model, text in written_models.items():
        model.write_text(text, encoding="utf-8")
        print(f"verilog: wrote {model}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
