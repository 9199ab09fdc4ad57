# Spec benches buf_x1 and bias

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from quelm import design_points
from quelm import measure
from quelm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Port orders that the decks instantiate
PORTS = {
    "CML_BUF_X1": ["A", "A_N", "X", "X_N", "VBN", "VDD", "VSS"],
    "CML_BIAS": ["IREF", "VBN", "VDD", "VSS"],
}

# Knee sweep of the tail device
KNEE_STOP_V = 0.8
KNEE_STEP_V = 0.005

# Delay run, one period of ideal pulses with 10 ps edges
EDGE_S = 10e-12
DELAY_PERIOD_S = 1e-9
DELAY_START_S = 100e-12
DELAY_STOP_S = 1.3e-9
DELAY_STEP_S = 1e-12

# Toggle runs, steady state over the last periods
TOGGLE_GHZ = [1, 2, 3, 4, 5, 6, 8, 10, 12, 16]
TOGGLE_PERIODS = 8
TOGGLE_MEASURED_PERIODS = 2
TOGGLE_STEPS_PER_PERIOD = 200
TOGGLE_LIMIT = 0.5

# SPICE scale suffixes
SPICE_SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)

# Lines of an ngspice log that void its results
SPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such vector|Unable to open|Unable to find definition|is not a valid|"
    r"singular matrix|iteration limit reached|Too (few|many) parameters", re.IGNORECASE)


class BenchError(Exception):
    pass


# Decks

def fill(text, values):
    """Replace every @{name} of a deck template; a name left over or unused is an error."""
    used = set()

    def replace(match):
        name = match[1]
        if name not in values:
            raise BenchError(f"the deck template asks for @{{{name}}}, which the bench does not give")
        used.add(name)
        return str(values[name])

    filled = re.sub(r"@\{(\w+)\}", replace, text)
    unused = sorted(set(values) - used)
    if unused:
        raise BenchError(f"the deck template has no place for {', '.join(unused)}")
    return filled


def template(name):
    path = BENCHES / f"{name}.sp"
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise BenchError(f"cannot read the deck template {path} ({error})") from None


# Netlists

def netlist_lines(netlist):
    """Lines of a netlist, continuation lines joined."""
    try:
        text = Path(netlist).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {netlist} ({error})") from None
    return re.sub(r"\n\+", " ", text).splitlines()


def holds_subckt(netlist, cell):
    """Whether a netlist holds a .subckt of cell."""
    for line in netlist_lines(netlist):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return True
    return False


def subckt(netlist, cell):
    """Ports and body lines of a cell's .subckt in a netlist."""
    lines = netlist_lines(netlist)
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word.upper() for word in words[2:] if "=" not in word]

            # Collect the body up to .ends, which must come before the next .subckt
            body = []
            for inner in lines[number + 1:]:
                keyword = inner.split()[0].lower() if inner.split() else ""
                if keyword == ".ends":
                    return ports, body
                if keyword == ".subckt":
                    break
                body.append(inner)
            raise BenchError(f"the .subckt {cell} in {netlist} has no .ends")
    raise BenchError(f"the netlist {netlist} holds no .subckt {cell}")


def subckt_ports(netlist, cell):
    """The port list of a cell's .subckt line in a netlist."""
    return subckt(netlist, cell)[0]


def check_ports(netlist, cells):
    # Refuse a port order other than the one the decks wire
    for cell in cells:
        found = subckt_ports(netlist, cell)
        if found != PORTS[cell]:
            raise BenchError(f"{cell} in {netlist} has ports {' '.join(found)}, the bench wires {' '.join(PORTS[cell])}")


# Tail of CML_BUF_X1

