"""Liberty reader"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
CONSTRAINT_VARIABLES = {"constrained_pin_transition": "constrained", "related_pin_transition": "related"}
GRID_TOLERANCE = 1e-6

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
POWER_UNITS = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}
UNIT_TEXT = re.compile(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*\Z")


class LibertyError(RuntimeError):
    """A Liberty file is missing, cannot be parsed or lacks what is asked of it."""


# Groups and attributes

def text(value):
    """An attribute value as plain text, quotes removed."""
    return str(getattr(value, "value", value)).strip()


def read_liberty(path, cells=None):
    """The library group of one Liberty file, keeping only the named cells when given."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: text(name) in wanted)
    try:
        library = parser.parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        line = getattr(error, "line_num", None)
        where = f" near line {line + 1}" if line is not None else ""
        cause = getattr(error, "e", error)
        raise LibertyError(f"{path}: cannot parse Liberty{where}: {cause!r}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")
    return library


def library_name(library):
    return text(library.args[0]) if library.args else ""


def cell_group(library, name, path):
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == name]
    if not found:
        raise LibertyError(f"{path}: no cell {name}")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {name} is defined {len(found)} times")
    return found[0]


def attribute(group, key, path, where):
    values = group.get_attributes(key)
    if not values:
        raise LibertyError(f"{path}: {where} has no {key}")
    if len(values) > 1:
        raise LibertyError(f"{path}: {where} has {key} {len(values)} times")
    return values[0]


def number(group, key, path, where):
    value = attribute(group, key, path, where)
    try:
        result = float(text(value))
    except ValueError:
        raise LibertyError(f"{path}: {where}: {key} {text(value)!r} is not a number") from None
    if not math.isfinite(result):
        raise LibertyError(f"{path}: {where}: {key} is {result}")
    return result


# Units

@dataclass(frozen=True)
class Units:
    """Scale factors from the library's units to ns, pF, pW and V."""

    time_ns: float
    capacitance_pf: float
    leakage_pw: float
    voltage_v: float

    @property
    def energy_fj(self):
        """Internal power tables hold energy in capacitance times voltage squared."""
        return self.capacitance_pf * self.voltage_v ** 2 * 1000.0


def _unit(value, table, key, path):
    match = UNIT_TEXT.match(text(value))
    if match is None or match.group(2).lower() not in table:
        raise LibertyError(f"{path}: {key} {text(value)!r} is not a unit this reader knows")
    return float(match.group(1)) * table[match.group(2).lower()]


def units(library, path):
    where = "the library"
    load = attribute(library, "capacitive_load_unit", path, where)
    if not isinstance(load, list) or len(load) != 2:
        raise LibertyError(f"{path}: capacitive_load_unit is not (number, unit)")
    factor, name = text(load[0]), text(load[1]).lower()
    if name not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path}: capacitive_load_unit {name!r} is not a unit this reader knows")
    try:
        capacitance = float(factor) * CAPACITANCE_UNITS[name]
    except ValueError:
        raise LibertyError(f"{path}: capacitive_load_unit factor {factor!r} is not a number") from None
    return Units(
        time_ns=_unit(attribute(library, "time_unit", path, where), TIME_UNITS, "time_unit", path),
        capacitance_pf=capacitance,
        leakage_pw=_unit(attribute(library, "leakage_power_unit", path, where), POWER_UNITS,
                         "leakage_power_unit", path),
        voltage_v=_unit(attribute(library, "voltage_unit", path, where), VOLTAGE_UNITS,
                        "voltage_unit", path),
    )


# Tables

def _numbers(values, path, where):
    """One index or values attribute as a list of rows of floats."""
    if not isinstance(values, list):
        values = [values]
    rows = []
    for row in values:
        try:
            rows.append([float(item) for item in text(row).split(",")])
        except ValueError:
            raise LibertyError(f"{path}: {where}: {text(row)!r} is not a list of numbers") from None
    return rows


def _template(library, name, path):
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if group.args and text(group.args[0]) == name:
                return group
    raise LibertyError(f"{path}: no table template {name}")


