"""Cell descriptions for characterisation"""

from dataclasses import dataclass
from itertools import product
from pathlib import Path

import klayout.db as db

from glint_celem import tech
from glint_celem.cells import CELLS
from glint_celem.characterise import CharacteriseError
from glint_celem.liberty import boolean
from glint_celem.logic import (
    LogicError, apply_event, edge_sensitive, function_of, function_outcome, state_nodes, walk,
)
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
CHECKS = {"setup_rising": ("setup", "rise"), "hold_rising": ("hold", "rise"),
          "setup_falling": ("setup", "fall"), "hold_falling": ("hold", "fall")}

# Module attributes that describe a cell's logic
DESCRIPTION_KEYS = ("INPUTS", "OUTPUT", "ARCS", "LEAKAGE", "STATETABLE", "STATE_FUNCTION", "FUNCTION",
                    "STATE_NETS", "POWER_UP", "CONSTRAINTS", "CLOCK_GATING", "PIN_STATES", "PIN_POWER",
                    "PULSE_WIDTHS", "DONT_USE")


@dataclass(frozen=True)
class SideState:
    start: tuple   # (pin, level) of every input at time zero
    steps: tuple   # moves before the edge, each a tuple of (pin, level)

    def label(self, pin=None):
        """Run name suffix from the moves, or from the other inputs' levels where nothing moves."""
        moves = [item for step in self.steps for item in step]
        if not moves and pin is not None:
            moves = [item for item in self.start if item[0] != pin]
        return "".join(f"_{name}{level}" for name, level in moves)

    def shown(self):
        """The start and the steps in words, for messages."""
        start = " ".join(f"{name}={level}" for name, level in self.start)
        steps = ", ".join(" ".join(f"{name}={level}" for name, level in step) for step in self.steps)
        return f"from {start}" + (f" then {steps}" if steps else "")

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
    side_state: object = None   # SideState that the inputs take before the search, where the cell needs one
    shows: str = None   # state node judged in place of the output, which shows the capture at the related edge
    states: tuple = ()   # (pin level, SideState) of each captured level that starts from a state of its own

    @property
    def check(self):
        return CHECKS[self.timing_type][0]

    def state_of(self, level):
        """Side state that a search capturing the pin at level starts from."""
        return dict(self.states).get(level, self.side_state)

    @property
    def related_direction(self):
        return CHECKS[self.timing_type][1]

    def moves(self, level):
        """Start and moves of the inputs, as dicts, that capture the pin at level and show it: the
        side state, the pin to level, the related edge, and for a falling edge the next rise."""
        state = self.state_of(level)
        start = dict(state.start) if state else {
            **dict(self.levels), self.pin: level, self.related: 0 if self.related_direction == "rise" else 1}
        moves = [dict(step) for step in state.steps] if state else []
        moves.append({self.pin: level})
        if self.related_direction == "rise":
            moves.append({self.related: 1})
        else:
            moves += [{self.related: 0}, {self.related: 1}]
        return start, moves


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
    then: tuple = ()   # moves after the pulse, each a tuple of (pin, level), before the output shows it

    @property
    def pulse(self):
        """High for a pulse from a low pin, low for one from a high pin."""
        return "high" if self.side_state.levels()[self.pin] == 0 else "low"

    @property
    def run_name(self):
        return f"{self.pin}_{self.pulse}_pulse" + "".join(
            f"_{name}{level}" for name, level in sorted(self.side_state.levels().items()) if name != self.pin) + \
            self.side_state.label() + "".join(f"_then_{name}{level}" for step in self.then for name, level in step)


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
    state_nets: tuple = ()   # (net, level) of schematic nets in a held state, level a function of a state's dict
    constraints: tuple = ()
    clock_gating: dict = None
    pin_states: tuple = ()   # (pin, levels of the other inputs) for pins without an arc
    pin_powers: tuple = ()   # PinPower
    pulse_widths: tuple = ()  # PulseWidth
    dont_use: bool = False
    power_up: tuple = ()   # (node, level) at power-up

    def edges(self):
        for arc in self.arcs:
            yield from arc.edges()

    @property
    def nodes(self):
        return state_nodes(self.statetable) if self.statetable else ()

    @property
    def key_nodes(self):
        """Nodes that a state names beside the pins. One node is told by the output, or by the
        pins and output together, so it stays out; more nodes need their own levels."""
        return self.nodes if len(self.nodes) > 1 else ()

    def node_levels(self, side_state, moves=()):
        """Level of each key node after a side state and further moves, each a tuple of (pin, level)."""
        if not self.key_nodes:
            return {}
        _levels, states = walk(self.statetable, dict(side_state.start),
                               [dict(step) for step in (*side_state.steps, *moves)])
        unknown = [node for node in self.key_nodes if states[node] == "x"]
        if unknown:
            raise CharacteriseError(f"{self.name}: the side state{side_state.label()} leaves {' '.join(unknown)} "
                                    f"unknown")
        return {node: int(states[node]) for node in self.key_nodes}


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


