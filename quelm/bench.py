# Spec benches buf_x1, bias, dlat and dff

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
    "CML_DLAT": ["D", "D_N", "GATE", "GATE_N", "Q", "Q_N", "VBN", "VDD", "VSS"],
    "CML_DFF": ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VDD", "VSS"],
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

# DC states of dlat, the phase stepped in 20 steps from open to shut and in 20
# more from shut to D turned over
DLAT_SHUT_STEP = 0.05

# Least differential, as a share of the nominal swing, on which the latch must
# close for the bit to count as stored. Half the swing is what the toggle runs
# call a captured bit.
DLAT_STORED_LEAST = 0.5

# Delay run of dlat, two periods from a hold phase, Q rising then falling
DLAT_DELAY_PERIODS = 2

# Toggle runs of dlat, one frequency a run. The last four hold phases of six
# periods are read, and the bracket around the first failing frequency is
# halved five times.
DLAT_TOGGLE_GHZ = [1, 2, 3, 4, 5, 6, 7, 8, 10]
DLAT_TOGGLE_PERIODS = 6
DLAT_TOGGLE_STEPS_PER_PERIOD = 100
DLAT_TOGGLE_MEASURED_PHASES = 4
DLAT_TOGGLE_BISECTIONS = 5

# DC states of dff, the phase stepped in 20 steps through each of its five stages
DFF_PHASE_STEP = 0.05

# Least share of its supply current that the DC DUT's two sensed tails must
# carry together. The rest would be a tail finger that the bench missed.
DFF_TAIL_SUM_LEAST = 0.99

# Delay run of dff, from the first rising CLK, which keeps Q, to a quarter
# period before the fourth. The edges are read from the first falling CLK on,
# Q rising and then falling.
DFF_DELAY_PERIODS = 2.75
DFF_DELAY_READ_PERIODS = 0.5

# Toggle runs of dff, one frequency a run. Q is sampled at the last four
# rising CLK edges of six periods, and the bracket around the first failing
# frequency is halved five times.
DFF_TOGGLE_GHZ = [1, 2, 3, 4, 5, 6, 7, 8, 10]
DFF_TOGGLE_PERIODS = 6
DFF_TOGGLE_STEPS_PER_PERIOD = 100
DFF_TOGGLE_MEASURED_SAMPLES = 4
DFF_TOGGLE_BISECTIONS = 5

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


# Tail devices

def spice_number(text):
    """Value of a SPICE number such as 2u, 260n or 4e-6, or None for anything else."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SPICE_SCALES[(match[2] or "").lower()]


def tail_fingers(netlist, cell):
    """Every tail finger of a cell in a netlist, with its size, name and drain net.

    A tail finger is an sg13_lv_nmos with its gate on VBN between VSS and another
    net. Extraction writes one device per finger and may put VSS on either side,
    so drain and source are taken alike.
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
        node = words[3] if drain == "VSS" else words[1]
        fingers.append({"name": name, "w": size["w"] * 1e6, "l": size["l"] * 1e6,
                        "ng": int(size["ng"]), "m": int(size["m"]), "node": node})

    # Refuse a cell without a tail
    if not fingers:
        raise BenchError(f"{cell} in {netlist} has no tail device, an sg13_lv_nmos with its gate on VBN "
                         "between VSS and another net")
    return fingers


def tail_group(fingers, where):
    """Size of tail fingers that one knee device must stand for, added up. where names them in a message."""
    lengths = sorted({round(finger["l"], 6) for finger in fingers})
    if len(lengths) > 1:
        raise BenchError(f"the tail fingers of {where} differ in length "
                         f"({', '.join(f'{length:g}' for length in lengths)} um), so no one knee device can copy them")
    widths = sorted({round(finger["w"] / finger["ng"], 6) for finger in fingers})
    if len(widths) > 1:
        raise BenchError(f"the tail fingers of {where} differ in width "
                         f"({', '.join(f'{width:g}' for width in widths)} um a finger), so no one knee device can copy them")
    return {
        "w": round(sum(finger["w"] * finger["m"] for finger in fingers), 6),
        "l": lengths[0],
        "ng": sum(finger["ng"] * finger["m"] for finger in fingers),
        "devices": [finger["name"] for finger in fingers],
        "node": fingers[0]["node"],
    }


def tail_size(netlist, cell="CML_BUF_X1"):
    """Width and length in um, fingers, device names and drain net of a cell's tail in a netlist.

    The tail is every finger that tail_fingers finds, and the fingers are
    added up.
    """
    fingers = tail_fingers(netlist, cell)
    tail = tail_group(fingers, f"{cell} in {netlist}")

    # Check that every finger drains into one net
    nodes = sorted({finger["node"].upper() for finger in fingers})
    if len(nodes) > 1:
        raise BenchError(f"the tail fingers of {cell} in {netlist} drain into {', '.join(nodes)}, "
                         "not one tail net")
    return tail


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


# Nets of CML_DFF

# Kit MOS models, whose lines name drain, gate, source and bulk
KIT_MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


def mos_devices(netlist, cell):
    """Name, gate and channel nets of each kit MOS in a cell's .subckt, nets in upper case."""
    _, body = subckt(netlist, cell)
    devices = []
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "mx" or not KIT_MOS.fullmatch(words[5]):
            continue
        devices.append({"name": words[0], "gate": words[2].upper(), "channel": {words[1].upper(), words[3].upper()}})
    return devices


def net_spellings(netlist, cell):
    """The first spelling of each net of a cell's .subckt, by its upper-case name."""
    _, body = subckt(netlist, cell)
    spellings = {}
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() in "mx" and KIT_MOS.fullmatch(words[5]):
            for word in words[1:5]:
                spellings.setdefault(word.upper(), word)
    return spellings


