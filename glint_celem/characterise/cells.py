"""Cell descriptions for characterisation"""

from dataclasses import dataclass
from itertools import product
from pathlib import Path

import klayout.db as db

from glint_celem import tech
from glint_celem.cells import CELLS
from glint_celem.characterise import CharacteriseError
from glint_celem.liberty import boolean
from glint_celem.logic import LogicError, function_of
from glint_celem.netlist import PinReader, read_netlist, read_pins, subcircuit

SENSES = ("positive_unate", "negative_unate", "non_unate")
SUPPLIES = ("VDD", "VSS")

# Arc timing types whose delays come from an output edge, with the output edges each one has
ARC_TYPES = {
    "combinational": ("rise", "fall"),
    "combinational_rise": ("rise",),
    "combinational_fall": ("fall",),
    "clear": ("fall",),
    "preset": ("rise",),
}

# Constraint checks, each against one edge of its related pin
CHECKS = {"setup_rising": ("setup", "rise"), "hold_rising": ("hold", "rise")}

# Module attributes that describe a cell's logic
DESCRIPTION_KEYS = ("INPUTS", "OUTPUT", "ARCS", "LEAKAGE", "STATETABLE", "STATE_FUNCTION", "FUNCTION",
                    "STATE_NETS", "CONSTRAINTS", "CLOCK_GATING", "PIN_STATES", "PIN_POWER", "PULSE_WIDTHS",
                    "DONT_USE")


@dataclass(frozen=True)
class SideState:
    start: tuple   # (pin, level) of every input at time zero
    steps: tuple   # moves before the edge, each a tuple of (pin, level)
    moves_output: bool = False   # whether a step may move the output, which then needs time to settle

    def label(self, pin=None):
        """Run name suffix from the moves, or from the other inputs' levels where nothing moves."""
        moves = [item for step in self.steps for item in step]
        if not moves and pin is not None:
            moves = [item for item in self.start if item[0] != pin]
        return "".join(f"_{name}{level}" for name, level in moves)

    def levels(self):
        """Level of every input just before the edge."""
        levels = dict(self.start)
        for step in self.steps:
            levels.update(step)
        return levels


@dataclass(frozen=True)
class Edge:
    """One output edge of an arc, with every side state that allows it."""
    pin: str
    output: str
    sense: str
    direction: str     # of the output, rise or fall
    side_states: tuple

    @property
    def pin_direction(self):
        """Edge of the pin for a unate arc."""
        if self.sense == "non_unate":
            raise CharacteriseError(f"the non_unate arc from {self.pin} has a pin edge for each side state")
        if self.sense == "positive_unate":
            return self.direction
        return "fall" if self.direction == "rise" else "rise"

    def pin_direction_of(self, side_state):
        """Edge of the pin in one side state, which a non_unate arc reads from the pin's level there."""
        if self.sense == "non_unate":
            return "rise" if side_state.levels()[self.pin] == 0 else "fall"
        return self.pin_direction

    def run_name(self, side_state):
        return f"{self.pin}_{self.pin_direction_of(side_state)}{side_state.label(self.pin)}"


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    timing_type: str
    rise: Edge = None
    fall: Edge = None

    def edges(self):
        return tuple(edge for edge in (self.rise, self.fall) if edge is not None)


@dataclass(frozen=True)
class Constraint:
    """Setup or hold of pin against one edge of related, searched for each edge of pin."""
    pin: str
    related: str
    timing_type: str
    captures: tuple    # (pin level, output level while the related pin is active)
    levels: tuple      # (pin, level) of the other inputs

    @property
    def check(self):
        return CHECKS[self.timing_type][0]

    @property
    def related_direction(self):
        return CHECKS[self.timing_type][1]


@dataclass(frozen=True)
class PinPower:
    """Energy of one input's rise and fall in one state that keeps the output still."""
    pin: str
    when: str
    side_state: SideState

    @property
    def run_name(self):
        """Run name from every input's level at the first edge, since states with the same moves differ there."""
        return f"{self.pin}_power" + "".join(f"_{name}{level}" for name, level in sorted(self.side_state.levels().items()))

    @property
    def first_direction(self):
        """Edge of the pin's first move, away from its level in the state."""
        return "rise" if self.side_state.levels()[self.pin] == 0 else "fall"


