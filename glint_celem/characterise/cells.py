"""Cell descriptions for characterisation"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glint_celem import tech
from glint_celem.cells import CELLS
from glint_celem.characterise import CharacteriseError
from glint_celem.netlist import PinReader, read_netlist, read_pins, subcircuit

SENSES = ("positive_unate", "negative_unate")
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
                    "STATE_NETS", "CONSTRAINTS", "CLOCK_GATING", "PIN_STATES")


@dataclass(frozen=True)
class SideState:
    start: tuple   # (pin, level) of every input at time zero
    steps: tuple   # moves before the edge, each a tuple of (pin, level)
    moves_output: bool = False   # whether a step may move the output, which then needs time to settle

    def label(self):
        return "".join(f"_{pin}{level}" for step in self.steps for pin, level in step)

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
        if self.sense == "positive_unate":
            return self.direction
        return "fall" if self.direction == "rise" else "rise"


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

    # The pin may move in a step, but it must stand at its starting level at the edge
    if "side" in entry and pin in dict(steps[0]):
        raise CharacteriseError(f"{what} moves {pin} itself")
    if state.levels()[pin] != start_level:
        raise CharacteriseError(f"{what} starts {pin} at the level it switches to")
    return state


def edge_from_data(name, arc, inputs, output, direction):
    pin = arc["pin"]
    sense = arc["sense"]
    entries = arc.get(direction)
    if not entries:
        raise CharacteriseError(f"{name}: arc from {pin} has no {direction} side state")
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
    return CellView(name, Path(netlist), ports, area, inputs, output, arcs, tuple(leakage),
                    statetable, data.get("STATE_FUNCTION"), data.get("FUNCTION"), tuple(state_nets), constraints,
                    clock_gating, tuple(pin_states))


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