def table_at(library, table, scale, path, where, slew_ns, load_pf):
    """A two-axis table's entry at the slew in ns and the load in pF, in the table's own unit."""
    where = f"{where} {table.group_name}"
    if not table.args:
        raise LibertyError(f"{path}: {where} names no template")
    template = _template(library, text(table.args[0]), path)
    variables = [text(template[f"variable_{axis}"]) if f"variable_{axis}" in template else None
                 for axis in (1, 2)]
    axes = {}
    for axis, variable in zip((1, 2), variables):
        key = f"index_{axis}"
        source = table if key in table else template
        if key not in source:
            raise LibertyError(f"{path}: {where} has no {key}")
        index = _numbers(source[key], path, f"{where} {key}")
        if len(index) != 1:
            raise LibertyError(f"{path}: {where} {key} is not one list")
        if variable in SLEW_VARIABLES:
            axes[axis] = (index[0], slew_ns / scale.time_ns, "slew")
        elif variable in LOAD_VARIABLES:
            axes[axis] = (index[0], load_pf / scale.capacitance_pf, "load")
        else:
            raise LibertyError(f"{path}: {where}: template variable_{axis} is {variable}, "
                               f"not an input slew or an output load")
    if {kind for _, _, kind in axes.values()} != {"slew", "load"}:
        raise LibertyError(f"{path}: {where} does not have one slew axis and one load axis")

    # Find the named point on each axis
    positions = []
    for axis in (1, 2):
        index, wanted, kind = axes[axis]
        hits = [place for place, value in enumerate(index)
                if math.isclose(value, wanted, rel_tol=GRID_TOLERANCE)]
        if not hits:
            raise LibertyError(f"{path}: {where}: the {kind} {wanted:g} is not a point of "
                               f"index_{axis} ({', '.join(f'{v:g}' for v in index)})")
        positions.append(hits[0])

    # Read the entry
    if "values" not in table:
        raise LibertyError(f"{path}: {where} has no values")
    rows = _numbers(table["values"], path, f"{where} values")
    shape = (len(axes[1][0]), len(axes[2][0]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{path}: {where}: values are not {shape[0]} rows of {shape[1]}")
    value = rows[positions[0]][positions[1]]
    if not math.isfinite(value):
        raise LibertyError(f"{path}: {where}: the entry is {value}")
    return value


def related_pins(group):
    return text(group["related_pin"]).split() if "related_pin" in group else []


def constraint_at(library, table, scale, path, where, constrained_ns, related_ns):
    """A constraint table's entry in ns at a constrained and a related slew in ns."""
    where = f"{where} {table.group_name}"
    names = [text(table.args[0])] if table.args else []
    templates = [group for group in library.get_groups("lu_table_template")
                 if group.args and text(group.args[0]) in names]
    if len(templates) != 1:
        raise LibertyError(f"{path}: {where} names no table template of the library")
    template = templates[0]
    wanted = {"constrained": constrained_ns / scale.time_ns, "related": related_ns / scale.time_ns}

    # Find the named slew on each axis
    positions = []
    sizes = []
    for axis in (1, 2):
        variable = text(template[f"variable_{axis}"]) if f"variable_{axis}" in template else None
        if variable not in CONSTRAINT_VARIABLES:
            raise LibertyError(f"{path}: {where}: template variable_{axis} is {variable}, not a pin transition")
        key = f"index_{axis}"
        source = table if key in table else template
        if key not in source:
            raise LibertyError(f"{path}: {where} has no {key}")
        index = _numbers(source[key], path, f"{where} {key}")
        if len(index) != 1:
            raise LibertyError(f"{path}: {where} {key} is not one list")
        value = wanted[CONSTRAINT_VARIABLES[variable]]
        hits = [place for place, item in enumerate(index[0])
                if math.isclose(item, value, rel_tol=GRID_TOLERANCE)]
        if not hits:
            raise LibertyError(f"{path}: {where}: the slew {value:g} is not a point of {key} "
                               f"({', '.join(f'{item:g}' for item in index[0])})")
        positions.append(hits[0])
        sizes.append(len(index[0]))

    # Read the entry
    if "values" not in table:
        raise LibertyError(f"{path}: {where} has no values")
    rows = _numbers(table["values"], path, f"{where} values")
    if len(rows) != sizes[0] or any(len(row) != sizes[1] for row in rows):
        raise LibertyError(f"{path}: {where}: values are not {sizes[0]} rows of {sizes[1]}")
    return rows[positions[0]][positions[1]] * scale.time_ns
