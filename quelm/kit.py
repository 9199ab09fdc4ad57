# The kit's buffers and latch beside the Quelm cells

import os
from pathlib import Path

from quelm.liberty_reader import Library, LibertyReadError

KIT = "ihp-sg13g2"
KIT_LIBRARY_DIR = Path("libs.ref", "sg13g2_stdcell", "lib")

# Kit libraries of the Quelm corners, the architecture, section Electrical design
KIT_LIBRARIES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C",
    "ss": "sg13g2_stdcell_slow_1p08V_125C",
}

# Kit buffers set beside CML_BUF_X1, the kit latch beside CML_DLAT and the
# kit flip-flop beside CML_DFF
KIT_BUFFERS = ["sg13g2_buf_1", "sg13g2_buf_4"]
KIT_LATCH = "sg13g2_dlhq_1"
KIT_FLIP_FLOP = "sg13g2_dfrbp_1"

# Timing types of a flip-flop that takes its data on the rise of its clock
CLOCKED_ARC = "rising_edge"
SETUP_RISING = "setup_rising"
HOLD_RISING = "hold_rising"

# Timing types of a latch that opens on the rise of its enable
OPENING_ARC = "rising_edge"
SETUP = "setup_falling"
HOLD = "hold_falling"

# Fixed-point search of the input slew
SLEW_TOLERANCE_S = 1e-16
SLEW_STEPS = 100


class KitError(Exception):
    """A kit figure that cannot be read or compared"""


def library_path(corner, pdk_root=None, kit=KIT):
    """Path of the kit's standard-cell Liberty at a Quelm corner"""
    if kit != KIT:
        raise KitError(f"the kit {kit} is not the one Quelm is built on, {KIT}")
    if corner not in KIT_LIBRARIES:
        raise KitError(f"the corner {corner} is none of {', '.join(KIT_LIBRARIES)}")
    root = pdk_root or os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(root, kit, KIT_LIBRARY_DIR, f"{KIT_LIBRARIES[corner]}.lib")
    if not path.is_file():
        raise KitError(f"{path}: the kit's Liberty is not there; is PDK_ROOT the folder that holds {kit}?")
    return path


def read_library(path):
    """A Liberty library, with a reader error turned into a kit error"""
    try:
        return Library(path)
    except LibertyReadError as error:
        raise KitError(str(error)) from None


# Figures at one point

def own_slew(library, cell, outputs, related, load_f):
    """The input slew that a copy of the cell gives into load_f, in s.

    Start at the table's least slew and feed the slowest output transition back
    as the input slew until it settles. A buffer driven by its own kind sees
    this slew.
    """
    tables = []
    for output in outputs:
        arc = library.arc(cell, output, related)
        tables += [library.table(arc, "rise_transition", library.time),
                   library.table(arc, "fall_transition", library.time)]
    slew = min(table.axes["slew"][0] for table in tables)
    for _ in range(SLEW_STEPS):
        following = max(table.at(slew=slew, load=load_f) for table in tables)
        if abs(following - slew) < SLEW_TOLERANCE_S:
            return following
        slew = following
    raise KitError(f"the own slew of {cell} into {load_f * 1e15:g} fF does not settle in {SLEW_STEPS} steps")


def delays(library, cell, outputs, related, slew_s, load_f):
    """(rise, fall) delay in s, each the slower over the outputs"""
    rise, fall = [], []
    for output in outputs:
        arc = library.arc(cell, output, related)
        rise.append(library.table(arc, "cell_rise", library.time).at(slew=slew_s, load=load_f))
        fall.append(library.table(arc, "cell_fall", library.time).at(slew=slew_s, load=load_f))
    return max(rise), max(fall)


def internal_energy(library, cell, output, related, slew_s, load_f):
    """(rise, fall) internal energy of one output's edges in J"""
    group = library.internal_power(cell, output, related)
    rise = library.table(group, "rise_power", library.energy).at(slew=slew_s, load=load_f)
    fall = library.table(group, "fall_power", library.energy).at(slew=slew_s, load=load_f)
    return rise, fall