def check_leakage_conditions(name, inputs, output, leakage, nodes=()):
    """Require each leakage condition to hold in its own state and in no other listed one."""
    for index, (when, state) in enumerate(leakage):
        condition = expression(name, when, (*inputs, output, *nodes), "leakage condition")
        for other_index, (other_when, other) in enumerate(leakage):
            holds = condition(dict(other))
            if other_index == index and not holds:
                raise CharacteriseError(f"{name}: leakage condition {when!r} does not hold in its own state")
            if other_index != index and holds:
                raise CharacteriseError(f"{name}: leakage condition {when!r} also holds in state {other_when}")


# Logic of a cell with state

class StateLogic:
    """The statetable and the output's state_function, followed from unknown nodes."""

    def __init__(self, name, statetable, state_function, inputs, output):
        self.name = name
        self.statetable = statetable
        self.output = output
        try:
            if tuple(statetable["inputs"].split()) != tuple(inputs):
                raise LogicError(f"statetable inputs {statetable['inputs']!r} are not the inputs {' '.join(inputs)}")
            self.nodes = state_nodes(statetable)
            self.edges = edge_sensitive(statetable)
        except (KeyError, LogicError) as error:
            raise CharacteriseError(f"{name}: cannot read the statetable: {error}") from None
        self.value = expression(name, state_function, (*inputs, *self.nodes), "state function")
        self.copied = state_function.strip() if state_function.strip() in self.nodes else None

    def output_level(self, levels, states):
        """The output, 0, 1 or x, where every reading of the unknown nodes agrees."""
        return function_outcome(self.value, {**levels, **states})

    def trace(self, start, moves):
        """Output after the inputs stand at start and after each move in turn, and the last node levels."""
        try:
            levels = dict(start)
            states = apply_event(self.statetable, levels, levels, {node: "x" for node in self.nodes})
            outputs = [self.output_level(levels, states)]
            for move in moves:
                following = {**levels, **dict(move)}
                states = apply_event(self.statetable, levels, following, states)
                levels = following
                outputs.append(self.output_level(levels, states))
        except LogicError as error:
            raise CharacteriseError(f"{self.name}: {error}") from None
        return outputs, states


def output_moves(cell, side_state):
    """For each step of a side state, whether the output may move in it by the cell's logic."""
    if not side_state.steps:
        return ()
    if not cell.statetable and not cell.function:
        raise CharacteriseError(f"{cell.name}: steps{side_state.label()} need a function or a statetable, "
                                f"which tells whether they move {cell.output}")
    if cell.statetable:
        outputs, _states = StateLogic(cell.name, cell.statetable, cell.state_function, cell.inputs,
                                      cell.output).trace(dict(side_state.start), side_state.steps)
    else:
        value = expression(cell.name, cell.function, cell.inputs, "function")
        levels = dict(side_state.start)
        outputs = [str(value(levels))]
        for step in side_state.steps:
            levels.update(step)
            outputs.append(str(value(levels)))
    return tuple(after != before or "x" in (before, after) for before, after in zip(outputs, outputs[1:]))


