# Quelm register at transistor level

import argparse
import collections
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quelm import bench
from quelm import block
from quelm import characterise
from quelm import design_points
from quelm import liberty
from quelm import measure
from quelm.bench import BenchError
from quelm.block import BlockError
from quelm.characterise import CharacteriseError
from quelm.liberty_reader import Library, LibertyReadError
from quelm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# Default files of make block-spice
DEFAULT_DEF = ROOT / "build" / "block" / "quelm_block.def"
DEFAULT_NETLIST = ROOT / "block" / "quelm_block.v"
DEFAULT_EXTRACTED = ROOT / "build" / "extracted"
DEFAULT_OUTPUT = ROOT / "build" / "register"
LIBERTY_FOLDER = ROOT / "lib"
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

# Least share of the swing that each clock and each sampled output must keep,
# the project's own target, and the most wrong bits and net load allowed
LIMIT = 0.8
WRONG_BITS_LIMIT = 0
LOAD_LIMIT = 1.0

# Exit status of a run that cannot be read and of one under the limit
ERROR_STATUS = 2
BELOW_STATUS = 3

# Clock and run schedule. The register is filled with ones and then with
# zeros, each fill held with the clock low so that every output settles to its
# DC level. The data then follow a pseudo-random pattern and at last toggle
# every cycle. Data turn over where the clock falls, half a period from the
# capturing edge.
CLOCK_GHZ = 1.0
EDGE_S = bench.EDGE_S
START_S = 0.5e-9
FILL_CYCLES = 6
PAUSE_S = 3e-9
PATTERN_BITS = 40
PATTERN_SEED = 0x7F
TOGGLE_CYCLES = 12
STEP_S = 5e-12

# Each output is read a quarter period after the rise of its own clock, which
# reaches a flip-flop up to a few hundred picoseconds after the block's CLK
SAMPLE_DELAY_PERIODS = 0.25
TAIL_PERIODS = 1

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
LATCH = "CML_DLAT"
BUFFER = "CML_BUF_X1"

# Input that each followed output takes its level from
INPUT_PINS = {
    "CML_BUF_X1": {"X": "A", "X_N": "A_N"},
    "CML_DLAT": {"Q": "D", "Q_N": "D_N"},
    "CML_DFF": {"Q": "D", "Q_N": "D_N"},
}

# Block ports and what drives them
CLOCK_PORTS = ("CLK", "CLK_N")
DATA_PORTS = ("D", "D_N")
REFERENCE_PORT = "IREF"
DRIVEN_PORTS = CLOCK_PORTS + DATA_PORTS + (REFERENCE_PORT,)

# Schedule of one run
Schedule = collections.namedtuple("Schedule", "clock data pauses pattern_start toggle_start stop period")

# Output pair that the run samples, and where each of its bits comes from.
# Its value a quarter period after rise n of its clock is bit n - lag of the
# data, inverted where inverted is true.
Sampled = collections.namedtuple("Sampled", "name positive negative clock clock_n lag inverted")

# Origin of a net's level, the data or clock port that it follows, how many
# rises of the clock old it is just before a rise and a quarter period after
Origin = collections.namedtuple("Origin", "port inverted before after")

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

    # Find each cell's extracted netlist and ports, in a folder of one file
    # per cell or in one file that holds them all
    cells = {}
    for name, cell, pins in netlist.instances:
        if cell not in cells:
            path = Path(extracted).resolve()
            if not path.is_file():
                path = path / f"{cell}.spice"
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


def pins_of(register, instance):
    for name, _, pins in register.netlist.instances:
        if name == instance:
            return pins
    raise RegisterError(f"no instance {instance}")


def cell_of(register, instance):
    for name, cell, _ in register.netlist.instances:
        if name == instance:
            return cell
    raise RegisterError(f"no instance {instance}")


