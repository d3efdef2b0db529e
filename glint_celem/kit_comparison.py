"""Our cells against the kit's"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from glint_celem import loop_liberty, tech
from glint_celem.benches import kit_loop
from glint_celem.benches.kit_loop import BenchError
from glint_celem.cells import CELLS as CELL_MODULES
from glint_celem.corners import LIMITS, CornerError, read_corners, select
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.logic import state_nodes
from glint_celem.loop_liberty import LoopError
from glint_celem.liberty import (
    LibertyError, applying_group, cell_group, constraint_at, group_name, leakage_pw, number, read_liberty,
    related_pins, table_at, text, units,
)
from glint_celem.netlist import NetlistError
from glint_celem.ngspice import NgspiceError
from glint_celem.views.verilog import CONSTRAINT_SLEW_NS, LOAD_PF, SLEW_NS

COMMAND = "python3 -m glint_celem.kit_comparison"
BENCH = "glint_celem.benches.kit_loop"
WORK = Path("build/kit_comparison")
PAGE = "doc/kit_comparison.md"

KIT_PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}

DELAY_LIMIT = 0.10
ENERGY_LIMIT = 0.01
LEAKAGE_LIMIT = 0.01
VOLTAGE_TOLERANCE = 1e-6

# The kit's energy tables, and its leakage at typ, sit further from a simulation of its own
# schematic than its delay tables do, so a loop's energy and leakage sums take a wider limit.
# It still shows a factor of 2 either way.
LOOP_POWER_LIMIT = 0.30

# Largest gap that sign-off found between the kit's own tables and a straight-ramp re-simulation
METHOD_SPREAD = 0.078


class ComparisonError(RuntimeError):
    pass


def step(message):
    print(f"kit_comparison: {message}", file=sys.stderr, flush=True)


# Energy states

@dataclass(frozen=True)
class Transition:
    """One edge of an input pin, with the level of every pin that a when may name just before it."""

    pin: str
    before: str                  # levels such as "CLK=0 GATE=1 GCLK=0"
    output_follows: bool = True  # the output switches with the pin

    def levels(self):
        """The levels before the edge as a dict of 0 or 1, in the written order."""
        levels = {}
        for item in self.before.split():
            name, separator, level = item.partition("=")
            if not separator or not name or level not in ("0", "1") or name in levels:
                raise ComparisonError(f"state {self.before!r}: {item!r} is not one pin at 0 or 1")
            levels[name] = int(level)
        if self.pin not in levels:
            raise ComparisonError(f"state {self.before!r} gives no level of the switching pin {self.pin}")
        return levels

    @property
    def edge(self):
        return "rise" if self.levels()[self.pin] == 0 else "fall"


@dataclass(frozen=True)
class Arc:
    """An arc shown on the page, with the state before each edge of the output. An arc with one
    edge only, such as a reset, gives None for the other."""

    pin: str
    rise_before: str     # the output rises from these levels
    fall_before: str     # the output falls from these levels

    @property
    def edges(self):
        return tuple(edge for edge, before in (("rise", self.rise_before), ("fall", self.fall_before))
                     if before is not None)

    def transitions(self):
        return tuple(Transition(self.pin, before) for before in (self.rise_before, self.fall_before)
                     if before is not None)


@dataclass(frozen=True)
class Cycle:
    """A rise and a fall of one input, with the output following or holding."""

    label: str           # the condition in the row's name, such as "GATE high"
    transitions: tuple   # Transition of the rise, then of the fall

    @property
    def pin(self):
        return self.transitions[0].pin


# Clock cells and their kit counterparts

@dataclass(frozen=True)
class Pair:
    """One of our cells and the kit cell of the same function, both read from Liberty."""

    cell: str
    kit_cell: str
    function: str
    output: str
    arcs: tuple              # Arc of each input whose arc to the output is shown, in page order
    checked: tuple = ()      # (pin, related pin) of each setup and hold shown
    cycles: tuple = ()       # Cycle of each whole-cycle energy shown
    nodes: tuple = ()        # internal nodes of our cell, whose levels a state may give

    @property
    def inputs(self):
        return tuple(arc.pin for arc in self.arcs)

    def kit_side(self):
        """The pair with our cell's nodes taken out of every state, for the kit's cell, which has none."""
        def bare(before):
            if before is None:
                return None
            return " ".join(item for item in before.split() if item.partition("=")[0] not in self.nodes)

        return replace(self, arcs=tuple(Arc(arc.pin, bare(arc.rise_before), bare(arc.fall_before))
                                        for arc in self.arcs),
                       cycles=tuple(Cycle(cycle.label, tuple(replace(item, before=bare(item.before))
                                                             for item in cycle.transitions)) for cycle in self.cycles),
                       nodes=())


def pair_of(module):
    """The Pair of a cell module whose KIT names one kit cell."""
    kit = module.KIT
    nodes = state_nodes(module.STATETABLE) if hasattr(module, "STATETABLE") else ()
    return Pair(module.NAME, kit["cell"], f"{module.TITLE}, {module.SUMMARY}", module.OUTPUT,
                tuple(Arc(*arc) for arc in kit["arcs"]),
                tuple(kit.get("checked", ())),
                tuple(Cycle(label, tuple(Transition(*transition) for transition in transitions))
                      for label, transitions in kit.get("cycles", ())),
                nodes)


# C-elements and their loops of kit gates

@dataclass(frozen=True, eq=False)
class Looped:
    """One of our C-elements and the loop of kit gates that does its job, measured in the kit_loop bench."""

    cell: str
    title: str
    output: str
    loop: object             # kit_loop.Loop
    arcs: tuple              # Arc of each input shown, in page order
    statetable: dict
    leakage: tuple           # the module's leakage states, (condition, levels)
    checked = ()
    cycles = ()

    def transitions(self):
        return tuple(transition for arc in self.arcs for transition in arc.transitions())

    def bench_transitions(self):
        """(pin, levels before) of each edge, as the bench plans it."""
        return tuple((transition.pin, transition.levels()) for transition in self.transitions())


def looped_of(module):
    """The Looped of a cell module whose KIT names a loop of kit gates."""
    kit = module.KIT
    arcs = tuple(Arc(*arc) for arc in kit["arcs"])
    if not arcs or any(not arc.edges for arc in arcs):
        raise ComparisonError(f"{module.NAME}: every arc against the kit loop needs a rising or a falling edge")
    try:
        loop = kit_loop.loop_of(kit["loop"], module.INPUTS)
    except BenchError as error:
        raise ComparisonError(f"{module.NAME}: {error}") from None
    return Looped(module.NAME, module.TITLE, module.OUTPUT, loop, arcs, module.STATETABLE, tuple(module.LEAKAGE))


# Take the counterparts from the cell modules
LOOPED = tuple(looped_of(module) for module in CELL_MODULES.values() if module.KIT and "loop" in module.KIT)
PAIRS = tuple(pair_of(module) for module in CELL_MODULES.values() if module.KIT and "cell" in module.KIT)
CELLS = tuple(name for name, module in CELL_MODULES.items() if module.KIT)


# Figures

@dataclass(frozen=True)
class ArcFigures:
    pin: str
    rise_ns: float       # None for an arc without a rising edge
    fall_ns: float       # None for an arc without a falling edge
    energy_fj: float     # whole-cell energy per output transition


@dataclass(frozen=True)
class CycleFigures:
    pin: str
    label: str
    energy_fj: float     # whole-cell energy of the input's rise and fall


@dataclass(frozen=True)
class ConstraintFigures:
    pin: str
    related: str
    setup_ns: float
    hold_ns: float


@dataclass(frozen=True)
class CellFigures:
    """One side of a pair or of a cell and its kit loop at one corner."""

    area_um2: float
    arcs: tuple          # ArcFigures, in the pair's input order
    leakage_pw: float
    constraints: tuple   # ConstraintFigures, in the pair's order
    cycles: tuple = ()   # CycleFigures, in the pair's order


def ratio(ours, kit, what):
    """Ours over the kit's."""
    if kit == 0 or not math.isfinite(kit) or not math.isfinite(ours):
        raise ComparisonError(f"{what}: no ratio of {ours} to {kit}")
    return ours / kit