def check_arcs_against_statetable(logic, arcs):
    """Require each side state to hold the output at the opposite level before its edge and to
    switch it with the pin."""
    for arc in arcs:
        for edge in arc.edges():
            wanted = ("0", "1") if edge.direction == "rise" else ("1", "0")
            for state in edge.side_states:
                flipped = {edge.pin: 1 - state.levels()[edge.pin]}
                outputs, _states = logic.trace(dict(state.start), (*state.steps, flipped))
                if tuple(outputs[-2:]) != wanted:
                    raise CharacteriseError(f"{logic.name}: {edge.pin} {edge.pin_direction_of(state)} {state.shown()} "
                                            f"takes {logic.output} from {outputs[-2]} to {outputs[-1]} by the "
                                            f"statetable, not a {edge.direction}")


def check_constraints_against_statetable(logic, constraints):
    """Require the output to show the level that each constraint says the pin's capture gives, and
    a node that shows the capture to take that level at the related edge."""
    for item in constraints:
        what = f"{logic.name}: {item.timing_type} of {item.pin} against {item.related}"
        if item.shows is not None and item.shows not in logic.nodes:
            raise CharacteriseError(f"{what} shows {item.shows}, which is no node of the statetable")
        for level, shown in item.captures:
            start, moves = item.moves(level)
            outputs, _states = logic.trace(start, moves)
            if outputs[-1] != str(shown):
                raise CharacteriseError(f"{what}: {item.pin} captured at {level} shows {logic.output} at "
                                        f"{outputs[-1]} by the statetable, not {shown}")
            if item.shows is None:
                continue
            edge = 2 if item.related_direction == "fall" else 1
            _outputs, states = logic.trace(start, moves[:len(moves) - edge + 1])
            if states[item.shows] != str(shown):
                raise CharacteriseError(f"{what}: {item.pin} captured at {level} leaves {item.shows} at "
                                        f"{states[item.shows]} at the related edge by the statetable, not {shown}")


def check_pulse_widths_against_statetable(logic, pulse_widths):
    """Require the output levels during and after each pulse that the description gives."""
    for item in pulse_widths:
        level = item.side_state.levels()[item.pin]
        steps = item.side_state.steps
        outputs, _states = logic.trace(dict(item.side_state.start),
                                       (*steps, {item.pin: 1 - level}, {item.pin: level}, *item.then))
        found = (outputs[len(steps) + 1], outputs[-1])
        if found != (str(item.during), str(item.after)):
            raise CharacteriseError(f"{logic.name}: {item.run_name} holds {logic.output} at {found[0]} during the "
                                    f"pulse and {found[1]} after it by the statetable, not {item.during} and "
                                    f"{item.after}")


def check_pin_powers_against_statetable(logic, pin_powers, nodes):
    """Require each input energy state to keep the output still through both edges of its pin, and
    its condition, which may name the given nodes, to hold there."""
    for item in pin_powers:
        level = item.side_state.levels()[item.pin]
        steps = item.side_state.steps
        outputs, states = logic.trace(dict(item.side_state.start), steps)
        condition = expression(logic.name, item.when, (*logic.statetable["inputs"].split(), logic.output, *nodes),
                               "pin power condition")
        levels = {**item.side_state.levels(), logic.output: outputs[-1],
                  **{node: states[node] for node in nodes}}
        if function_outcome(condition, levels) != "1":
            raise CharacteriseError(f"{logic.name}: pin power of {item.pin} when {item.when} does not hold in its "
                                    f"own state")
        moved, _states = logic.trace(dict(item.side_state.start), (*steps, {item.pin: 1 - level}, {item.pin: level}))
        still = moved[len(steps):]
        if "x" in still or len(set(still)) != 1:
            raise CharacteriseError(f"{logic.name}: pin power of {item.pin} when {item.when} takes "
                                    f"{logic.output} through {' '.join(still)} by the statetable")