def dff_nets(netlist, cell="CML_DFF"):
    """Tails of master and slave and the master's outputs of a flip-flop in a netlist.

    The tail fingers are found as tail_size finds them and split by the net
    they drain into, which must give two nets. The master's tail is the one
    whose clock pair (devices gated by CLK or CLK_N) feeds devices gated by D
    and D_N, and the slave's is the other. The master's outputs are the nets
    that the D and D_N devices drive, M_N beside D and M beside D_N, and each
    must gate a device on the slave's output of the other sense. Inner nets are
    named differently in a schematic and in an extraction, so only the ports
    are found by name. Returns {"master": tail, "slave": tail, "m": net,
    "m_n": net}, each tail as tail_size gives it.
    """
    where = f"{cell} in {netlist}"
    fingers = tail_fingers(netlist, cell)
    devices = mos_devices(netlist, cell)
    spellings = net_spellings(netlist, cell)

    # Split the tail fingers by their drain net
    groups = {}
    for finger in fingers:
        groups.setdefault(finger["node"].upper(), []).append(finger)
    if len(groups) != 2:
        raise BenchError(f"the tail fingers of {where} drain into {', '.join(sorted(groups))}, "
                         "not the two tail nets of a master and a slave")

    # Find the clock pair on each tail and the gates of the devices it feeds
    fed = {}
    for tail in groups:
        clock = [device for device in devices if device["gate"] in ("CLK", "CLK_N") and tail in device["channel"]]
        if not clock:
            raise BenchError(f"the tail net {tail} of {where} carries no device gated by CLK or CLK_N")
        branches = set().union(*(device["channel"] for device in clock)) - {tail}
        pairs = [device for device in devices if device not in clock and branches & device["channel"]]
        fed[tail] = {"branches": branches, "pairs": pairs, "gates": {device["gate"] for device in pairs}}

    # Tell the master, whose clock pair feeds D and D_N, from the slave
    masters = [tail for tail in groups if {"D", "D_N"} <= fed[tail]["gates"]]
    if len(masters) != 1:
        found = "; ".join(f"{tail} feeds devices gated by {', '.join(sorted(fed[tail]['gates'])) or 'nothing'}"
                          for tail in sorted(groups))
        raise BenchError(f"cannot tell the master's tail from the slave's in {where}, for the master's clock pair "
                         f"must feed devices gated by D and D_N: {found}")
    master = masters[0]
    slave = next(tail for tail in groups if tail != master)

    # Take the net that each of D and D_N drives, beside the master's clock pair
    outputs = {}
    for gate in ("D", "D_N"):
        nets = set().union(*(device["channel"] for device in fed[master]["pairs"] if device["gate"] == gate))
        nets -= fed[master]["branches"]
        if len(nets) != 1:
            raise BenchError(f"the devices gated by {gate} in {where} drive {', '.join(sorted(nets)) or 'no net'}, "
                             "not one output net of the master")
        outputs[gate] = nets.pop()
    m, m_n = outputs["D_N"], outputs["D"]
    if m == m_n:
        raise BenchError(f"the devices gated by D and by D_N in {where} both drive {m}")

    # Check that M and M_N drive the slave's track pair onto Q_N and Q
    for net, output in ((m, "Q_N"), (m_n, "Q")):
        if not any(device["gate"] == net and output in device["channel"] for device in fed[slave]["pairs"]):
            raise BenchError(f"the master's output {net} in {where} gates no device of the slave on {output}, "
                             "so it is not the slave's track input")
    return {
        "master": tail_group(groups[master], f"the master of {where}"),
        "slave": tail_group(groups[slave], f"the slave of {where}"),
        "m": spellings[m],
        "m_n": spellings[m_n],
    }


def write_dff_sensed(netlist, nets, path, cell="CML_DFF"):
    """Write a copy of the flip-flop's .subckt whose tail fingers end on two sense ports instead of VSS.

    The DC DUT uses the copy, so that a 0 V source in each port reads one
    latch's tail current. The clocked flip-flop uses the netlist's own cell.
    """
    ports, body = subckt(netlist, cell)
    sense = {name.upper(): "SENSE_MASTER" for name in nets["master"]["devices"]}
    sense |= {name.upper(): "SENSE_SLAVE" for name in nets["slave"]["devices"]}

    # Move the VSS end of each tail finger, drain or source as tail_fingers took it
    lines = []
    for line in body:
        words = line.split()
        if words and words[0].upper() in sense:
            words[3 if words[3].upper() == "VSS" else 1] = sense[words[0].upper()]
            line = " ".join(words)
        lines.append(line)
    text = (f"* Written by python3 -m quelm.bench dff, {cell} of {netlist} with each tail's VSS end on a sense port\n"
            f".subckt {cell}_SENSED {' '.join(ports)} SENSE_MASTER SENSE_SLAVE\n" + "\n".join(lines) +
            f"\n.ends {cell}_SENSED\n")
    Path(path).write_text(text, encoding="utf-8")
    return Path(path)


# Deck values