def _worst(values, what):
    if not values:
        raise ComparisonError(f"{what}: not found")
    return max(values)


def open_liberty(path, corner, cells):
    """The library of one corner with the named cells, and its units."""
    library = read_liberty(path, set(cells))
    check_operating_point(library, path, corner)
    return library, units(library, path)


def pin_groups(cell, name, path):
    """The cell's pins other than internal nodes, by name."""
    pins = {}
    for group in cell.get_groups("pin"):
        direction = text(group["direction"]) if "direction" in group else ""
        if direction == "internal":
            continue
        pin = text(group.args[0])
        if pin in pins:
            raise LibertyError(f"{path}: cell {name} has pin {pin} twice")
        pins[pin] = group
    return pins


# Whole-cell energy

@dataclass(frozen=True)
class EdgeEnergy:
    """The energy of one input edge, split into the output's entry and the pin's own entry."""

    output_fj: float
    pin_fj: float

    @property
    def total_fj(self):
        return self.output_fj + self.pin_fj


def edge_entry(library, scale, path, where, group, edge, load_pf):
    """The group's rise_power or fall_power entry in fJ at the operating point."""
    tables = group.get_groups(f"{edge}_power")
    if len(tables) != 1:
        raise LibertyError(f"{path}: {where} ({group_name(group)}) has {len(tables)} {edge}_power tables, not one")
    return table_at(library, tables[0], scale, path, f"{where} ({group_name(group)})", SLEW_NS, load_pf)


def transition_energy(library, scale, path, name, output, transition):
    """The output's entry from the pin when the output follows, and the pin's own entry.

    Each comes from the group that applies in the state just before the edge. An input pin
    where no group applies adds nothing. An output that follows must have a group that applies."""
    cell = cell_group(library, name, path)
    pins = pin_groups(cell, name, path)
    internal = {text(group.args[0]) for group in cell.get_groups("pin")
                if "direction" in group and text(group["direction"]) == "internal"}
    levels = transition.levels()
    state = " ".join(f"{pin}={level}" for pin, level in levels.items())
    if set(levels) - internal != set(pins):
        raise ComparisonError(f"{path}: cell {name} has pins {', '.join(sorted(pins))}, "
                              f"the state {state} gives {', '.join(sorted(levels))}")
    pin = transition.pin
    edge = transition.edge

    # Entry of the output
    output_fj, output_group = 0.0, "no output edge"
    if transition.output_follows:
        where = f"cell {name} pin {output} internal_power from {pin}"
        family = [group for group in pins[output].get_groups("internal_power") if pin in related_pins(group)]
        group = applying_group(family, levels, path, where)
        if group is None:
            raise LibertyError(f"{path}: {where}: no group applies at {state}")
        output_edge = "rise" if levels[output] == 0 else "fall"
        output_fj = edge_entry(library, scale, path, where, group, output_edge, LOAD_PF)
        output_group = group_name(group)

    # Entry of the input pin
    where = f"cell {name} pin {pin} internal_power"
    family = pins[pin].get_groups("internal_power")
    related = sorted({item for group in family for item in related_pins(group)})
    if related:
        raise LibertyError(f"{path}: {where} is against {' '.join(related)}, which this comparison does not read")
    group = applying_group(family, levels, path, where)
    pin_fj = 0.0 if group is None else edge_entry(library, scale, path, where, group, edge, None)

    step(f"{name} {pin} {edge} at {state}: {output} {fixed(output_fj, 2)} fJ ({output_group}), "
         f"{pin} {fixed(pin_fj, 2)} fJ ({group_name(group)})")
    return EdgeEnergy(output_fj, pin_fj)


def arc_energy(library, scale, path, name, output, arc):
    """Whole-cell energy per output transition of an arc, the mean over the output edges it has."""
    energies = []
    for transition, edge in zip(arc.transitions(), arc.edges):
        level = 0 if edge == "rise" else 1
        if transition.levels().get(output) != level:
            raise ComparisonError(f"{name} arc from {arc.pin}: the state {transition.before!r} does not hold "
                                  f"{output} at {level} before its {edge}")
        energies.append(transition_energy(library, scale, path, name, output, transition).total_fj)
    if not energies:
        raise ComparisonError(f"{name} arc from {arc.pin} has no edge")
    return sum(energies) / len(energies)


def cycle_energy(library, scale, path, name, output, cycle):
    """Whole-cell energy of a rise and a fall of one input."""
    edges = [transition.edge for transition in cycle.transitions]
    if edges != ["rise", "fall"] or len({transition.pin for transition in cycle.transitions}) != 1:
        raise ComparisonError(f"{name} cycle with {cycle.label}: the transitions are not a rise "
                              f"and a fall of one pin")

    # Require the output to switch on both edges or on neither
    outputs = [transition.levels().get(output) for transition in cycle.transitions]
    for transition in cycle.transitions:
        if transition.output_follows != (outputs[0] != outputs[1]):
            raise ComparisonError(f"{name} cycle with {cycle.label}: {output} is at {outputs[0]} and then "
                                  f"{outputs[1]}, which does not fit the output "
                                  f"{'following' if transition.output_follows else 'holding'}")
    return sum(transition_energy(library, scale, path, name, output, transition).total_fj
               for transition in cycle.transitions)


def arc_delays(library, scale, path, name, output, pin, slew_ns=SLEW_NS, load_pf=LOAD_PF,
               edges=("rise", "fall")):
    """The largest cell_rise and cell_fall of the arc from pin to output at one grid point, by
    default the operating point. An edge left out of edges gives None."""
    cell = cell_group(library, name, path)
    where = f"cell {name}"
    pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == output]
    if len(pins) != 1:
        raise LibertyError(f"{path}: {where} has no single pin {output}")

    # Gather every delay table of the arc
    delays = {f"cell_{edge}": [] for edge in edges}
    for group in pins[0].get_groups("timing"):
        if pin not in related_pins(group):
            continue
        for table_name, values in delays.items():
            for table in group.get_groups(table_name):
                values.append(table_at(library, table, scale, path, f"{where} pin {output} timing from {pin}",
                                       slew_ns, load_pf))

    # Keep the slowest of each
    return tuple(_worst(delays[f"cell_{edge}"], f"{path}: {where} cell_{edge} from {pin} to {output}")
                 if edge in edges else None for edge in ("rise", "fall"))


def arc_figures(library, scale, path, name, output, arc):
    """The largest delays and the whole-cell energy of the arc from pin to output at the operating point."""
    rise, fall = arc_delays(library, scale, path, name, output, arc.pin, edges=arc.edges)
    return ArcFigures(
        pin=arc.pin,
        rise_ns=rise,
        fall_ns=fall,
        energy_fj=arc_energy(library, scale, path, name, output, arc),
    )


def constraint_figures(library, scale, path, name, pin, related,
                       constrained_ns=CONSTRAINT_SLEW_NS, related_ns=CONSTRAINT_SLEW_NS):
    """Setup and hold of pin against the rising edge of related, each the larger of its rise and fall."""
    cell = cell_group(library, name, path)
    where = f"cell {name} pin {pin}"
    pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == pin]
    if len(pins) != 1:
        raise LibertyError(f"{path}: cell {name} has no single pin {pin}")
    found = {"setup_rising": [], "hold_rising": []}
    for timing in pins[0].get_groups("timing"):
        kind = text(timing["timing_type"]) if "timing_type" in timing else "combinational"
        if kind not in found or related not in related_pins(timing):
            continue
        for table_name in ("rise_constraint", "fall_constraint"):
            tables = timing.get_groups(table_name)
            if len(tables) != 1:
                raise LibertyError(f"{path}: {where} {kind} has {len(tables)} {table_name} tables, not one")
            found[kind].append(constraint_at(library, tables[0], scale, path, f"{where} {kind}",
                                             constrained_ns, related_ns))
    return ConstraintFigures(
        pin=pin,
        related=related,
        setup_ns=_worst(found["setup_rising"], f"{path}: {where} setup_rising against {related}"),
        hold_ns=_worst(found["hold_rising"], f"{path}: {where} hold_rising against {related}"),
    )


