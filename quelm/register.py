# Quelm register at transistor level

import argparse
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quelm import bench
from quelm import block
from quelm import characterise
from quelm import design_points
from quelm import measure
from quelm.bench import BenchError
from quelm.block import BlockError
from quelm.characterise import CharacteriseError
from quelm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# Default files of make block-spice
DEFAULT_DEF = ROOT / "build" / "block" / "quelm_block.def"
DEFAULT_NETLIST = ROOT / "block" / "quelm_block.v"
DEFAULT_EXTRACTED = ROOT / "build" / "extracted"
DEFAULT_OUTPUT = ROOT / "build" / "register"
COMMAND = "python3 -m quelm.register"

# Wire capacitance to ground per micron of routed length, in fF.
# This is Metal3's 1.82832E-04 pF/um, the largest of Metal2 to Metal5 in the
# kit's RC fit from OpenROAD, the LAYERS_RC cap entries of
# $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl (Metal2 1.69121E-04,
# Metal4 1.66454E-04, Metal5 8.57431E-05 pF/um). The DEF reader sums a net's
# length over all its layers, so every layer takes the largest value.
WIRE_FF_PER_UM = 0.182832

# Corners, run in parallel, one ngspice thread each
CORNERS = ("ss", "tt")
WORKERS = 2

# Least share of the swing that each clock and each sampled output must keep
LIMIT = 0.8

# Exit status of a run that cannot be read and of one under the limit
ERROR_STATUS = 2
BELOW_STATUS = 3

# Clock and run schedule. The register is filled with ones and then with
# zeros, each fill held with the clock low so that every output settles to its
# DC level, and then the data toggle every cycle. Data turn over where the
# clock falls, half a period from the capturing edge.
CLOCK_GHZ = 1.0
EDGE_S = bench.EDGE_S
START_S = 0.5e-9
FILL_CYCLES = 6
PAUSE_S = 3e-9
TOGGLE_CYCLES = 12
STEP_S = 5e-12

# Steady samples of the toggle phase, as many as the dff bench reads
SAMPLES = bench.DFF_TOGGLE_MEASURED_SAMPLES

# DC level of a pause, the mean over its last READ_S, which must move by no
# more than SETTLED_V over its last SETTLED_S
READ_S = 100e-12
SETTLED_S = 500e-12
SETTLED_V = 2e-3

# Pins of the cells
SUPPLIES = ("VDD", "VSS")
OUTPUT_PINS = {
    "CML_BUF_X1": ("X", "X_N"),
    "CML_DLAT": ("Q", "Q_N"),
    "CML_DFF": ("Q", "Q_N"),
    "CML_BIAS": ("VBN",),
}
FLIP_FLOP = "CML_DFF"

# Block ports and what drives them
CLOCK_PORTS = ("CLK", "CLK_N")
DATA_PORTS = ("D", "D_N")
REFERENCE_PORT = "IREF"
DRIVEN_PORTS = CLOCK_PORTS + DATA_PORTS + (REFERENCE_PORT,)

# Structural Verilog
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*)\bendmodule\b", re.S)
NAME = re.compile(r"[A-Za-z_]\w*")
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(.*)", re.S)
INSTANCE = re.compile(r"([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\s*\.([A-Za-z_]\w*)\s*\(\s*([A-Za-z_]\w*)?\s*\)\s*")


class RegisterError(Exception):
    """A register run that cannot be built, run or read"""


# Netlist

class Netlist:
    """Ports, wires and instances of one structural module"""

    def __init__(self, name):
        self.name = name
        self.ports = {}
        self.wires = set()
        self.instances = []

    def nets(self):
        """{net: set of (instance or PIN, pin)} of every connected net"""
        found = {port: {("PIN", port)} for port in self.ports}
        for instance, _, pins in self.instances:
            for pin, net in pins.items():
                if net is not None:
                    found.setdefault(net, set()).add((instance, pin))
        return found