@dataclass(frozen=True)
class PulseWidth:
    """Narrowest pulse of pin from one state, with the output's level during and after it."""
    pin: str
    side_state: SideState
    during: int
    after: int

    @property
    def pulse(self):
        """High for a pulse from a low pin, low for one from a high pin."""
        return "high" if self.side_state.levels()[self.pin] == 0 else "low"

    @property
    def run_name(self):
        return f"{self.pin}_{self.pulse}_pulse" + "".join(
            f"_{name}{level}" for name, level in sorted(self.side_state.levels().items()) if name != self.pin) + \
            self.side_state.label()


@dataclass(frozen=True)
class CellView:
    name: str
    netlist: Path
    ports: tuple
    area: float
    inputs: tuple
    output: str
    arcs: tuple        # Arc
    leakage: tuple     # (when, levels) with levels as (pin, level), and the state node's where held
    statetable: dict = None
    state_function: str = None
    function: str = None
    state_nets: tuple = ()   # (net, polarity) of schematic nets that carry the state node, 1 for true
    constraints: tuple = ()
    clock_gating: dict = None
    pin_states: tuple = ()   # (pin, levels of the other inputs) for pins without an arc
    pin_powers: tuple = ()   # PinPower
    pulse_widths: tuple = ()  # PulseWidth
    dont_use: bool = False

    def edges(self):
        for arc in self.arcs:
            yield from arc.edges()

    @property
    def node(self):
        return self.statetable["node"] if self.statetable else None


# Layout facts