def cell_figures(library, scale, path, name, pair):
    """Figures of the named cell, ours or the kit's, for one pair."""
    cell = cell_group(library, name, path)
    where = f"cell {name}"
    return CellFigures(
        area_um2=number(cell, "area", path, where),
        arcs=tuple(arc_figures(library, scale, path, name, pair.output, arc) for arc in pair.arcs),
        leakage_pw=leakage_pw(cell, scale, path, where),
        constraints=tuple(constraint_figures(library, scale, path, name, pin, related)
                          for pin, related in pair.checked),
        cycles=tuple(CycleFigures(cycle.pin, cycle.label,
                                  cycle_energy(library, scale, path, name, pair.output, cycle))
                     for cycle in pair.cycles),
    )


def pair_figures(path, corner, pair, kit=False):
    """One side of a pair from one Liberty file, the kit's cell when kit is set."""
    name = pair.kit_cell if kit else pair.cell
    library, scale = open_liberty(path, corner, [name])
    return cell_figures(library, scale, path, name, pair.kit_side() if kit else pair)


def check_operating_point(library, path, corner):
    """Fail unless the library's nominal voltage and temperature are the corner's."""
    voltage = number(library, "nom_voltage", path, "the library")
    temperature = number(library, "nom_temperature", path, "the library")
    if not math.isclose(voltage, corner.vdd, rel_tol=VOLTAGE_TOLERANCE) or \
            not math.isclose(temperature, corner.temp, abs_tol=VOLTAGE_TOLERANCE):
        raise LibertyError(f"{path}: nominal {voltage:g} V and {temperature:g} C, corner {corner.name} "
                           f"is {corner.vdd:g} V and {corner.temp:g} C")


@dataclass(frozen=True)
class Nand2Delays:
    rise_ns: float
    fall_ns: float


def nand2_delays(library, scale, path):
    """nand2_1's A to Y delays from the kit's Liberty, which the bench's delay check measures again."""
    return Nand2Delays(*arc_delays(library, scale, path, kit_loop.NAND2, "Y", "A"))


def loop_area(library, path, looped):
    """The sum of the area of the loop's kit cells."""
    return sum(number(cell_group(library, name, path), "area", path, f"cell {name}") for name in looped.loop.cells)


def kit_liberty_path(corner):
    """The kit's stdcell Liberty of the corner's process, voltage and temperature."""
    word = KIT_PROCESS_WORDS.get(corner.process)
    if word is None:
        raise ComparisonError(f"corner {corner.name}: the kit has no Liberty of process {corner.process}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m")
    name = f"sg13g2_stdcell_{word}_{volts}V_{temperature}C.lib"
    try:
        return tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", name)
    except tech.KitError as error:
        raise ComparisonError(str(error)) from None


# Bench runs

@dataclass(frozen=True)
class Check:
    corner: str
    item: str
    bench: float
    reference: float
    reference_source: str
    unit: str
    limit: float
    places: int
    scale: float = None
    cell: str = None

    @property
    def difference(self):
        """Bench less reference, over the reference or over the given scale."""
        return (self.bench - self.reference) / (self.scale or self.reference)

    @property
    def ok(self):
        return abs(self.difference) <= self.limit


def report(check):
    state = "ok" if check.ok else "MISS"
    cell = f"{check.cell} " if check.cell else ""
    step(f"{check.corner}: {cell}{check.item}: bench {fixed(check.bench, check.places)} {check.unit}, "
         f"{check.reference_source} {fixed(check.reference, check.places)} {check.unit}, "
         f"{percent(check.difference)}% ({state}, limit {check.limit * 100:g}%)")


@dataclass(frozen=True)
class KitModel:
    """The kit's Liberty of one corner, with the logic and input capacitances of the loops' cells."""

    library: object
    scale: object
    path: Path
    cells: dict


@dataclass(frozen=True, eq=False)
class LoopRun:
    """What the bench runs for one looped cell."""

    looped: Looped
    subject: object
    plan: object         # the measured edges, from the start state back to it
    function: object     # every held state, and each input switched from it
    states: tuple        # HeldState of each leakage state


def loop_nets(looped, levels):
    """Levels by pin as levels by net of the loop."""
    return {kit_loop.OUTPUT if pin == looped.output else pin.lower(): level for pin, level in levels.items()}


def loop_run(looped, pins, model):
    """The subject, plans and held states of a looped cell, after its logic is checked against its
    statetable."""
    loop_liberty.check_pins(looped.loop, model.cells, model.path)
    count = loop_liberty.check_function(looped.loop, model.cells, looped.statetable)
    step(f"{looped.cell}: the kit loop follows the statetable in all {count} states of the inputs and Y")
    states = []
    for state in kit_loop.held_states(looped.loop.inputs, looped.output, looped.leakage):
        levels = loop_liberty.settle(looped.loop, model.cells, dict(state.levels), state.output)
        inside = tuple((net, level) for net, level in levels.items()
                       if net not in dict(state.levels) and net != kit_loop.OUTPUT)
        states.append(kit_loop.HeldState(state.levels, state.output, inside))
    return LoopRun(looped, kit_loop.loop_subject(looped.loop, pins),
                   kit_loop.edge_plan(looped.statetable, looped.output, looped.bench_transitions()),
                   kit_loop.function_plan(looped.statetable), tuple(states))


def run_benches(corner, work, spice, pins, runs, workers=None):
    """Every ngspice run of one corner, in parallel on workers threads, by default one a core, each
    in its own folder."""
    folder = Path(work) / corner.name
    jobs = {}
    for run in runs:
        name = run.looped.cell
        jobs[f"{name}_loop_function"] = (kit_loop.check_function, run.subject, run.function, SLEW_NS, LOAD_PF)
        jobs[f"{name}_loop_edges"] = (kit_loop.measure_edges, run.subject, run.plan, SLEW_NS, LOAD_PF)
        jobs[f"{name}_loop_leakage"] = (kit_loop.measure_leakage, run.subject, run.states)
    jobs["nand2_edges"] = (kit_loop.measure_edges, kit_loop.nand2_subject(pins), kit_loop.gate_plan(True),
                           SLEW_NS, LOAD_PF)
    jobs["capacitor_edges"] = (kit_loop.measure_edges, kit_loop.capacitor_subject(corner.vdd),
                               kit_loop.gate_plan(False), SLEW_NS, LOAD_PF)
    jobs["resistor_leakage"] = (kit_loop.measure_leakage, kit_loop.resistor_subject(),
                                (kit_loop.HeldState((("a", 0), ("b", 0)), 0),))
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = {}
        for name, (function, *arguments) in jobs.items():
            step(f"{corner.name}: ngspice run {name} in {folder / name}")
            futures[name] = pool.submit(function, corner, *arguments, folder / name, spice)
        return {name: future.result() for name, future in futures.items()}


@dataclass(frozen=True)
class BenchResult:
    """The checks of the bench's own measurements at one corner."""

    corner: object
    kit_lib: Path
    checks: tuple
    swap_gap: float


def bench_checks(corner, results, nand2, kit_lib):
    """Each kind of the bench's measurement against a table entry or a hand calculation."""
    gate = results["nand2_edges"]
    capacitor = results["capacitor_edges"]
    load_energy = LOAD_PF * corner.vdd ** 2 * 1000.0
    resistor_current = results["resistor_leakage"][0] / corner.vdd * 1e-6
    kit_name = kit_lib.name
    checks = (
        Check(corner.name, "nand2_1 A to Y rise delay", gate.find("a", "rise").delay_ns, nand2.rise_ns,
              f"cell_rise in {kit_name}", "ns", DELAY_LIMIT, 4),
        Check(corner.name, "nand2_1 A to Y fall delay", gate.find("a", "fall").delay_ns, nand2.fall_ns,
              f"cell_fall in {kit_name}", "ns", DELAY_LIMIT, 4),
        Check(corner.name, f"supply energy charging {LOAD_PF * 1000:g} fF", capacitor.find("a", "rise").supply_fj,
              load_energy, "CV²", "fJ", ENERGY_LIMIT, 3),
        Check(corner.name, f"supply energy discharging {LOAD_PF * 1000:g} fF, over CV²",
              capacitor.find("a", "fall").supply_fj, 0.0, "none drawn", "fJ", ENERGY_LIMIT, 3, scale=load_energy),
        Check(corner.name, f"leakage current of {kit_loop.RESISTOR_OHMS / 1e6:g} Mohm",
              resistor_current, corner.vdd / kit_loop.RESISTOR_OHMS * 1e6, "V/R", "uA",
              LEAKAGE_LIMIT, 4),
    )
    swap_gap = swapped_gap(gate, nand2)
    if swap_gap <= DELAY_LIMIT:
        raise ComparisonError(f"{corner.name}: nand2_1's rise and fall are {swap_gap * 100:.1f}% apart, "
                              f"so the {DELAY_LIMIT * 100:g}% delay check would not see a swapped edge")
    for check in checks:
        report(check)
    return BenchResult(corner, kit_lib, checks, swap_gap)