def reachable_states(logic, power_up):
    """Every state that single input moves reach from the nodes' power-up levels under any input
    levels, keyed by the input levels and the node levels, each a tuple in table order."""
    inputs = logic.statetable["inputs"].split()
    found = {}
    queue = []
    for combination in input_states(inputs):
        _outputs, states = logic.trace(combination, ())
        start = {node: dict(power_up)[node] for node in logic.nodes}
        if any(states[node] not in ("x", str(level)) for node, level in start.items()):
            continue
        queue.append((combination, start))
    while queue:
        levels, states = queue.pop()
        key = (tuple(levels[pin] for pin in inputs), tuple(int(states[node]) for node in logic.nodes))
        if key in found:
            continue
        found[key] = (levels, states)
        for pin in inputs:
            following = {**levels, pin: 1 - levels[pin]}
            try:
                moved = apply_event(logic.statetable, levels, following, states)
            except LogicError as error:
                raise CharacteriseError(f"{logic.name}: {error}") from None
            if "x" in moved.values():
                raise CharacteriseError(f"{logic.name}: the statetable leaves a node unknown after {pin} moves")
            queue.append((following, {node: int(level) for node, level in moved.items()}))
    return found


def check_leakage_against_statetable(logic, leakage, power_up):
    """Require each leakage state to hold its nodes with the output that the state function gives,
    and, from the power-up levels, to list every state that the cell reaches and no other."""
    inputs = logic.statetable["inputs"].split()
    listed = set()
    for when, state in leakage:
        levels = dict(state)
        if logic.copied and logic.copied not in levels:
            levels[logic.copied] = levels[logic.output]
        if not set(logic.nodes) <= set(levels):
            continue
        states = {node: levels[node] for node in logic.nodes}
        held = apply_event(logic.statetable, {pin: levels[pin] for pin in inputs},
                           {pin: levels[pin] for pin in inputs}, states)
        if held != {node: str(level) for node, level in states.items()}:
            raise CharacteriseError(f"{logic.name}: leakage state {when} does not hold its nodes by the statetable")
        found = logic.output_level(levels, states)
        if found != str(levels[logic.output]):
            raise CharacteriseError(f"{logic.name}: leakage state {when} holds {logic.output} at "
                                    f"{levels[logic.output]}, but the state function gives {found}")
        listed.add((tuple(levels[pin] for pin in inputs), tuple(levels[node] for node in logic.nodes)))
    if not power_up:
        return
    reached = reachable_states(logic, power_up)

    def shown(key):
        return " ".join(f"{name}={level}" for name, level in zip((*inputs, *logic.nodes), (*key[0], *key[1])))

    missing = sorted(set(reached) - listed)
    if missing:
        raise CharacteriseError(f"{logic.name}: no leakage state for the reached state {shown(missing[0])}")
    unreached = sorted(listed - set(reached))
    if unreached:
        raise CharacteriseError(f"{logic.name}: leakage state {shown(unreached[0])} is never reached from power-up")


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
    state = SideState(start, steps)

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
    unknown = sorted(set(data) - {"pin", "related", "timing_type", "captures", "levels", "start", "steps", "shows",
                                  "states"})
    if unknown:
        raise CharacteriseError(f"{what} has unknown keys {' '.join(unknown)}")

    # Hold the other inputs at levels, or take them through a side state, after which the
    # related pin must stand at the level that its edge leaves
    if "start" not in data:
        if "steps" in data:
            raise CharacteriseError(f"{what} has steps but no start")
        if "states" in data:
            raise CharacteriseError(f"{what} has states of its captured levels but no start")
        others = levels(data.get("levels", {}), inputs, what)
        if {name for name, _level in others} != set(inputs) - {pin, related}:
            raise CharacteriseError(f"{what}: levels must give every input but {pin} and {related}")
        return Constraint(pin, related, timing_type, tuple(sorted(captures.items())), others)
    if "levels" in data:
        raise CharacteriseError(f"{what} gives both levels and a start")
    shows = data.get("shows")
    if shows is not None and not isinstance(shows, str):
        raise CharacteriseError(f"{what}: shows must name one state node, not {shows!r}")
    state = side_state_from_data({key: data[key] for key in ("start", "steps") if key in data}, pin, None,
                                 inputs, what)

    # A captured level may start from a state of its own, in which its capture moves the node
    given = data.get("states", {})
    if (not isinstance(given, dict) or not set(given) <= {0, 1}
            or not all(isinstance(entry, dict) for entry in given.values())):
        raise CharacteriseError(f"{what}: states must map levels of {pin}, 0 or 1, to side states")
    states = tuple((level, side_state_from_data(given[level], pin, None, inputs, f"{what} captured at {level}"))
                   for level in sorted(given))

    # Require every state to leave the related pin at the level that its edge leaves
    before = 0 if CHECKS[timing_type][1] == "rise" else 1
    for label, item in (("its side state", state), *((f"its state for {pin} at {level}", own)
                                                      for level, own in states)):
        if item.levels()[related] != before:
            raise CharacteriseError(f"{what}: {label} leaves {related} at {1 - before}, "
                                    f"not at the level that its {CHECKS[timing_type][1]} leaves")
    others = tuple(item for item in sorted(state.levels().items()) if item[0] not in (pin, related))
    return Constraint(pin, related, timing_type, tuple(sorted(captures.items())), others, state, shows, states)