def boundary_area(path, name):
    """Area in um2 of the prBoundary of cell name in a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"layout not found: {path}")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(name):
        raise CharacteriseError(f"{path} has no cell {name}")
    cell = layout.cell(name)
    index = layout.find_layer(*tech.layer("prBoundary.boundary"))
    if index is None:
        raise CharacteriseError(f"{path} has no prBoundary.boundary layer")
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise CharacteriseError(f"{path}: cell {name} has no prBoundary")
    return round(region.area() * layout.dbu * layout.dbu, 6)


def has_net(path, name, net):
    """Whether subcircuit name of a netlist has an internal or port net of that name."""
    netlist = read_netlist(path)
    circuit = subcircuit(netlist, name, path)
    return any(item.name.upper() == net.upper() for item in circuit.each_net())


# Logic of a combinational cell

def expression(name, text, known, what):
    """Evaluator of a Liberty boolean expression over the known pins, taking a dict of levels to 0 or 1."""
    try:
        return function_of(text, known, what)
    except LogicError as error:
        raise CharacteriseError(f"{name}: {error}") from None


def input_states(inputs):
    """Every input state as a dict of levels, the first input changing slowest."""
    return [dict(zip(inputs, levels)) for levels in product((0, 1), repeat=len(inputs))]


def check_arcs_against_function(name, function, inputs, output, arcs):
    """Require each arc to fit the function: the sense, the output edge of each side state,
    and one side state for every level of the other inputs that lets the edge through."""
    for arc in arcs:
        pin = arc.pin
        others = tuple(item for item in inputs if item != pin)

        # Find the unateness in the pin and the levels of the others that let it through
        ways = set()
        through = []
        for levels in input_states(others):
            low, high = function({**levels, pin: 0}), function({**levels, pin: 1})
            if low != high:
                ways.add("positive_unate" if high > low else "negative_unate")
                through.append(tuple(sorted(levels.items())))
        if not ways:
            raise CharacteriseError(f"{name}: {output} does not depend on {pin} by its function, "
                                    f"but the description has an arc from {pin}")
        sense = ways.pop() if len(ways) == 1 else "non_unate"
        if arc.sense != sense:
            raise CharacteriseError(f"{name}: the arc from {pin} is {arc.sense}, but the function makes it {sense}")

        # Require each side state's edge and every level of the others that lets it through
        for edge in arc.edges():
            wanted = 1 if edge.direction == "rise" else 0
            seen = []
            for state in edge.side_states:
                before = state.levels()
                after = {**before, pin: 1 - before[pin]}
                moves = (function(before), function(after))
                if moves != (1 - wanted, wanted):
                    shown = " ".join(f"{item}={level}" for item, level in sorted(before.items()))
                    raise CharacteriseError(f"{name}: {pin} {edge.pin_direction_of(state)} from {shown} takes "
                                            f"{output} from {moves[0]} to {moves[1]} by the function, "
                                            f"not a {edge.direction}")
                seen.append(tuple(sorted((item, level) for item, level in before.items() if item != pin)))
            repeated = sorted({levels for levels in seen if seen.count(levels) > 1})
            missing = [levels for levels in through if levels not in seen]
            for what, found in (("repeats", repeated), ("has no side state for", missing)):
                if found:
                    shown = ", ".join(" ".join(f"{item}={level}" for item, level in levels) for levels in found)
                    raise CharacteriseError(f"{name}: the {edge.direction} from {pin} {what} {shown}")


def check_leakage_against_function(name, function, inputs, output, leakage):
    """Require a leakage state for every input state, each with the output that the function gives."""
    listed = {}
    for when, state in leakage:
        levels = dict(state)
        key = tuple(levels[item] for item in inputs)
        listed[key] = when
        if levels[output] != function(levels):
            raise CharacteriseError(f"{name}: leakage state {when} holds {output} at {levels[output]}, "
                                    f"but the function gives {function(levels)}")
    missing = [state for state in input_states(inputs) if tuple(state[item] for item in inputs) not in listed]
    if missing:
        shown = ", ".join(" ".join(f"{item}={level}" for item, level in state.items()) for state in missing)
        raise CharacteriseError(f"{name}: no leakage state for the input state {shown}")


def check_leakage_conditions(name, inputs, output, leakage):
    """Require each leakage condition to hold in its own state and in no other listed one."""
    for index, (when, state) in enumerate(leakage):
        condition = expression(name, when, (*inputs, output), "leakage condition")
        for other_index, (other_when, other) in enumerate(leakage):
            holds = condition(dict(other))
            if other_index == index and not holds:
                raise CharacteriseError(f"{name}: leakage condition {when!r} does not hold in its own state")
            if other_index != index and holds:
                raise CharacteriseError(f"{name}: leakage condition {when!r} also holds in state {other_when}")


# Description from plain data

def levels(mapping, pins, what):
    for pin, level in mapping.items():
        if pin not in pins:
            raise CharacteriseError(f"{what} names {pin}, which is no pin here")
        if level not in (0, 1):
            raise CharacteriseError(f"{what} gives {pin} the level {level!r}, not 0 or 1")
    return tuple(sorted(mapping.items()))


def side_state_from_data(entry, pin, start_level, inputs, what):
    """Side state from a start and either one side move, which keeps the output, or a list of steps."""
    if "start" not in entry:
        raise CharacteriseError(f"{what} has no start levels")
    if "side" in entry and "steps" in entry:
        raise CharacteriseError(f"{what} gives both side and steps")
    start = levels(entry["start"], inputs, what)
    moves = entry.get("steps", (entry["side"],) if "side" in entry else ())
    steps = tuple(levels(move, inputs, what) for move in moves)
    if any(not step for step in steps):
        raise CharacteriseError(f"{what} has a step that moves nothing")
    if {name for name, _level in start} != set(inputs):
        raise CharacteriseError(f"{what} does not start every input")
    state = SideState(start, steps, "steps" in entry)

    # The pin may move in a step, but it must stand at its starting level at the edge,
    # which a non_unate arc leaves to each side state
    if "side" in entry and pin in dict(steps[0]):
        raise CharacteriseError(f"{what} moves {pin} itself")
    if start_level is not None and state.levels()[pin] != start_level:
        raise CharacteriseError(f"{what} starts {pin} at the level it switches to")
    return state


def edge_from_data(name, arc, inputs, output, direction):
    pin = arc["pin"]
    sense = arc["sense"]
    entries = arc.get(direction)
    if not entries:
        raise CharacteriseError(f"{name}: arc from {pin} has no {direction} side state")
    start_level = None
    if sense != "non_unate":
        start_level = 0 if Edge(pin, output, sense, direction, ()).pin_direction == "rise" else 1
    states = tuple(side_state_from_data(entry, pin, start_level, inputs, f"{name}: {pin} {direction} side state")
                   for entry in entries)
    return Edge(pin, output, sense, direction, states)


def arc_from_data(name, arc, inputs, output):
    pin = arc.get("pin")
    sense = arc.get("sense")
    timing_type = arc.get("timing_type", "combinational")
    if pin not in inputs:
        raise CharacteriseError(f"{name}: arc from {pin}, which is no input")
    if sense not in SENSES:
        raise CharacteriseError(f"{name}: arc from {pin} has sense {sense!r}")
    if timing_type not in ARC_TYPES:
        raise CharacteriseError(f"{name}: arc from {pin} has timing type {timing_type!r}")
    if sense == "non_unate" and timing_type != "combinational":
        raise CharacteriseError(f"{name}: the non_unate arc from {pin} is {timing_type}, not combinational")

    # Require the output edges of the timing type, so that a clear arc has the fall alone
    wanted = ARC_TYPES[timing_type]
    given = tuple(direction for direction in ("rise", "fall") if direction in arc)
    if given != wanted:
        raise CharacteriseError(f"{name}: {timing_type} arc from {pin} needs {' and '.join(wanted)} side states, "
                                f"not {' and '.join(given) or 'none'}")
    edges = {direction: edge_from_data(name, arc, inputs, output, direction) for direction in wanted}
    return Arc(pin, sense, timing_type, edges.get("rise"), edges.get("fall"))


def constraint_from_data(name, data, inputs, output):
    what = f"{name}: constraint"
    for key in ("pin", "related", "timing_type", "captures"):
        if key not in data:
            raise CharacteriseError(f"{what} has no {key}")
    pin, related, timing_type = data["pin"], data["related"], data["timing_type"]
    what = f"{name}: {timing_type} of {pin}"
    if timing_type not in CHECKS:
        raise CharacteriseError(f"{what}: timing type is none of {', '.join(CHECKS)}")
    if pin not in inputs or related not in inputs or pin == related:
        raise CharacteriseError(f"{what}: {pin} against {related} needs two different inputs")
    captures = data["captures"]
    if set(captures) != {0, 1} or set(captures.values()) != {0, 1}:
        raise CharacteriseError(f"{what}: captures must map levels 0 and 1 of {pin} to both levels of {output}")
    others = levels(data.get("levels", {}), inputs, what)
    if {name for name, _level in others} != set(inputs) - {pin, related}:
        raise CharacteriseError(f"{what}: levels must give every input but {pin} and {related}")
    return Constraint(pin, related, timing_type, tuple(sorted(captures.items())), others)


def pin_power_from_data(name, entry, inputs, output):
    """PinPower from a pin, its when condition and a start with optional steps."""
    pin = entry.get("pin")
    when = entry.get("when")
    if pin not in inputs:
        raise CharacteriseError(f"{name}: pin power of {pin}, which is no input")
    if not isinstance(when, str) or not when.strip():
        raise CharacteriseError(f"{name}: pin power of {pin} has no when condition")
    what = f"{name}: pin power of {pin} when {when}"
    data = {key: value for key, value in entry.items() if key in ("start", "steps")}
    unknown = sorted(set(entry) - {"pin", "when", "start", "steps"})
    if unknown:
        raise CharacteriseError(f"{what} has unknown keys {' '.join(unknown)}")
    state = side_state_from_data(data, pin, None, inputs, what)

    # The condition reads the other inputs and the output, never the pin that moves
    condition = expression(name, when, (*inputs, output), "pin power condition")
    if pin in boolean(when)[1]:
        raise CharacteriseError(f"{what} names {pin} itself, which moves")
    levels = state.levels()
    if not any(condition({**levels, output: level}) for level in (0, 1)):
        raise CharacteriseError(f"{what} does not hold in its own state")
    return PinPower(pin, when, state)


def check_pin_power_conditions(name, inputs, output, pin_powers):
    """Require the conditions of one pin to exclude each other, so that a tool applies one at a time."""
    for index, first in enumerate(pin_powers):
        for second in pin_powers[index + 1:]:
            if first.pin != second.pin:
                continue
            one = expression(name, first.when, (*inputs, output), "pin power condition")
            other = expression(name, second.when, (*inputs, output), "pin power condition")
            both = [state for state in input_states((*inputs, output)) if one(state) and other(state)]
            if both:
                shown = " ".join(f"{item}={level}" for item, level in both[0].items())
                raise CharacteriseError(f"{name}: pin power conditions {first.when!r} and {second.when!r} of "
                                        f"{first.pin} both hold at {shown}")


def pulse_width_from_data(name, entry, inputs):
    """PulseWidth from a pin, a start with optional steps, and the output's levels during and after."""
    pin = entry.get("pin")
    if pin not in inputs:
        raise CharacteriseError(f"{name}: pulse width of {pin}, which is no input")
    what = f"{name}: pulse width of {pin}"
    unknown = sorted(set(entry) - {"pin", "start", "steps", "during", "after"})
    if unknown:
        raise CharacteriseError(f"{what} has unknown keys {' '.join(unknown)}")
    for key in ("during", "after"):
        if entry.get(key) not in (0, 1):
            raise CharacteriseError(f"{what} gives the output {key} the pulse as {entry.get(key)!r}, not 0 or 1")
    data = {key: value for key, value in entry.items() if key in ("start", "steps")}
    state = side_state_from_data(data, pin, None, inputs, what)
    return PulseWidth(pin, state, entry["during"], entry["after"])