def swapped_gap(edges, nand2):
    """The smaller difference of each bench delay from the other edge's table entry."""
    rise, fall = edges.find("a", "rise").delay_ns, edges.find("a", "fall").delay_ns
    return min(abs(rise - nand2.fall_ns) / nand2.fall_ns, abs(fall - nand2.rise_ns) / nand2.rise_ns)


def measured_edges(looped, edges):
    """The bench's edge of each transition of the looped cell, in order."""
    transitions = looped.transitions()
    if len(edges.edges) != len(transitions):
        raise ComparisonError(f"{looped.cell}: the bench measured {len(edges.edges)} edges, "
                              f"the arcs have {len(transitions)}")
    for transition, edge in zip(transitions, edges.edges):
        wanted = "rise" if transition.levels()[looped.output] == 0 else "fall"
        if (edge.pin, edge.pin_edge, edge.output_edge) != (transition.pin.lower(), transition.edge, wanted):
            raise ComparisonError(f"{looped.cell}: the bench measured {edge.pin} {edge.pin_edge} with Y "
                                  f"{edge.output_edge}, the arc wants {transition.pin} {transition.edge} "
                                  f"with {looped.output} {wanted}")
    return tuple(zip(transitions, edges.edges))


def kit_loop_figures(looped, corner, area, edges, leakages):
    """The kit loop's figures from the bench, with the load's CV² taken off each rise of Y."""
    load_energy = LOAD_PF * corner.vdd ** 2 * 1000.0
    measured = iter(measured_edges(looped, edges))
    arcs = []
    for arc in looped.arcs:
        found = {}
        for edge in arc.edges:
            _transition, found[edge] = next(measured)
        energy = sum(found[edge].supply_fj - (load_energy if edge == "rise" else 0.0) for edge in arc.edges)
        arcs.append(ArcFigures(arc.pin, found["rise"].delay_ns if "rise" in found else None,
                               found["fall"].delay_ns if "fall" in found else None, energy / len(arc.edges)))
    return CellFigures(area, tuple(arcs), sum(leakages) / len(leakages), ())


def liberty_path(looped, model, corner, levels, pin):
    return loop_liberty.propagate(looped.loop, model.cells, model.library, model.scale, model.path,
                                  levels, pin.lower(), SLEW_NS, LOAD_PF, corner.vdd)


def swap_margin(delay, own, opposite):
    """How much nearer a bench delay lies to the sum of its own edge than to that of the opposite edge,
    over the sum of its own edge. A swapped edge makes it negative."""
    return (abs(delay - opposite) - abs(delay - own)) / own


def liberty_checks(corner, run, model, edges, leakages):
    """The loop's delays, whole-run energy and leakage against their sums over the kit's Liberty, and
    the swap margin: how much nearer each bench delay lies to the sum of its own edge of Y than to
    the sum of the opposite edge from the same pin, over the sum of its own edge, at the least."""
    looped = run.looped
    source = "sum over the kit's Liberty"
    checks, sums, paths = [], {}, {}

    # Delays
    for transition, edge in measured_edges(looped, edges):
        found = liberty_path(looped, model, corner, loop_nets(looped, transition.levels()), transition.pin)
        switch = found.output()
        if switch.edge != edge.output_edge:
            raise ComparisonError(f"{looped.cell}: Y {switch.edge}s in the Liberty sum of {transition.pin} "
                                  f"{transition.edge} from {transition.before}, not {edge.output_edge}")
        sums[transition] = switch.time_ns
        paths[transition] = found
        checks.append(Check(corner.name, f"{transition.pin} to {looped.output} {edge.output_edge} delay",
                            edge.delay_ns, switch.time_ns, source, "ns", DELAY_LIMIT, 4, cell=looped.cell))

    # Margin from the opposite edge: the arc's other edge, or for an arc of one edge the pin switched back
    margins = []
    for transition, edge in measured_edges(looped, edges):
        arc = next(arc for arc in looped.arcs if transition in arc.transitions())
        others = [other for other in arc.transitions() if other != transition]
        if others:
            opposite = sums[others[0]]
        else:
            after = paths[transition].levels
            back = {net: after[net] for net in (*looped.loop.nets, kit_loop.OUTPUT)}
            opposite = liberty_path(looped, model, corner, back, transition.pin).output().time_ns
        margins.append(swap_margin(edge.delay_ns, sums[transition], opposite))

    # Whole run, less the load's CV² on each rise of Y
    load_energy = LOAD_PF * corner.vdd ** 2 * 1000.0
    levels = [run.plan.output, *(step_.output for step_ in run.plan.steps)]
    rises = sum(1 for first, second in zip(levels, levels[1:]) if second > first)
    summed = loop_liberty.plan_supply_fj(looped.loop, model.cells, model.library, model.scale, model.path,
                                         run.plan, SLEW_NS, LOAD_PF, corner.vdd)
    checks.append(Check(corner.name, "whole-cell energy of the whole run", edges.run_fj - rises * load_energy,
                        summed - rises * load_energy, source, "fJ", LOOP_POWER_LIMIT, 2, cell=looped.cell))

    # Leakage
    held = [loop_liberty.leakage_pw(looped.loop, model.cells, model.scale, model.path, dict(state.levels),
                                    state.output) for state in run.states]
    checks.append(Check(corner.name, f"leakage, mean over the {count_word(len(held))} held states",
                        sum(leakages) / len(leakages), sum(held) / len(held), source, "pW", LOOP_POWER_LIMIT, 1,
                        cell=looped.cell))
    return tuple(checks), min(margins)


@dataclass(frozen=True)
class LoopResult:
    looped: Looped
    corner: object
    ours: CellFigures
    kit: CellFigures
    our_lib: Path
    kit_lib: Path
    checks: tuple        # Check of each figure against its sum over the kit's Liberty
    swap_margin: float


def compare_loops(corner, runs, our_lib, model, work, spice, pins, workers=None):
    """Each looped cell against its kit loop at one corner, and the checks of the bench."""
    names = [run.looped.cell for run in runs]
    step(f"{corner.name}: reading {', '.join(names)} from {our_lib}")
    our_library, our_scale = open_liberty(our_lib, corner, names)
    ours = {name: cell_figures(our_library, our_scale, our_lib, name, run.looped) for name, run in zip(names, runs)}
    results = run_benches(corner, work, spice, pins, runs, workers)
    bench = bench_checks(corner, results, nand2_delays(model.library, model.scale, model.path), model.path)
    loops = []
    for run in runs:
        name = run.looped.cell
        step(f"{corner.name}: {name}: the kit loop held and switched as the statetable says in "
             f"{results[f'{name}_loop_function']} steps")
        edges, leakages = results[f"{name}_loop_edges"], results[f"{name}_loop_leakage"]
        kit = kit_loop_figures(run.looped, corner, loop_area(model.library, model.path, run.looped), edges, leakages)
        checks, margin = liberty_checks(corner, run, model, edges, leakages)
        for check in checks:
            report(check)
        if margin <= 0:
            raise ComparisonError(f"{corner.name}: {name}: a delay of the kit loop lies nearer the Liberty sum "
                                  "of Y's opposite edge than that of its own, as a swapped edge would")
        loops.append(LoopResult(run.looped, corner, ours[name], kit, Path(our_lib), model.path, checks, margin))
    return loops, bench


