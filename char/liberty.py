# Liberty writer

import re
from pathlib import Path

from . import decks
from .cells import data_pins, flop_async
from .constraints import SLEWS_NS as CONSTRAINT_SLEWS_NS

ROOT = Path(__file__).resolve().parent.parent


def lef_area(cell, folder=ROOT / "lef"):
    """Width, height and area of a cell from its LEF SIZE"""
    text = (Path(folder) / f"{cell}.lef").read_text()
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise ValueError(f"{folder}/{cell}.lef: no SIZE")
    width, height = float(match.group(1)), float(match.group(2))
    return width, height, width * height


def table(name, template, values):
    rows = ", \\\n".join('            "' + ", ".join(f"{value:.5g}" for value in row) + '"' for row in values)
    return f"""        {name} ({template}) {{
          values ( \\
{rows} \\
          );
        }}
"""


def index_line():
    slews = ", ".join(f"{value:g}" for value in decks.SLEWS_NS)
    loads = ", ".join(f"{value * 1e-3:g}" for value in decks.LOADS_FF)
    return slews, loads


def grid(points, figure, scale):
    return [[points[(i, j)][figure] * scale for j in range(len(decks.LOADS_FF))] for i in range(len(decks.SLEWS_NS))]


def energy_grid(points, figure, vdd):
    """Internal energy of one output edge, in pJ

    A power tool adds half of C VDD squared for every edge of a net. A CSL
    output is charged by its steered source current instead, so that share
    comes off the supply energy that the edge draws beyond the static power.
    """
    return [[(points[(i, j)][figure] - 0.5 * load * 1e-15 * vdd ** 2) * 1e12 for j, load in enumerate(decks.LOADS_FF)]
            for i in range(len(decks.SLEWS_NS))]


def when(inputs, state):
    terms = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(inputs, state)]
    return "&".join(terms)


def flop_timing(cell, points):
    """Clock to Q arcs of a flip-flop's output, and its clear or preset arc"""
    clock = cell["ff"]["clocked_on"]
    pin, kind = flop_async(cell)
    text = f"""      timing () {{
        related_pin : "{clock}";
        timing_sense : non_unate;
        timing_type : rising_edge;
"""
    text += table("cell_rise", "csl_delay", grid(points, "rise_delay", 1e9))
    text += table("rise_transition", "csl_delay", grid(points, "rise_slew", 1e9))
    text += table("cell_fall", "csl_delay", grid(points, "fall_delay", 1e9))
    text += table("fall_transition", "csl_delay", grid(points, "fall_slew", 1e9))
    text += "      }\n"
    if kind:
        sense, edge = ("positive_unate", "fall") if kind == "clear" else ("negative_unate", "rise")
        text += f"""      timing () {{
        related_pin : "{pin}";
        timing_sense : {sense};
        timing_type : {kind};
"""
        text += table(f"cell_{edge}", "csl_delay", grid(points, f"{kind}_delay", 1e9))
        text += table(f"{edge}_transition", "csl_delay", grid(points, f"{kind}_slew", 1e9))
        text += "      }\n"
    return text


def worst_table(tables, names, edge):
    """The larger value at each point of the tables of the named cases at one edge

    An enable's setup and hold are taken with Q low and with Q high, and the
    Liberty holds the larger of the two.
    """
    found = []
    for name in names:
        if (name, edge) not in tables:
            raise ValueError(f"no {name} table for the pin {'rising' if edge == 'rise' else 'falling'}")
        found.append(tables[(name, edge)])
    return {index: max(values[index] for values in found) for index in found[0]}


def constraint_timing(cell, tables, pin="D"):
    """Setup and hold groups of a flip-flop's data or enable pin, the pin rising and falling in each"""
    prefix = "" if pin == "D" else "enable_"
    text = ""
    for kind in ("setup", "hold"):
        text += f"""      timing () {{
        related_pin : "{cell['ff']['clocked_on']}";
        timing_type : {kind}_rising;
"""
        for edge in ("rise", "fall"):
            names = [prefix + kind] + ([prefix + kind + "_high"] if prefix else [])
            values = worst_table(tables, names, edge)
            size = len(CONSTRAINT_SLEWS_NS)
            text += table(f"{edge}_constraint", "csl_constraint",
                          [[values[(i, j)] for j in range(size)] for i in range(size)])
        text += "      }\n"
    return text