def toggle_runs(frequencies_ghz, vectors="v(dx) v(dx_n)", names=None, periods=TOGGLE_PERIODS,
                steps=TOGGLE_STEPS_PER_PERIOD):
    """Control lines that run the delay chain at each toggle frequency, into toggle_INDEX.txt or the names given."""
    names = names or [f"toggle_{index}.txt" for index in range(len(frequencies_ghz))]
    lines = []
    for ghz, name in zip(frequencies_ghz, names, strict=True):
        period = 1e-9 / ghz
        step = period / steps
        lines += [
            f"alterparam period = {period:.6e}",
            "alterparam start = 0",
            "reset",
            f"tran {step:.6e} {periods * period:.6e} 0 {step:.6e}",
            f"wrdata {name} {vectors}",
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


def dlat_deck(header, netlist, toggle_ghz=None, table=""):
    """The dlat deck for one header and netlist, the knee device sized as the netlist's CML_DLAT tail.

    Without toggle_ghz the deck runs the DC states, the knee and the delay
    edges. With it the deck runs that toggle frequency alone into table.
    """
    latch = design_points.sizes("CML_DLAT")
    tail = tail_size(netlist, "CML_DLAT")
    return fill(template("dlat"), common_values(header, netlist, tail) | {
        "swing_v": latch["swing_mv"] / 1000,
        "load_ff": latch["load_ff"],
        "tail_node": tail["node"].lower(),
        "shut_step": DLAT_SHUT_STEP,
        "knee_stop": KNEE_STOP_V,
        "knee_step": KNEE_STEP_V,
        "delay_period": f"{DELAY_PERIOD_S:.6e}",
        "delay_start": f"{DELAY_START_S:.6e}",
        "edge": f"{EDGE_S:.6e}",
        "delay_step": f"{DELAY_STEP_S:.6e}",
        "delay_stop": f"{DELAY_START_S + DLAT_DELAY_PERIODS * DELAY_PERIOD_S:.6e}",
        "fixed_runs": 1 if toggle_ghz is None else 0,
        "toggle_runs": "" if toggle_ghz is None else toggle_runs(
            [toggle_ghz], "v(lg) v(lg_n) v(ld) v(ld_n) v(lq) v(lq_n)", [table], DLAT_TOGGLE_PERIODS,
            DLAT_TOGGLE_STEPS_PER_PERIOD),
    })


def dff_deck(header, netlist, sensed, toggle_ghz=None, table=""):
    """The dff deck for one header and netlist, each knee device sized as its latch's tail.

    sensed is the copy of the flip-flop that write_dff_sensed wrote. Without
    toggle_ghz the deck runs the DC states, the knees and the delay edges. With
    it the deck runs that toggle frequency alone into table.
    """
    flop = design_points.sizes("CML_DFF")
    nets = dff_nets(netlist)
    swing = flop["swing_mv"] / 1000
    values = {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "sensed": Path(sensed).resolve(),
        "iref_ua": design_points.sizes("CML_BIAS")["iref_ua"],
        "swing_v": swing,
        "high_v": "{vdd}",
        "low_v": f"{{vdd - {swing}}}",
        "load_ff": flop["load_ff"],
        "master_tail": nets["master"]["node"].lower(),
        "slave_tail": nets["slave"]["node"].lower(),
        "master_out": nets["m"].lower(),
        "master_out_n": nets["m_n"].lower(),
        "phase_step": DFF_PHASE_STEP,
        "knee_stop": KNEE_STOP_V,
        "knee_step": KNEE_STEP_V,
        "delay_period": f"{DELAY_PERIOD_S:.6e}",
        "delay_start": f"{DELAY_START_S:.6e}",
        "edge": f"{EDGE_S:.6e}",
        "delay_step": f"{DELAY_STEP_S:.6e}",
        "delay_stop": f"{DELAY_START_S + DFF_DELAY_PERIODS * DELAY_PERIOD_S:.6e}",
        "fixed_runs": 1 if toggle_ghz is None else 0,
        "toggle_runs": "" if toggle_ghz is None else toggle_runs(
            [toggle_ghz], "v(lc) v(lc_n) v(ld) v(ld_n) v(lq) v(lq_n)", [table], DFF_TOGGLE_PERIODS,
            DFF_TOGGLE_STEPS_PER_PERIOD),
    }
    for latch in ("master", "slave"):
        values |= {f"{latch}_w": f"{nets[latch]['w']:g}", f"{latch}_l": f"{nets[latch]['l']:g}",
                   f"{latch}_ng": nets[latch]["ng"]}
    return fill(template("dff"), values)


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


# Figures of dlat

# DC states by data bit and GATE level, with the table and row that hold each.
# An x marks the hold state with D turned over against the stored bit, so that
# d1_g0x holds the 1 that the latch tracked while D is 0.
DLAT_STATES = {"d1_g1": ("dc_high.txt", 0), "d0_g1": ("dc_low.txt", 0),
               "d1_g0": ("dc_high.txt", -1), "d0_g0": ("dc_low.txt", -1),
               "d1_g0x": ("dc_high_then_low.txt", -1), "d0_g0x": ("dc_low_then_high.txt", -1)}

# Sweeps that turn D over in the hold phase, by stored bit, with D high or low in the track phase
DLAT_TURNS = {"1": ("dc_high_then_low.txt", True), "0": ("dc_low_then_high.txt", False)}

# Vectors of a DC state
DLAT_VECTORS = ("v(q)", "v(q_n)", "i(vdut)", "v(vbn)")


def dlat_state_table(folder, name, high):
    """One DC sweep of dlat, GATE from open (shut 0) to shut (shut 1) with D held high or low."""
    table = measure.read_table(Path(folder) / name)
    shut = measure.column(table, "v-sweep")
    if shut.size < 2 or abs(shut[0]) > 1e-9 or abs(shut[-1] - 1) > 1e-9 or np.any(np.diff(shut) <= 0):
        raise MeasureError(f"{name} sweeps the gate from {shut[0]:g} to {shut[-1]:g}, not from open (0) to shut (1)")

    # Check that D is held as the table's name says and that GATE opens, then shuts
    d, d_n = measure.column(table, "v(d)"), measure.column(table, "v(d_n)")
    if not np.all(d > d_n if high else d < d_n):
        raise MeasureError(f"{name} does not hold D {'high' if high else 'low'} in every row")
    g, g_n = measure.column(table, "v(g)"), measure.column(table, "v(g_n)")
    if not (g[0] > g_n[0] and g[-1] < g_n[-1]):
        raise MeasureError(f"{name} does not run from GATE high to GATE low: GATE - GATE_N is "
                           f"{g[0] - g_n[0]:+.3f} V in the first row and {g[-1] - g_n[-1]:+.3f} V in the last")
    return table


def dlat_turn_table(folder, name, high, tail_node="tail"):
    """One DC sweep of dlat that stores a bit and then turns D over, as (table, row where GATE has shut).

    The phase runs from 0 (GATE high, D at the bit) through 1 (GATE low, D
    still at the bit) to 2 (GATE low, D turned over). The table must hold every
    vector of a DC state and a row at each of the three phases, D must keep the
    bit up to phase 1 and end at the full opposite level, and GATE must stay
    low from phase 1 on.
    """
    table = measure.read_table(Path(folder) / name)

    # Check that every vector is there
    needed = ("v-sweep", "v(d)", "v(d_n)", "v(g)", "v(g_n)") + DLAT_VECTORS + (f"v(xdut.{tail_node.lower()})",)
    missing = [vector for vector in needed if vector not in table]
    if missing:
        raise MeasureError(f"{name} has no column {', '.join(missing)}")

    # Check that the phase runs from open through shut to D turned over
    phase = measure.column(table, "v-sweep")
    bit, turned = ("high", "low") if high else ("low", "high")
    if phase.size < 3 or abs(phase[0]) > 1e-9 or abs(phase[-1] - 2) > 1e-9 or np.any(np.diff(phase) <= 0):
        raise MeasureError(f"{name} sweeps the phase from {phase[0]:g} to {phase[-1]:g}, not from open (0) "
                           "through shut (1) to D turned over (2)")
    closes = np.flatnonzero(np.abs(phase - 1) <= 1e-9)
    if closes.size != 1:
        raise MeasureError(f"{name} has no row at phase 1, where GATE has shut and D has not yet turned")
    close = int(closes[0])

    # Check that D holds the bit up to the close and ends turned over
    data = measure.column(table, "v(d)") - measure.column(table, "v(d_n)")
    sign = 1 if high else -1
    if not np.all(sign * data[:close + 1] > 0):
        raise MeasureError(f"{name} does not hold D {bit} from the track phase up to phase 1")
    if not (sign * data[-1] < 0 and abs(data[-1] + data[0]) <= 1e-3):
        raise MeasureError(f"{name} does not end with D turned {turned}: D - D_N is {data[0]:+.3f} V in the first row "
                           f"and {data[-1]:+.3f} V in the last")

    # Check that GATE opens first and stays shut from the close on
    gate = measure.column(table, "v(g)") - measure.column(table, "v(g_n)")
    if not (gate[0] > 0 and np.all(gate[close:] < 0)):
        raise MeasureError(f"{name} does not run from GATE high to GATE low from phase 1 on: GATE - GATE_N is "
                           f"{gate[0]:+.3f} V in the first row and {gate[close:].max():+.3f} V at its highest after phase 1")
    return table, close


def dlat_held(name, table, close, high, nominal):
    """Held differential of one turn sweep where GATE shuts and where D has turned over, in the stored bit's sense.

    A latch that closes on the wrong bit or on less than DLAT_STORED_LEAST of
    the nominal swing never stored the bit, and a held differential that
    reverses at any row after the close is the held state lost. Both are
    failures with a message. A held differential that shrinks but keeps its
    sign is a figure, however small, and the spec rows judge it.
    """
    sign = 1 if high else -1
    bit = "1" if high else "0"
    held = sign * (measure.column(table, "v(q)") - measure.column(table, "v(q_n)"))

    # Check that the track phase stored the bit
    least = DLAT_STORED_LEAST * nominal["swing_mv"] / 1000
    if not held[close] >= least:
        raise MeasureError(f"the track phase in {name} never stored a {bit}, for Q - Q_N is {sign * held[close]:+.3f} V "
                           f"where GATE shuts and a stored {bit} needs {sign * least:+.3f} V or beyond")

    # Check that the stored bit survives D turning over
    phase = measure.column(table, "v-sweep")
    lost = np.flatnonzero(held[close:] <= 0)
    if lost.size:
        row = close + int(lost[0])
        raise MeasureError(f"the stored {bit} in {name} flipped when D turned over, which loses the held state: "
                           f"Q - Q_N is {sign * held[row]:+.3f} V at phase {phase[row]:g}")
    return float(held[close]), float(held[-1])


def dlat_dc_figures(folder, nominal, tail_node="tail"):
    """Swing, tail current, tail drain and held share from the six DC states of dlat.

    The states are D high or low with GATE high (track) and GATE low (hold),
    and the hold state with D turned over against the stored bit, reached
    through a track phase. A swing is the high less the low level of one
    output over the two stored bits at one GATE level (g1, g0, and g0x for D
    turned over), so that the tracked, the held and the turned levels are each
    judged on their own. held_share_1 and held_share_0 are the held
    differential with D turned over over the one with D still at the bit, and
    held_share is the less of the two. dlat_held says which latch fails with a
    message and which gives a low share.
    """
    tables = {"dc_high.txt": dlat_state_table(folder, "dc_high.txt", True),
              "dc_low.txt": dlat_state_table(folder, "dc_low.txt", False)}

    # Read the rows of the track and hold states
    tail_vector = f"v(xdut.{tail_node.lower()})"
    states = {}
    for state, (name, row) in DLAT_STATES.items():
        if name in tables:
            states[state] = {vector: float(measure.column(tables[name], vector)[row])
                             for vector in DLAT_VECTORS + (tail_vector,)}
    q = {state: values["v(q)"] for state, values in states.items()}
    q_n = {state: values["v(q_n)"] for state, values in states.items()}

    # Check that Q follows D with GATE high and keeps it with GATE low
    for gate, phase in (("g1", "follow D with GATE high"), ("g0", "keep D with GATE low")):
        one, zero = f"d1_{gate}", f"d0_{gate}"
        if not q[one] > q[zero]:
            raise MeasureError(f"Q does not {phase}: Q is {q[zero]:.3f} V with D low, {q[one]:.3f} V with D high")
        if not q_n[zero] > q_n[one]:
            raise MeasureError(f"Q_N does not {phase}: Q_N is {q_n[zero]:.3f} V with D low, {q_n[one]:.3f} V with D high")
        if not (q[one] > q_n[one] and q[zero] < q_n[zero]):
            raise MeasureError(f"Q does not {phase}: Q - Q_N is {q[zero] - q_n[zero]:+.3f} V with D low, "
                               f"{q[one] - q_n[one]:+.3f} V with D high")

    # Read the turn sweeps, each stored bit's held share and its turned state
    figures = {}
    for bit, (name, high) in DLAT_TURNS.items():
        table, close = dlat_turn_table(folder, name, high, tail_node)
        stored, turned = dlat_held(name, table, close, high, nominal)
        figures[f"held_share_{bit}"] = turned / stored
        row = DLAT_STATES[f"d{bit}_g0x"][1]
        states[f"d{bit}_g0x"] = {vector: float(measure.column(table, vector)[row])
                                 for vector in DLAT_VECTORS + (tail_vector,)}
    figures["held_share"] = min(figures["held_share_1"], figures["held_share_0"])
    q = {state: values["v(q)"] for state, values in states.items()}
    q_n = {state: values["v(q_n)"] for state, values in states.items()}

    # Swing of each output at each GATE level
    gates = ("g1", "g0", "g0x")
    for gate in gates:
        figures[f"swing_q_{gate}_mv"] = (q[f"d1_{gate}"] - q[f"d0_{gate}"]) * 1000
        figures[f"swing_qn_{gate}_mv"] = (q_n[f"d0_{gate}"] - q_n[f"d1_{gate}"]) * 1000
    for output in ("q", "qn"):
        figures[f"swing_{output}_mv"] = measure.furthest(
            [figures[f"swing_{output}_{gate}_mv"] for gate in gates], nominal["swing_mv"])
    figures["swing_mv"] = measure.furthest(
        [figures[f"swing_{output}_{gate}_mv"] for output in ("q", "qn") for gate in gates], nominal["swing_mv"])

    # Tail current of each state, from the DUT's own supply
    tail = {state: -states[state]["i(vdut)"] * 1e6 for state in DLAT_STATES}
    if any(not current > 0 for current in tail.values()):
        raise MeasureError(f"the DUT draws {', '.join(f'{current:g}' for current in tail.values())} uA from its supply "
                           f"in the {len(tail)} states, not a positive current")
    for state, current in tail.items():
        figures[f"tail_{state}_ua"] = current
    figures["tail_ua"] = measure.furthest(list(tail.values()), nominal["tail_ua"])

    # Lowest tail drain
    for state in DLAT_STATES:
        figures[f"tail_drain_{state}_mv"] = states[state][tail_vector] * 1000
    figures["tail_drain_mv"] = min(figures[f"tail_drain_{state}_mv"] for state in DLAT_STATES)
    figures["vbn_mv"] = states["d1_g1"]["v(vbn)"] * 1000
    return figures


def dlat_delay_figures(folder):
    """GATE to Q rise and fall delay, zero crossing to zero crossing."""
    table = measure.read_table(Path(folder) / "delay.txt")
    when = measure.column(table, "time")
    gate = measure.column(table, "v(lg)") - measure.column(table, "v(lg_n)")
    out = measure.column(table, "v(lq)") - measure.column(table, "v(lq_n)")
    rise, fall = measure.clock_to_output(when, gate, out)
    return {"delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12, "delay_ps": measure.slower(rise, fall) * 1e12}


def dlat_capture(folder, name, ghz, swing_q_mv, swing_qn_mv):
    """Share of its DC hold swing that each output keeps over the last hold phases of one toggle run, as (Q, Q_N)."""
    table = measure.read_table(Path(folder) / name)
    when = measure.column(table, "time")
    period = 1e-9 / ghz
    if when[-1] < DLAT_TOGGLE_PERIODS * period * (1 - 1e-6):
        raise MeasureError(f"{name} ends at {when[-1]:g} s, before {DLAT_TOGGLE_PERIODS} periods of {ghz:g} GHz")

    # Read the held levels of each output
    gate = measure.column(table, "v(lg)") - measure.column(table, "v(lg_n)")
    data = measure.column(table, "v(ld)") - measure.column(table, "v(ld_n)")
    shares = []
    for vector, swing, inverted in (("v(lq)", swing_q_mv, False), ("v(lq_n)", swing_qn_mv, True)):
        levels = measure.held_levels(when, gate, data, measure.column(table, vector), DLAT_TOGGLE_MEASURED_PHASES)
        shares.append(measure.held_share(levels, swing / 1000, inverted))
    return tuple(shares)


def dlat_toggle(folder, header, netlist, frequencies_ghz, swing_q_mv, swing_qn_mv, bisections=DLAT_TOGGLE_BISECTIONS,
                report=None, deck=None):
    """Highest clock at which dlat captures data toggling every cycle, from a sweep and a bisection.

    The sweep runs one frequency at a time and stops at its first failure. The
    bisection then halves the bracket between the last pass and that failure,
    one run a step, and the result is the bracket's passing end. Returns
    (toggle_ghz, notes, points), where points lists (ghz, Q share, Q_N share)
    of every frequency run. deck makes each run's deck, dlat_deck unless given.
    """
    report = report or (lambda line: print(f"dlat: {line}", flush=True))
    deck = deck or dlat_deck
    points = []

    def run(ghz):
        # Run and judge one frequency
        name = f"toggle_{len(points)}.txt"
        run_ngspice(folder, f"dlat_toggle_{len(points)}", deck(header, netlist, ghz, name), [name])
        shares = dlat_capture(folder, name, ghz, swing_q_mv, swing_qn_mv)
        points.append((ghz, *shares))
        report(f"at {ghz:.4g} GHz Q keeps {shares[0]:.3f} and Q_N {shares[1]:.3f} of the DC hold swing "
               f"({'pass' if min(shares) >= TOGGLE_LIMIT else 'fail'})")
        return min(shares)

    found, notes = search_toggle(frequencies_ghz, run, bisections, report)
    return found, notes, points


def search_toggle(frequencies_ghz, run, bisections, report):
    """Highest frequency at which run passes, as (toggle_ghz, notes).

    run(ghz) runs one frequency and returns its least share. The sweep stops at
    its first failure, and the bisection then halves the bracket between the
    last pass and that failure, one run a step. The result is the bracket's
    passing end.
    """
    # Sweep up to the first failure
    least = []
    for ghz in frequencies_ghz:
        least.append(run(ghz))
        if least[-1] < TOGGLE_LIMIT:
            break
    first = measure.first_failure([ghz * 1e9 for ghz in frequencies_ghz[:len(least)]], least, TOGGLE_LIMIT)
    if first is None:
        note = f"toggle_ghz is a lower bound, every frequency up to {frequencies_ghz[-1]:g} GHz passes"
        return frequencies_ghz[-1], [note]

    # Halve the bracket
    passing, failing = measure.bisect(frequencies_ghz[first - 1], frequencies_ghz[first],
                                      lambda ghz: run(ghz) >= TOGGLE_LIMIT, bisections)
    report(f"toggle bracket {passing:.4g} to {failing:.4g} GHz after {bisections} halvings")
    return passing, []


def dlat(folder, header, netlist, frequencies_ghz=DLAT_TOGGLE_GHZ, bisections=DLAT_TOGGLE_BISECTIONS, extra="",
         report=None):
    """Run the dlat decks in folder and return (figures, notes, points).

    A rise delay is the one at which Q - Q_N rises after GATE opens, a fall
    delay the one at which it falls. extra holds netlist lines that go in before
    the control section of every deck, for tests. report prints progress.
    """
    latch = design_points.sizes("CML_DLAT")
    nominal = {"swing_mv": latch["swing_mv"], "tail_ua": latch["tail_ua"]}
    tail = tail_size(netlist, "CML_DLAT")

    # Add the test's lines to every deck
    deck = dlat_deck
    if extra:
        def deck(*arguments):
            return dlat_deck(*arguments).replace("\n.control\n", f"\n{extra.strip()}\n\n.control\n", 1)

    # Run the DC states, the knee and the delay edges
    run_ngspice(folder, "dlat", deck(header, netlist), [
        "dc_high.txt", "dc_low.txt", "dc_high_then_low.txt", "dc_low_then_high.txt", "knee.txt", "delay.txt"])
    figures = dlat_dc_figures(folder, nominal, tail["node"])
    figures |= knee_figures(folder, figures["tail_drain_mv"])
    figures |= dlat_delay_figures(folder)

    # Search the toggle rate
    notes, points = [], []
    if frequencies_ghz:
        figures["toggle_ghz"], notes, points = dlat_toggle(
            folder, header, netlist, frequencies_ghz, figures["swing_q_g0_mv"], figures["swing_qn_g0_mv"],
            bisections, report, deck)
    return figures, notes, points


# Figures of dff

# DC states by CLK level, with the phase of the row that holds each. A state
# of stored bit 1 is named q1_ and one of stored bit 0 q0_. CLK high leaves
# the bit in the master while the slave passes it, CLK low in the slave while
# the master tracks D, and an x marks D turned over against the bit. So
# q1_c1x holds the 1 in the master while D is 0, and q1_c0x holds it in the
# slave while the master passes it a 0.
DFF_CLOCKS = {"c1": 1.0, "c1x": 2.0, "c0": 4.0, "c0x": 5.0}
DFF_STATES = [f"q{bit}_{clock}" for clock in DFF_CLOCKS for bit in ("1", "0")]
DFF_CLOCK_WORDS = {"c1": "with CLK high", "c1x": "with CLK high and D turned over",
                   "c0": "with CLK low", "c0x": "with CLK low and D turned over"}

# Sweeps by stored bit, with D high or low at the rising CLK
DFF_SWEEPS = {"1": ("dc_one.txt", True), "0": ("dc_zero.txt", False)}

# Vectors of a DC state. m and m_n are the master's outputs and the tails the
# two latches' drain nets, named in the deck.
DFF_VECTORS = ("v(q)", "v(q_n)", "m", "m_n", "i(vdut)", "i(vsense_master)", "i(vsense_slave)",
               "master_tail", "slave_tail", "v(vbn)")

# Phases of a sweep at which D equals the stored bit, and CLK is high
DFF_D_AT_BIT = ((0.0, 1.0), (3.0, 4.0))
DFF_CLK_HIGH = (1.0, 3.0)


def dff_sweep_table(folder, name, high):
    """One DC sweep of dff, as (table, {phase: row}) for the phases of DFF_CLOCKS and 3.

    The phase runs from 0 to 5 and the table must hold a row at each whole
    phase. D must equal the bit up to phase 1 and from 3 to 4 and be turned
    over at 2 and 5, and CLK must be high from 1 to 3 and low elsewhere.
    """
    table = measure.read_table(Path(folder) / name)

    # Check that every vector is there
    needed = ("v-sweep", "v(d)", "v(d_n)", "v(c)", "v(c_n)") + DFF_VECTORS
    missing = [vector for vector in needed if vector not in table]
    if missing:
        raise MeasureError(f"{name} has no column {', '.join(missing)}")

    # Check that the phase runs from 0 to 5 with a row at each whole phase
    phase = measure.column(table, "v-sweep")
    if phase.size < 6 or abs(phase[0]) > 1e-9 or abs(phase[-1] - 5) > 1e-9 or np.any(np.diff(phase) <= 0):
        raise MeasureError(f"{name} sweeps the phase from {phase[0]:g} to {phase[-1]:g}, not from 0 "
                           "(CLK low) to 5 (CLK low, D turned over against the slave)")
    rows = {}
    for whole in (1.0, 2.0, 3.0, 4.0):
        found = np.flatnonzero(np.abs(phase - whole) <= 1e-9)
        if found.size != 1:
            raise MeasureError(f"{name} has no row at phase {whole:g}")
        rows[whole] = int(found[0])
    rows[5.0] = phase.size - 1

    # Check D against the bit
    data = measure.column(table, "v(d)") - measure.column(table, "v(d_n)")
    sign = 1 if high else -1
    bit, turned = ("high", "low") if high else ("low", "high")
    for start, stop in DFF_D_AT_BIT:
        inside = (phase >= start - 1e-9) & (phase <= stop + 1e-9)
        if not np.all(sign * data[inside] > 0):
            raise MeasureError(f"{name} does not hold D {bit} from phase {start:g} to {stop:g}")
    for whole in (2.0, 5.0):
        row = rows[whole]
        if not (sign * data[row] < 0 and abs(data[row] + data[0]) <= 1e-3):
            raise MeasureError(f"{name} does not turn D {turned} at phase {whole:g}: D - D_N is {data[0]:+.3f} V "
                               f"in the first row and {data[row]:+.3f} V there")

    # Check CLK
    clock = measure.column(table, "v(c)") - measure.column(table, "v(c_n)")
    inside = (phase >= DFF_CLK_HIGH[0] - 1e-9) & (phase <= DFF_CLK_HIGH[1] + 1e-9)
    low = (phase <= 1e-9) | (phase >= 4 - 1e-9)
    if not (np.all(clock[inside] > 0) and np.all(clock[low] < 0)):
        raise MeasureError(f"{name} does not hold CLK high from phase 1 to 3 and low at 0 and from 4 on: "
                           f"CLK - CLK_N runs from {clock.min():+.3f} to {clock.max():+.3f} V")
    return table, rows


def dff_held(name, table, rows, high, latch, nominal):
    """Held differential of one latch with D equal to its bit and with D turned over, in the bit's sense.

    The master holds from phase 1, where CLK has risen, to phase 3, and its
    bit is M - M_N. The slave holds from phase 4, where CLK has fallen, to the
    end, and its bit is Q - Q_N. A latch that closes on the wrong bit or on
    less than DLAT_STORED_LEAST of the nominal swing never stored the bit,
    and a held differential that reverses at any row of its hold is the held
    state lost. Both are failures with a message. A held differential that
    shrinks but keeps its sign is a figure.
    """
    sign = 1 if high else -1
    bit = "1" if high else "0"
    if latch == "master":
        plus, minus, words, close, until, edge = "m", "m_n", "M - M_N", rows[1.0], rows[3.0], "CLK has risen"
    else:
        plus, minus, words, close, until, edge = "v(q)", "v(q_n)", "Q - Q_N", rows[4.0], rows[5.0], "CLK has fallen"
    held = sign * (measure.column(table, plus) - measure.column(table, minus))

    # Check that the latch stored the bit
    least = DLAT_STORED_LEAST * nominal["swing_mv"] / 1000
    if not held[close] >= least:
        raise MeasureError(f"the {latch} in {name} never stored a {bit}, for {words} is {sign * held[close]:+.3f} V "
                           f"where {edge} and a stored {bit} needs {sign * least:+.3f} V or beyond")

    # Check that the bit survives D turning over
    phase = measure.column(table, "v-sweep")
    lost = np.flatnonzero(held[close:until + 1] <= 0)
    if lost.size:
        row = close + int(lost[0])
        raise MeasureError(f"the stored {bit} of the {latch} in {name} flipped when D turned over, which loses the "
                           f"held state: {words} is {sign * held[row]:+.3f} V at phase {phase[row]:g}")
    turned = rows[2.0] if latch == "master" else rows[5.0]
    return float(held[close]), float(held[turned])


def dff_dc_figures(folder, nominal):
    """Swing, tail currents, tail drains and held shares from the two DC sweeps of dff.

    Each sweep stores a bit, holds it in the master with D equal and turned
    over while CLK is high, then in the slave with D equal and turned over
    while CLK is low, which gives the eight states of DFF_STATES. A swing is
    the high less the low level of Q or Q_N over the two stored bits in one
    CLK state, and each latch's tail current is read in every state from its
    own sense source. held_share_master_1 and held_share_master_0 are the
    master's held differential with D turned over over the one with D equal,
    held_share_slave_1 and held_share_slave_0 the slave's, each latch's
    held_share the less of its two, and held_share the least of all.
    """
    figures, states = {}, {}
    for bit, (name, high) in DFF_SWEEPS.items():
        table, rows = dff_sweep_table(folder, name, high)

        # Read each latch's held share
        for latch in ("master", "slave"):
            stored, turned = dff_held(name, table, rows, high, latch, nominal)
            figures[f"held_share_{latch}_{bit}"] = turned / stored

        # Read the rows of the four CLK states
        for clock, phase in DFF_CLOCKS.items():
            states[f"q{bit}_{clock}"] = {vector: float(measure.column(table, vector)[rows[phase]])
                                         for vector in DFF_VECTORS}
    for latch in ("master", "slave"):
        figures[f"held_share_{latch}"] = min(figures[f"held_share_{latch}_1"], figures[f"held_share_{latch}_0"])
    figures["held_share"] = min(figures["held_share_master"], figures["held_share_slave"])
    q = {state: values["v(q)"] for state, values in states.items()}
    q_n = {state: values["v(q_n)"] for state, values in states.items()}

    # Check that Q and Q_N give the stored bit in every CLK state
    for clock, words in DFF_CLOCK_WORDS.items():
        one, zero = f"q1_{clock}", f"q0_{clock}"
        if not q[one] > q[zero]:
            raise MeasureError(f"Q does not give the stored bit {words}: Q is {q[zero]:.3f} V with 0 stored, "
                               f"{q[one]:.3f} V with 1 stored")
        if not q_n[zero] > q_n[one]:
            raise MeasureError(f"Q_N does not give the stored bit {words}: Q_N is {q_n[zero]:.3f} V with 0 stored, "
                               f"{q_n[one]:.3f} V with 1 stored")
        if not (q[one] > q_n[one] and q[zero] < q_n[zero]):
            raise MeasureError(f"Q does not give the stored bit {words}: Q - Q_N is {q[zero] - q_n[zero]:+.3f} V "
                               f"with 0 stored, {q[one] - q_n[one]:+.3f} V with 1 stored")

    # Swing of each output in each CLK state
    for clock in DFF_CLOCKS:
        figures[f"swing_q_{clock}_mv"] = (q[f"q1_{clock}"] - q[f"q0_{clock}"]) * 1000
        figures[f"swing_qn_{clock}_mv"] = (q_n[f"q0_{clock}"] - q_n[f"q1_{clock}"]) * 1000
    for output in ("q", "qn"):
        figures[f"swing_{output}_mv"] = measure.furthest(
            [figures[f"swing_{output}_{clock}_mv"] for clock in DFF_CLOCKS], nominal["swing_mv"])
    figures["swing_mv"] = measure.furthest(
        [figures[f"swing_{output}_{clock}_mv"] for output in ("q", "qn") for clock in DFF_CLOCKS], nominal["swing_mv"])

    # Tail current of each latch in each state, from its sense source
    for state in DFF_STATES:
        supply = -states[state]["i(vdut)"] * 1e6
        currents = {latch: states[state][f"i(vsense_{latch})"] * 1e6 for latch in ("master", "slave")}
        for latch, current in currents.items():
            if not current > 0:
                raise MeasureError(f"the {latch}'s tail carries {current:g} uA in the state {state}, "
                                   "not a positive current")
            figures[f"tail_{latch}_{state}_ua"] = current
        if not sum(currents.values()) >= DFF_TAIL_SUM_LEAST * supply:
            raise MeasureError(f"the two tails carry {sum(currents.values()):.3f} uA in the state {state} and the DUT "
                               f"draws {supply:.3f} uA from its supply, so current bypasses the sensed tail fingers")
    figures["tail_ua"] = measure.furthest(
        [figures[f"tail_{latch}_{state}_ua"] for latch in ("master", "slave") for state in DFF_STATES],
        nominal["tail_ua"])

    # Tail drain of each latch in each state
    for latch in ("master", "slave"):
        for state in DFF_STATES:
            figures[f"tail_drain_{latch}_{state}_mv"] = states[state][f"{latch}_tail"] * 1000
        figures[f"tail_drain_{latch}_mv"] = min(figures[f"tail_drain_{latch}_{state}_mv"] for state in DFF_STATES)
    figures["tail_drain_mv"] = min(figures["tail_drain_master_mv"], figures["tail_drain_slave_mv"])
    figures["vbn_mv"] = states["q1_c1"]["v(vbn)"] * 1000
    return figures


def dff_knee_figures(folder, figures):
    """Knee of each latch's lone tail device and the headroom above it, the least of the two as headroom_mv."""
    table = measure.read_table(Path(folder) / "knee.txt")
    drain = measure.column(table, "v(knee_d)")
    knees = {}
    for latch in ("master", "slave"):
        current = measure.column(table, f"i(vknee_{latch})")
        knees[f"knee_{latch}_mv"] = measure.knee(drain, current) * 1000
        knees[f"headroom_{latch}_mv"] = figures[f"tail_drain_{latch}_mv"] - knees[f"knee_{latch}_mv"]
    knees["headroom_mv"] = min(knees["headroom_master_mv"], knees["headroom_slave_mv"])
    return knees


def dff_delay_figures(folder, nominal):
    """CLK to Q rise and fall delay, zero crossing to zero crossing.

    The rising CLK opens the slave, and Q may move only then, so the latch
    rule of measure.clock_to_output holds with CLK as the clock. The run is
    read from DFF_DELAY_READ_PERIODS after the start on, which leaves out the
    first rising CLK, at which Q keeps its start value. Q - Q_N must still
    hold DLAT_STORED_LEAST of the nominal swing where CLK rises, because an
    output that has sagged towards zero in the hold phase crosses zero early
    and would flatter the delay.
    """
    table = measure.read_table(Path(folder) / "delay.txt")
    when = measure.column(table, "time")
    read = when >= DELAY_START_S + DFF_DELAY_READ_PERIODS * DELAY_PERIOD_S
    if np.count_nonzero(read) < 2:
        raise MeasureError(f"delay.txt ends at {when[-1]:g} s, before the edges that the bench reads")
    clock = measure.column(table, "v(lc)") - measure.column(table, "v(lc_n)")
    out = measure.column(table, "v(lq)") - measure.column(table, "v(lq_n)")
    rise, fall = measure.clock_to_output(when[read], clock[read], out[read])

    # Check the held output where CLK rises
    least = DLAT_STORED_LEAST * nominal["swing_mv"] / 1000
    for moment in measure.crossings(when[read], clock[read])[0]:
        held = float(np.interp(moment, when, out))
        if not abs(held) >= least:
            raise MeasureError(f"Q - Q_N is {held:+.3f} V where CLK rises at {moment * 1e12:.1f} ps in delay.txt, "
                               f"less than the {least:.3f} V of a held bit, so its zero crossing gives no delay")
    return {"delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12, "delay_ps": measure.slower(rise, fall) * 1e12}


def dff_samples(time, clock, data, output, count):
    """Captured bit and output level at the last count samples, as (bit, level, level) for measure.held_share.

    A sample is taken where the clock crosses zero rising, the instant at which
    the slave opens for the next bit. Its bit is the sign of the data where the
    clock rose the time before, which the flip-flop captured then.
    """
    time = np.asarray(time, dtype=float)
    rising, _ = measure.crossings(time, clock)
    if len(rising) < count + 1:
        raise MeasureError(f"samples: the clock rises {len(rising)} times, fewer than the {count + 1} "
                           f"that {count} samples need")
    samples = []
    for capture, sample in zip(rising[-count - 1:-1], rising[-count:]):
        at_capture = float(np.interp(capture, time, data))
        if at_capture == 0:
            raise MeasureError(f"samples: the data are exactly zero at the rising clock at {capture * 1e12:.1f} ps")
        level = float(np.interp(sample, time, output))
        samples.append((1 if at_capture > 0 else 0, level, level))
    return samples


def dff_capture(folder, name, ghz, swing_q_mv, swing_qn_mv):
    """Share of its DC hold swing that each output keeps between neighbouring samples of one toggle run, as (Q, Q_N)."""
    table = measure.read_table(Path(folder) / name)
    when = measure.column(table, "time")
    period = 1e-9 / ghz
    if when[-1] < DFF_TOGGLE_PERIODS * period * (1 - 1e-6):
        raise MeasureError(f"{name} ends at {when[-1]:g} s, before {DFF_TOGGLE_PERIODS} periods of {ghz:g} GHz")

    # Sample each output
    clock = measure.column(table, "v(lc)") - measure.column(table, "v(lc_n)")
    data = measure.column(table, "v(ld)") - measure.column(table, "v(ld_n)")
    shares = []
    for vector, swing, inverted in (("v(lq)", swing_q_mv, False), ("v(lq_n)", swing_qn_mv, True)):
        samples = dff_samples(when, clock, data, measure.column(table, vector), DFF_TOGGLE_MEASURED_SAMPLES)
        shares.append(measure.held_share(samples, swing / 1000, inverted))
    return tuple(shares)


def dff_toggle(folder, header, netlist, sensed, frequencies_ghz, swing_q_mv, swing_qn_mv,
               bisections=DFF_TOGGLE_BISECTIONS, report=None, deck=None):
    """Highest clock at which dff captures data toggling every cycle, by search_toggle.

    Returns (toggle_ghz, notes, points), where points lists (ghz, Q share,
    Q_N share) of every frequency run. deck makes each run's deck, dff_deck
    unless given.
    """
    report = report or (lambda line: print(f"dff: {line}", flush=True))
    deck = deck or dff_deck
    points = []

    def run(ghz):
        # Run and judge one frequency
        name = f"toggle_{len(points)}.txt"
        run_ngspice(folder, f"dff_toggle_{len(points)}", deck(header, netlist, sensed, ghz, name), [name])
        shares = dff_capture(folder, name, ghz, swing_q_mv, swing_qn_mv)
        points.append((ghz, *shares))
        report(f"at {ghz:.4g} GHz Q keeps {shares[0]:.3f} and Q_N {shares[1]:.3f} of the DC hold swing at the sample "
               f"({'pass' if min(shares) >= TOGGLE_LIMIT else 'fail'})")
        return min(shares)

    found, notes = search_toggle(frequencies_ghz, run, bisections, report)
    return found, notes, points


def dff(folder, header, netlist, frequencies_ghz=DFF_TOGGLE_GHZ, bisections=DFF_TOGGLE_BISECTIONS, extra="",
        report=None):
    """Run the dff decks in folder and return (figures, notes, points).

    A rise delay is the one at which Q - Q_N rises after CLK rises, a fall
    delay the one at which it falls. The toggle shares are read against the
    slave's DC swing with D equal (swing_q_c0_mv and swing_qn_c0_mv). extra
    holds netlist lines that go in before the control section of every deck,
    for tests. report prints progress.
    """
    flop = design_points.sizes("CML_DFF")
    nominal = {"swing_mv": flop["swing_mv"], "tail_ua": flop["tail_ua"]}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sensed = write_dff_sensed(netlist, dff_nets(netlist), folder / "dff_sensed.spice")

    # Add the test's lines to every deck
    deck = dff_deck
    if extra:
        def deck(*arguments):
            return dff_deck(*arguments).replace("\n.control\n", f"\n{extra.strip()}\n\n.control\n", 1)

    # Run the DC states, the knees and the delay edges
    run_ngspice(folder, "dff", deck(header, netlist, sensed), ["dc_one.txt", "dc_zero.txt", "knee.txt", "delay.txt"])
    figures = dff_dc_figures(folder, nominal)
    figures |= dff_knee_figures(folder, figures)
    figures |= dff_delay_figures(folder, nominal)

    # Search the toggle rate
    notes, points = [], []
    if frequencies_ghz:
        figures["toggle_ghz"], notes, points = dff_toggle(
            folder, header, netlist, sensed, frequencies_ghz, figures["swing_q_c0_mv"], figures["swing_qn_c0_mv"],
            bisections, report, deck)
    return figures, notes, points


# Command line

ORDER = {
    "buf_x1": ["swing_mv", "swing_x_mv", "swing_xn_mv", "tail_ua", "tail_a1_ua", "tail_a0_ua",
               "headroom_mv", "knee_mv", "tail_drain_mv", "vbn_mv",
               "delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"],
    "bias": ["iout_ua", "vbn_mv", "iref_mv"],
    "dlat": ["swing_mv", "swing_q_mv", "swing_qn_mv", "swing_q_g1_mv", "swing_q_g0_mv", "swing_q_g0x_mv",
             "swing_qn_g1_mv", "swing_qn_g0_mv", "swing_qn_g0x_mv",
             "tail_ua", "tail_d1_g1_ua", "tail_d0_g1_ua", "tail_d1_g0_ua", "tail_d0_g0_ua", "tail_d1_g0x_ua", "tail_d0_g0x_ua",
             "headroom_mv", "knee_mv", "tail_drain_mv", "tail_drain_d1_g1_mv", "tail_drain_d0_g1_mv",
             "tail_drain_d1_g0_mv", "tail_drain_d0_g0_mv", "tail_drain_d1_g0x_mv", "tail_drain_d0_g0x_mv", "vbn_mv",
             "held_share", "held_share_1", "held_share_0",
             "delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"],
    "dff": ["swing_mv", "swing_q_mv", "swing_qn_mv"]
           + [f"swing_{output}_{clock}_mv" for output in ("q", "qn") for clock in DFF_CLOCKS]
           + ["tail_ua"] + [f"tail_{latch}_{state}_ua" for latch in ("master", "slave") for state in DFF_STATES]
           + ["headroom_mv", "headroom_master_mv", "headroom_slave_mv", "knee_master_mv", "knee_slave_mv",
              "tail_drain_mv", "tail_drain_master_mv", "tail_drain_slave_mv"]
           + [f"tail_drain_{latch}_{state}_mv" for latch in ("master", "slave") for state in DFF_STATES]
           + ["vbn_mv", "held_share", "held_share_master", "held_share_slave", "held_share_master_1",
              "held_share_master_0", "held_share_slave_1", "held_share_slave_0",
              "delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"],
}

# Cells that each bench's netlist must hold
CELLS = {"buf_x1": ["CML_BUF_X1", "CML_BIAS"], "bias": ["CML_BIAS"], "dlat": ["CML_DLAT", "CML_BUF_X1", "CML_BIAS"],
         "dff": ["CML_DFF", "CML_BUF_X1", "CML_BIAS"]}


def environment(name):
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
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        corner = environment("SIGNOFF_CORNER")
        check_ports(netlist, CELLS[name])

        # Size the knee or mirror device
        if name == "buf_x1":
            tail, tail_note = tail_size(netlist), ""
            print(f"{name} at {corner}: knee device {describe_tail(tail)}", flush=True)
        elif name == "dlat":
            tail, tail_note = tail_size(netlist, "CML_DLAT"), ""
            print(f"{name} at {corner}: knee device {describe_tail(tail)}, tail net {tail['node']}", flush=True)
        elif name == "dff":
            nets, tail_note = dff_nets(netlist), ""
            for latch in ("master", "slave"):
                print(f"{name} at {corner}: {latch}'s knee device {describe_tail(nets[latch])}, "
                      f"tail net {nets[latch]['node']}", flush=True)
            print(f"{name} at {corner}: master's outputs {nets['m']} and {nets['m_n']}", flush=True)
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
        elif name == "dlat":
            figures, notes, _ = dlat(folder, header, netlist, DLAT_TOGGLE_GHZ, DLAT_TOGGLE_BISECTIONS,
                                     report=lambda line: print(f"{name} at {corner}: {line}", flush=True))
        elif name == "dff":
            figures, notes, _ = dff(folder, header, netlist, DFF_TOGGLE_GHZ, DFF_TOGGLE_BISECTIONS,
                                    report=lambda line: print(f"{name} at {corner}: {line}", flush=True))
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