def pin_power_from_data(name, entry, inputs, output, nodes=()):
    """PinPower from a pin, its when condition and a start with optional steps. The condition may
    name the given nodes, and then the state logic checks that it holds."""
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
    condition = expression(name, when, (*inputs, output, *nodes), "pin power condition")
    if pin in boolean(when)[1]:
        raise CharacteriseError(f"{what} names {pin} itself, which moves")
    levels = state.levels()
    if not nodes and not any(condition({**levels, output: level}) for level in (0, 1)):
        raise CharacteriseError(f"{what} does not hold in its own state")
    return PinPower(pin, when, state)


def check_pin_power_conditions(name, inputs, output, pin_powers, nodes=()):
    """Require the conditions of one pin to exclude each other, so that a tool applies one at a time."""
    names = (*inputs, output, *nodes)
    for index, first in enumerate(pin_powers):
        for second in pin_powers[index + 1:]:
            if first.pin != second.pin:
                continue
            one = expression(name, first.when, names, "pin power condition")
            other = expression(name, second.when, names, "pin power condition")
            both = [state for state in input_states(names) if one(state) and other(state)]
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
    unknown = sorted(set(entry) - {"pin", "start", "steps", "then", "during", "after"})
    if unknown:
        raise CharacteriseError(f"{what} has unknown keys {' '.join(unknown)}")
    for key in ("during", "after"):
        if entry.get(key) not in (0, 1):
            raise CharacteriseError(f"{what} gives the output {key} the pulse as {entry.get(key)!r}, not 0 or 1")
    data = {key: value for key, value in entry.items() if key in ("start", "steps")}
    state = side_state_from_data(data, pin, None, inputs, what)
    then = tuple(levels(move, inputs, what) for move in entry.get("then", ()))
    if any(not move for move in then):
        raise CharacteriseError(f"{what} has a move after the pulse that moves nothing")
    return PulseWidth(pin, state, entry["during"], entry["after"], then)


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

    # Hold the arcs of a combinational cell against its function, and those of a cell with state
    # against its statetable
    function = None
    if "FUNCTION" in data:
        function = expression(name, data["FUNCTION"], inputs, "function")
        check_arcs_against_function(name, function, inputs, output, arcs)
    statetable = data.get("STATETABLE")
    logic = None
    if statetable is not None:
        if "STATE_FUNCTION" not in data:
            raise CharacteriseError(f"{name}: a statetable needs a STATE_FUNCTION")
        logic = StateLogic(name, statetable, data["STATE_FUNCTION"], inputs, output)
        check_arcs_against_statetable(logic, arcs)
        check_constraints_against_statetable(logic, constraints)
    nodes = logic.nodes if logic else ()
    key_nodes = nodes if len(nodes) > 1 else ()
    shown = sorted({item.shows for item in constraints if item.shows is not None} - set(key_nodes))
    if shown:
        raise CharacteriseError(f"{name}: a constraint shows {' '.join(shown)}, which only a statetable's key "
                                f"node can do")

    # Power-up levels of the nodes, which an edge-sensitive statetable needs, since it has no reset
    power_up = data.get("POWER_UP")
    if power_up is not None:
        power_up = levels(power_up, nodes, f"{name}: power-up")
        if {node for node, _level in power_up} != set(nodes):
            raise CharacteriseError(f"{name}: power-up levels must give every node, {' '.join(nodes)}")
    elif logic and logic.edges:
        raise CharacteriseError(f"{name}: an edge-sensitive statetable needs POWER_UP levels of its nodes")

    # Collect leakage states. A held state may give the statetable's nodes, and else takes the
    # output's level where the output is the one node. STATE_NETS give the level of nets inside
    # the cell as functions of the inputs and the nodes.
    state_nets = []
    for net, carried in data.get("STATE_NETS", {}).items():
        if not nodes:
            raise CharacteriseError(f"{name}: state net {net} needs a statetable")
        level = expression(name, carried, (*inputs, *nodes), f"level of state net {net}")
        if not set(boolean(carried)[1]) & set(nodes):
            raise CharacteriseError(f"{name}: state net {net} carries {carried!r}, which reads no state node")
        if not has_net(netlist, name, net):
            raise CharacteriseError(f"{netlist}: subcircuit {name} has no net {net}, a state net")
        state_nets.append((net, level))
    leakage = []
    for when, state in leakage_data:
        state_levels = levels(state, (*inputs, output, *nodes), f"{name}: leakage state {when}")
        given = {pin for pin, _level in state_levels}
        if not {*inputs, output, *key_nodes} <= given:
            shown = f"{output} and {' '.join(key_nodes)}" if key_nodes else output
            raise CharacteriseError(f"{name}: leakage state {when} does not give every input and {shown}")
        read = {node for carried in data.get("STATE_NETS", {}).values() for node in boolean(carried)[1]}
        for node in sorted((read & set(nodes)) - given):
            if data.get("STATE_FUNCTION") != node:
                raise CharacteriseError(f"{name}: leakage state {when} gives no level of {node} for its state nets")
            state_levels = tuple(sorted((*state_levels, (node, dict(state_levels)[output]))))
        leakage.append((when, state_levels))
    if not leakage:
        raise CharacteriseError(f"{name}: no leakage state")
    pin_keys = [tuple(item for item in state if item[0] not in nodes or item[0] in key_nodes)
                for _when, state in leakage]
    if len(set(pin_keys)) != len(pin_keys):
        raise CharacteriseError(f"{name}: a leakage state repeats")
    check_leakage_conditions(name, inputs, output, leakage, key_nodes)
    if function is not None:
        check_leakage_against_function(name, function, inputs, output, leakage)
    if logic is not None:
        check_leakage_against_statetable(logic, leakage, power_up)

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
    pin_powers = tuple(pin_power_from_data(name, entry, inputs, output, key_nodes)
                       for entry in data.get("PIN_POWER", ()))
    check_pin_power_conditions(name, inputs, output, pin_powers, key_nodes)
    if logic is not None:
        check_pin_powers_against_statetable(logic, pin_powers, key_nodes)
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
    if logic is not None:
        check_pulse_widths_against_statetable(logic, pulse_widths)
    dont_use = data.get("DONT_USE", False)
    if not isinstance(dont_use, bool):
        raise CharacteriseError(f"{name}: DONT_USE is {dont_use!r}, not true or false")
    return CellView(name, Path(netlist), ports, area, inputs, output, arcs, tuple(leakage),
                    statetable, data.get("STATE_FUNCTION"), data.get("FUNCTION"), tuple(state_nets), constraints,
                    clock_gating, tuple(pin_states), pin_powers, pulse_widths, dont_use, power_up or ())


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