def pulse_widths(tables, kind):
    """A least pulse width at each slew, the wider of the two Q edges"""
    edges = [values for (name, _), values in tables.items() if name == kind]
    if not edges:
        raise ValueError(f"no {kind} table")
    return [[max(values[(i,)] for values in edges) for i in range(len(CONSTRAINT_SLEWS_NS))]]


def clock_timing(cell, tables):
    """Least CLK high (rise_constraint) and low (fall_constraint) pulse widths"""
    clock = cell["ff"]["clocked_on"]
    return (f"""      timing () {{
        related_pin : "{clock}";
        timing_type : min_pulse_width;
"""
            + table("rise_constraint", "csl_pulse", pulse_widths(tables, "clk_high"))
            + table("fall_constraint", "csl_pulse", pulse_widths(tables, "clk_low"))
            + "      }\n")


def async_timing(cell, tables):
    """Recovery and removal of the clear or preset pin against CLK, and its least low pulse"""
    clock = cell["ff"]["clocked_on"]
    clear, kind = flop_async(cell)
    text = ""
    for check in ("recovery", "removal"):
        values = tables[(check, "rise")]
        size = len(CONSTRAINT_SLEWS_NS)
        text += f"""      timing () {{
        related_pin : "{clock}";
        timing_type : {check}_rising;
"""
        text += table("rise_constraint", "csl_constraint",
                      [[values[(i, j)] for j in range(size)] for i in range(size)])
        text += "      }\n"
    text += f"""      timing () {{
        related_pin : "{clear}";
        timing_type : min_pulse_width;
"""
    text += table("fall_constraint", "csl_pulse",
                  pulse_widths(tables, "reset_low" if kind == "clear" else "set_low"))
    text += "      }\n"
    return text