# Results

@dataclass(frozen=True)
class PairResult:
    pair: Pair
    corner: object
    ours: CellFigures
    kit: CellFigures
    our_lib: Path
    kit_lib: Path


@dataclass(frozen=True)
class Comparison:
    cells: tuple         # the cells compared, in the order of CELLS
    loops: tuple         # LoopResult, one a looped cell and corner
    bench: tuple         # BenchResult, one a corner where a loop was compared
    pairs: tuple         # PairResult, one a pair and corner
    spice_name: str = None


# Page

def fixed(value, places):
    """A number to the given places, without the sign of a value that rounds to zero."""
    written = f"{value:.{places}f}"
    return written[1:] if written.startswith("-") and float(written) == 0 else written


def signed(value, places):
    written = fixed(value, places)
    return written if written.startswith("-") else "+" + written


def percent(share):
    return signed(share * 100, 2)


def schematic_note(low, high):
    """What the nand2_1 check says of the schematic's speed; gains are shares faster than the tables."""
    if low > 0:
        return (f"The nand2_1 check below shows the schematic {fixed(low * 100, 0)}% to "
                f"{fixed(high * 100, 0)}% faster than the kit's own tables, so expect the kit loop's "
                "delays to be optimistic by a similar share.")
    return (f"The nand2_1 check below shows the schematic between {fixed(-high * 100, 0)}% and "
            f"{fixed(-low * 100, 0)}% off the kit's own tables.")


def ratio_row(label, mine, theirs, places):
    """Figure, ours, the kit's, ours over the kit's."""
    return (label, fixed(mine, places), fixed(theirs, places), fixed(ratio(mine, theirs, label), 2))


def pair_rows(pair, ours, kit):
    """Table rows of one pair, or one cell and its kit loop, at one corner: figure, ours, the kit's,
    ours over the kit's. An arc with one edge only gets that edge's rows."""
    rows = [ratio_row("area (um2)", ours.area_um2, kit.area_um2, 4)]
    for arc, mine, theirs in zip(pair.arcs, ours.arcs, kit.arcs, strict=True):
        label = f"{mine.pin} to {pair.output}"
        for edge in arc.edges:
            rows.append(ratio_row(f"{label} {edge} delay (ns)", getattr(mine, f"{edge}_ns"),
                                  getattr(theirs, f"{edge}_ns"), 4))
        energy = "per output transition" if len(arc.edges) == 2 else f"of the output's {arc.edges[0]}"
        rows.append(ratio_row(f"{label} whole-cell energy {energy} (fJ)", mine.energy_fj, theirs.energy_fj, 2))
    for mine, theirs in zip(ours.cycles, kit.cycles, strict=True):
        rows.append(ratio_row(f"whole-cell energy per {mine.pin} cycle with {mine.label} (fJ)",
                              mine.energy_fj, theirs.energy_fj, 2))
    rows.append(ratio_row("leakage (pW)", ours.leakage_pw, kit.leakage_pw, 1))
    return rows


def constraint_rows(ours, kit):
    """Table rows of setup and hold in ns: check, ours, the kit's, ours less the kit's."""
    rows = []
    for mine, theirs in zip(ours.constraints, kit.constraints, strict=True):
        for label, first, second in (
                (f"{mine.pin} setup before {mine.related} rises (ns)", mine.setup_ns, theirs.setup_ns),
                (f"{mine.pin} hold after {mine.related} rises (ns)", mine.hold_ns, theirs.hold_ns)):
            rows.append((label, fixed(first, 4), fixed(second, 4), signed(first - second, 4)))
    return rows


def table(header, rows):
    """A Markdown table, with each bar inside a cell escaped so that it stays in its cell."""
    def line(cells):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"
    return [line(header), "|" + "|".join("---" for _ in header) + "|", *(line(row) for row in rows)]


def command_text(cells):
    """The command that writes the page of these cells."""
    flags = "" if tuple(cells) == CELLS else "".join(f" --cell {cell}" for cell in cells)
    return f"{COMMAND} --out {PAGE}{flags}"


def code_list(paths):
    """Each path once, in code type, joined as in a sentence."""
    written = [f"`{path}`" for path in dict.fromkeys(str(path) for path in paths)]
    return written[0] if len(written) == 1 else ", ".join(written[:-1]) + " and " + written[-1]


