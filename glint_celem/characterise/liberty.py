"""Liberty writer in the kit's style"""

from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.deck import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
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


def header(corner, slews, loads, options, constraint_slews=None):
    name = corner.library
    lines = [
        f"/* {name} holds the glint-celem cells at corner {corner.name} ({corner.models}, "
        f"{number(corner.vdd)} V, {number(corner.temp)} C).",
        f"   Written by {COMMAND}, which rebuilds this file alone with --corner {corner.name}{options},",
        "   from the netlists that signoff extract writes. */",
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

    # Leakage of each state, and their mean
    powers = [power for _when, power in figures.leakage]
    lines.append(f"    cell_leakage_power : {number(sum(powers) / len(powers))};")
    for when, power in figures.leakage:
        lines += ["    leakage_power () {", f"      value : {number(power)};", f"      when : \"{when}\";", "    }"]

    # State and the internal node that holds it
    if cell.state_function is not None:
        if not cell.statetable:
            raise CharacteriseError(f"{cell.name}: a state_function needs a statetable")
        statetable(lines, cell.statetable)
        node = cell.statetable["node"]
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
        lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";",
                  f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
        for kind, rows, field in (("cell_rise", arc.rise, "delay"), ("rise_transition", arc.rise, "slew"),
                                  ("cell_fall", arc.fall, "delay"), ("fall_transition", arc.fall, "slew")):
            if rows is not None:
                values = [[getattr(point, field) for point in row] for row in rows]
                table(lines, 8, kind, DELAY_TEMPLATE, slews, loads, values)
        lines.append("      }")

    # One internal power group per pin, whose rise and fall may come from two arcs
    powers = {}
    for arc in figures.arcs:
        entry = powers.setdefault(arc.pin, {"rise_power": None, "fall_power": None})
        for kind, rows in (("rise_power", arc.rise), ("fall_power", arc.fall)):
            if rows is not None:
                if entry[kind] is not None:
                    raise CharacteriseError(f"{cell.name}: two arcs from {arc.pin} give a {kind}")
                entry[kind] = rows
    for pin, entry in powers.items():
        lines += ["      internal_power () {", f"        related_pin : \"{pin}\";"]
        for kind, rows in entry.items():
            if rows is not None:
                values = [[point.energy for point in row] for row in rows]
                table(lines, 8, kind, POWER_TEMPLATE, slews, loads, values)
        lines.append("      }")
    lines.append("    }")

    # Inputs, with the clock gate's roles and each constraint against the related pin
    for pin in cell.inputs:
        rise, fall = figures.capacitance[pin]
        lines += [f"    pin ({pin}) {{"]
        if gating.get("clock") == pin:
            lines += ["      clock : true;", "      clock_gate_clock_pin : true;"]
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
    lines = header(corner, first.slews, first.loads, options, constraint_slews[0] if constraint_slews else None)
    for cell_figures in figures:
        if cell_figures.corner != corner:
            raise CharacteriseError(f"{cell_figures.cell.name}: figures of corner {cell_figures.corner.name} "
                                    f"in the library of {corner.name}")
        lines += cell_lines(cell_figures)
    lines.append("}")
    return "\n".join(lines) + "\n"
