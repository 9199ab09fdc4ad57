# Stand-in Liberty of the datasheet tests

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Corners with VDD and the tail currents of the case values.csv
CORNERS = {
    "tt": {"library": "quelm_tt_1p20V_25C", "vdd": 1.2, "temperature": 25, "tail_ua": 96.7586, "latch_tail_ua": 95.5165,
           "flip_flop_tail_ua": 96.1186, "r_scale": 1.0},
    "ss": {"library": "quelm_ss_1p08V_125C", "vdd": 1.08, "temperature": 125, "tail_ua": 89.9624, "latch_tail_ua": 88.3531,
           "flip_flop_tail_ua": 89.0412, "r_scale": 1.1},
}

# RC rule of the stand-in tables, no measured figure
LOAD_OHMS = 4139.2
INNER_FARADS = 5e-15
RISE_SLEW_SHARE = 0.20
FALL_SLEW_SHARE = 0.25
TRANSITION_SLEW_SHARE = 0.10
EDGE_ENERGY_PJ = 0.0001

# Table points in ns and pF
SLEWS_NS = [0.01, 0.03, 0.06, 0.1, 0.2]
LOADS_PF = [0.002, 0.005, 0.01, 0.02, 0.04]

# Placeholder input capacitance, the areas of the committed Liberty and that
# of the CML_DFF LEF, 32.16 um by 7.56 um
CAPACITANCE_PF = "0.005"
AREAS = {"CML_BUF_X1": "58.0608", "CML_BIAS": "47.1744", "CML_DLAT": "141.5232", "CML_DFF": "243.1296"}

# Latch rules, no measured figure. GATE to Q is the RC delay plus a share of
# the slew and an offset in ns for each output and edge, and the Q_N rise is
# the slowest. A constraint is linear in the data and the clock slew.
LATCH_SLEWS_NS = [0.01, 0.08, 0.32]
LATCH_CAPACITANCES_PF = {"D": "0.0056", "D_N": "0.0057", "GATE": "0.0121", "GATE_N": "0.0133", "VBN": "0.012"}
LATCH_MAX_LOAD_PF = "0.01"
CLOCK_SLEW_SHARE = 0.30
CLOCK_OFFSETS_NS = {("Q", "cell_rise"): 0.010, ("Q", "cell_fall"): 0.012,
                    ("Q_N", "cell_rise"): 0.014, ("Q_N", "cell_fall"): 0.011}
DATA_SLEW_SHARE = 0.20

# Constraints as (offset, data slew share, clock slew share), the falling D
# setup and the rising D hold the larger
CONSTRAINTS = {
    ("setup_falling", "rise_constraint"): (0.020, 0.10, 0.05),
    ("setup_falling", "fall_constraint"): (0.022, 0.10, 0.05),
    ("hold_falling", "rise_constraint"): (-0.010, 0.05, -0.02),
    ("hold_falling", "fall_constraint"): (-0.012, 0.05, -0.02),
}


# Flip-flop rules, no measured figure. CLK to Q is the RC delay plus a share
# of the slew and an offset in ns for each output and edge, and the Q fall is
# the slowest. Each edge's internal energy is an offset in pJ less half of
# C VDD squared, so that the energy of a cycle is the mean of the offsets.
FLIP_FLOP_CAPACITANCES_PF = {"D": "0.0048", "D_N": "0.0049", "CLK": "0.0262", "CLK_N": "0.0271", "VBN": "0.024"}
FLIP_FLOP_CLOCK_SLEW_SHARE = 0.35
FLIP_FLOP_OFFSETS_NS = {("Q", "cell_rise"): 0.018, ("Q", "cell_fall"): 0.021,
                        ("Q_N", "cell_rise"): 0.016, ("Q_N", "cell_fall"): 0.019}
FLIP_FLOP_ENERGIES_PJ = {("Q", "rise_power"): 0.0004, ("Q", "fall_power"): 0.0002,
                         ("Q_N", "rise_power"): 0.0003, ("Q_N", "fall_power"): 0.0001}