def word_list(words):
    """Words joined as in a sentence, the last two with and."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven",
                "twelve", "thirteen", "fourteen", "fifteen", "sixteen", "seventeen", "eighteen", "nineteen",
                "twenty")


def count_word(count):
    return NUMBER_WORDS[count] if count < len(NUMBER_WORDS) else str(count)


def corner_line(corner):
    return f"Corner {corner.name} uses the models {corner.models} at {corner.vdd:g} V and {corner.temp:g} C."


# What each pair's section says of the two cells
PAIR_TEXT = {
    "CKG_X1": (
        "CKG_X1 and sg13g2_lgcp_1 are both latch-based clock gates. A latch that is transparent while "
        "CLK is low holds GATE, and GCLK is CLK ANDed with the latch output, so GCLK carries whole "
        "clock pulses only. Both Liberty cells are `latch_posedge` clock-gating cells with the same "
        "pins, so their tables describe the same arcs and checks. The page shows the CLK to GCLK arc, "
        "the energy of a whole CLK cycle with GATE high and with GATE low, and the setup and hold of "
        "GATE against the rising edge of CLK. A gate that holds GCLK low still sees every CLK edge, "
        "so the cycle with GATE low is what a stopped clock still costs. "
        "GCLK falls with CLK from two side states, with GATE still high or with GATE fallen while the "
        "latch was closed. The fall delay is the slower of the two, and the energy is that of the "
        "state with GATE still high."
    ),
    "CKMUX2_X1": (
        "CKMUX2_X1 and sg13g2_mux2_1 have the same pins, and both pass A0 to X while S is low. "
        "sg13g2_mux2_1 is a plain multiplexer, so X follows S at once. CKMUX2_X1 keeps an enable "
        "flip-flop for each clock, EN0 and EN1, that moves only on the falling edge of its own clock, "
        "so X changes from one clock to the other while both are low. The page shows the arc from A0 "
        "with EN0 set, the clock path while S is low. The arc from A1 is its mirror and is left off, "
        "and S has no arc to X in CKMUX2_X1, since it reaches X only through a falling clock edge."
    ),
}


# The reset loop, which C2R_X1 and C2R_X2 share
RESET_LOOP_TEXT = (
    "You can build the same function from four of the kit's cells. The loop of C2_X1 takes sg13g2_a21oi_1 in "
    "place of its output nand2_1, and sg13g2_inv_1 turns RN into reset on the a21oi's B1, so that RN low "
    "pulls Y low whatever n1 and n2 hold. With RN high, reset is low and the a21oi is the nand of n1 and n2. "
    "In the sections of the C-elements with reset, the kit loop is that circuit."
)
RESET_FUNCTIONS = {"nand_a": "n1 = !(A & B)", "o21ai": "n2 = !((A | B) & Y)", "a21oi": "Y = !((n1 & n2) | reset)",
                   "inv_rn": "reset = !RN"}
RESET_ARCS_TEXT = (
    "The A delays and energy are those of A switching with RN high, while B already sits at the level that "
    "lets Y switch. The RN figures are those of RN falling while A and B are high, so that Y falls from "
    "high. That arc has no rising edge, so its energy is that of the one edge."
)

# What each looped cell's section says of the cell and its loop, and the function of each gate
LOOP_TEXT = {
    "C2_X1": {
        "about": (
            "C2_X1 is the library's Muller C-element. Its output Y rises when A and B are both high, "
            "falls when both are low, and holds while they differ.",
            "You can build the same function from three of the kit's cells, with the output fed back "
            "into the second gate. This page calls that circuit the kit loop.",
        ),
        "functions": {"nand_a": "n1 = !(A & B)", "o21ai": "n2 = !((A | B) & Y)", "nand_y": "Y = !(n1 & n2)"},
        "arcs": "The delays and the energy are those of A switching, while B already sits at the level that "
                "lets Y switch.",
    },
    "C2R_X1": {
        "about": (
            "C2R_X1 is the library's Muller C-element with active-low reset. While RN is high, its output Y "
            "follows A and B as that of C2_X1 does. While RN is low, Y is low whatever A and B do.",
            RESET_LOOP_TEXT,
        ),
        "functions": RESET_FUNCTIONS,
        "arcs": RESET_ARCS_TEXT,
    },
    "C2R_X2": {
        "about": (
            "C2R_X2 is C2R_X1 with an output inverter of twice the drive. While RN is high, its output Y "
            "follows A and B as that of C2_X1 does. While RN is low, Y is low whatever A and B do.",
            RESET_LOOP_TEXT,
        ),
        "functions": RESET_FUNCTIONS,
        "arcs": RESET_ARCS_TEXT,
    },
    "C3_X1": {
        "about": (
            "C3_X1 is the library's three-input Muller C-element. Its output Y rises when A, B and C are all "
            "high, falls when all three are low, and holds otherwise.",
            "You can build the same function from four of the kit's cells. sg13g2_nand3_1 gives n1, which "
            "goes low when all three inputs are high. sg13g2_or3_1 gives any, which stays high while any "
            "input is high, and a sg13g2_nand2_1 of any and Y gives n2, which holds Y high until all three "
            "inputs are low. In the section of C3_X1, the kit loop is that circuit.",
        ),
        "functions": {"nand3": "n1 = !(A & B & C)", "or3": "any = A | B | C", "nand_any": "n2 = !(any & Y)",
                      "nand_y": "Y = !(n1 & n2)"},
        "arcs": "The delays and the energy are those of A switching, while B and C already sit at the level "
                "that lets Y switch.",
    },
}


def net_name(looped, net):
    """A loop net as the page writes it: an input or the output by its pin, an inner net as it is."""
    if net == kit_loop.OUTPUT:
        return looped.output
    return dict(zip(looped.loop.nets, looped.loop.inputs)).get(net, net)


def instance_rows(looped):
    functions = LOOP_TEXT[looped.cell]["functions"]
    return [(gate.name, gate.cell, ", ".join(f"{pin} = {net_name(looped, net)}" for pin, net in gate.nets),
             functions[gate.name]) for gate in looped.loop.gates]


def side_text(transition, output):
    """The levels of the pins other than the switching pin and the output, as in "B low and RN high"."""
    groups = {}
    for pin, level in transition.levels().items():
        if pin not in (transition.pin, output):
            groups.setdefault(level, []).append(pin)
    return " and ".join(f"{word_list(pins)} {('low', 'high')[level]}" for level, pins in groups.items())


def edge_text(transition, output):
    wanted = "rise" if transition.levels()[output] == 0 else "fall"
    edge = {"rise": "rising", "fall": "falling"}[transition.edge]
    return f"the {wanted} of {output} on the {edge} edge of {transition.pin} with {side_text(transition, output)}"


def clause_list(clauses):
    """Clauses joined as in a sentence, with a comma before the last and, since each may hold an and."""
    clauses = list(clauses)
    return clauses[0] if len(clauses) == 1 else ", ".join(clauses[:-1]) + ", and " + clauses[-1]


def delay_rows(looped):
    rows = []
    for arc in looped.arcs:
        if len(arc.edges) == 2:
            ours = f"`cell_rise` and `cell_fall` of the arc from {arc.pin} at the operating point"
        else:
            ours = f"the largest `cell_{arc.edges[0]}` of the timing groups from {arc.pin} at the operating point"
        rows.append((f"{arc.pin} to {looped.output} delay", ours,
                     f"ngspice transient, 50% of {arc.pin} to 50% of {looped.output}"))
    return rows


def loop_section(looped, results, bench, spice_name):
    """One looped cell against its kit loop at every corner, and where the figures come from."""
    cell, output = looped.cell, looped.output
    text_of = LOOP_TEXT[cell]
    lines = [f"## {cell} and the kit loop", ""]
    for paragraph in text_of["about"]:
        lines += [paragraph, ""]
    lines += [
        *table(("instance", "kit cell", "connections", "function"), instance_rows(looped)),
        "",
        text_of["arcs"],
        "",
    ]

    # Results of each corner
    for result in results:
        lines += [
            f"### Results at {result.corner.name}",
            "",
            corner_line(result.corner),
            "",
            *table(("figure", cell, "kit loop", f"{cell} / kit loop"), pair_rows(looped, result.ours, result.kit)),
            "",
        ]

    # Sources
    gains = [-check.difference for result in bench for check in result.checks if check.unit == "ns"]
    low, high = min(gains), max(gains)
    pins = list(dict.fromkeys(arc.pin for arc in looped.arcs))
    switching = f"{pins[0]}'s" if len(pins) == 1 else "the switching pin's"
    one_edge = any(len(arc.edges) == 1 for arc in looped.arcs)
    cells = word_list(name.removeprefix("sg13g2_") for name in looped.loop.cells)
    states = count_word(len(looped.leakage))
    lines += [
        "### Where the figures come from",
        "",
        f"{cell}'s figures are read from our Liberty files ({code_list(r.our_lib for r in results)}). The kit "
        f"loop's area is read from the kit's Liberty files ({code_list(r.kit_lib.name for r in results)}). The "
        "kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs "
        f"of the bench `{BENCH}`, which instantiates the {count_word(len(looped.loop.gates))} cells from the "
        f"kit's `{spice_name}`.",
        "",
        *table(("figure", cell, "kit loop"), (
            ("area", f"`area` of {cell}", f"sum of the `area` of {cells}"),
            *delay_rows(looped),
            ("whole-cell energy per output transition",
             f"{output}'s and {switching} internal_power entries at the operating point, as the section on "
             "energy describes",
             "ngspice transient, the mean of the two edges' supply energy after the load's CV² "
             "is taken off the rising edge" + (", or the supply energy of the one edge of an arc that has "
                                               "no rising edge" if one_edge else "")),
            ("leakage", f"`cell_leakage_power`, the mean over the {states} held states",
             f"ngspice operating point, the power from VDD alone, the mean over the same {states} held states"),
        )),
        "",
        "At tt our figure also holds the gate current of the inputs held high, which the kit loop's figure "
        "leaves out, so the tt leakage ratio overstates our cell's leakage against the loop.",
        "",
        f"The bench drives {word_list(pins)} with a straight ramp of the named slew over 20% to 80%, so the "
        "ramp runs from 0 to 100% in the slew divided by 0.6. It measures "
        f"{clause_list(edge_text(transition, output) for transition in looped.transitions())}. It integrates "
        f"the current of the VDD source from each edge of {word_list(pins)} to the next edge of the sequence. "
        "Each run uses the corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.",
        "",
        "The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on "
        "the netlist extracted from the layout. " + schematic_note(low, high),
        "",
    ]
    return lines


def check_row(check, *columns):
    return (check.corner, *columns, check.item, f"{fixed(check.bench, check.places)} {check.unit}",
            f"{fixed(check.reference, check.places)} {check.unit}")


def bench_section(bench, loops):
    """The checks of the bench that measures every kit loop."""
    lines = [
        "## Checks of the kit-loop bench",
        "",
        "Sign-off does not simulate the kit loops again, so the command checks the bench itself. The page "
        "is only written when every check is within its limit.",
        "",
        "### Function of each loop",
        "",
        "Before any run, the command reads the `function` of each kit cell from the kit's Liberty, works "
        "out the loop's Y from every state of the inputs and either stored level, and stops unless Y "
        "follows our cell's statetable in every one. The bench then runs each loop through every state "
        "that the statetable holds, switches each input from there in turn, and stops unless Y sits at "
        "the statetable's level at the end of every step. A loop that does not hold, or switches when it "
        "should hold, stops the command.",
        "",
        "### Measurements",
        "",
        "Each kind of measurement is compared once with a second simulation or a hand calculation.",
        "",
    ]
    rows = [(*check_row(check), check.reference_source, f"{percent(check.difference)}%", f"{check.limit * 100:g}%")
            for result in bench for check in result.checks]
    lines += [*table(("corner", "measurement", "bench", "reference", "reference from", "difference",
                      "limit"), rows), ""]
    gap = min(result.swap_gap for result in bench)
    lines += [
        "The nand2_1 run is the delay measurement on one lone kit cell at the same slew and load. "
        f"Each of its delays is at least {gap * 100:.0f}% away from the other edge's table entry, "
        "more than the limit, so a swapped edge would show. The capacitor "
        "run replaces the subject with a bare load that a smooth conductance charges from VDD while "
        "A is high, and the resistor run puts a resistor across the supply in the leakage bench.",
        "",
        "### Loops against the kit's Liberty",
        "",
        "Each loop's figures are also summed from the kit's own tables, as a timing tool adds up a path. "
        "The sum follows the edge from gate to gate. Each gate switches after the delay of its arc in "
        "the timing group that applies, at the slew that the gate before it passes on and at the load of "
        "the input pins on its output, with the load of the bench on Y. A value between two points of a "
        "table takes the straight line between them.",
        "",
    ]
    rows = [(*check_row(check, check.cell), f"{percent(check.difference)}%", f"{check.limit * 100:g}%")
            for result in loops for check in result.checks]
    lines += [*table(("corner", "cell", "measurement", "bench", "sum over the kit's Liberty", "difference",
                      "limit"), rows), ""]
    margin = min(result.swap_margin for result in loops)
    lines += [
        "Each delay of a loop lies nearer the sum for its own edge of Y than the sum for the opposite edge "
        f"from the same pin, by at least {margin * 100:.0f}% of the sum, so a swapped edge would show. For an "
        "arc with one edge only, the opposite edge is that of the pin switching back.",
        "",
        "The kit books a gate's internal energy to the rise and the fall of its output in other shares "
        "than the supply current shows, so the energy is summed over the whole run of the edge bench, "
        "from the start state back to it, where every net rises as often as it falls. The load's CV² is "
        "taken off each rise of Y on both sides. The leakage sum adds the `leakage_power` entry of each "
        "gate for the state that it holds. The kit's energy tables, and its leakage at typ, sit further "
        "from a simulation of its own schematic than its delay tables do, so these two checks take a "
        f"limit of {LOOP_POWER_LIMIT * 100:g}%. That still shows a factor of 2 either way.",
        "",
    ]
    return lines


def pair_section(pair, results):
    """One clock cell against its kit counterpart at every corner."""
    lines = [f"## {pair.cell} and {pair.kit_cell}", "", PAIR_TEXT[pair.cell], ""]
    for result in results:
        lines += [
            f"### Results at {result.corner.name}",
            "",
            corner_line(result.corner),
            "",
            *table(("figure", pair.cell, pair.kit_cell, f"{pair.cell} / {pair.kit_cell}"),
                   pair_rows(pair, result.ours, result.kit)),
            "",
        ]
        if pair.checked:
            lines += [
                *table(("check", pair.cell, pair.kit_cell, f"{pair.cell} less {pair.kit_cell}"),
                       constraint_rows(result.ours, result.kit)),
                "",
            ]
    return lines


def pair_sources(results):
    """Where the clock cells' figures come from, and how far apart the two methods can be."""
    pairs = list(dict.fromkeys(result.pair for result in results))
    cells = " and ".join(pair.cell for pair in pairs)
    lines = [
        "## Where the clock cells' figures come from",
        "",
        f"Both sides of {'this pair' if len(pairs) == 1 else 'these pairs'} are read from Liberty "
        f"files, ours from {code_list(r.our_lib for r in results)} and the kit's from "
        f"{code_list(r.kit_lib.name for r in results)}. No bench runs for them.",
        "",
        *table(("figure", "read from, on both sides"), (
            ("area", "`area`"),
            ("delay", "the largest `cell_rise` and the largest `cell_fall` of the output's timing groups "
                      "from the pin, at the operating point"),
            ("whole-cell energy", "the output's and the switching pin's internal_power entries at the "
                                  "operating point, as the section on energy describes"),
            ("leakage", "`cell_leakage_power`, which each side averages over its own set of states"),
        ) + ((("setup and hold", "the larger of `rise_constraint` and `fall_constraint` in the pin's "
                                 "`setup_rising` or `hold_rising` group against the related pin, at the "
                                 "constraint point"),) if any(pair.checked for pair in pairs) else ())),
        "",
        "Where a cell holds more than one timing group for an arc, the delay is the largest entry, the "
        "worst case over the groups' conditions." + (
            " sg13g2_mux2_1 holds three timing groups for S, one for each `when` condition and one "
            "without."
            if any(pair.kit_cell == "sg13g2_mux2_1" for pair in pairs) else ""),
        "",
        f"The kit's tables come from the kit's own characterisation. Ours for {cells} come from ngspice "
        "runs with a straight input ramp on the netlist that `signoff extract` writes from our layout. "
        "Sign-off re-simulated a copy of the kit's inverter with a straight ramp and found the kit's "
        f"own tables up to {fixed(METHOD_SPREAD * 100, 1)}% off, on a rise delay at 300 fF. A difference "
        "of that size between one of our figures and the kit's, a ratio within "
        f"{fixed(METHOD_SPREAD * 100, 1)}% of 1, is within the spread of the two methods and does not "
        "by itself show that either cell is better.",
        "",
    ]
    return lines


