"""Liberty of the drawn Quelm cells"""

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from quelm.lef import LefError, cell_ports

# Corners of the architecture, section Electrical design
CORNERS = {
    "tt": {"library": "quelm_tt_1p20V_25C", "vdd": Decimal("1.2"), "temperature": 25,
           "about": "tt MOS, typical resistors and capacitors, 1.20 V, 25 C"},
    "ss": {"library": "quelm_ss_1p08V_125C", "vdd": Decimal("1.08"), "temperature": 125,
           "about": "ss MOS, wcs resistors and capacitors, 1.08 V, 125 C"},
}

# Delay threshold below VDD, in V, and the input swing of the configured levels
DELAY_BELOW_VDD = Decimal("0.2")
INPUT_SWING_V = Decimal("0.4")

# Slew thresholds in percent of each edge's swing
SLEW_LOWER_PCT = Decimal("20")
SLEW_UPPER_PCT = Decimal("80")

# Cells that the characteriser knows, their output functions, the outputs that
# have none and the latch or flip-flop that holds their state
KNOWN = {
    "CML_BUF_X1": {"functions": {"X": "A", "X_N": "!A"}, "no_function": []},
    "CML_BIAS": {"functions": {}, "no_function": ["VBN"]},
    "CML_DLAT": {"functions": {"Q": "IQ", "Q_N": "IQN"}, "no_function": [],
                 "latch": {"states": ["IQ", "IQN"], "enable": "GATE", "data_in": "D"},
                 "max_load_pf": 0.01},
    "CML_DFF": {"functions": {"Q": "IQ", "Q_N": "IQN"}, "no_function": [],
                "ff": {"states": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
                "max_load_pf": 0.01},
}

# The setup of a latch or flip-flop is taken at the design-point load and
# grows with the load (for the latch 26 ps at 10 fF and 154 ps at 40 fF, for
# the flip-flop -3.9 ps at 1 fF and -2.8 ps at 10 fF, both at tt on schematic
# stand-ins), so their outputs are limited to that load, though their delay
# tables run to the largest.

# Storage groups, each with its clock and data attributes and the setup and
# hold that its data input must have. The latch's enable is active high and
# closes on its fall, the flip-flop's clock takes D on its rise.
STORAGE = {
    "latch": {"noun": "latch", "clock": "enable", "data": "data_in", "checks": ("setup_falling", "hold_falling")},
    "ff": {"noun": "flip-flop", "clock": "clocked_on", "data": "next_state", "checks": ("setup_rising", "hold_rising")},
}

# Cells of make lib, each drawn and extracted. This list alone chooses what
# quelm.characterise runs and what the Liberty and the Verilog delays hold.
CELLS = {name: KNOWN[name] for name in ["CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF"]}

# Table templates of the characterised arcs and constraints
DELAY_TEMPLATE = "quelm_delay_5x5"
ENERGY_TEMPLATE = "quelm_energy_5x5"
CONSTRAINT_TEMPLATE = "quelm_constraint_3x3"

# Timing types of the arcs into an output. The constraints of an input take
# the types of their cell's storage group.
ARC_TYPES = ("combinational", "rising_edge")

# Supply ports
POWER = "VDD"
GROUND = "VSS"


class LibertyError(Exception):
    """A view that cannot give a Liberty"""


def percent(value):
    """Format a threshold in percent with 4 decimals"""
    return f"{value:.4f}"


def thresholds(vdd):
    """Return the library thresholds in percent, each in the frame that signoff reads it in.

    signoff's arcs check reads the input delay threshold as a share of the
    input's 0.4 V swing, the output delay threshold as a share of VDD, and the
    slew thresholds as shares of each edge's own swing. Both delay thresholds
    then name VDD - 200 mV.
    """
    vdd = Decimal(str(vdd))
    if not vdd.is_finite() or vdd <= DELAY_BELOW_VDD:
        raise LibertyError(f"VDD {vdd} V does not lie above the delay threshold, {DELAY_BELOW_VDD} V below it")
    input_delay = 100 * (INPUT_SWING_V - DELAY_BELOW_VDD) / INPUT_SWING_V
    output_delay = 100 * (vdd - DELAY_BELOW_VDD) / vdd
    return {
        "input_threshold_pct_rise": input_delay,
        "input_threshold_pct_fall": input_delay,
        "output_threshold_pct_rise": output_delay,
        "output_threshold_pct_fall": output_delay,
        "slew_lower_threshold_pct_rise": SLEW_LOWER_PCT,
        "slew_lower_threshold_pct_fall": SLEW_LOWER_PCT,
        "slew_upper_threshold_pct_rise": SLEW_UPPER_PCT,
        "slew_upper_threshold_pct_fall": SLEW_UPPER_PCT,
    }


def threshold_notes():
    """Return the Liberty comment that names the frame of each threshold"""
    return [
        "  /* Each threshold is written in the frame in which signoff's arcs check reads it.",
        "     The input delay threshold is a share of the 0.4 V swing between the input's",
        "     configured levels, VDD - 400 mV and VDD. The output delay threshold is a share",
        "     of VDD. Both name VDD - 200 mV. The slew thresholds are shares of each edge's",
        "     own swing, from the level before the edge to the level after it, VDD - 320 mV",
        "     and VDD - 80 mV for a full 0.4 V edge. */",
    ]


def lef_size(path, cell):
    """Return (width, height) in um of a macro's SIZE"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: LEF of {cell} not found")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: LEF cannot be read ({error})")

    # Find the macro and its SIZE statement
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise LibertyError(f"{path}: no MACRO {cell} with its END")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise LibertyError(f"{path}: MACRO {cell} has {len(sizes)} SIZE statements, expected one")
    try:
        width, height = (Decimal(value) for value in sizes[0])
    except InvalidOperation:
        raise LibertyError(f"{path}: garbled SIZE {sizes[0][0]} BY {sizes[0][1]} of {cell}")
    if not (width.is_finite() and height.is_finite()) or width <= 0 or height <= 0:
        raise LibertyError(f"{path}: SIZE {width} BY {height} of {cell} is not positive")
    return width, height


def number(value):
    """Format a Decimal without trailing zeros"""
    return format(value.normalize(), "f")


def cell_view(name, lef_dir, cells_dir):
    """Return the area and pins of one cell from its LEF and schematic"""
    width, height = lef_size(Path(lef_dir) / f"{name}.lef", name)
    cdl = Path(cells_dir) / name / f"{name}.cdl"
    try:
        ports, directions = cell_ports(cdl, name)
    except LefError as error:
        raise LibertyError(str(error))

    # Require both supplies
    for supply in (POWER, GROUND):
        if supply not in ports:
            raise LibertyError(f"{cdl}: {name} has no {supply} port")

    # Match functions with the schematic
    entry = CELLS[name]
    pins = []
    for port in ports:
        if port in (POWER, GROUND):
            continue
        direction = {"I": "input", "O": "output", "B": "inout"}[directions[port]]
        function = entry["functions"].get(port)
        if direction == "output" and function is None and port not in entry["no_function"]:
            raise LibertyError(f"{name}: output {port} has no function in quelm.liberty")
        if direction != "output" and (function is not None or port in entry["no_function"]):
            raise LibertyError(f"{name}: {port} is an {direction} in {cdl}, "
                               f"but quelm.liberty lists it as an output")
        pins.append({"name": port, "direction": direction, "function": function})

    # Find the latch or flip-flop that holds the state, at most one
    inputs = {pin["name"] for pin in pins if pin["direction"] == "input"}
    kinds = [kind for kind in STORAGE if kind in entry]
    if len(kinds) > 1:
        raise LibertyError(f"{name}: quelm.liberty gives it both a latch and a flip-flop")
    storage = dict(entry[kinds[0]], kind=kinds[0]) if kinds else None
    states = set(storage["states"]) if storage else set()

    # Check that functions read inputs and the stored states only
    for output, function in entry["functions"].items():
        if output not in {pin["name"] for pin in pins}:
            raise LibertyError(f"{name}: quelm.liberty gives a function to {output}, "
                               f"which is no pin in {cdl}")
        for variable in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function):
            if variable not in inputs | states:
                raise LibertyError(f"{name}: function of {output} reads {variable}, "
                                   f"which is no input in {cdl}")

    # Check that the latch or flip-flop is clocked and fed by inputs
    if storage:
        kind = STORAGE[storage["kind"]]
        for key in (kind["clock"], kind["data"]):
            for variable in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", storage[key]):
                if variable not in inputs:
                    raise LibertyError(f"{name}: the {key} of its {kind['noun']} reads {variable}, "
                                       f"which is no input in {cdl}")

        # Refuse an inverted or combined clock, whose closing edge the setup and hold types would not match
        if storage[kind["clock"]] not in inputs:
            raise LibertyError(f"{name}: the {kind['clock']} of its {kind['noun']} is {storage[kind['clock']]}, "
                               f"not one input pin")

    return {"name": name, "area": width * height, "pins": pins, "storage": storage}


def table_number(value):
    """Format a table value with six significant digits"""
    if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
        raise LibertyError(f"table value {value!r} is not a finite number")
    return f"{value:.6g}"


def index_line(name, values):
    """Return one index of a table or template, which must rise"""
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{name} {list(values)} does not rise")
    return f'{name} ("{", ".join(table_number(value) for value in values)}");'


def table_lines(indent, group, template, values, slews, loads):
    """Return one table group, rows by the first index and columns by the second"""
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{group}: table of {len(values)} rows does not match the {len(slews)} by {len(loads)} grid")
    pad = " " * indent
    lines = [f"{pad}{group} ({template}) {{", f"{pad}  {index_line('index_1', slews)}",
             f"{pad}  {index_line('index_2', loads)}", f"{pad}  values ( \\"]
    for number, row in enumerate(values):
        end = ", \\" if number < len(values) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(table_number(value) for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def template_lines(slews, loads, constraint_slews=None):
    """Return the table templates of the characterised grid, and of the constraints if given"""
    lines = []
    for kind, name, variable in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                                 ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        lines += [f"  {kind} ({name}) {{", f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    {index_line('index_1', slews)}", f"    {index_line('index_2', loads)}", "  }"]
    if constraint_slews is not None:
        lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f"    {index_line('index_1', constraint_slews)}", f"    {index_line('index_2', constraint_slews)}", "  }"]
    return lines


def arc_lines(arc, slews, loads):
    """Return the timing and internal power groups of one arc into an output pin"""
    kind = arc.get("type", "combinational")
    if kind not in ARC_TYPES:
        raise LibertyError(f"arc from {arc['related_pin']} has the timing type {kind}, not one of {', '.join(ARC_TYPES)}")
    lines = ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
             f"        timing_sense : {arc['sense']};", f"        timing_type : {kind};"]
    for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table_lines(8, group, DELAY_TEMPLATE, arc[group], slews, loads)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related_pin"]}";']
    for group in ("rise_power", "fall_power"):
        lines += table_lines(8, group, ENERGY_TEMPLATE, arc[group], slews, loads)
    lines.append("      }")
    return lines


def constraint_lines(constraint, constraint_slews, checks):
    """Return the timing group of one setup or hold of an input pin, rows by its own slew"""
    kind = constraint["type"]
    if kind not in checks:
        raise LibertyError(f"constraint against {constraint['related_pin']} has the timing type {kind}, "
                           f"not one of {', '.join(checks)}")
    lines = ["      timing () {", f'        related_pin : "{constraint["related_pin"]}";', f"        timing_type : {kind};"]
    for group in ("rise_constraint", "fall_constraint"):
        lines += table_lines(8, group, CONSTRAINT_TEMPLATE, constraint[group], constraint_slews, constraint_slews)
    lines.append("      }")
    return lines


def storage_lines(storage):
    """Return the latch or ff group of a cell"""
    kind = STORAGE[storage["kind"]]
    first, second = storage["states"]
    return [f"    {storage['kind']} ({first}, {second}) {{", f'      {kind["clock"]} : "{storage[kind["clock"]]}";',
            f'      {kind["data"]} : "{storage[kind["data"]]}";', "    }"]


def format_liberty(corner, cells, command, data):
    """Return the Liberty text of one corner from the characterised data"""
    settings = CORNERS[corner]
    library = settings["library"]
    vdd = number(settings["vdd"])
    temperature = settings["temperature"]
    slews, loads = data["slews"], data["loads"]
    about = [
        f"/* Quelm MCML cells at corner {corner}, {settings['about']}.",
        "   Characterised by quelm.characterise on the netlists of signoff extract, with VBN",
        "   fed by CML_BIAS and 100 uA. Input slews run from a CML_BUF_X4 edge into one input",
        "   to a CML_BUF_X1 edge into 40 fF, loads from one CML_BUF_X1 input (1 fF) to the",
        "   CML_BUF_X4 design-point load (40 fF). Leakage is the static supply power, which for",
        "   a current-mode cell is VDD times its tail current. CML_BIAS draws nothing from VDD,",
        "   its datasheet states the power that IREF delivers into it.",
    ]

    # Add the characteriser's notes on the cells written, such as how setup and hold were taken
    about += [f"   {note}" for cell in cells for note in data["cells"].get(cell["name"], {}).get("notes", [])]
    about[-1] += " */"
    lines = [
        f"/* Written by {command} */",
        *about,
        "",
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, pf);",
        "",
        "  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {temperature};",
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {temperature};",
        "  }",
        f"  default_operating_conditions : {library};",
        f"  voltage_map ({POWER}, {vdd});",
        f"  voltage_map ({GROUND}, 0);",
        "",
        *threshold_notes(),
    ]
    for key, value in thresholds(settings["vdd"]).items():
        lines.append(f"  {key} : {percent(value)};")
    lines.append("  slew_derate_from_library : 1;")
    lines.append("")

    # Write the constraint template only for a library that holds constraints
    constrained = any(data["cells"].get(cell["name"], {}).get("constraints") for cell in cells)
    if constrained and "constraint_slews" not in data:
        raise LibertyError("the characterised data holds constraints but no constraint_slews")
    lines += template_lines(slews, loads, data["constraint_slews"] if constrained else None)

    # One group per cell
    for cell in cells:
        measured = data["cells"].get(cell["name"])
        if measured is None:
            raise LibertyError(f"{cell['name']}: the characterised data holds no such cell")
        lines.append("")
        lines.append(f"  cell ({cell['name']}) {{")
        lines.append(f"    area : {number(cell['area'])};")
        lines.append(f"    cell_leakage_power : {table_number(measured['cell_leakage'])};")
        for when, value in measured["leakage"].items():
            lines += ["    leakage_power () {", f"      value : {table_number(value)};",
                      f'      when : "{when}";', "    }"]
        for supply, kind in ((POWER, "primary_power"), (GROUND, "primary_ground")):
            lines.append(f"    pg_pin ({supply}) {{")
            lines.append(f"      voltage_name : {supply};")
            lines.append(f"      pg_type : {kind};")
            lines.append("    }")
        storage = cell["storage"]
        if storage:
            lines += storage_lines(storage)
        constraints = measured.get("constraints", {})
        if constraints and not storage:
            raise LibertyError(f"{cell['name']}: the characterised data gives constraints to a cell without a latch or flip-flop")
        for pin in cell["pins"]:
            lines.append(f"    pin ({pin['name']}) {{")
            lines.append(f"      direction : {pin['direction']};")
            if pin["direction"] != "output":
                if pin["name"] not in measured["capacitance"]:
                    raise LibertyError(f"{cell['name']}: no measured capacitance of input {pin['name']}")
                lines.append(f"      capacitance : {table_number(measured['capacitance'][pin['name']])};")
            if pin["function"] is not None:
                lines.append(f'      function : "{pin["function"]}";')
                lines.append(f"      max_capacitance : {table_number(KNOWN[cell['name']].get('max_load_pf', max(loads)))};")
            lines.append(f"      related_power_pin : {POWER};")
            lines.append(f"      related_ground_pin : {GROUND};")
            if pin["function"] is not None:
                if not measured["arcs"].get(pin["name"]):
                    raise LibertyError(f"{cell['name']}: no characterised arc into output {pin['name']}")
                for arc in measured["arcs"][pin["name"]]:
                    lines += arc_lines(arc, slews, loads)
            for constraint in constraints.get(pin["name"], []):
                if pin["direction"] != "input":
                    raise LibertyError(f"{cell['name']}: the characterised data gives a constraint to {pin['name']}, which is no input")
                clock = storage[STORAGE[storage["kind"]]["clock"]]
                if constraint["related_pin"] != clock:
                    raise LibertyError(f"{cell['name']}: the characterised data times {pin['name']} against "
                                       f"{constraint['related_pin']}, not against the clock {clock}")
                lines += constraint_lines(constraint, data["constraint_slews"], STORAGE[storage["kind"]]["checks"])
            lines.append("    }")

        # Refuse a latch or flip-flop whose data input lacks its setup or hold on the closing edge
        if storage:
            kind = STORAGE[storage["kind"]]
            data_in = storage[kind["data"]]
            kinds = sorted(constraint["type"] for constraint in constraints.get(data_in, []))
            if kinds != sorted(kind["checks"]):
                raise LibertyError(f"{cell['name']}: the data input {data_in} has the constraints {kinds}, "
                                   f"not {', '.join(sorted(kind['checks']))}")
            unknown = sorted(set(constraints) - {pin["name"] for pin in cell["pins"]})
            if unknown:
                raise LibertyError(f"{cell['name']}: the characterised data gives constraints to {', '.join(unknown)}, which are no pins")
        lines.append("  }")

    lines.append("}")
    return "\n".join(lines) + "\n"


def write_liberty(corner, output, lef_dir, cells_dir, command, data):
    """Write the Liberty of one corner from characterised data and return its cells"""
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    cells = [cell_view(name, lef_dir, cells_dir) for name in CELLS]
    text = format_liberty(corner, cells, command, data)

    # Write only a complete file
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text, encoding="utf-8")
    return cells