def read_netlist(path):
    """Read the block's structural Verilog"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RegisterError(f"{path}: cannot read the netlist ({error})") from None

    # Find the one module
    text = COMMENT.sub(" ", text)
    modules = list(MODULE.finditer(text))
    if len(modules) != 1:
        raise RegisterError(f"{path}: {len(modules)} modules, the register netlist must hold one")
    module = modules[0]
    netlist = Netlist(module[1])
    header = [word.strip() for word in module[2].split(",")]
    if not all(NAME.fullmatch(word) for word in header):
        raise RegisterError(f"{path}: the module's port list {module[2].strip()!r} is not a list of names")

    # Read each statement
    for statement in module[3].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = DECLARATION.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if declaration:
            read_declaration(path, netlist, declaration[1], declaration[2])
        elif instance:
            read_instance(path, netlist, instance)
        else:
            raise RegisterError(f"{path}: the statement {statement!r} is no declaration or instance")

    # Check the ports and the nets
    if sorted(header) != sorted(netlist.ports):
        raise RegisterError(f"{path}: the port list {' '.join(header)} and the directions "
                            f"{' '.join(sorted(netlist.ports))} differ")
    for instance, _, pins in netlist.instances:
        for pin, net in pins.items():
            if net is not None and net not in netlist.ports and net not in netlist.wires:
                raise RegisterError(f"{path}: {instance} connects {pin} to {net}, which is no port or wire")
    return netlist


def read_declaration(path, netlist, kind, body):
    names = [word.strip() for word in body.split(",")]
    for name in names:
        if not NAME.fullmatch(name):
            raise RegisterError(f"{path}: {kind} {body!r} declares {name!r}, not a plain name")
        if name in netlist.ports or name in netlist.wires:
            raise RegisterError(f"{path}: {name} is declared twice")
        if kind == "wire":
            netlist.wires.add(name)
        else:
            netlist.ports[name] = kind


def read_instance(path, netlist, match):
    cell, name, body = match[1], match[2], match[3]
    if any(name == other for other, _, _ in netlist.instances):
        raise RegisterError(f"{path}: instance {name} is given twice")
    pins = {}
    for part in body.split(","):
        connection = CONNECTION.fullmatch(part)
        if not connection:
            raise RegisterError(f"{path}: instance {name} has the connection {part.strip()!r}, not .PIN(net)")
        if connection[1] in pins:
            raise RegisterError(f"{path}: instance {name} connects {connection[1]} twice")
        pins[connection[1]] = connection[2]
    netlist.instances.append((name, cell, pins))


# Routed lengths

def read_def(path):
    """The routed DEF by the block's reader"""
    try:
        return block.read_design(path)
    except BlockError as error:
        raise RegisterError(str(error)) from None