def state_text(transition):
    return ", ".join(f"{pin}={level}" for pin, level in transition.levels().items())


def state_rows(loops, pairs):
    """Cells, figure, input edge, output, levels before the edge: one row for each edge summed."""
    shown = []
    for looped in loops:
        shown.append((f"{looped.cell} and the kit loop", looped.output,
                      [(f"{arc.pin} to {looped.output}", arc.transitions()) for arc in looped.arcs]))
    for pair in pairs:
        figures = [(f"{arc.pin} to {pair.output}", arc.transitions()) for arc in pair.arcs]
        figures += [(f"{cycle.pin} cycle with {cycle.label}", cycle.transitions) for cycle in pair.cycles]
        shown.append((f"{pair.cell} and {pair.kit_cell}", pair.output, figures))
    rows = []
    for names, output, figures in shown:
        for figure, transitions in figures:
            for transition in transitions:
                levels = transition.levels()
                if transition.output_follows:
                    follows = f"{output} {'rises' if levels[output] == 0 else 'falls'}"
                else:
                    follows = f"{output} holds"
                rows.append((names, figure, f"{transition.pin} {transition.edge}s", follows,
                             state_text(transition)))
    return rows


def energy_section(loops, pairs):
    """The rule that adds up each energy, and the states it is taken in."""
    one_edge = any(len(arc.edges) == 1 for looped in loops for arc in looped.arcs)
    return [
        "## Energy",
        "",
        "Each energy that the page reads from Liberty is that of the whole cell, as a power tool that "
        "honours `when` adds it up. An input edge costs the output's `rise_power` or `fall_power` entry "
        "from that pin when the output follows, plus the pin's own entry for its edge, each from the "
        "internal_power group that applies in the state just before the edge. A group with `when` "
        "applies where its condition holds, and a group without `when` only where no conditional group "
        "of the same pin and related pin holds. A pin where no group applies adds nothing.",
        "",
        "The energy per output transition is the mean over the output's rise and fall, and the energy "
        "per cycle is the sum over the input's rise and fall. Neither includes the CV² that the supply "
        "spends on the output's load, which comes on top for both sides alike. The kit puts part of "
        "some cells' energy in groups of their input pins, while our characteriser puts the whole "
        "supply energy of an edge that switches the output in the output's group.",
        "",
        *(["An arc with one edge only, such as a reset that only pulls the output low, gives the energy "
           "of that one edge.", ""] if one_edge else []),
        "Both sides of a comparison are taken in the same states, which this table gives.",
        "",
        *table(("cells", "figure", "input edge", "output", "levels before the edge"),
               state_rows(loops, pairs)),
        "",
    ]