def buffer_figures(library, cell, load_f, output="X", related="A"):
    """Area, input capacitance, slew, delays, leakage and energies of a kit buffer"""
    try:
        slew = own_slew(library, cell, [output], related, load_f)
        rise, fall = delays(library, cell, [output], related, slew, load_f)
        energy_rise, energy_fall = internal_energy(library, cell, output, related, slew, load_f)
        figures = {
            "area_um2": library.area(cell),
            "input_f": library.pin_capacitance(cell, related),
            "leakage_w": library.leakage_power(cell),
            "vdd_v": library.voltage_of_library(),
            "slew_s": slew,
            "delay_rise_s": rise,
            "delay_fall_s": fall,
            "delay_s": max(rise, fall),
            "energy_rise_j": energy_rise,
            "energy_fall_j": energy_fall,
        }
    except LibertyReadError as error:
        raise KitError(str(error)) from None

    # Refuse a cycle that costs nothing
    figures["energy_cycle_j"] = energy_rise + energy_fall + load_f * figures["vdd_v"] ** 2
    if figures["energy_cycle_j"] <= 0:
        raise KitError(f"{cell} in {library.path} costs {figures['energy_cycle_j']:g} J a cycle, not a positive energy")
    return figures


# Power against toggle rate

def cmos_power(figures, frequency_hz):
    """Leakage plus the toggle rate times the energy of one cycle, in W"""
    if frequency_hz < 0:
        raise KitError(f"the toggle rate {frequency_hz:g} Hz is negative")
    return figures["leakage_w"] + frequency_hz * figures["energy_cycle_j"]


def crossover(static_w, figures):
    """Toggle rate in Hz above which a static power static_w is below the CMOS buffer's.

    None when static_w is below the CMOS leakage, so that the static power is
    the lower one at every rate.
    """
    if static_w <= 0:
        raise KitError(f"the static power {static_w:g} W is not positive")
    if static_w <= figures["leakage_w"]:
        return None
    return (static_w - figures["leakage_w"]) / figures["energy_cycle_j"]


def greatest_crossover(crossovers):
    """(name, Hz) of the greatest crossover, above which the static power is below every buffer's"""
    if not crossovers:
        raise KitError("no buffer to compare with")
    known = {name: hertz for name, hertz in crossovers.items() if hertz is not None}
    if not known:
        return None, None
    name = max(known, key=known.get)
    return name, known[name]


# Latches at one point

def check_latch(library, cell, data, clock):
    """Refuse a cell whose latch group is missing or not fed by data and enabled by clock"""
    try:
        group = library.cell(cell).child("latch")
        enable, data_in = group.attribute("enable"), group.attribute("data_in")
    except LibertyReadError as error:
        raise KitError(str(error)) from None
    if enable != clock or data_in != data:
        raise KitError(f"{group.where()} is enabled by {enable} and fed by {data_in}, not by {clock} and {data}")


def clock_to_output(library, cell, outputs, clock, slew_s, load_f):
    """(rise, fall) delay in s from the opening edge of clock, each the slower over the outputs"""
    # Refuse an arc that is not the latch's opening edge
    for output in outputs:
        arc = library.arc(cell, output, clock)
        kind = arc.attribute("timing_type") if arc.has("timing_type") else "none"
        if kind != OPENING_ARC:
            raise KitError(f"{arc.where()} has the timing type {kind}, not {OPENING_ARC}")
    return delays(library, cell, outputs, clock, slew_s, load_f)


def constraint(library, cell, pin, clock, kind, data_slew_s, clock_slew_s):
    """(rise, fall) constraint in s of pin against clock, for a rising and a falling pin"""
    group = library.constraint(cell, pin, clock, kind)
    point = {"constrained": data_slew_s, "related": clock_slew_s}
    rise = library.table(group, "rise_constraint", library.time).at(**point)
    fall = library.table(group, "fall_constraint", library.time).at(**point)
    return rise, fall


