"""Cell descriptions for characterisation"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glint_celem import tech
from glint_celem.cells import CELLS
from glint_celem.characterise import CharacteriseError
from glint_celem.netlist import PinReader, read_pins

SENSES = ("positive_unate", "negative_unate")
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class SideState:
    start: tuple   # (pin, level) of every input before the edge is prepared
    side: tuple    # (pin, level) that the other inputs move to

    def label(self):
        return "".join(f"_{pin}{level}" for pin, level in self.side)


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
class CellView:
    name: str
    netlist: Path
    ports: tuple
    area: float
    inputs: tuple
    output: str
    arcs: tuple        # (pin, sense, rise edge, fall edge)
    leakage: tuple     # (when, levels) with levels as (pin, level)
    statetable: dict = None
    state_function: str = None
    function: str = None

    def edges(self):
        for _pin, _sense, rise, fall in self.arcs:
            yield rise
            yield fall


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


# Description from plain data

def levels(mapping, pins, what):
    for pin, level in mapping.items():
        if pin not in pins:
            raise CharacteriseError(f"{what} names {pin}, which is no pin here")
        if level not in (0, 1):
            raise CharacteriseError(f"{what} gives {pin} the level {level!r}, not 0 or 1")
    return tuple(sorted(mapping.items()))


def edge_from_data(name, arc, inputs, output, direction):
    pin = arc["pin"]
    sense = arc["sense"]
    if pin not in inputs:
        raise CharacteriseError(f"{name}: arc from {pin}, which is no input")
    if sense not in SENSES:
        raise CharacteriseError(f"{name}: arc from {pin} has sense {sense!r}")
    entries = arc.get(direction)
    if not entries:
        raise CharacteriseError(f"{name}: arc from {pin} has no {direction} side state")
    start_level = 0 if Edge(pin, output, sense, direction, ()).pin_direction == "rise" else 1
    states = []
    for entry in entries:
        what = f"{name}: {pin} {direction} side state"
        if "start" not in entry:
            raise CharacteriseError(f"{what} has no start levels")
        start = levels(entry["start"], inputs, what)
        side = levels(entry.get("side", {}), inputs, what)
        if {pin for pin, _level in start} != set(inputs):
            raise CharacteriseError(f"{what} does not start every input")
        if dict(start)[pin] != start_level:
            raise CharacteriseError(f"{what} starts {pin} at the level it switches to")
        if pin in dict(side):
            raise CharacteriseError(f"{what} moves {pin} itself")
        states.append(SideState(start, side))
    return Edge(pin, output, sense, direction, tuple(states))


def describe(name, netlist, area, data):
    """CellView from plain data: INPUTS, OUTPUT, ARCS, LEAKAGE and the logic."""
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

    # Collect arcs and leakage states
    arcs = []
    for arc in arc_data:
        rise = edge_from_data(name, arc, inputs, output, "rise")
        fall = edge_from_data(name, arc, inputs, output, "fall")
        arcs.append((arc["pin"], arc["sense"], rise, fall))
    leakage = []
    for when, state in leakage_data:
        state_levels = levels(state, (*inputs, output), f"{name}: leakage state {when}")
        if {pin for pin, _level in state_levels} != {*inputs, output}:
            raise CharacteriseError(f"{name}: leakage state {when} does not give every input and {output}")
        leakage.append((when, state_levels))
    if not leakage:
        raise CharacteriseError(f"{name}: no leakage state")
    if len({state for _when, state in leakage}) != len(leakage):
        raise CharacteriseError(f"{name}: a leakage state repeats")
    return CellView(name, Path(netlist), ports, area, inputs, output, tuple(arcs), tuple(leakage),
                    data.get("STATETABLE"), data.get("STATE_FUNCTION"), data.get("FUNCTION"))


def from_module(module, build):
    """CellView of a library cell from its module, its extracted netlist and its layout."""
    build = Path(build)
    netlist = build / "extracted" / f"{module.NAME}.spice"
    area = boundary_area(build / "gds" / f"{module.NAME}.gds", module.NAME)
    data = {key: getattr(module, key) for key in
            ("INPUTS", "OUTPUT", "ARCS", "LEAKAGE", "STATETABLE", "STATE_FUNCTION", "FUNCTION")
            if hasattr(module, key)}
    return describe(module.NAME, netlist, area, data)


def library_cells():
    """Cell modules that carry a logic description, by name."""
    return {name: module for name, module in sorted(CELLS.items()) if hasattr(module, "ARCS")}