def spice_number(text):
    """Value of a SPICE number such as 2u, 260n or 4e-6, or None for anything else."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SPICE_SCALES[(match[2] or "").lower()]


def tail_size(netlist, cell="CML_BUF_X1"):
    """Width and length in um, fingers and device names of a cell's tail in a netlist.

    The tail is every sg13_lv_nmos with its gate on VBN between VSS and another
    net. Extraction writes one device per finger and may put VSS on either side,
    so the fingers are added up and drain and source are taken alike.
    """
    _, body = subckt(netlist, cell)
    fingers = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() not in "mx":
            continue

        # Take name, four nodes and model, then the parameters
        if len(words) < 6 or words[5].lower() != "sg13_lv_nmos":
            continue
        name, parameters = words[0], words[6:]
        drain, gate, source, bulk = (node.upper() for node in words[1:5])

        # Skip a device off VBN, and a capacitor with VSS on both sides
        if gate != "VBN" or (drain == "VSS") == (source == "VSS"):
            continue
        where = f"the tail finger {name} of {cell} in {netlist}"
        if bulk != "VSS":
            raise BenchError(f"{where} has its bulk on {words[4]}, not VSS, so no knee device can copy it")

        # Read the size, in um and whole counts
        values = {}
        for word in parameters:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise BenchError(f"{where} has the word {word!r} among its parameters, which is no key=value")
            values[key.lower()] = value
        size = {}
        for key, default in (("w", None), ("l", None), ("ng", "1"), ("m", "1")):
            given = values.get(key, default)
            if given is None:
                raise BenchError(f"{where} has no {key}")
            number = spice_number(given)
            if number is None:
                raise BenchError(f"{where} has {key}={given}, which is not a number")
            if number <= 0:
                raise BenchError(f"{where} has {key}={given}, which is not positive")
            if key in ("ng", "m") and number != round(number):
                raise BenchError(f"{where} has {key}={given}, which is not a whole number")
            size[key] = number
        fingers.append({"name": name, "w": size["w"] * 1e6, "l": size["l"] * 1e6,
                        "ng": int(size["ng"]), "m": int(size["m"])})

    # Add up the fingers, which one device must be able to stand for
    if not fingers:
        raise BenchError(f"{cell} in {netlist} has no tail device, an sg13_lv_nmos with its gate on VBN "
                         "between VSS and another net")
    lengths = sorted({round(finger["l"], 6) for finger in fingers})
    if len(lengths) > 1:
        raise BenchError(f"the tail fingers of {cell} in {netlist} differ in length "
                         f"({', '.join(f'{length:g}' for length in lengths)} um), so no one knee device can copy them")
    widths = sorted({round(finger["w"] / finger["ng"], 6) for finger in fingers})
    if len(widths) > 1:
        raise BenchError(f"the tail fingers of {cell} in {netlist} differ in width "
                         f"({', '.join(f'{width:g}' for width in widths)} um a finger), so no one knee device can copy them")
    return {
        "w": round(sum(finger["w"] * finger["m"] for finger in fingers), 6),
        "l": lengths[0],
        "ng": sum(finger["ng"] * finger["m"] for finger in fingers),
        "devices": [finger["name"] for finger in fingers],
    }


def mirror_tail(netlist):
    """The X1 tail that the bias deck mirrors into, and a note unless it is the netlist's own."""
    if holds_subckt(netlist, "CML_BUF_X1"):
        return tail_size(netlist), ""
    tail = design_points.sizes("CML_BUF_X1")["tail"]
    return tail, (f"the netlist holds no CML_BUF_X1, so the mirror device is the design point's X1 tail, "
                  f"w {tail['w']:g} um, l {tail['l']:g} um in {tail['ng']} fingers")


def describe_tail(tail):
    """Size of a tail in words, with its devices when it comes from a netlist."""
    words = f"w {tail['w']:g} um, l {tail['l']:g} um in {tail['ng']} fingers"
    if "devices" in tail:
        words += f", from {' '.join(tail['devices'])}"
    return words


# Deck values

def toggle_runs(frequencies_ghz):
    """Control lines that run the delay chain at each toggle frequency."""
    lines = []
    for index, ghz in enumerate(frequencies_ghz):
        period = 1e-9 / ghz
        step = period / TOGGLE_STEPS_PER_PERIOD
        lines += [
            f"alterparam period = {period:.6e}",
            "alterparam start = 0",
            "reset",
            f"tran {step:.6e} {TOGGLE_PERIODS * period:.6e} 0 {step:.6e}",
            f"wrdata toggle_{index}.txt v(dx) v(dx_n)",
        ]
    return "\n".join(lines)