def check_routing(design, netlist):
    """Fail where the DEF's cells and nets are not the netlist's"""

    # Compare the cells
    cells = {name: cell for name, cell, _ in netlist.instances}
    if design.components != cells:
        missing = sorted(set(cells) - set(design.components))
        extra = sorted(set(design.components) - set(cells))
        other = sorted(name for name in set(cells) & set(design.components) if cells[name] != design.components[name])
        raise RegisterError(f"{design.path}: the components differ from the netlist "
                            f"(missing {missing}, extra {extra}, other cell {other})")

    # Compare each signal net and its pins
    wanted = {net: pins for net, pins in netlist.nets().items() if net not in SUPPLIES}
    routed = {name: net for name, net in design.nets.items() if name not in SUPPLIES}
    missing = sorted(set(wanted) - set(routed))
    extra = sorted(set(routed) - set(wanted))
    if missing or extra:
        raise RegisterError(f"{design.path}: the nets differ from the netlist "
                            f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    for name in sorted(wanted):
        found = set(routed[name].connections)
        if found != wanted[name]:
            raise RegisterError(f"{design.path}:{routed[name].line}: net {name} connects "
                                f"{sorted(found)}, the netlist {sorted(wanted[name])}")
        if routed[name].statements == 0:
            raise RegisterError(f"{design.path}:{routed[name].line}: net {name} is not routed")


def wire_capacitances(design, names):
    """{net: (length in um, capacitance in fF)} from the routed length of each net.

    A net of vias alone has no wire and takes no capacitance. A net that is
    missing or holds no routing at all fails.
    """
    found = {}
    for name in names:
        net = design.nets.get(name)
        if net is None:
            raise RegisterError(f"{design.path}: no net {name}")
        if net.statements == 0:
            raise RegisterError(f"{design.path}:{net.line}: net {name} is not routed")
        length = design.um(net.length)
        found[name] = (length, length * WIRE_FF_PER_UM)
    return found


# Deck

class Register:
    """The netlist, its routed wire capacitances and the extracted cells"""

    def __init__(self, netlist, wires, extracted):
        self.netlist = netlist
        self.wires = wires
        self.extracted = extracted
        self.flip_flops = [(name, pins) for name, cell, pins in netlist.instances if cell == FLIP_FLOP]
        if not self.flip_flops:
            raise RegisterError(f"the netlist {netlist.name} holds no {FLIP_FLOP}")


def prepare(def_path, netlist_path, extracted):
    """Read and cross-check the netlist, the routed DEF and the extracted cells"""
    netlist = read_netlist(netlist_path)
    design = read_def(def_path)
    check_routing(design, netlist)

    # Find each cell's extracted netlist and ports
    cells = {}
    for name, cell, pins in netlist.instances:
        if cell not in cells:
            path = (Path(extracted) / f"{cell}.spice").resolve()
            if not path.is_file():
                raise RegisterError(f"no extracted netlist {path}; run signoff extract signoff/quelm.toml {cell}")
            try:
                cells[cell] = (path, bench.subckt_ports(path, cell))
            except BenchError as error:
                raise RegisterError(str(error)) from None
        ports = cells[cell][1]
        unknown = sorted(set(pins) - set(ports))
        if unknown:
            raise RegisterError(f"{name} connects {', '.join(unknown)}, which {cell} does not have")

    # Check the block's ports
    for port, direction in netlist.ports.items():
        if direction == "input" and port not in DRIVEN_PORTS:
            raise RegisterError(f"the input {port} is none that the run drives ({', '.join(DRIVEN_PORTS)})")
        if direction == "inout" and port not in SUPPLIES:
            raise RegisterError(f"the inout {port} is no supply")
    for port in DRIVEN_PORTS + SUPPLIES:
        if port not in netlist.ports:
            raise RegisterError(f"the netlist has no port {port}")

    signals = [net for net in netlist.nets() if net not in SUPPLIES]
    return Register(netlist, wire_capacitances(design, signals), cells)


def node(net):
    return net.lower()


def design_loads(register):
    """[(instance, pin, node, fF)] for each output that the netlist leaves without a cell input"""
    nets = register.netlist.nets()
    loads = []
    for name, cell, pins in register.netlist.instances:
        ports = register.extracted[cell][1]
        for pin in ports:
            net = pins.get(pin)
            output = pin in OUTPUT_PINS.get(cell, ())
            if pin in SUPPLIES:
                if net != pin:
                    raise RegisterError(f"{name} connects {pin} to {net}, not to {pin}")
                continue

            # Refuse an open input, which the run cannot bias
            if net is None and not output:
                raise RegisterError(f"{name} leaves its input {pin} unconnected")
            if net is not None:
                inputs = [(other, other_pin) for other, other_pin in nets[net]
                          if other != "PIN" and (other, other_pin) != (name, pin)
                          and other_pin not in OUTPUT_PINS.get(cell_of(register, other), ())]
                if not output or inputs:
                    continue

            # Load the output with its cell's design load
            size = design_points.sizes(cell)
            if "load_ff" not in size:
                raise RegisterError(f"{name} leaves {pin} without a cell input, and {cell} has no design load")
            loads.append((name, pin, node(net) if net else node(f"{name}_{pin}"), size["load_ff"]))
    return loads


def cell_of(register, instance):
    for name, cell, _ in register.netlist.instances:
        if name == instance:
            return cell
    raise RegisterError(f"no instance {instance}")


def schedule(ghz=CLOCK_GHZ):
    """Clock and data events and the phases of the run.

    Returns (clock, data, pauses, toggle_start, stop), with clock and data as
    [(time, level)] steps where level is 1 or 0, and pauses as [(start, end, bit)].
    """
    period = 1e-9 / ghz
    clock, data, pauses = [(0.0, 0)], [], []
    moment = START_S

    # Run cycles, each starting with the clock low and new data
    def cycles(count, bits):
        nonlocal moment
        for bit in bits[:count]:
            data.append((moment, bit))
            clock.append((moment + period / 2, 1))
            clock.append((moment + period, 0))
            moment += period

    # Fill with ones, then zeros, each held
    for bit in (1, 0):
        cycles(FILL_CYCLES, [bit] * FILL_CYCLES)
        pauses.append((moment, moment + PAUSE_S, bit))
        moment += PAUSE_S

    # Toggle every cycle from the zeros on
    toggle_start = moment
    cycles(TOGGLE_CYCLES, [(index + 1) % 2 for index in range(TOGGLE_CYCLES)])
    return clock, data, pauses, toggle_start, moment


def steps_pwl(name, positive, negative, events, high, low, first):
    """Two PWL sources, a pair switched at each event over EDGE_S"""
    lines = []
    for source, inverted in ((positive, False), (negative, True)):
        level = first
        points = [(0.0, level)]
        for moment, value in events:
            if value == level:
                continue
            points += [(moment, level), (moment + EDGE_S, value)]
            level = value
        volts = [(moment, (low if value else high) if inverted else (high if value else low)) for moment, value in points]
        lines.append(characterise.pwl(f"v{name}_{source.lower()}", node(source), volts))
    return lines


def probes(register):
    """Vectors that the run writes, the pins of each flip-flop"""
    vectors = []
    for _, pins in register.flip_flops:
        for pin in ("CLK", "CLK_N", "D", "D_N", "Q", "Q_N"):
            vector = f"v({node(pins[pin])})"
            if vector not in vectors:
                vectors.append(vector)
    return vectors


def deck(register, corner, table="register.txt"):
    """The ngspice deck of the register at one corner"""
    vdd = characterise.vdd_of(corner)
    swing = design_points.sizes("CML_BUF_X1")["swing_mv"] / 1000
    iref = design_points.sizes("CML_BIAS")["iref_ua"]
    clock, data, pauses, _, stop = schedule()

    # Refuse two nets that ngspice would take as one
    nets = register.netlist.nets()
    lowered = {}
    for net in nets:
        if node(net) in lowered and lowered[node(net)] != net:
            raise RegisterError(f"nets {lowered[node(net)]} and {net} are one node in ngspice, which ignores case")
        lowered[node(net)] = net

    lines = [
        f"* Written by {COMMAND} (make block-spice)",
        f"* Register {register.netlist.name} at {corner}, {CLOCK_GHZ:g} GHz clock, extracted cells, routed wire capacitance",
        characterise.header(corner),
    ]
    lines += [f'.include "{path}"' for path, _ in register.extracted.values()]

    # Supplies and IREF into the block's CML_BIAS, as signoff's fixture feeds it
    lines += ["", "* supplies and reference", "vdd vdd 0 {vdd}", "vvss vss 0 0",
              f"i{node(REFERENCE_PORT)} 0 {node(REFERENCE_PORT)} {iref}u"]

    # Clock and data between the configured levels
    lines += ["", "* clock and data"]
    lines += steps_pwl("clock", *CLOCK_PORTS, clock[1:], vdd, vdd - swing, clock[0][1])
    lines += steps_pwl("data", *DATA_PORTS, data[1:], vdd, vdd - swing, data[0][1])

    # Cells
    lines += ["", "* cells"]
    for name, cell, pins in register.netlist.instances:
        ports = register.extracted[cell][1]
        lines.append(f"x{name} " + " ".join(node(pins[pin]) if pins.get(pin) else node(f"{name}_{pin}") for pin in ports)
                     + f" {cell}")

    # Wire capacitance of each routed net
    lines += ["", f"* wire capacitance, {WIRE_FF_PER_UM} fF per um of routed length"]
    for net in sorted(register.wires, key=str.lower):
        length, capacitance = register.wires[net]
        lines.append(f"cwire_{node(net)} {node(net)} 0 {capacitance:.4f}f $ {length:.3f} um")

    # Design loads where the netlist leaves an output without a cell input
    lines += ["", "* design loads"]
    for name, pin, where, load in design_loads(register):
        lines.append(f"cload_{name}_{pin.lower()} {where} 0 {load}f")

    # Transient run
    runs = [f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", f"wrdata {table} " + " ".join(probes(register))]
    return "\n".join(lines + [""] + characterise.control(runs))


# Figures

def pause_level(time, values, end, where):
    """DC level at the end of a pause, or an error when it still moves"""
    settling = (time >= end - SETTLED_S) & (time <= end)
    reading = (time >= end - READ_S) & (time <= end)
    if np.count_nonzero(reading) < 2:
        raise MeasureError(f"{where}: fewer than two points in the last {READ_S * 1e12:g} ps of the pause")
    moved = float(np.ptp(values[settling]))
    if not moved <= SETTLED_V:
        raise MeasureError(f"{where}: moves by {moved * 1e3:.2f} mV in the last {SETTLED_S * 1e12:g} ps of the pause, "
                           f"more than {SETTLED_V * 1e3:g} mV, so it gives no DC level")
    return float(np.mean(values[reading]))


def dc_swings(time, q, q_n, pauses, name):
    """DC swing of Q and Q_N from the pause holding ones and the one holding zeros"""
    levels = {}
    for _, end, bit in pauses:
        levels[bit] = (pause_level(time, q, end, f"{name} Q"), pause_level(time, q_n, end, f"{name} Q_N"))
    if set(levels) != {0, 1}:
        raise MeasureError(f"{name}: the run holds no pause of ones and of zeros")
    swing_q = levels[1][0] - levels[0][0]
    swing_qn = levels[0][1] - levels[1][1]
    if not (swing_q > 0 and swing_qn > 0):
        raise MeasureError(f"{name}: Q swings {swing_q * 1e3:+.1f} mV and Q_N {swing_qn * 1e3:+.1f} mV between "
                           "the fills of ones and zeros, so it did not store the filled bits")
    return swing_q, swing_qn


def least_clock(time, clock, count=SAMPLES):
    """Smallest peak of |CLK - CLK_N| over the half cycles of the last count cycles"""
    rising, falling = measure.crossings(time, clock)
    if len(rising) < count + 1:
        raise MeasureError(f"the clock rises {len(rising)} times, fewer than the {count + 1} of {count} steady cycles")
    start, end = rising[-count - 1], rising[-1]
    edges = sorted(moment for moment in rising + falling if start <= moment <= end)
    peaks = []
    for before, after in zip(edges[:-1], edges[1:]):
        inside = (time > before) & (time < after)
        if not np.any(inside):
            raise MeasureError(f"no point of the clock between its crossings at {before * 1e12:.1f} and {after * 1e12:.1f} ps")
        peaks.append(float(np.max(np.abs(clock[inside]))))
    if len(peaks) < 2 * count:
        raise MeasureError(f"the clock crosses zero {len(edges)} times in {count} steady cycles, fewer than {2 * count + 1}")
    return min(peaks)


def flip_flop_figures(time, clock, data, q, q_n, swings, swing_nominal):
    """Clock differential and sampled output shares of one flip-flop in its steady cycles"""
    swing_q, swing_qn = swings
    clock_v = least_clock(time, clock)
    share_q = measure.held_share(bench.dff_samples(time, clock, data, q, SAMPLES), swing_q)
    share_qn = measure.held_share(bench.dff_samples(time, clock, data, q_n, SAMPLES), swing_qn, inverted=True)
    return {
        "clock_v": clock_v,
        "clock_share": clock_v / swing_nominal,
        "swing_q_mv": swing_q * 1e3,
        "swing_qn_mv": swing_qn * 1e3,
        "share_q": share_q,
        "share_qn": share_qn,
        "share": min(share_q, share_qn),
    }


def read_run(path, register):
    """{flip-flop: figures} of one run's table"""
    table = measure.read_table(path)
    when = measure.column(table, "time")
    _, _, pauses, toggle_start, stop = schedule()
    if when[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {when[-1]:g} s, before the run's {stop:g} s")
    swing_nominal = design_points.sizes("CML_BUF_X1")["swing_mv"] / 1000
    steady = when >= toggle_start

    # Read each flip-flop at its own pins
    figures = {}
    for name, pins in register.flip_flops:
        def pin(name_of_pin):
            return measure.column(table, f"v({node(pins[name_of_pin])})")
        swings = dc_swings(when, pin("Q"), pin("Q_N"), pauses, name)
        clock = pin("CLK") - pin("CLK_N")
        data = pin("D") - pin("D_N")
        figures[name] = flip_flop_figures(when[steady], clock[steady], data[steady], pin("Q")[steady],
                                          pin("Q_N")[steady], swings, swing_nominal)
    return figures


def judge(figures, limit=LIMIT):
    """(passed, least clock share as (flip-flop, share), least output share as (flip-flop, share))"""
    if not figures:
        raise MeasureError("no flip-flop figures to judge")
    clock = min(figures.items(), key=lambda item: item[1]["clock_share"])
    output = min(figures.items(), key=lambda item: item[1]["share"])
    least_clock_share, least_share = clock[1]["clock_share"], output[1]["share"]
    passed = bool(least_clock_share >= limit and least_share >= limit)
    return passed, (clock[0], least_clock_share), (output[0], least_share)


# Runs

def run_corner(register, corner, output):
    """Write, run and read the deck of one corner"""
    folder = Path(output) / corner
    text = deck(register, corner)
    started = time.monotonic()
    bench.run_ngspice(folder, "register", text, ["register.txt"])
    figures = read_run(folder / "register.txt", register)
    return figures, time.monotonic() - started


def report_lines(corner, figures):
    """Printed lines of one corner"""
    lines = [f"{'flip-flop':<10} {'CLK - CLK_N':>11} {'of swing':>8} {'Q':>7} {'Q_N':>7} {'least':>7}  "
             f"{'DC swing Q, Q_N':>16}"]
    for name, values in figures.items():
        verdict = "pass" if min(values["clock_share"], values["share"]) >= LIMIT else "FAIL"
        lines.append(f"{name:<10} {values['clock_v']:>9.3f} V {values['clock_share']:>7.1%} "
                     f"{values['share_q']:>7.1%} {values['share_qn']:>7.1%} {values['share']:>7.1%}  "
                     f"{values['swing_q_mv']:>6.1f}, {values['swing_qn_mv']:>5.1f} mV  {verdict}")
    return [f"register at {corner}:"] + ["  " + line for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the routed register's clock tree and "
                                     "flip-flops at transistor level at ss and tt.")
    parser.add_argument("--def", dest="def_path", default=str(DEFAULT_DEF), help="routed DEF of make block")
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST), help="the block's structural Verilog")
    parser.add_argument("--extracted", default=str(DEFAULT_EXTRACTED), help="folder of the extracted cells")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="folder of the decks and tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)
    started = time.monotonic()

    # Read the netlist, the routing and the cells
    print(f"register: reading {args.netlist} and {args.def_path}", flush=True)
    try:
        register = prepare(args.def_path, args.netlist, args.extracted)
    except (RegisterError, BenchError) as error:
        print(f"register: error: {error}", file=sys.stderr)
        return ERROR_STATUS
    total_length = sum(length for length, _ in register.wires.values())
    total_ff = sum(capacitance for _, capacitance in register.wires.values())
    print(f"register: {len(register.netlist.instances)} cells, {len(register.flip_flops)} flip-flops, "
          f"{len(register.wires)} routed nets, {total_length:.1f} um and {total_ff:.1f} fF of wire "
          f"at {WIRE_FF_PER_UM} fF/um", flush=True)

    # Run the corners in parallel, one ngspice process each
    print(f"register: running {', '.join(args.corners)} in {args.output}, {CLOCK_GHZ:g} GHz", flush=True)
    results, failed, broken = {}, False, False
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(run_corner, register, corner, args.output) for corner in args.corners}
        for corner, future in futures.items():
            try:
                results[corner] = future.result()
            except (BenchError, MeasureError, CharacteriseError, RegisterError) as error:
                print(f"register: error at {corner}: {error}", file=sys.stderr)
                broken = True

    # Print and judge each corner
    for corner in args.corners:
        if corner not in results:
            continue
        figures, seconds = results[corner]
        for line in report_lines(corner, figures):
            print(line)
        passed, (clock_name, clock_share), (output_name, share) = judge(figures)
        print(f"register at {corner}: least clock {clock_share:.1%} at {clock_name}, least output {share:.1%} "
              f"at {output_name}, limit {LIMIT:.0%}: {'pass' if passed else 'FAIL'} ({seconds:.0f} s)", flush=True)
        failed = failed or not passed

    # Tell an error from a run under the limit, which make test lists as a miss
    if broken:
        print(f"register: ERROR in {time.monotonic() - started:.0f} s")
        return ERROR_STATUS
    print(f"register: {'FAIL' if failed else 'pass'} in {time.monotonic() - started:.0f} s")
    return BELOW_STATUS if failed else 0


if __name__ == "__main__":
    sys.exit(main())
