"""Liberty reader"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import LibertyParser

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
CONSTRAINT_VARIABLES = {"constrained_pin_transition": "constrained", "related_pin_transition": "related"}
GRID_TOLERANCE = 1e-6

# Tables read in ns and in fJ
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
               "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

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


def _scale(factor, unit, table, key, path, written):
    """The size of one unit of the library in the reader's unit, from its factor and unit name."""
    if unit.lower() not in table:
        raise LibertyError(f"{path}: {key} {written!r} is not a unit this reader knows")
    try:
        size = float(factor)
    except ValueError:
        raise LibertyError(f"{path}: {key} factor {factor!r} is not a number") from None
    if not math.isfinite(size) or size <= 0:
        raise LibertyError(f"{path}: {key} factor {factor!r} is not a positive number")
    return size * table[unit.lower()]


def _unit(value, table, key, path):
    match = UNIT_TEXT.match(text(value))
    if match is None:
        raise LibertyError(f"{path}: {key} {text(value)!r} is not a unit this reader knows")
    return _scale(match.group(1), match.group(2), table, key, path, text(value))


def units(library, path):
    """The library's units, read from its unit attributes."""
    where = "the library"
    load = attribute(library, "capacitive_load_unit", path, where)
    if not isinstance(load, list) or len(load) != 2:
        raise LibertyError(f"{path}: capacitive_load_unit is not (number, unit)")
    return Units(
        time_ns=_unit(attribute(library, "time_unit", path, where), TIME_UNITS, "time_unit", path),
        capacitance_pf=_scale(text(load[0]), text(load[1]), CAPACITANCE_UNITS, "capacitive_load_unit", path,
                              f"{text(load[0])}, {text(load[1])}"),
        leakage_pw=_unit(attribute(library, "leakage_power_unit", path, where), POWER_UNITS,
                         "leakage_power_unit", path),
        voltage_v=_unit(attribute(library, "voltage_unit", path, where), VOLTAGE_UNITS,
                        "voltage_unit", path),
    )


def leakage_pw(cell, scale, path, where):
    """A cell's cell_leakage_power in pW."""
    return number(cell, "cell_leakage_power", path, where) * scale.leakage_pw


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


def _factor(table, scale, path, where):
    """Factor from a table's entries to ns for a time table or to fJ for a power table."""
    name = table.group_name
    if name in TIME_TABLES:
        return scale.time_ns
    if name in POWER_TABLES:
        return scale.energy_fj
    raise LibertyError(f"{path}: {where}: {name} is not a time or power table that this reader knows")


def _template(library, table, kinds, path, where):
    name = text(table.args[0]) if table.args else ""
    found = [group for kind in kinds for group in library.get_groups(kind)
             if group.args and text(group.args[0]) == name]
    if not found:
        raise LibertyError(f"{path}: {where} names no table template of the library ({name or 'none'})")
    if len(found) > 1:
        raise LibertyError(f"{path}: {where}: the library defines table template {name} {len(found)} times")
    return found[0]


def _variables(template):
    return [text(template[f"variable_{axis}"]) for axis in (1, 2) if f"variable_{axis}" in template]


def _axis_weights(index, what, wanted, key, path, where, between):
    """Positions on one axis and their weights: the point itself, or the two points around the value."""
    hits = [place for place, value in enumerate(index) if math.isclose(value, wanted, rel_tol=GRID_TOLERANCE)]
    if hits:
        return ((hits[0], 1.0),)
    points = ", ".join(f"{value:g}" for value in index)
    if not between:
        raise LibertyError(f"{path}: {where}: the {what} {wanted:g} is not a point of {key} ({points})")
    if any(high <= low for low, high in zip(index, index[1:])):
        raise LibertyError(f"{path}: {where} {key} does not rise from point to point ({points})")
    for place in range(len(index) - 1):
        low, high = index[place], index[place + 1]
        if low < wanted < high:
            share = (wanted - low) / (high - low)
            return ((place, 1.0 - share), (place + 1, share))
    raise LibertyError(f"{path}: {where}: the {what} {wanted:g} lies outside {key} ({points})")


def _entry(table, template, path, where, axes, between=False):
    """The entry at one point of each axis, axes giving (what, wanted value in the file's unit) in order.

    With between, a value between two points of an axis takes the straight line between their entries."""
    weights = []
    sizes = []

    # Find the named point on each axis
    for axis, (what, wanted) in enumerate(axes, 1):
        key = f"index_{axis}"
        source = table if key in table else template
        if key not in source:
            raise LibertyError(f"{path}: {where} has no {key}")
        index = _numbers(source[key], path, f"{where} {key}")
        if len(index) != 1:
            raise LibertyError(f"{path}: {where} {key} is not one list")
        weights.append(_axis_weights(index[0], what, wanted, key, path, where, between))
        sizes.append(len(index[0]))

    # Read the entry
    if "values" not in table:
        raise LibertyError(f"{path}: {where} has no values")
    rows = _numbers(table["values"], path, f"{where} values")
    shape = (sizes[0], sizes[1]) if len(sizes) == 2 else (1, sizes[0])
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{path}: {where}: values are not {shape[0]} rows of {shape[1]}")
    if len(sizes) == 2:
        value = sum(first * second * rows[row][column] for row, first in weights[0] for column, second in weights[1])
    else:
        value = sum(share * rows[0][column] for column, share in weights[0])
    if not math.isfinite(value):
        raise LibertyError(f"{path}: {where}: the entry is {value}")
    return value


