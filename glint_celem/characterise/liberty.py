"""Liberty writer in the kit's style"""

from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.deck import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PIN_POWER_TEMPLATE = "PIN_POWER_7x1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "PULSE_WIDTH_4"
COMMAND = "python3 -m glint_celem.characterise"


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def percent(share):
    return number(share * 100)


def index(values):
    return ", ".join(number(value) for value in values)


def table(lines, indent, kind, template, slews, loads, rows):
    pad = " " * indent
    lines.append(f"{pad}{kind} ({template}) {{")
    lines.append(f"{pad}  index_1 (\"{index(slews)}\");")
    lines.append(f"{pad}  index_2 (\"{index(loads)}\");")
    lines.append(f"{pad}  values ( \\")
    for position, row in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f"{pad}    \"{index(row)}\"{end}")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def one_axis(lines, indent, kind, template, slews, values):
    pad = " " * indent
    lines += [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 (\"{index(slews)}\");",
              f"{pad}  values (\"{index(values)}\");", f"{pad}}}"]


def header(corner, slews, loads, options, constraint_slews=None, pulse_slews=None, pin_power=False):
    name = corner.library
    lines = [
        f"/* {name} holds the glint-celem cells at corner {corner.name} ({corner.models}, "
        f"{number(corner.vdd)} V, {number(corner.temp)} C).",
        f"   Written by {COMMAND}, which rebuilds this file alone with --corner {corner.name}{options},",
        "   from the netlists that signoff extract writes.",
        "",
        "   Internal energy is the energy that VDD gives over the transition, less the leakage over its",
        "   window and, on a rising output, less the load's C*VDD^2; nothing is taken off a falling",
        "   output. An output's table so holds the whole supply energy of a transition, the input's",
        "   own share included. An input pin's table holds the energy of that pin moving while the",
        "   output stays still, and applies only in the state that its when names.",
        "",
        "   Leakage is the power that every source delivers in the state, VDD and each input held high,",
        "   because the inputs feed the gates' tunnelling current. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        f"  default_max_capacitance : {number(loads[-1])};",
        f"  default_max_transition : {number(slews[-1])};",
        "  default_output_pin_cap : 0;",
        f"  input_threshold_pct_fall : {percent(DELAY_THRESHOLD)};",
        f"  input_threshold_pct_rise : {percent(DELAY_THRESHOLD)};",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  output_threshold_pct_fall : {percent(DELAY_THRESHOLD)};",
        f"  output_threshold_pct_rise : {percent(DELAY_THRESHOLD)};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {percent(SLEW_LOW)};",
        f"  slew_lower_threshold_pct_rise : {percent(SLEW_LOW)};",
        f"  slew_upper_threshold_pct_fall : {percent(SLEW_HIGH)};",
        f"  slew_upper_threshold_pct_rise : {percent(SLEW_HIGH)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{index(slews)}\");",
        f"    index_2 (\"{index(loads)}\");",
        "  }",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{index(slews)}\");",
        f"    index_2 (\"{index(loads)}\");",
        "  }",
    ]

    # One-axis templates of input energy and pulse width, where a cell has them
    if pin_power:
        lines += [
            f"  power_lut_template ({PIN_POWER_TEMPLATE}) {{",
            "    variable_1 : input_transition_time;",
            f"    index_1 (\"{index(slews)}\");",
            "  }",
        ]
    if pulse_slews:
        lines += [
            f"  lu_table_template ({PULSE_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            f"    index_1 (\"{index(pulse_slews)}\");",
            "  }",
        ]

    # Constraint template, where a cell has setup or hold
    if constraint_slews:
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f"    index_1 (\"{index(constraint_slews)}\");",
            f"    index_2 (\"{index(constraint_slews)}\");",
            "  }",
        ]
    return lines


def statetable(lines, state):
    opening = f"    statetable (\"{state['inputs']}\", \"{state['node']}\") {{"
    lines.append(opening)
    start = "      table : \""
    rows = state["rows"]
    for position, row in enumerate(rows):
        lead = start if position == 0 else " " * len(start)
        end = " ,\\" if position < len(rows) - 1 else " \";"
        lines.append(f"{lead}{row}{end}")
    lines.append("    }")


def cell_lines(figures):
    cell = figures.cell
    slews, loads = figures.slews, figures.loads
    if (cell.state_function is None) == (cell.function is None):
        raise CharacteriseError(f"{cell.name}: give either a function or a statetable with a state_function")
    gating = cell.clock_gating or {}
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if gating:
        lines.append(f"    clock_gating_integrated_cell : \"{gating['kind']}\";")
    if cell.dont_use:
        lines.append("    dont_use : true;")

    # Leakage of each state, and their mean
    powers = [power for _when, power in figures.leakage]
    lines.append(f"    cell_leakage_power : {number(sum(powers) / len(powers))};")
    for when, power in figures.leakage:
        lines += ["    leakage_power () {", f"      value : {number(power)};", f"      when : \"{when}\";", "    }"]

    # State and the internal nodes that hold it
    if cell.state_function is not None:
        if not cell.statetable:
            raise CharacteriseError(f"{cell.name}: a state_function needs a statetable")
        statetable(lines, cell.statetable)
        for node in cell.nodes:
            lines += [f"    pin ({node}) {{", "      direction : \"internal\";", f"      internal_node : \"{node}\";",
                      "    }"]

    # Output with its arcs and internal power, where a clear or preset arc has one edge
    lines += [f"    pin ({cell.output}) {{"]
    if gating:
        lines.append("      clock_gate_out_pin : true;")
    lines += ["      direction : \"output\";",
              f"      min_capacitance : {number(loads[0])};", f"      max_capacitance : {number(loads[-1])};"]
    if cell.state_function is not None:
        lines.append(f"      state_function : \"{cell.state_function}\";")
    else:
        lines.append(f"      function : \"{cell.function}\";")
    for arc in figures.arcs:
        groups = [(None, None, arc.sense, arc.rise, arc.fall)]
        groups += [(item.when, item.sdf_cond, item.sense, item.rise, item.fall) for item in arc.conditions]
        for when, sdf_cond, sense, rise, fall in groups:
            lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";"]
            if sdf_cond is not None:
                lines.append(f"        sdf_cond : \"{sdf_cond}\";")
            lines += [f"        timing_sense : {sense};", f"        timing_type : {arc.timing_type};"]
            if when is not None:
                lines.append(f"        when : \"{when}\";")
            for kind, rows, field in (("cell_rise", rise, "delay"), ("rise_transition", rise, "slew"),
                                      ("cell_fall", fall, "delay"), ("fall_transition", fall, "slew")):
                if rows is not None:
                    values = [[getattr(point, field) for point in row] for row in rows]
                    table(lines, 8, kind, DELAY_TEMPLATE, slews, loads, values)
            lines.append("      }")

    # One internal power group per pin and condition, whose rise and fall may come from two arcs
    powers = {}
    for arc in figures.arcs:
        groups = [(None, arc.rise, arc.fall)] + [(item.when, item.rise, item.fall) for item in arc.conditions]
        for when, rise, fall in groups:
            entry = powers.setdefault((arc.pin, when), {"rise_power": None, "fall_power": None})
            for kind, rows in (("rise_power", rise), ("fall_power", fall)):
                if rows is not None:
                    if entry[kind] is not None:
                        shown = f" when {when}" if when else ""
                        raise CharacteriseError(f"{cell.name}: two arcs from {arc.pin}{shown} give a {kind}")
                    entry[kind] = rows
    for (pin, when), entry in powers.items():
        lines += ["      internal_power () {", f"        related_pin : \"{pin}\";"]
        if when is not None:
            lines.append(f"        when : \"{when}\";")
        for kind, rows in entry.items():
            if rows is not None:
                values = [[point.energy for point in row] for row in rows]
                table(lines, 8, kind, POWER_TEMPLATE, slews, loads, values)
        lines.append("      }")
    lines.append("    }")

    # Inputs, with the clock gate's roles and each constraint against the related pin. A pin that
    # clocks a constraint or has a pulse width is a clock.
    clocks = {item.related for item in figures.constraints} | {item.pin for item in figures.pulse_widths}
    for pin in cell.inputs:
        rise, fall = figures.capacitance[pin]
        lines += [f"    pin ({pin}) {{"]
        if gating.get("clock") == pin or pin in clocks:
            lines.append("      clock : true;")
        if gating.get("clock") == pin:
            lines.append("      clock_gate_clock_pin : true;")
        if gating.get("enable") == pin:
            lines.append("      clock_gate_enable_pin : true;")
        lines += ["      direction : \"input\";",
                  f"      max_transition : {number(slews[-1])};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        for item in figures.constraints:
            if item.pin == pin:
                lines += ["      timing () {", f"        related_pin : \"{item.related}\";",
                          f"        timing_type : {item.timing_type};"]
                table(lines, 8, "rise_constraint", CONSTRAINT_TEMPLATE, item.slews, item.slews, item.rise)
                table(lines, 8, "fall_constraint", CONSTRAINT_TEMPLATE, item.slews, item.slews, item.fall)
                lines.append("      }")

        # Narrowest high pulse as the rise constraint and low pulse as the fall constraint
        for item in figures.pulse_widths:
            if item.pin == pin:
                lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                          "        timing_type : min_pulse_width;"]
                one_axis(lines, 8, "rise_constraint", PULSE_TEMPLATE, item.slews, item.high)
                one_axis(lines, 8, "fall_constraint", PULSE_TEMPLATE, item.slews, item.low)
                lines.append("      }")

        # Energy of the pin moving while the output stays still, by the pin's own slew
        for item in figures.pin_powers:
            if item.pin == pin:
                lines += ["      internal_power () {", f"        when : \"{item.when}\";"]
                one_axis(lines, 8, "rise_power", PIN_POWER_TEMPLATE, slews, item.rise)
                one_axis(lines, 8, "fall_power", PIN_POWER_TEMPLATE, slews, item.fall)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, figures, options=""):
    """Liberty text of one corner from the figures of its cells; options name a choice of cells."""
    if not figures:
        raise CharacteriseError(f"no cell to write at corner {corner.name}")
    first = figures[0]
    constraint_slews = sorted({item.slews for cell_figures in figures for item in cell_figures.constraints})
    if len(constraint_slews) > 1:
        raise CharacteriseError(f"the cells at corner {corner.name} have constraints on different grids")
    pulse_slews = sorted({item.slews for cell_figures in figures for item in cell_figures.pulse_widths})
    if len(pulse_slews) > 1:
        raise CharacteriseError(f"the cells at corner {corner.name} have pulse widths on different grids")
    grids = {(cell_figures.slews, cell_figures.loads) for cell_figures in figures}
    if len(grids) > 1:
        raise CharacteriseError(f"the cells at corner {corner.name} have tables on different grids")
    pin_power = any(cell_figures.pin_powers for cell_figures in figures)
    lines = header(corner, first.slews, first.loads, options, constraint_slews[0] if constraint_slews else None,
                   pulse_slews[0] if pulse_slews else None, pin_power)
    for cell_figures in figures:
        if cell_figures.corner != corner:
            raise CharacteriseError(f"{cell_figures.cell.name}: figures of corner {cell_figures.corner.name} "
                                    f"in the library of {corner.name}")
        lines += cell_lines(cell_figures)
    lines.append("}")
    return "\n".join(lines) + "\n"