def pattern(count=PATTERN_BITS, seed=PATTERN_SEED):
    """Bits of the pseudo-random sequence of x^7 + x^6 + 1 from a seven-bit seed"""
    if not 0 < seed < 2 ** 7:
        raise RegisterError(f"the pattern's seed {seed} is no nonzero seven-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def schedule(ghz=CLOCK_GHZ):
    """Clock and data events and the phases of the run.

    clock and data are [(time, level)] steps where level is 1 or 0, with one
    data step at the start of each cycle, so that rise n of the clock takes
    data bit n. pauses are [(start, end, bit)].
    """
    period = 1e-9 / ghz
    clock, data, pauses = [(0.0, 0)], [], []
    moment = START_S

    # Run cycles, each starting with the clock low and new data
    def cycles(bits):
        nonlocal moment
        for bit in bits:
            data.append((moment, bit))
            clock.append((moment + period / 2, 1))
            clock.append((moment + period, 0))
            moment += period

    # Fill with ones, then zeros, each held
    for bit in (1, 0):
        cycles([bit] * FILL_CYCLES)
        pauses.append((moment, moment + PAUSE_S, bit))
        moment += PAUSE_S

    # Run the pattern from the zeros on, then toggle every cycle
    pattern_start = moment
    cycles(pattern())
    toggle_start = moment
    cycles([(index + 1) % 2 for index in range(TOGGLE_CYCLES)])

    # Run on with the clock low for the last sample behind the clock tree
    moment += TAIL_PERIODS * period
    return Schedule(clock, data, pauses, pattern_start, toggle_start, moment, period)


# Origins of the sampled outputs

def drivers(register):
    """{net: (instance, cell, pin)} of every net that a cell output drives"""
    found = {}
    for name, cell, pins in register.netlist.instances:
        for pin in OUTPUT_PINS.get(cell, ()):
            net = pins.get(pin)
            if net is None:
                continue
            if net in found:
                raise RegisterError(f"net {net} is driven by {found[net][0]} {found[net][2]} and by {name} {pin}")
            if register.netlist.ports.get(net) == "input":
                raise RegisterError(f"net {net} is a block input and is driven by {name} {pin}")
            found[net] = (name, cell, pin)
    return found


def origin(register, net, driven=None, seen=()):
    """Origin of the level of net, traced back through buffers, latches and flip-flops"""
    driven = drivers(register) if driven is None else driven
    if net in seen:
        raise RegisterError(f"net {net} is in a loop, which the run cannot follow")
    seen = seen + (net,)

    # Stop at a data or clock port
    if net in DATA_PORTS + CLOCK_PORTS:
        return Origin(net[:-2] if net.endswith("_N") else net, net.endswith("_N"), 0, 0)
    if net not in driven:
        raise RegisterError(f"net {net} is driven by no cell and is no data or clock port")
    name, cell, pin = driven[net]
    pins = pins_of(register, name)
    if cell not in INPUT_PINS:
        raise RegisterError(f"{name} drives {net} from {cell} {pin}, which the run cannot follow")
    source = origin(register, pins[INPUT_PINS[cell][pin]], driven, seen)

    # Follow a buffer as it is
    if cell == BUFFER:
        return source
    if source.port != "D":
        raise RegisterError(f"{name} {pin} follows the {source.port} port, not the data")

    # Check the clock of a flip-flop or latch
    clock_pins = ("CLK", "CLK_N") if cell == FLIP_FLOP else ("GATE_N", "GATE")
    for clock_pin, inverted in zip(clock_pins, (False, True)):
        clock = origin(register, pins[clock_pin], driven, seen)
        if clock.port != "CLK" or clock.inverted != inverted:
            state = "low" if cell == LATCH else "rising"
            raise RegisterError(f"{name} {clock_pin} follows {'CLK_N' if clock.inverted else 'CLK'} "
                                f"through {pins[clock_pin]}, while the run reads only a {cell} that takes "
                                f"the clock {state}")

    # Age the data by the rises the cell waits for
    if cell == FLIP_FLOP:
        return Origin("D", source.inverted, source.before + 1, source.before)
    return Origin("D", source.inverted, source.before, source.before)


def sampled_outputs(register):
    """[Sampled] of each flip-flop, each latch and the block's output pair"""
    driven = drivers(register)
    found = []

    # Read each flip-flop and latch at its own clock pins
    for name, cell, pins in register.netlist.instances:
        if cell not in (FLIP_FLOP, LATCH):
            continue
        clock, clock_n = (pins["CLK"], pins["CLK_N"]) if cell == FLIP_FLOP else (pins["GATE_N"], pins["GATE"])
        found.append(sampled_pair(register, driven, name, pins["Q"], pins["Q_N"], clock, clock_n))

    # Read the block's outputs at the block's clock
    outputs = sorted(port for port, direction in register.netlist.ports.items() if direction == "output")
    if len(outputs) != 2 or outputs[1] != outputs[0] + "_N":
        raise RegisterError(f"the block's outputs {', '.join(outputs)} are not one pair")
    found.append(sampled_pair(register, driven, "output", outputs[0], outputs[1], *CLOCK_PORTS))
    return found


def sampled_pair(register, driven, name, positive, negative, clock, clock_n):
    first, second = origin(register, positive, driven), origin(register, negative, driven)
    if second.inverted == first.inverted or (first.before, first.after) != (second.before, second.after):
        raise RegisterError(f"{name}: {positive} and {negative} are no pair of one bit ({first}, {second})")
    return Sampled(name, positive, negative, clock, clock_n, first.after, first.inverted)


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


def probes(register, outputs):
    """Vectors that the run writes, the pins of each flip-flop and each sampled pair with its clock"""
    vectors = []
    nets = []
    for _, pins in register.flip_flops:
        nets += [pins[pin] for pin in ("CLK", "CLK_N", "D", "D_N", "Q", "Q_N")]
    for output in outputs:
        nets += [output.positive, output.negative, output.clock, output.clock_n]
    for net in nets:
        vector = f"v({node(net)})"
        if vector not in vectors:
            vectors.append(vector)
    return vectors


def deck(register, corner, header, table="register.txt"):
    """The ngspice deck of the register at one corner, header giving the kit's models and vdd"""
    vdd = characterise.vdd_of(corner)
    swing = design_points.sizes("CML_BUF_X1")["swing_mv"] / 1000
    iref = design_points.sizes("CML_BIAS")["iref_ua"]
    plan = schedule()

    # Refuse two nets that ngspice would take as one
    nets = register.netlist.nets()
    lowered = {}
    for net in nets:
        if node(net) in lowered and lowered[node(net)] != net:
            raise RegisterError(f"nets {lowered[node(net)]} and {net} are one node in ngspice, which ignores case")
        lowered[node(net)] = net

    lines = [
        f"* Written by {COMMAND} (make block-spice, or signoff's bench register)",
        f"* Register {register.netlist.name} at {corner}, {CLOCK_GHZ:g} GHz clock, extracted cells, routed wire capacitance",
        header,
    ]
    includes = []
    for path, _ in register.extracted.values():
        if path not in includes:
            includes.append(path)
    lines += [f'.include "{path}"' for path in includes]

    # Supplies and IREF into the block's CML_BIAS, as signoff's fixture feeds it
    lines += ["", "* supplies and reference", "vdd vdd 0 {vdd}", "vvss vss 0 0",
              f"i{node(REFERENCE_PORT)} 0 {node(REFERENCE_PORT)} {iref}u"]

    # Clock and data between the configured levels
    lines += ["", "* clock and data"]
    lines += steps_pwl("clock", *CLOCK_PORTS, plan.clock[1:], vdd, vdd - swing, plan.clock[0][1])
    lines += steps_pwl("data", *DATA_PORTS, plan.data, vdd, vdd - swing, plan.data[0][1])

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
    vectors = probes(register, sampled_outputs(register))
    runs = [f"tran {STEP_S:.3e} {plan.stop:.6e} 0 {STEP_S:.3e}", f"wrdata {table} " + " ".join(vectors)]
    return "\n".join(lines + [""] + characterise.control(runs))


# Net loads

def net_loads(register, library):
    """[(net, driver, load in fF, max_capacitance in fF or None)] of every signal net.

    A net's load is its wire, the Liberty capacitance of every cell input on
    it and the design load that the run puts on an output that leaves the
    block. driver is "instance cell pin", or None for a net that a block input
    drives.
    """
    driven = drivers(register)
    nets = register.netlist.nets()
    cells = {name: cell for name, cell, _ in register.netlist.instances}

    # Collect the design loads by net
    outside = collections.defaultdict(float)
    for name, pin, where, load in design_loads(register):
        outside[pins_of(register, name).get(pin) or where] += load

    rows = []
    for net in sorted(nets, key=str.lower):
        if net in SUPPLIES:
            continue
        load = register.wires[net][1] + outside.get(net, 0.0)

        # Add each cell input on the net
        for instance, pin in sorted(nets[net]):
            if instance == "PIN" or pin in OUTPUT_PINS.get(cells[instance], ()):
                continue
            try:
                load += library.pin_capacitance(cells[instance], pin) * 1e15
            except LibertyReadError as error:
                raise RegisterError(f"{library.path}: no input capacitance of {instance} {pin} ({error})") from None

        # Find the driving pin's limit
        if net not in driven:
            rows.append((net, None, load, None))
            continue
        name, cell, pin = driven[net]
        try:
            limit = library.max_capacitance(cell, pin)
        except LibertyReadError as error:
            raise RegisterError(f"{library.path}: no max_capacitance of {cell} {pin} ({error})") from None
        rows.append((net, f"{name} {cell} {pin}", load, None if limit is None else limit * 1e15))
    return rows


def worst_load(rows):
    """(net, load as a share of its driver's max_capacitance) of the most loaded net that has a limit"""
    judged = [(net, load / limit) for net, _, load, limit in rows if limit is not None]
    if not judged:
        raise RegisterError("no net of the block has a driver with a max_capacitance")
    return max(judged, key=lambda item: item[1])


def corner_library(corner, folder=LIBERTY_FOLDER):
    """The committed Liberty of one corner"""
    if corner not in liberty.CORNERS:
        raise RegisterError(f"unknown corner {corner}, expected one of {', '.join(liberty.CORNERS)}")
    path = Path(folder) / f"{liberty.CORNERS[corner]['library']}.lib"
    try:
        return Library(path)
    except LibertyReadError as error:
        raise RegisterError(str(error)) from None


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


def read_bits(time, difference, clock, output, plan):
    """Bits of one sampled pair against the data, each read a quarter period after a rise of its clock.

    Returns {"wrong", "compared", "least_v", "least_at"}, with least_v the
    smallest differential in the sense of the expected bit, negative where a
    bit is wrong.
    """
    rising, _ = measure.crossings(time, clock)
    if len(rising) != len(plan.data):
        raise MeasureError(f"{output.name}: its clock {output.clock} rises {len(rising)} times, "
                           f"the schedule's clock {len(plan.data)} times")
    wrong, compared, least = 0, 0, None
    for index, moment in enumerate(rising):
        source = index - output.lag
        if source < 0:
            continue

        # Read the differential in the sense of the expected bit
        at = moment + SAMPLE_DELAY_PERIODS * plan.period
        if at > time[-1]:
            raise MeasureError(f"{output.name}: the run ends before its sample at {at * 1e12:.1f} ps")
        value = float(np.interp(at, time, difference))
        bit = plan.data[source][1] ^ int(output.inverted)
        margin = value if bit else -value
        compared += 1
        if not margin > 0:
            wrong += 1
        if least is None or margin < least[0]:
            least = (margin, at)
    if compared == 0:
        raise MeasureError(f"{output.name}: no sample has a bit of the data to compare with")
    return {"wrong": wrong, "compared": compared, "least_v": least[0], "least_at": least[1]}


def read_run(path, register):
    """({flip-flop: figures}, {sampled pair: bits}) of one run's table"""
    table = measure.read_table(path)
    when = measure.column(table, "time")
    plan = schedule()
    if when[-1] < plan.stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {when[-1]:g} s, before the run's {plan.stop:g} s")
    swing_nominal = design_points.sizes("CML_BUF_X1")["swing_mv"] / 1000
    steady = when >= plan.toggle_start

    def level(net):
        return measure.column(table, f"v({node(net)})")

    # Read each flip-flop at its own pins
    figures = {}
    for name, pins in register.flip_flops:
        swings = dc_swings(when, level(pins["Q"]), level(pins["Q_N"]), plan.pauses, name)
        clock = level(pins["CLK"]) - level(pins["CLK_N"])
        data = level(pins["D"]) - level(pins["D_N"])
        figures[name] = flip_flop_figures(when[steady], clock[steady], data[steady], level(pins["Q"])[steady],
                                          level(pins["Q_N"])[steady], swings, swing_nominal)

    # Compare every sampled bit with the data
    bits = {}
    for output in sampled_outputs(register):
        bits[output.name] = read_bits(when, level(output.positive) - level(output.negative),
                                      level(output.clock) - level(output.clock_n), output, plan)
    return figures, bits


def judge(figures, limit=LIMIT):
    """(passed, least clock share as (flip-flop, share), least output share as (flip-flop, share))"""
    if not figures:
        raise MeasureError("no flip-flop figures to judge")
    clock = min(figures.items(), key=lambda item: item[1]["clock_share"])
    output = min(figures.items(), key=lambda item: item[1]["share"])
    least_clock_share, least_share = clock[1]["clock_share"], output[1]["share"]
    passed = bool(least_clock_share >= limit and least_share >= limit)
    return passed, (clock[0], least_clock_share), (output[0], least_share)


def judge_bits(bits, limit=WRONG_BITS_LIMIT):
    """(passed, wrong bits, compared bits, least margin as (pair, V))"""
    if not bits:
        raise MeasureError("no sampled bits to judge")
    wrong = sum(values["wrong"] for values in bits.values())
    compared = sum(values["compared"] for values in bits.values())
    least = min(bits.items(), key=lambda item: item[1]["least_v"])
    return wrong <= limit, wrong, compared, (least[0], least[1]["least_v"])


# Runs

def run_corner(register, corner, folder, header):
    """Write, run and read the deck of one corner in folder, with its net loads"""
    library = corner_library(corner)
    loads = net_loads(register, library)
    text = deck(register, corner, header)
    started = time.monotonic()
    bench.run_ngspice(folder, "register", text, ["register.txt"])
    figures, bits = read_run(Path(folder) / "register.txt", register)
    return {"figures": figures, "bits": bits, "loads": loads, "seconds": time.monotonic() - started}


def report_lines(corner, result):
    """Printed lines of one corner"""
    figures, bits, loads = result["figures"], result["bits"], result["loads"]
    lines = [f"{'flip-flop':<10} {'CLK - CLK_N':>11} {'of swing':>8} {'Q':>7} {'Q_N':>7} {'least':>7}  "
             f"{'DC swing Q, Q_N':>16}"]
    for name, values in figures.items():
        verdict = "pass" if min(values["clock_share"], values["share"]) >= LIMIT else "FAIL"
        lines.append(f"{name:<10} {values['clock_v']:>9.3f} V {values['clock_share']:>7.1%} "
                     f"{values['share_q']:>7.1%} {values['share_qn']:>7.1%} {values['share']:>7.1%}  "
                     f"{values['swing_q_mv']:>6.1f}, {values['swing_qn_mv']:>5.1f} mV  {verdict}")

    # Bits of each sampled pair
    lines.append("")
    lines.append(f"{'pair':<10} {'bits':>5} {'wrong':>5} {'least':>9}  {'at':>9}")
    for name, values in bits.items():
        lines.append(f"{name:<10} {values['compared']:>5} {values['wrong']:>5} {values['least_v'] * 1e3:>6.1f} mV "
                     f"{values['least_at'] * 1e9:>6.3f} ns  {'pass' if values['wrong'] == 0 else 'FAIL'}")

    # Load of each net
    lines.append("")
    lines.append(f"{'net':<8} {'load':>8} {'max':>8} {'share':>7}  driver")
    for net, driver, load, limit in loads:
        if driver is None:
            lines.append(f"{net:<8} {load:>5.2f} fF {'':>8} {'':>7}  a block input, driven from outside")
        elif limit is None:
            lines.append(f"{net:<8} {load:>5.2f} fF {'':>8} {'':>7}  {driver}, which has no max_capacitance, not judged")
        else:
            verdict = "pass" if load / limit <= LOAD_LIMIT else "FAIL"
            lines.append(f"{net:<8} {load:>5.2f} fF {limit:>5.1f} fF {load / limit:>7.1%}  {driver}  {verdict}")
    return [f"register at {corner}:"] + ["  " + line if line else "" for line in lines]


def summary(corner, result):
    """(judged line, passed, figures of signoff's bench) of one corner"""
    passed, (clock_name, clock_share), (output_name, share) = judge(result["figures"])
    bits_passed, wrong, compared, (margin_name, margin) = judge_bits(result["bits"])
    net, load = worst_load(result["loads"])
    passed = passed and bits_passed and load <= LOAD_LIMIT
    line = (f"register at {corner}: {wrong} of {compared} bits wrong (least {margin * 1e3:.1f} mV at {margin_name}), "
            f"most loaded net {net} at {load:.1%} of its max_capacitance, least clock {clock_share:.1%} at "
            f"{clock_name}, least output {share:.1%} at {output_name} (target {LIMIT:.0%}): "
            f"{'pass' if passed else 'FAIL'} ({result['seconds']:.0f} s)")
    figures = {
        "wrong_bits": wrong,
        "net_load_pct": load * 100,
        "clock_share_pct": clock_share * 100,
        "sample_share_pct": share * 100,
    }
    return line, passed, figures


def run_bench():
    """One corner under signoff, with the header, netlist and folder that it gives"""
    try:
        folder = Path(bench.environment("SIGNOFF_DIR")).resolve()
        header = Path(bench.environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(bench.environment("SIGNOFF_NETLIST")).resolve()
        corner = bench.environment("SIGNOFF_CORNER")
        vdd = float(bench.environment("SIGNOFF_VDD"))
        if corner in liberty.CORNERS and abs(vdd - characterise.vdd_of(corner)) > 1e-9:
            raise RegisterError(f"signoff gives {vdd} V at {corner}, the Liberty {characterise.vdd_of(corner)} V")

        # Read the block and run the corner
        print(f"register at {corner}: reading {DEFAULT_NETLIST} and {DEFAULT_DEF}", flush=True)
        register = prepare(DEFAULT_DEF, DEFAULT_NETLIST, netlist)
        print(f"register at {corner}: running {len(register.netlist.instances)} cells in {folder}", flush=True)
        result = run_corner(register, corner, folder, f'.include "{header}"')
        for line in report_lines(corner, result):
            print(line)
        line, _, figures = summary(corner, result)
        print(line, flush=True)
    except (RegisterError, BenchError, MeasureError, CharacteriseError, design_points.DesignPointError) as error:
        print(f"register: ERROR: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["bench"]:
        if len(argv) != 1:
            print(f"usage: {COMMAND} bench, under signoff", file=sys.stderr)
            return ERROR_STATUS
        return run_bench()

    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the routed register at transistor level at "
                                     "ss and tt, compare its bits with the data and its net loads with the Liberty.")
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
    print(f"register: running {', '.join(args.corners)} in {args.output}, {CLOCK_GHZ:g} GHz, "
          f"{PATTERN_BITS} bits of pattern", flush=True)
    results, failed, broken = {}, False, False
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(run_corner, register, corner, Path(args.output) / corner,
                                       characterise.header(corner)) for corner in args.corners}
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
        for line in report_lines(corner, results[corner]):
            print(line)
        line, passed, _ = summary(corner, results[corner])
        print(line, flush=True)
        failed = failed or not passed

    # Tell an error from a run that misses a limit
    if broken:
        print(f"register: ERROR in {time.monotonic() - started:.0f} s")
        return ERROR_STATUS
    print(f"register: {'FAIL' if failed else 'pass'} in {time.monotonic() - started:.0f} s")
    return BELOW_STATUS if failed else 0


if __name__ == "__main__":
    sys.exit(main())