def build_page(comparison):
    cells = comparison.cells
    loops = [looped for looped in LOOPED if looped.cell in cells]
    pairs = [pair for pair in PAIRS if pair.cell in cells]
    counterparts = [(looped.cell, looped.title, f"the kit loop, {word_list(looped.loop.cells)} with the output "
                     "fed back", "the kit's Liberty for the area, an ngspice bench for the rest")
                    for looped in loops]
    counterparts += [(pair.cell, pair.function, pair.kit_cell, "the kit's Liberty") for pair in pairs]
    lines = [
        "# Our cells against the kit's",
        "",
        f"This page is written by `{command_text(cells)}`. Do not edit it by hand. "
        "Change the script or the Liberty files and run the command again.",
        "",
        "Each of our cells below does a job that you could also do with the kit's own cells. The page "
        "sets each beside its kit counterpart at every corner, so that you can see what our cell costs "
        "or saves in area, delay, energy and leakage.",
        "",
        *table(("our cell", "function", "kit counterpart", "kit figures from"), counterparts),
        "",
        "## Operating point",
        "",
        f"Every delay and energy is taken with the input switching through a slew of {SLEW_NS} ns "
        f"(20% to 80%) and a load of {LOAD_PF} pF on the output. This is one point of the "
        "characterisation grid, and the Verilog models take their specify delays from the same point.",
        "",
    ]
    if any(pair.checked for pair in pairs):
        lines += [
            "Each setup and hold is taken at a constrained and a related slew of "
            f"{CONSTRAINT_SLEW_NS} ns, the point of the 4 by 4 constraint grid nearest to {SLEW_NS} ns, "
            "where the Verilog models take their limits too. A negative difference there means that "
            "our cell asks for less margin than the kit's.",
            "",
        ]
    lines += [
        "A ratio under 1 means that our cell is smaller, faster or more frugal than the kit's.",
        "",
        *energy_section(loops, pairs),
    ]
    for looped in loops:
        lines += loop_section(looped, [result for result in comparison.loops if result.looped is looped],
                              comparison.bench, comparison.spice_name)
    if loops:
        lines += bench_section(comparison.bench, comparison.loops)
    for pair in pairs:
        lines += pair_section(pair, [result for result in comparison.pairs if result.pair == pair])
    if comparison.pairs:
        lines += pair_sources(comparison.pairs)

    # Command
    needs = (f"ngspice and the kit under `$PDK_ROOT/{tech.KIT_NAME}`" if loops
             else f"the kit under `$PDK_ROOT/{tech.KIT_NAME}`")
    lines += [
        "## Running it again",
        "",
        f"You need {needs}. The command reads the corners from `{LIMITS}` and keeps every deck and log "
        f"of the kit {'loops' if len(loops) > 1 else 'loop'} under `{WORK}/CORNER/RUN/`.",
        "",
        "```",
        command_text(cells),
        "```",
        "",
        "To compare only some of the cells, give `--cell NAME` once for each. With `--cell "
        f"{' --cell '.join(pair.cell for pair in PAIRS)}` the command reads Liberty files only and runs "
        "no ngspice. The command writes no page when a cell is missing on either side, when a table "
        "lacks the named point, when no internal_power group of the output applies to an edge or two "
        "groups of one pin apply at once, or when a check of the bench is out of its limit.",
        "",
    ]
    return "\n".join(lines)


# Command

def parse_lib_argument(value):
    corner, separator, path = value.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{value!r} is not CORNER=PATH")
    return corner, Path(path)


def select_cells(wanted):
    """The named cells in page order, every cell when none is named."""
    if not wanted:
        return CELLS
    unknown = [name for name in wanted if name not in CELLS]
    if unknown:
        raise ComparisonError(f"no comparison of {', '.join(unknown)}, only of {', '.join(CELLS)}")
    return tuple(name for name in CELLS if name in wanted)


def compare_pairs(corner, pairs, our_lib, our_scale, our_library, kit_lib, kit_scale, kit_library):
    results = []
    for pair in pairs:
        result = PairResult(pair, corner,
                            cell_figures(our_library, our_scale, our_lib, pair.cell, pair),
                            cell_figures(kit_library, kit_scale, kit_lib, pair.kit_cell, pair.kit_side()),
                            our_lib, kit_lib)
        step(f"{corner.name}: {pair.cell} area {fixed(result.ours.area_um2, 4)} um2, "
             f"{pair.kit_cell} {fixed(result.kit.area_um2, 4)} um2")
        results.append(result)
    return results


def compare(limits=LIMITS, work=WORK, names=None, libs=None, cells=None, workers=None):
    cells = select_cells(cells)
    corners = select(read_corners(limits), names)
    libs = dict(libs or {})
    loops = [looped for looped in LOOPED if looped.cell in cells]
    pairs = [pair for pair in PAIRS if pair.cell in cells]
    untold = [looped.cell for looped in loops if looped.cell not in LOOP_TEXT]
    if untold:
        raise ComparisonError(f"the page has no text on the kit loop of {', '.join(untold)}")

    # Read the pin order of every kit cell that a loop or a bench check instantiates
    loop_cells = list(dict.fromkeys([*(name for looped in loops for name in looped.loop.cells),
                                     kit_loop.NAND2])) if loops else []
    spice = pins = None
    if loops:
        spice = tech.stdcell_path("spice")
        step(f"reading {spice.name} through klayout.db.Netlist")
        pins = kit_loop.kit_pins(spice, loop_cells)
    loop_results, bench, pair_results = [], [], []
    for corner in corners:
        our_lib = Path(libs.get(corner.name, corner.lib))
        kit_lib = kit_liberty_path(corner)
        kit_cells = list(dict.fromkeys([*loop_cells, *(pair.kit_cell for pair in pairs)]))
        step(f"{corner.name}: reading {', '.join(kit_cells)} from {kit_lib}")
        kit_library, kit_scale = open_liberty(kit_lib, corner, kit_cells)

        # Read both sides of the clock cells before any bench runs
        if pairs:
            step(f"{corner.name}: reading {', '.join(pair.cell for pair in pairs)} from {our_lib}")
            our_library, our_scale = open_liberty(our_lib, corner, [pair.cell for pair in pairs])
            pair_results += compare_pairs(corner, pairs, our_lib, our_scale, our_library,
                                          kit_lib, kit_scale, kit_library)

        # Check each loop's logic, then run the bench
        if loops:
            model = KitModel(kit_library, kit_scale, kit_lib,
                             loop_liberty.kit_cells(kit_library, kit_scale, kit_lib, loop_cells))
            runs = [loop_run(looped, pins, model) for looped in loops]
            found, checked = compare_loops(corner, runs, our_lib, model, work, spice, pins, workers)
            loop_results += found
            bench.append(checked)

    missed = [check for result in (*bench, *loop_results) for check in result.checks if not check.ok]
    if missed:
        raise ComparisonError("bench checks out of limit: " + "; ".join(
            f"{check.corner} {check.cell + ' ' if check.cell else ''}{check.item} {percent(check.difference)}% "
            f"(limit {check.limit * 100:g}%)" for check in missed))
    return Comparison(cells, tuple(loop_results), tuple(bench), tuple(pair_results), spice.name if spice else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare our cells with the kit's cells of the same function.")
    parser.add_argument("--out", required=True, help="Markdown page to write")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the ngspice runs")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once, by default the core count")
    parser.add_argument("--corner", action="append", help="corner to compare, by default every corner")
    parser.add_argument("--cell", action="append", choices=CELLS,
                        help="our cell to compare, by default every cell")
    parser.add_argument("--lib", action="append", type=parse_lib_argument, default=[], metavar="CORNER=PATH",
                        help="our Liberty file of a corner, in place of the limits file's")
    args = parser.parse_args(argv)
    try:
        if args.jobs is not None and args.jobs < 1:
            raise ComparisonError(f"-j takes a count of one or more, not {args.jobs}")

        # Check the folders before the first bench
        for _corner, path in args.lib:
            input_folder(path.parent)
        output_folder(Path(args.out).parent)
        output_folder(args.work)
        comparison = compare(args.limits, args.work, args.corner, dict(args.lib), args.cell, args.jobs)
        page = build_page(comparison)
    except (ComparisonError, FolderError, LibertyError, BenchError, LoopError, CornerError, NetlistError,
            NgspiceError, tech.KitError) as error:
        print(f"kit_comparison: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    step(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