def cell_group(cell, figures, corner, fingerprint, lef_folder):
    """One cell's group, from its figures at one corner"""
    vdd = corner["vdd"]
    _, _, area = lef_area(cell["name"], lef_folder)
    static = figures["static"]
    leakage = {state: current * vdd * 1e9 for state, current in static.items()}
    average = sum(leakage.values()) / len(leakage)
    units = cell["units"]
    if cell["name"] == "csl_bias":
        static_note = "MP_BIAS's copy of IREF times VDD; IREF itself enters through its own pin"
    elif units:
        static_note = (f"the supply current of {units} unit current{'s' if units != 1 else ''} of "
                       f"{corner['iunit'] * 1e6:g} uA times VDD, drawn in every state; no leakage")
    else:
        static_note = "gate leakage alone, because the cell has no stage"
    text = f"""  cell ({cell['name']}) {{
    /* netlist sha256 {fingerprint} */
    /* static power: {static_note} */
    area : {area:.4f};
    cell_leakage_power : {average:.5g};
"""
    if cell["inputs"]:
        for state, value in sorted(leakage.items()):
            text += f"""    leakage_power () {{
      value : {value:.5g};
      when : "{when(cell['inputs'], state)}";
    }}
"""
    if cell["ff"]:
        ff = cell["ff"]
        text += f"""    ff (IQ, IQN) {{
      clocked_on : "{ff['clocked_on']}";
      next_state : "{ff['next_state']}";
"""
        for kind in ("clear", "preset"):
            if kind in ff:
                text += f'      {kind} : "{ff[kind]}";\n'
        text += "    }\n"
    for pin in cell["pins"]:
        direction = {"I": "input", "O": "output", "B": "inout"}[cell["directions"][pin]]
        text += f"    pin ({pin}) {{\n      direction : {direction};\n"
        if pin in figures["capacitance"]:
            rise, fall = figures["capacitance"][pin]
            text += (f"      capacitance : {(rise + fall) / 2 * 1e12:.5g};\n"
                     f"      rise_capacitance : {rise * 1e12:.5g};\n      fall_capacitance : {fall * 1e12:.5g};\n")
        if cell["ff"] and pin == cell["ff"]["clocked_on"]:
            text += "      clock : true;\n"
        if pin in cell["function"]:
            text += f'      function : "{cell["function"][pin]}";\n'
        if cell["ff"] and pin in cell["function"]:
            text += flop_timing(cell, figures["flop"])
        if cell["ff"] and pin in data_pins(cell):
            text += constraint_timing(cell, figures["constraints"], pin)
        if cell["ff"] and pin == cell["ff"]["clocked_on"]:
            text += clock_timing(cell, figures["constraints"])
        if cell["ff"] and pin == flop_async(cell)[0]:
            text += async_timing(cell, figures["constraints"])
        for arc in cell["arcs"]:
            source, output, sense, _ = arc
            if output != pin:
                continue
            points = figures["arcs"][source]
            first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
            delay = {first: "delay1", second: "delay2"}
            slew = {first: "slew1", second: "slew2"}
            energy = {first: "energy1", second: "energy2"}
            text += f"""      timing () {{
        related_pin : "{source}";
        timing_sense : {sense};
        timing_type : combinational;
"""
            text += table("cell_rise", "csl_delay", grid(points, delay["rise"], 1e9))
            text += table("rise_transition", "csl_delay", grid(points, slew["rise"], 1e9))
            text += table("cell_fall", "csl_delay", grid(points, delay["fall"], 1e9))
            text += table("fall_transition", "csl_delay", grid(points, slew["fall"], 1e9))
            text += "      }\n"
            text += f"""      internal_power () {{
        related_pin : "{source}";
"""
            text += table("rise_power", "csl_energy", energy_grid(points, energy["rise"], vdd))
            text += table("fall_power", "csl_energy", energy_grid(points, energy["fall"], vdd))
            text += "      }\n"
        text += "    }\n"
    text += "  }\n"
    return text


def library(corner, groups, generator):
    """A whole Liberty file of one corner"""
    name = f"skelvo_csl_{corner['name']}"
    slews, loads = index_line()
    constraint_slews = ", ".join(f"{value:g}" for value in CONSTRAINT_SLEWS_NS)
    vol, voh = corner["vol"], corner["voh"]
    return f"""/* {name}: generated by {generator} from ngspice runs on the netlists of
   signoff extract. Do not edit; run make lib.

   Thresholds are shares of the CSL swing of this corner, from csl_vol
   {vol:g} V to csl_voh {voh:g} V, not of VDD: every input was ramped between
   those two levels by a straight ramp. Every output was measured on the
   swing it settles to, which is within a few mV of the same levels.
   Delays are taken at 50 %, slews from 20 to 80 %.

   Every cell was simulated with csl_bias on an ideal IREF of the unit
   current ({corner['iunit'] * 1e6:g} uA) feeding VBP, so each figure holds for that IREF.
   A CSL stage draws its unit current in every state, so the leakage
   figures are the static power of the stages, current times VDD.
   Internal energies are what an output edge draws from VDD beyond that
   static power, less half of the load's C VDD squared, which a power tool
   adds for every edge of a net. */
library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : {corner['vdd']:g};
  nom_temperature : {corner['temp']:g};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : {decks.SLEWS_NS[-1]:g};
  operating_conditions ({name}) {{
    process : 1;
    voltage : {corner['vdd']:g};
    temperature : {corner['temp']:g};
  }}
  default_operating_conditions : {name};
  lu_table_template (csl_delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template (csl_constraint) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("{constraint_slews}");
    index_2 ("{constraint_slews}");
  }}
  lu_table_template (csl_pulse) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{constraint_slews}");
  }}
  power_lut_template (csl_energy) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
{''.join(groups)}}}
"""