def table_at(library, table, scale, path, where, slew_ns, load_pf, between=False):
    """A delay, transition or power table's entry at the slew in ns and the load in pF, in ns or fJ.

    Give load_pf as None for a table over the input slew alone, such as an input pin's power. With
    between, a slew or load off the grid takes the straight line between the points around it."""
    where = f"{where} {table.group_name}"
    factor = _factor(table, scale, path, where)
    template = _template(library, table, ("lu_table_template", "power_lut_template"), path, where)
    variables = _variables(template)

    # Match the axes with the point asked for
    if not variables:
        raise LibertyError(f"{path}: {where}: its template has no variable_1")
    if len(variables) == 1:
        if variables[0] not in SLEW_VARIABLES:
            raise LibertyError(f"{path}: {where}: the one axis of its template is {variables[0]}, "
                               f"not an input slew")
        if load_pf is not None:
            raise LibertyError(f"{path}: {where} has one axis, the input slew, and was asked at a load")
    elif load_pf is None:
        raise LibertyError(f"{path}: {where} has two axes and was asked without a load")
    axes = []
    for axis, variable in enumerate(variables, 1):
        if variable in SLEW_VARIABLES:
            axes.append(("slew", slew_ns / scale.time_ns))
        elif variable in LOAD_VARIABLES:
            axes.append(("load", load_pf / scale.capacitance_pf))
        else:
            raise LibertyError(f"{path}: {where}: template variable_{axis} is {variable}, "
                               f"not an input slew or an output load")
    if len(axes) == 2 and axes[0][0] == axes[1][0]:
        raise LibertyError(f"{path}: {where} does not have one slew axis and one load axis")
    return _entry(table, template, path, where, axes, between) * factor


def constraint_at(library, table, scale, path, where, constrained_ns, related_ns):
    """A constraint table's entry in ns at a constrained and a related slew in ns.

    Give related_ns as None for a table over the constrained pin's slew alone, such as a pulse width."""
    where = f"{where} {table.group_name}"
    if table.group_name not in CONSTRAINT_TABLES:
        raise LibertyError(f"{path}: {where}: {table.group_name} is not a constraint table")
    factor = _factor(table, scale, path, where)
    template = _template(library, table, ("lu_table_template",), path, where)
    variables = _variables(template)

    # Match the axes with the slews asked for
    if not variables:
        raise LibertyError(f"{path}: {where}: its template has no variable_1")
    if len(variables) == 1:
        if variables[0] != "constrained_pin_transition":
            raise LibertyError(f"{path}: {where}: the one axis of its template is {variables[0]}, "
                               f"not constrained_pin_transition")
        if related_ns is not None:
            raise LibertyError(f"{path}: {where} has one axis, the constrained pin's slew, "
                               f"and was asked at a related slew")
    elif related_ns is None:
        raise LibertyError(f"{path}: {where} has two axes and was asked without a related slew")
    wanted = {"constrained": constrained_ns, "related": related_ns}
    axes = []
    for axis, variable in enumerate(variables, 1):
        if variable not in CONSTRAINT_VARIABLES:
            raise LibertyError(f"{path}: {where}: template variable_{axis} is {variable}, not a pin transition")
        axes.append(("slew", wanted[CONSTRAINT_VARIABLES[variable]] / scale.time_ns))
    if len(variables) == 2 and variables[0] == variables[1]:
        raise LibertyError(f"{path}: {where}: both axes of its template are {variables[0]}")
    return _entry(table, template, path, where, axes) * factor


def related_pins(group):
    return text(group["related_pin"]).split() if "related_pin" in group else []


# Conditions

def boolean(condition):
    """Evaluator of a Liberty boolean expression, taking a dict of 0 or 1 by pin, and the pins it
    reads; ValueError with the parser's reason where it cannot be read."""
    try:
        parsed = parse_boolean_function(condition)
    except LarkError as error:
        raise ValueError(str(error).strip().splitlines()[0]) from None
    symbols = tuple(parsed.free_symbols)

    def evaluate(levels):
        return 1 if bool(parsed.subs({symbol: bool(levels[symbol.name]) for symbol in symbols})) else 0
    return evaluate, {symbol.name for symbol in symbols}


def when_holds(group, levels, path, where):
    """Whether a group's when condition holds at the given pin levels, a dict of 0 or 1.

    A group without when holds in every state. The caller gives default groups their meaning."""
    if "when" not in group:
        return True
    condition = text(group["when"])
    try:
        evaluate, names = boolean(condition)
    except ValueError as error:
        raise LibertyError(f"{path}: {where}: cannot read when {condition!r}: {error}") from None
    unknown = sorted(name for name in names if name not in levels)
    if unknown:
        given = " ".join(f"{pin}={level}" for pin, level in levels.items())
        raise LibertyError(f"{path}: {where}: when {condition!r} names {' '.join(unknown)}, "
                           f"which the state {given} does not give")
    return bool(evaluate(levels))


# Groups that apply in a state

def group_name(group):
    if group is None:
        return "no group"
    return f"when {text(group['when'])!r}" if "when" in group else "the group without when"


def applying_group(groups, levels, path, where, kind="internal_power"):
    """The one group of a family, such as the internal_power groups of one pin and related pin, that
    applies at the levels, or None.

    A group with when applies where its condition holds. A group without when applies only
    where no conditional group of the same family holds."""
    defaults = [group for group in groups if "when" not in group]
    if len(defaults) > 1:
        raise LibertyError(f"{path}: {where} has {len(defaults)} {kind} groups without when")
    holding = [group for group in groups if "when" in group and when_holds(group, levels, path, where)]
    if len(holding) > 1:
        state = " ".join(f"{pin}={level}" for pin, level in levels.items())
        raise LibertyError(f"{path}: {where}: the conditions "
                           f"{', '.join(repr(text(group['when'])) for group in holding)} all hold at {state}")
    if holding:
        return holding[0]
    return defaults[0] if defaults else None