def common_values(header, netlist, tail):
    """Values that both decks take: the included files, IREF and the X1 tail's size."""
    return {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "iref_ua": design_points.sizes("CML_BIAS")["iref_ua"],
        "tail_w": f"{tail['w']:g}",
        "tail_l": f"{tail['l']:g}",
        "tail_ng": tail["ng"],
    }


def buf_x1_deck(header, netlist, frequencies_ghz=TOGGLE_GHZ):
    """The buf_x1 deck for one header and netlist, the knee device sized as the netlist's tail."""
    buffer = design_points.sizes("CML_BUF_X1")
    return fill(template("buf_x1"), common_values(header, netlist, tail_size(netlist)) | {
        "swing_v": buffer["swing_mv"] / 1000,
        "load_ff": buffer["load_ff"],
        "knee_stop": KNEE_STOP_V,
        "knee_step": KNEE_STEP_V,
        "delay_period": f"{DELAY_PERIOD_S:.6e}",
        "delay_start": f"{DELAY_START_S:.6e}",
        "edge": f"{EDGE_S:.6e}",
        "delay_step": f"{DELAY_STEP_S:.6e}",
        "delay_stop": f"{DELAY_STOP_S:.6e}",
        "toggle_runs": toggle_runs(frequencies_ghz),
    })


def bias_deck(header, netlist):
    """The bias deck for one header and netlist, the mirror device sized as mirror_tail gives it."""
    tail, _ = mirror_tail(netlist)
    return fill(template("bias"), common_values(header, netlist, tail))


# ngspice

def spice_init(folder):
    """Copy the kit's .spiceinit beside the deck, with one thread added.

    The header holds no OSDI lines, and ngspice takes the .spiceinit of its
    working folder in place of the one that SPICE_USERINIT_DIR names, so the copy
    makes the run independent of HOME and of the caller's environment.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        text = kit.read_text(encoding="utf-8")
    except OSError as error:
        raise BenchError(f"cannot read the kit's .spiceinit ({error}); is PDK_ROOT set?") from None
    (Path(folder) / ".spiceinit").write_text(text + "\n* Quelm benches\nset num_threads=1\n", encoding="utf-8")


def run_ngspice(folder, name, deck, outputs):
    """Run one deck in batch in folder. Fails on an error in the log or a missing output table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)

    # Remove tables of an earlier run
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck, encoding="utf-8")

    # Run with one thread and the kit's name
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    log_path = folder / f"{name}.log"
    with open(log_path, "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    # Judge the log and the tables
    text = log_path.read_text(encoding="utf-8", errors="replace")
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice failed on {name}: {errors[0]}; see {log_path}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}; see {log_path}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"ngspice wrote no {', '.join(missing)} for {name}; see {log_path}")
    return log_path


# Figures of buf_x1