# Flip-flop constraints as (offset, data slew share, clock slew share), the
# rising D setup and the falling D hold the larger
FLIP_FLOP_CONSTRAINTS = {
    ("setup_rising", "rise_constraint"): (0.016, 0.12, 0.04),
    ("setup_rising", "fall_constraint"): (0.013, 0.12, 0.04),
    ("hold_rising", "rise_constraint"): (-0.009, 0.04, -0.03),
    ("hold_rising", "fall_constraint"): (-0.006, 0.04, -0.03),
}


def table(kind, template, rule, indent, digits=6):
    """One 5 by 5 table group from a rule over slew and load in ns and pF"""
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "' + ", ".join(f"{rule(slew, load):.{digits}f}" for load in LOADS_PF) + '"'
                         for slew in SLEWS_NS)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}  index_1 ("{", ".join(map(str, SLEWS_NS))}");\n'
            f'{pad}  index_2 ("{", ".join(map(str, LOADS_PF))}");\n'
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def arc(pin, unate, rise_share, fall_share, r_scale):
    """The timing and internal_power groups of one output"""
    resistance = LOAD_OHMS * r_scale

    # Delay to mid-swing and slew over 20 to 80% of the swing of one RC node
    def delay(share):
        return lambda slew, load: math.log(2) * resistance * (INNER_FARADS + load * 1e-12) * 1e9 + share * slew

    def transition(slew, load):
        return math.log(4) * resistance * (INNER_FARADS + load * 1e-12) * 1e9 + TRANSITION_SLEW_SHARE * slew

    text = (f"    pin ({pin}) {{\n"
            f"      direction : output;\n"
            f'      function : "{"A" if unate == "positive_unate" else "!A"}";\n'
            f"      related_power_pin : VDD;\n"
            f"      related_ground_pin : VSS;\n"
            f"      timing () {{\n"
            f'        related_pin : "A";\n'
            f"        timing_sense : {unate};\n"
            f"        timing_type : combinational;\n")
    text += table("cell_rise", "delay_5x5", delay(rise_share), 8)
    text += table("cell_fall", "delay_5x5", delay(fall_share), 8)
    text += table("rise_transition", "delay_5x5", transition, 8)
    text += table("fall_transition", "delay_5x5", transition, 8)
    text += "      }\n      internal_power () {\n        related_pin : \"A\";\n"
    text += table("rise_power", "energy_5x5", lambda slew, load: EDGE_ENERGY_PJ, 8)
    text += table("fall_power", "energy_5x5", lambda slew, load: EDGE_ENERGY_PJ, 8)
    return text + "      }\n    }\n"


def input_pin(pin, capacitance=CAPACITANCE_PF, inside=""):
    return (f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {capacitance};\n"
            f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n{inside}    }}\n")


def constraint_table(kind, rule, r_scale):
    """One 3 by 3 constraint table over the data slew (rows) and the clock slew"""
    offset, data_share, clock_share = rule
    rows = ", \\\n".join('            "' + ", ".join(f"{r_scale * (offset + data_share * data + clock_share * clock):.6f}"
                                                   for clock in LATCH_SLEWS_NS) + '"'
                          for data in LATCH_SLEWS_NS)
    return (f"        {kind} (constraint_3x3) {{\n"
            f"          values ( \\\n{rows} \\\n          );\n"
            f"        }}\n")