def condition(pin, levels, inputs):
    """Liberty when and sdf_cond of the other inputs' levels, in input order."""
    others = [item for item in inputs if item != pin]
    when = "&".join(item if levels[item] else f"!{item}" for item in others)
    sdf = " && ".join(f"{item} == 1'b{levels[item]}" for item in others)
    return when, sdf


def describe(name, netlist, area, data):
    """CellView from plain data: INPUTS, OUTPUT, ARCS, LEAKAGE, the logic, and optional constraints."""
    try:
        inputs = tuple(data["INPUTS"])
        output = data["OUTPUT"]
        arc_data = data["ARCS"]
        leakage_data = data["LEAKAGE"]
    except KeyError as error:
        raise CharacteriseError(f"{name}: the description has no {error.args[0]}") from None
    ports = read_pins(netlist, [name], PinReader())[name]
    missing = [pin for pin in (*inputs, output, *SUPPLIES) if pin not in ports]
    if missing:
        raise CharacteriseError(f"{netlist}: subcircuit {name} has no port {' '.join(missing)}")

    # Collect arcs and constraints
    arcs = tuple(arc_from_data(name, arc, inputs, output) for arc in arc_data)
    constraints = tuple(constraint_from_data(name, item, inputs, output) for item in data.get("CONSTRAINTS", ()))

    # Require a run name of its own for each side state, since each run has its own folder
    names = [edge.run_name(state) for arc in arcs for edge in arc.edges() for state in edge.side_states]
    repeated = sorted({item for item in names if names.count(item) > 1})
    if repeated:
        raise CharacteriseError(f"{name}: side states share the run name {' '.join(repeated)}, "
                                f"so their runs would share a folder")

    # Hold the arcs of a combinational cell against its function
    function = None
    if "FUNCTION" in data:
        function = expression(name, data["FUNCTION"], inputs, "function")
        check_arcs_against_function(name, function, inputs, output, arcs)

    # Collect leakage states. A held state may give the statetable's node, and else takes the
    # output's level where the output is the node. STATE_NETS name the nets that carry it.
    statetable = data.get("STATETABLE")
    node = statetable["node"] if statetable else None
    state_nets = []
    for net, polarity in data.get("STATE_NETS", {}).items():
        if node is None or polarity not in (node, f"!{node}"):
            raise CharacteriseError(f"{name}: state net {net} carries {polarity!r}, not the state node or its inverse")
        if not has_net(netlist, name, net):
            raise CharacteriseError(f"{netlist}: subcircuit {name} has no net {net}, a state net")
        state_nets.append((net, 0 if polarity.startswith("!") else 1))
    leakage = []
    for when, state in leakage_data:
        known = (*inputs, output, node) if node else (*inputs, output)
        state_levels = levels(state, known, f"{name}: leakage state {when}")
        given = {pin for pin, _level in state_levels}
        if not {*inputs, output} <= given:
            raise CharacteriseError(f"{name}: leakage state {when} does not give every input and {output}")
        if state_nets and node not in given:
            if data.get("STATE_FUNCTION") != node:
                raise CharacteriseError(f"{name}: leakage state {when} gives no level of {node} for its state nets")
            state_levels = tuple(sorted((*state_levels, (node, dict(state_levels)[output]))))
        leakage.append((when, state_levels))
    if not leakage:
        raise CharacteriseError(f"{name}: no leakage state")
    pin_keys = [tuple(item for item in state if item[0] != node) for _when, state in leakage]
    if len(set(pin_keys)) != len(pin_keys):
        raise CharacteriseError(f"{name}: a leakage state repeats")
    check_leakage_conditions(name, inputs, output, leakage)
    if function is not None:
        check_leakage_against_function(name, function, inputs, output, leakage)

    # Pins without an arc take their capacitance in a state of the other inputs
    pin_states = []
    for pin, state in data.get("PIN_STATES", {}).items():
        if pin not in inputs:
            raise CharacteriseError(f"{name}: pin state for {pin}, which is no input")
        others = levels(state, inputs, f"{name}: pin state of {pin}")
        if {other for other, _level in others} != set(inputs) - {pin}:
            raise CharacteriseError(f"{name}: pin state of {pin} must give every other input")
        pin_states.append((pin, others))

    clock_gating = data.get("CLOCK_GATING")
    if clock_gating is not None:
        roles = {key: clock_gating.get(key) for key in ("clock", "enable", "output")}
        if roles["clock"] not in inputs or roles["enable"] not in inputs or roles["output"] != output:
            raise CharacteriseError(f"{name}: clock gating needs a clock and an enable input and the output")

    # Input energy in states that keep the output still, one run name each
    pin_powers = tuple(pin_power_from_data(name, entry, inputs, output) for entry in data.get("PIN_POWER", ()))
    check_pin_power_conditions(name, inputs, output, pin_powers)
    if function is not None:
        for item in pin_powers:
            levels_before = item.side_state.levels()
            moved = {**levels_before, item.pin: 1 - levels_before[item.pin]}
            if function(levels_before) != function(moved):
                raise CharacteriseError(f"{name}: pin power of {item.pin} when {item.when} moves {output} "
                                        f"by the function")
    power_names = [item.run_name for item in pin_powers]
    repeated = sorted({item for item in power_names if power_names.count(item) > 1})
    if repeated:
        raise CharacteriseError(f"{name}: pin power states share the run name {' '.join(repeated)}")
    missing = [pin for pin in inputs if pin not in {item.pin for item in pin_powers}]
    if "PIN_POWER" in data and missing:
        raise CharacteriseError(f"{name}: no pin power state for {' '.join(missing)}")

    # Pulse widths, and the flag that keeps synthesis from picking the cell
    pulse_widths = tuple(pulse_width_from_data(name, entry, inputs) for entry in data.get("PULSE_WIDTHS", ()))
    dont_use = data.get("DONT_USE", False)
    if not isinstance(dont_use, bool):
        raise CharacteriseError(f"{name}: DONT_USE is {dont_use!r}, not true or false")
    return CellView(name, Path(netlist), ports, area, inputs, output, arcs, tuple(leakage),
                    statetable, data.get("STATE_FUNCTION"), data.get("FUNCTION"), tuple(state_nets), constraints,
                    clock_gating, tuple(pin_states), pin_powers, pulse_widths, dont_use)


def from_module(module, build):
    """CellView of a library cell from its module, its extracted netlist and its layout."""
    build = Path(build)
    netlist = build / "extracted" / f"{module.NAME}.spice"
    area = boundary_area(build / "gds" / f"{module.NAME}.gds", module.NAME)
    data = {key: getattr(module, key) for key in DESCRIPTION_KEYS if hasattr(module, key)}
    return describe(module.NAME, netlist, area, data)


def library_cells():
    """Cell modules that carry a logic description, by name."""
    return {name: module for name, module in sorted(CELLS.items()) if hasattr(module, "ARCS")}