def dc_figures(folder, nominal):
    """Swing, tail current and tail drain from the two DC input states."""
    table = measure.read_table(Path(folder) / "dc_states.txt")
    state = measure.column(table, "v-sweep")
    if state.tolist() != [0.0, 1.0]:
        raise MeasureError(f"dc_states.txt holds the states {state.tolist()}, not 0 and 1")
    x, x_n = measure.column(table, "v(x)"), measure.column(table, "v(x_n)")

    # Check that X follows A and X_N follows A_N, each output on its own
    if not x[1] > x[0]:
        raise MeasureError(f"X does not follow A: X is {x[0]:.3f} V with A low, {x[1]:.3f} V with A high")
    if not x_n[0] > x_n[1]:
        raise MeasureError(f"X_N does not follow A_N: X_N is {x_n[0]:.3f} V with A low, {x_n[1]:.3f} V with A high")

    # Check that the outputs cross
    if not (x[1] > x_n[1] and x[0] < x_n[0]):
        raise MeasureError(f"X does not follow A: X - X_N is {x[0] - x_n[0]:+.3f} V with A low, {x[1] - x_n[1]:+.3f} V with A high")

    # Swing of each output
    figures = {}
    figures["swing_x_mv"] = measure.swing(x) * 1000
    figures["swing_xn_mv"] = measure.swing(x_n) * 1000
    figures["swing_mv"] = measure.furthest([figures["swing_x_mv"], figures["swing_xn_mv"]], nominal["swing_mv"])

    # Tail current of each state, from the DUT's own supply
    tail = -measure.column(table, "i(vdut)") * 1e6
    if np.any(tail <= 0):
        raise MeasureError(f"the DUT draws {tail.tolist()} uA from its supply, not a positive current")
    figures["tail_a1_ua"] = float(tail[1])
    figures["tail_a0_ua"] = float(tail[0])
    figures["tail_ua"] = measure.furthest([tail[1], tail[0]], nominal["tail_ua"])

    # Lowest tail drain
    figures["tail_drain_mv"] = float(measure.column(table, "v(xdut.tail)").min() * 1000)
    figures["vbn_mv"] = float(measure.column(table, "v(vbn)")[0] * 1000)
    return figures


def knee_figures(folder, tail_drain_mv):
    """Knee of the lone tail device and the headroom above it."""
    table = measure.read_table(Path(folder) / "knee.txt")
    drain = measure.column(table, "v(knee_d)")
    current = -measure.column(table, "i(vknee)")
    knee_mv = measure.knee(drain, current) * 1000
    return {"knee_mv": knee_mv, "headroom_mv": tail_drain_mv - knee_mv}