def latch_cell(about):
    """CML_DLAT with its latch group, constraints on D and arcs from D and GATE"""
    resistance = LOAD_OHMS * about["r_scale"]

    def delay(share, offset):
        return lambda slew, load: math.log(2) * resistance * (INNER_FARADS + load * 1e-12) * 1e9 + share * slew + offset

    def transition(slew, load):
        return math.log(4) * resistance * (INNER_FARADS + load * 1e-12) * 1e9 + TRANSITION_SLEW_SHARE * slew

    # Write setup and hold of D against GATE
    timing = ""
    for kind in ("setup_falling", "hold_falling"):
        timing += f'      timing () {{\n        related_pin : "GATE";\n        timing_type : {kind};\n'
        for group in ("rise_constraint", "fall_constraint"):
            timing += constraint_table(group, CONSTRAINTS[(kind, group)], about["r_scale"])
        timing += "      }\n"
    text = (f"  cell (CML_DLAT) {{\n    area : {AREAS['CML_DLAT']};\n"
            f"    cell_leakage_power : {about['vdd'] * about['latch_tail_ua'] * 1000:.1f};\n{supplies()}"
            f'    latch (IQ, IQN) {{\n      enable : "GATE";\n      data_in : "D";\n    }}\n')
    text += input_pin("D", LATCH_CAPACITANCES_PF["D"], timing)
    for pin in ("D_N", "GATE", "GATE_N"):
        text += input_pin(pin, LATCH_CAPACITANCES_PF[pin])

    # Write each output's arcs from D and from the rise of GATE
    for pin, function, sense in (("Q", "IQ", "positive_unate"), ("Q_N", "IQN", "negative_unate")):
        text += (f"    pin ({pin}) {{\n      direction : output;\n      function : \"{function}\";\n"
                 f"      max_capacitance : {LATCH_MAX_LOAD_PF};\n"
                 f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n")
        for related, kind, arc_sense in (("D", "combinational", sense), ("GATE", "rising_edge", "non_unate")):
            text += (f"      timing () {{\n        related_pin : \"{related}\";\n"
                     f"        timing_sense : {arc_sense};\n        timing_type : {kind};\n")
            for group in ("cell_rise", "cell_fall"):
                if related == "GATE":
                    rule = delay(CLOCK_SLEW_SHARE, CLOCK_OFFSETS_NS[(pin, group)])
                else:
                    rule = delay(DATA_SLEW_SHARE, 0.0)
                text += table(group, "delay_5x5", rule, 8)
            text += table("rise_transition", "delay_5x5", transition, 8)
            text += table("fall_transition", "delay_5x5", transition, 8)
            text += f"      }}\n      internal_power () {{\n        related_pin : \"{related}\";\n"
            text += table("rise_power", "energy_5x5", lambda slew, load: EDGE_ENERGY_PJ, 8)
            text += table("fall_power", "energy_5x5", lambda slew, load: EDGE_ENERGY_PJ, 8)
            text += "      }\n"
        text += "    }\n"
    return text + input_pin("VBN", LATCH_CAPACITANCES_PF["VBN"]) + "  }\n"


def flip_flop_cell(about):
    """CML_DFF in the characteriser's form, its ff group, constraints on D and arcs from the rise of CLK"""
    resistance = LOAD_OHMS * about["r_scale"]
    vdd = about["vdd"]

    def delay(offset):
        return lambda slew, load: (math.log(2) * resistance * (INNER_FARADS + load * 1e-12) * 1e9
                                   + FLIP_FLOP_CLOCK_SLEW_SHARE * slew + offset)

    def transition(slew, load):
        return math.log(4) * resistance * (INNER_FARADS + load * 1e-12) * 1e9 + TRANSITION_SLEW_SHARE * slew

    def energy(offset):
        return lambda slew, load: offset - load * vdd ** 2 / 2

    # Write setup and hold of D against CLK
    timing = ""
    for kind in ("setup_rising", "hold_rising"):
        timing += f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {kind};\n'
        for group in ("rise_constraint", "fall_constraint"):
            timing += constraint_table(group, FLIP_FLOP_CONSTRAINTS[(kind, group)], about["r_scale"])
        timing += "      }\n"
    text = (f"  cell (CML_DFF) {{\n    area : {AREAS['CML_DFF']};\n"
            f"    cell_leakage_power : {vdd * 2 * about['flip_flop_tail_ua'] * 1000:.1f};\n{supplies()}"
            f'    ff (IQ, IQN) {{\n      clocked_on : "CLK";\n      next_state : "D";\n    }}\n')
    text += input_pin("D", FLIP_FLOP_CAPACITANCES_PF["D"], timing)
    for pin in ("D_N", "CLK", "CLK_N"):
        text += input_pin(pin, FLIP_FLOP_CAPACITANCES_PF[pin])

    # Write each output's one arc, from the rise of CLK, and its energies
    for pin, function in (("Q", "IQ"), ("Q_N", "IQN")):
        text += (f"    pin ({pin}) {{\n      direction : output;\n      function : \"{function}\";\n"
                 f"      max_capacitance : {LATCH_MAX_LOAD_PF};\n"
                 f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                 f'      timing () {{\n        related_pin : "CLK";\n'
                 f"        timing_sense : non_unate;\n        timing_type : rising_edge;\n")
        text += table("cell_rise", "delay_5x5", delay(FLIP_FLOP_OFFSETS_NS[(pin, "cell_rise")]), 8)
        text += table("rise_transition", "delay_5x5", transition, 8)
        text += table("cell_fall", "delay_5x5", delay(FLIP_FLOP_OFFSETS_NS[(pin, "cell_fall")]), 8)
        text += table("fall_transition", "delay_5x5", transition, 8)
        text += '      }\n      internal_power () {\n        related_pin : "CLK";\n'
        for group in ("rise_power", "fall_power"):
            text += table(group, "energy_5x5", energy(FLIP_FLOP_ENERGIES_PJ[(pin, group)]), 8, digits=7)
        text += "      }\n    }\n"
    return text + input_pin("VBN", FLIP_FLOP_CAPACITANCES_PF["VBN"]) + "  }\n"


def supplies():
    return ("    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
            "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n")


def library(corner):
    about = CORNERS[corner]
    vdd = about["vdd"]
    leakage_nw = vdd * about["tail_ua"] * 1000
    delay = 100 * (vdd - 0.2) / vdd
    lower, upper = 100 * (vdd - 0.32) / vdd, 100 * (vdd - 0.08) / vdd
    template = ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
                f'    index_1 ("{", ".join(map(str, SLEWS_NS))}");\n    index_2 ("{", ".join(map(str, LOADS_PF))}");')
    text = f"""/* Written by python3 tests/cases/datasheet/write_stand_in.py */
/* Stand-in for the characteriser's Liberty at {corner}, a test case of the datasheet.
   Its tables follow an RC rule over the design-point load, and the constraints
   of the latch and the flip-flop a linear rule over the two slews, not a
   simulation. cell_leakage_power is VDD times the tail current of the case
   values.csv, for CML_DFF times both tail currents. */

library ({about['library']}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : {vdd:g};
  nom_temperature : {about['temperature']};
  voltage_map (VDD, {vdd:g});
  voltage_map (VSS, 0);

  input_threshold_pct_rise : {delay:.4f};
  input_threshold_pct_fall : {delay:.4f};
  output_threshold_pct_rise : {delay:.4f};
  output_threshold_pct_fall : {delay:.4f};
  slew_lower_threshold_pct_rise : {lower:.4f};
  slew_lower_threshold_pct_fall : {lower:.4f};
  slew_upper_threshold_pct_rise : {upper:.4f};
  slew_upper_threshold_pct_fall : {upper:.4f};

  lu_table_template (delay_5x5) {{
    {template}
  }}
  power_lut_template (energy_5x5) {{
    {template.replace("input_net_transition", "input_transition_time")}
  }}
  lu_table_template (constraint_3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{", ".join(map(str, LATCH_SLEWS_NS))}");
    index_2 ("{", ".join(map(str, LATCH_SLEWS_NS))}");
  }}

  cell (CML_BUF_X1) {{
    area : {AREAS['CML_BUF_X1']};
    cell_leakage_power : {leakage_nw:.1f};
{supplies()}{input_pin("A")}{input_pin("A_N")}"""
    text += arc("X", "positive_unate", RISE_SLEW_SHARE, FALL_SLEW_SHARE, about["r_scale"])
    text += arc("X_N", "negative_unate", FALL_SLEW_SHARE, RISE_SLEW_SHARE, about["r_scale"])
    text += input_pin("VBN")
    text += f"""  }}

  cell (CML_BIAS) {{
    area : {AREAS['CML_BIAS']};
{supplies()}{input_pin("IREF")}    pin (VBN) {{
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }}
  }}

"""
    return text + latch_cell(about) + "\n" + flip_flop_cell(about) + "}\n"


def main():
    # Write one library per corner beside this script
    for corner, about in CORNERS.items():
        path = HERE / "lib" / f"{about['library']}.lib"
        path.parent.mkdir(exist_ok=True)
        path.write_text(library(corner), encoding="utf-8")
        print(f"stand-in: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