def latch_figures(library, cell, load_f, slew_s, outputs, data="D", clock="GATE"):
    """Area, input capacitances, clock-to-output, setup and hold of a latch.

    Every slew, of data and of clock, is slew_s, and each output carries
    load_f. Each figure that has two edges is the larger of the two.
    """
    check_latch(library, cell, data, clock)

    # Read the opening arc and both constraints at one slew
    try:
        rise, fall = clock_to_output(library, cell, outputs, clock, slew_s, load_f)
        setup_rise, setup_fall = constraint(library, cell, data, clock, SETUP, slew_s, slew_s)
        hold_rise, hold_fall = constraint(library, cell, data, clock, HOLD, slew_s, slew_s)
        return {
            "area_um2": library.area(cell),
            "data_input_f": library.pin_capacitance(cell, data),
            "clock_input_f": library.pin_capacitance(cell, clock),
            "leakage_w": library.leakage_power(cell),
            "slew_s": slew_s,
            "clock_to_output_rise_s": rise,
            "clock_to_output_fall_s": fall,
            "clock_to_output_s": max(rise, fall),
            "setup_rise_s": setup_rise,
            "setup_fall_s": setup_fall,
            "setup_s": max(setup_rise, setup_fall),
            "hold_rise_s": hold_rise,
            "hold_fall_s": hold_fall,
            "hold_s": max(hold_rise, hold_fall),
        }
    except LibertyReadError as error:
        raise KitError(str(error)) from None


# Flip-flops at one point

def check_flip_flop(library, cell, data, clock):
    """Refuse a cell whose ff group is missing or not clocked by clock with next state data"""
    try:
        group = library.cell(cell).child("ff")
        clocked_on, next_state = group.attribute("clocked_on"), group.attribute("next_state")
    except LibertyReadError as error:
        raise KitError(str(error)) from None
    if clocked_on.strip('"') != clock or next_state.strip('"') != data:
        raise KitError(f"{group.where()} is clocked on {clocked_on} with next state {next_state}, not {clock} and {data}")


def flip_flop_figures(library, cell, load_f, slew_s, outputs, data="D", clock="CLK"):
    """Area, input capacitances, clock-to-output, setup, hold, leakage and output energies of a flip-flop.

    Every slew, of data and of clock, is slew_s, and each output carries
    load_f. Each figure that has two edges is the larger of the two. The
    energy of a clock cycle is half a rise and half a fall of each output
    from the clock with half its C VDD squared, as when the data toggle every
    cycle. The clock pin's own energy is left out.
    """
    check_flip_flop(library, cell, data, clock)
    try:
        # Refuse an arc that is not taken on the rise of the clock
        for output in outputs:
            arc = library.arc(cell, output, clock)
            kind = arc.attribute("timing_type") if arc.has("timing_type") else "none"
            if kind != CLOCKED_ARC:
                raise KitError(f"{arc.where()} has the timing type {kind}, not {CLOCKED_ARC}")

        # Read the arcs, both constraints and the output energies at one point
        rise, fall = delays(library, cell, outputs, clock, slew_s, load_f)
        setup_rise, setup_fall = constraint(library, cell, data, clock, SETUP_RISING, slew_s, slew_s)
        hold_rise, hold_fall = constraint(library, cell, data, clock, HOLD_RISING, slew_s, slew_s)
        vdd = library.voltage_of_library()
        energy = 0.0
        for output in outputs:
            energy_rise, energy_fall = internal_energy(library, cell, output, clock, slew_s, load_f)
            energy += (energy_rise + energy_fall) / 2 + load_f * vdd ** 2 / 2
        return {
            "area_um2": library.area(cell),
            "data_input_f": library.pin_capacitance(cell, data),
            "clock_input_f": library.pin_capacitance(cell, clock),
            "leakage_w": library.leakage_power(cell),
            "vdd_v": vdd,
            "slew_s": slew_s,
            "clock_to_output_rise_s": rise,
            "clock_to_output_fall_s": fall,
            "clock_to_output_s": max(rise, fall),
            "setup_s": max(setup_rise, setup_fall),
            "hold_s": max(hold_rise, hold_fall),
            "energy_cycle_j": energy,
        }
    except LibertyReadError as error:
        raise KitError(str(error)) from None