def delay_figures(folder):
    """Rise and fall delay of the DUT, zero crossing to zero crossing."""
    table = measure.read_table(Path(folder) / "delay.txt")
    when = measure.column(table, "time")
    into = measure.column(table, "v(da)") - measure.column(table, "v(da_n)")
    out = measure.column(table, "v(dx)") - measure.column(table, "v(dx_n)")
    rise, fall = measure.delays(when, into, out)
    return {"delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12, "delay_ps": measure.slower(rise, fall) * 1e12}


def toggle_amplitudes(folder, frequencies_ghz, swing_x_mv, swing_xn_mv):
    """Share of its DC swing that each output keeps at each frequency, as (X, X_N) pairs."""
    if not (swing_x_mv > 0 and swing_xn_mv > 0):
        raise MeasureError(f"the DC swings {swing_x_mv:g} and {swing_xn_mv:g} mV leave no toggle amplitude to compare")
    shares = []
    for index, ghz in enumerate(frequencies_ghz):
        table = measure.read_table(Path(folder) / f"toggle_{index}.txt")
        when = measure.column(table, "time")
        period = 1e-9 / ghz
        start = TOGGLE_PERIODS * period - TOGGLE_MEASURED_PERIODS * period
        if when[-1] < TOGGLE_PERIODS * period * (1 - 1e-6):
            raise MeasureError(f"toggle_{index}.txt ends at {when[-1]:g} s, before {TOGGLE_PERIODS} periods")
        x = measure.peak_to_peak(when, measure.column(table, "v(dx)"), start) * 1000 / swing_x_mv
        x_n = measure.peak_to_peak(when, measure.column(table, "v(dx_n)"), start) * 1000 / swing_xn_mv
        shares.append((x, x_n))
    return shares


def buf_x1(folder, header, netlist, frequencies_ghz=TOGGLE_GHZ, extra=""):
    """Run the buf_x1 deck in folder and return (figures, notes, shares).

    A rise delay is the one at which A - A_N and X - X_N rise, a fall delay the
    one at which they fall. extra holds netlist lines that go in before the
    control section, for tests.
    """
    buffer = design_points.sizes("CML_BUF_X1")
    nominal = {"swing_mv": buffer["swing_mv"], "tail_ua": buffer["tail_ua"]}

    # Fill and run the deck
    deck = buf_x1_deck(header, netlist, frequencies_ghz)
    if extra:
        deck = deck.replace("\n.control\n", f"\n{extra.strip()}\n\n.control\n", 1)
    outputs = ["dc_states.txt", "knee.txt", "delay.txt"] + [f"toggle_{index}.txt" for index in range(len(frequencies_ghz))]
    run_ngspice(folder, "buf_x1", deck, outputs)

    # Measure
    figures = dc_figures(folder, nominal)
    figures |= knee_figures(folder, figures["tail_drain_mv"])
    figures |= delay_figures(folder)
    notes, shares = [], []
    if frequencies_ghz:
        shares = toggle_amplitudes(folder, frequencies_ghz, figures["swing_x_mv"], figures["swing_xn_mv"])
        least = [min(pair) for pair in shares]
        hertz, note = measure.toggle([ghz * 1e9 for ghz in frequencies_ghz], least, TOGGLE_LIMIT)
        figures["toggle_ghz"] = hertz / 1e9
        if note:
            notes.append(note)
    return figures, notes, shares


# Figures of bias

def bias(folder, header, netlist):
    """Run the bias deck in folder and return its figures."""
    run_ngspice(folder, "bias", bias_deck(header, netlist), ["bias.txt"])
    table = measure.read_table(Path(folder) / "bias.txt")
    drain = measure.column(table, "v(mirror_d)")
    if drain.size != 1 or abs(drain[0] - 0.35) > 1e-9:
        raise MeasureError(f"bias.txt holds the drain {drain.tolist()} V, not one point at 0.35 V")
    iout = float(-measure.column(table, "i(vmirror)")[0] * 1e6)
    if iout <= 0:
        raise MeasureError(f"the mirror device carries {iout:g} uA, not a positive current")
    return {
        "iout_ua": iout,
        "vbn_mv": float(measure.column(table, "v(vbn)")[0] * 1000),
        "iref_mv": float(measure.column(table, "v(iref)")[0] * 1000),
    }


# Command line

ORDER = {
    "buf_x1": ["swing_mv", "swing_x_mv", "swing_xn_mv", "tail_ua", "tail_a1_ua", "tail_a0_ua",
               "headroom_mv", "knee_mv", "tail_drain_mv", "vbn_mv",
               "delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"],
    "bias": ["iout_ua", "vbn_mv", "iref_mv"],
}


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff, which sets it")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ORDER:
        print(f"usage: python3 -m quelm.bench {{{','.join(ORDER)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        # Read what signoff gives
        folder = Path(_environment("SIGNOFF_DIR")).resolve()
        header = Path(_environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(_environment("SIGNOFF_NETLIST")).resolve()
        corner = _environment("SIGNOFF_CORNER")
        cells = ["CML_BUF_X1", "CML_BIAS"] if name == "buf_x1" else ["CML_BIAS"]
        check_ports(netlist, cells)

        # Size the knee or mirror device
        if name == "buf_x1":
            tail, tail_note = tail_size(netlist), ""
            print(f"{name} at {corner}: knee device {describe_tail(tail)}", flush=True)
        else:
            tail, tail_note = mirror_tail(netlist)
            print(f"{name} at {corner}: mirror device {describe_tail(tail)}", flush=True)
        print(f"{name} at {corner}: running ngspice in {folder}", flush=True)

        # Run and measure
        started = time.monotonic()
        if name == "buf_x1":
            figures, notes, shares = buf_x1(folder, header, netlist)
            for ghz, (x, x_n) in zip(TOGGLE_GHZ, shares):
                print(f"{name} at {corner}: at {ghz:g} GHz X keeps {x:.3f} and X_N {x_n:.3f} of the DC swing")
        else:
            figures, notes = bias(folder, header, netlist), []
        if tail_note:
            notes.append(tail_note)
        print(f"{name} at {corner}: done in {time.monotonic() - started:.1f} s", flush=True)
    except (BenchError, MeasureError, design_points.DesignPointError) as error:
        print(f"{name}: ERROR: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for figure in ORDER[name]:
        print(f"{figure} = {figures[figure]:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
