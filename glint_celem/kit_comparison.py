"""Our cells against the kit's"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from glint_celem import tech
from glint_celem.benches import kit_loop
from glint_celem.benches.kit_loop import BenchError
from glint_celem.cells import CELLS as CELL_MODULES
from glint_celem.corners import LIMITS, CornerError, read_corners, select
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.liberty import (
    LibertyError, cell_group, constraint_at, leakage_pw, number, read_liberty, related_pins, table_at,
    text, units, when_holds,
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
    """An arc shown on the page, with the state before each edge of the output."""

    pin: str
    rise_before: str     # the output rises from these levels
    fall_before: str     # the output falls from these levels

    def transitions(self):
        return (Transition(self.pin, self.rise_before), Transition(self.pin, self.fall_before))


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

    @property
    def inputs(self):
        return tuple(arc.pin for arc in self.arcs)


def pair_of(module):
    """The Pair of a cell module whose KIT names one kit cell."""
    kit = module.KIT
    return Pair(module.NAME, kit["cell"], f"{module.TITLE}, {module.SUMMARY}", module.OUTPUT,
                tuple(Arc(*arc) for arc in kit["arcs"]),
                tuple(kit.get("checked", ())),
                tuple(Cycle(label, tuple(Transition(*transition) for transition in transitions))
                      for label, transitions in kit.get("cycles", ())))


# Take the counterparts from the cell modules. The kit_loop bench builds one loop of kit gates,
# and the C-element whose KIT names that loop is measured against it. A cell whose KIT names
# another loop stays in the cell list, and comparing it fails until a bench builds its loop.
BENCH_LOOP = (kit_loop.NAND2, kit_loop.O21AI, kit_loop.NAND2)
LOOPED = [module for module in CELL_MODULES.values() if module.KIT and "loop" in module.KIT]
BENCHED = [module for module in LOOPED if tuple(module.KIT["loop"]) == BENCH_LOOP]
if len(BENCHED) != 1:
    raise ImportError(f"{len(BENCHED)} cell modules name the loop of the kit_loop bench, which takes one")
LOOP_MODULE = BENCHED[0]
UNBENCHED = tuple(module.NAME for module in LOOPED if module is not LOOP_MODULE)
CELL = LOOP_MODULE.NAME
OUTPUT = LOOP_MODULE.OUTPUT
LOOP_CELLS = tuple(LOOP_MODULE.KIT["loop"])
C2_ARC = Arc(*LOOP_MODULE.KIT["arcs"][0])
INPUT = C2_ARC.pin
PAIRS = tuple(pair_of(module) for module in CELL_MODULES.values() if module.KIT and "cell" in module.KIT)
CELLS = tuple(name for name, module in CELL_MODULES.items() if module.KIT)


# Figures

@dataclass(frozen=True)
class Figures:
    """One side of the C2_X1 comparison at one corner."""

    area_um2: float
    rise_ns: float
    fall_ns: float
    energy_fj: float
    leakage_pw: float


ROWS = (
    ("area_um2", "area (um2)", 4),
    ("rise_ns", "A to Y rise delay (ns)", 4),
    ("fall_ns", "A to Y fall delay (ns)", 4),
    ("energy_fj", "A to Y whole-cell energy per output transition (fJ)", 2),
    ("leakage_pw", "leakage (pW)", 1),
)


@dataclass(frozen=True)
class ArcFigures:
    pin: str
    rise_ns: float
    fall_ns: float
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
    """One side of a clock-cell pair at one corner."""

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


def group_name(group):
    if group is None:
        return "no group"
    return f"when {text(group['when'])!r}" if "when" in group else "the group without when"


def applying_group(groups, levels, path, where):
    """The one internal_power group of a family that applies at the levels, or None.

    A group with when applies where its condition holds. A group without when applies only
    where no conditional group of the same family holds."""
    defaults = [group for group in groups if "when" not in group]
    if len(defaults) > 1:
        raise LibertyError(f"{path}: {where} has {len(defaults)} internal_power groups without when")
    holding = [group for group in groups if "when" in group and when_holds(group, levels, path, where)]
    if len(holding) > 1:
        state = " ".join(f"{pin}={level}" for pin, level in levels.items())
        raise LibertyError(f"{path}: {where}: the conditions "
                           f"{', '.join(repr(text(group['when'])) for group in holding)} all hold at {state}")
    if holding:
        return holding[0]
    return defaults[0] if defaults else None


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
    levels = transition.levels()
    state = " ".join(f"{pin}={level}" for pin, level in levels.items())
    if set(levels) != set(pins):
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
    """Whole-cell energy per output transition of an arc, the mean over the output's rise and fall."""
    energies = []
    for transition, level in zip(arc.transitions(), (0, 1)):
        if transition.levels().get(output) != level:
            raise ComparisonError(f"{name} arc from {arc.pin}: the state {transition.before!r} does not hold "
                                  f"{output} at {level} before its {('rise', 'fall')[level]}")
        energies.append(transition_energy(library, scale, path, name, output, transition).total_fj)
    return sum(energies) / 2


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


def arc_delays(library, scale, path, name, output, pin, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """The largest cell_rise and cell_fall of the arc from pin to output at one grid point, by
    default the operating point."""
    cell = cell_group(library, name, path)
    where = f"cell {name}"
    pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == output]
    if len(pins) != 1:
        raise LibertyError(f"{path}: {where} has no single pin {output}")

    # Gather every delay table of the arc
    delays = {"cell_rise": [], "cell_fall": []}
    for group in pins[0].get_groups("timing"):
        if pin not in related_pins(group):
            continue
        for table_name, values in delays.items():
            for table in group.get_groups(table_name):
                values.append(table_at(library, table, scale, path, f"{where} pin {output} timing from {pin}",
                                       slew_ns, load_pf))

    # Keep the slowest of each
    return tuple(_worst(values, f"{path}: {where} {table_name} from {pin} to {output}")
                 for table_name, values in delays.items())


def arc_figures(library, scale, path, name, output, arc):
    """The largest delays and the whole-cell energy of the arc from pin to output at the operating point."""
    rise, fall = arc_delays(library, scale, path, name, output, arc.pin)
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
    return cell_figures(library, scale, path, name, pair)


def our_figures(path, corner):
    """C2_X1's figures from our Liberty of one corner."""
    library, scale = open_liberty(path, corner, [CELL])
    cell = cell_group(library, CELL, path)
    where = f"cell {CELL}"
    arc = arc_figures(library, scale, path, CELL, OUTPUT, C2_ARC)
    return Figures(
        area_um2=number(cell, "area", path, where),
        rise_ns=arc.rise_ns,
        fall_ns=arc.fall_ns,
        energy_fj=arc.energy_fj,
        leakage_pw=leakage_pw(cell, scale, path, where),
    )


def check_operating_point(library, path, corner):
    """Fail unless the library's nominal voltage and temperature are the corner's."""
    voltage = number(library, "nom_voltage", path, "the library")
    temperature = number(library, "nom_temperature", path, "the library")
    if not math.isclose(voltage, corner.vdd, rel_tol=VOLTAGE_TOLERANCE) or \
            not math.isclose(temperature, corner.temp, abs_tol=VOLTAGE_TOLERANCE):
        raise LibertyError(f"{path}: nominal {voltage:g} V and {temperature:g} C, corner {corner.name} "
                           f"is {corner.vdd:g} V and {corner.temp:g} C")


@dataclass(frozen=True)
class KitLiberty:
    area_um2: float
    nand2_rise_ns: float
    nand2_fall_ns: float


def kit_liberty_figures(library, scale, path):
    """The loop's area and nand2_1's A to Y delays from the kit's Liberty."""
    area = sum(number(cell_group(library, name, path), "area", path, f"cell {name}")
               for name in LOOP_CELLS)
    nand2 = cell_group(library, kit_loop.NAND2, path)
    delays = {"cell_rise": [], "cell_fall": []}
    for pin in nand2.get_groups("pin"):
        if text(pin.args[0]) != OUTPUT:
            continue
        for timing in pin.get_groups("timing"):
            if INPUT in related_pins(timing):
                for name in delays:
                    for table in timing.get_groups(name):
                        delays[name].append(table_at(library, table, scale, path,
                                                     f"cell {kit_loop.NAND2} timing from {INPUT}",
                                                     SLEW_NS, LOAD_PF))
    return KitLiberty(
        area_um2=area,
        nand2_rise_ns=_worst(delays["cell_rise"], f"{path}: {kit_loop.NAND2} cell_rise from A"),
        nand2_fall_ns=_worst(delays["cell_fall"], f"{path}: {kit_loop.NAND2} cell_fall from A"),
    )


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

    @property
    def difference(self):
        """Bench less reference, over the reference or over the given scale."""
        return (self.bench - self.reference) / (self.scale or self.reference)

    @property
    def ok(self):
        return abs(self.difference) <= self.limit


@dataclass(frozen=True)
class CornerResult:
    corner: object
    ours: Figures
    kit: Figures
    our_lib: Path
    kit_lib: Path
    checks: tuple
    swap_gap: float


def run_benches(corner, work, spice, pins, workers=None):
    """Every ngspice run of one corner, in parallel on workers threads, by default one a core, each
    in its own folder."""
    folder = Path(work) / corner.name
    loop = kit_loop.loop_subject(pins)
    edges = {"loop_edges": loop, "nand2_edges": kit_loop.nand2_subject(pins),
             "capacitor_edges": kit_loop.capacitor_subject(corner.vdd)}
    leakage = {"loop_leakage": (loop, kit_loop.HELD_STATES),
               "resistor_leakage": (kit_loop.resistor_subject(), ((0, 0, 0),))}
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = {}
        for name, subject in edges.items():
            step(f"{corner.name}: ngspice run {name} in {folder / name}")
            futures[name] = pool.submit(kit_loop.measure_edges, corner, subject, SLEW_NS, LOAD_PF,
                                        folder / name, spice)
        for name, (subject, states) in leakage.items():
            step(f"{corner.name}: ngspice run {name} in {folder / name}")
            futures[name] = pool.submit(kit_loop.measure_leakage, corner, subject, states, folder / name,
                                        spice)
        return {name: future.result() for name, future in futures.items()}


def compare_corner(corner, our_lib, kit_lib, kit_table, work, spice, pins, workers=None):
    """C2_X1 against the kit loop at one corner, with the kit's Liberty figures already read."""
    step(f"{corner.name}: reading {CELL} from {our_lib}")
    ours = our_figures(our_lib, corner)
    results = run_benches(corner, work, spice, pins, workers)

    # Kit loop figures
    loop = results["loop_edges"]
    load_energy = LOAD_PF * corner.vdd ** 2 * 1000.0
    leakages = results["loop_leakage"]
    kit = Figures(
        area_um2=kit_table.area_um2,
        rise_ns=loop.delay_rise_ns,
        fall_ns=loop.delay_fall_ns,
        energy_fj=(loop.supply_rise_fj - load_energy + loop.supply_fall_fj) / 2,
        leakage_pw=sum(leakages) / len(leakages),
    )

    # Cross-checks of the bench
    nand2 = results["nand2_edges"]
    capacitor = results["capacitor_edges"]
    resistor_current = results["resistor_leakage"][0] / corner.vdd * 1e-6
    kit_name = kit_lib.name
    checks = (
        Check(corner.name, "nand2_1 A to Y rise delay", nand2.delay_rise_ns, kit_table.nand2_rise_ns,
              f"cell_rise in {kit_name}", "ns", DELAY_LIMIT, 4),
        Check(corner.name, "nand2_1 A to Y fall delay", nand2.delay_fall_ns, kit_table.nand2_fall_ns,
              f"cell_fall in {kit_name}", "ns", DELAY_LIMIT, 4),
        Check(corner.name, f"supply energy charging {LOAD_PF * 1000:g} fF", capacitor.supply_rise_fj,
              load_energy, "CV²", "fJ", ENERGY_LIMIT, 3),
        Check(corner.name, f"supply energy discharging {LOAD_PF * 1000:g} fF, over CV²",
              capacitor.supply_fall_fj, 0.0, "none drawn", "fJ", ENERGY_LIMIT, 3, scale=load_energy),
        Check(corner.name, f"leakage current of {kit_loop.RESISTOR_OHMS / 1e6:g} Mohm",
              resistor_current, corner.vdd / kit_loop.RESISTOR_OHMS * 1e6, "V/R", "uA",
              LEAKAGE_LIMIT, 4),
    )
    swap_gap = swapped_gap(nand2, kit_table)
    if swap_gap <= DELAY_LIMIT:
        raise ComparisonError(f"{corner.name}: nand2_1's rise and fall are {swap_gap * 100:.1f}% apart, "
                              f"so the {DELAY_LIMIT * 100:g}% delay check would not see a swapped edge")
    for check in checks:
        state = "ok" if check.ok else "MISS"
        step(f"{corner.name}: {check.item}: bench {fixed(check.bench, check.places)} {check.unit}, "
             f"{check.reference_source} {fixed(check.reference, check.places)} {check.unit}, "
             f"{percent(check.difference)}% ({state}, limit {check.limit * 100:g}%)")
    return CornerResult(corner, ours, kit, Path(our_lib), kit_lib, checks, swap_gap)


def swapped_gap(edges, kit_table):
    """The smaller difference of each bench delay from the other edge's table entry."""
    return min(abs(edges.delay_rise_ns - kit_table.nand2_fall_ns) / kit_table.nand2_fall_ns,
               abs(edges.delay_fall_ns - kit_table.nand2_rise_ns) / kit_table.nand2_rise_ns)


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
    loop: tuple          # CornerResult of C2_X1 against the kit loop, one a corner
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


def figure_rows(ours, kit):
    """Table rows of one corner: figure, C2_X1, kit loop, C2_X1 over kit loop."""
    return [ratio_row(label, getattr(ours, field), getattr(kit, field), places)
            for field, label, places in ROWS]


def pair_rows(pair, ours, kit):
    """Table rows of one pair at one corner: figure, ours, the kit's, ours over the kit's."""
    rows = [ratio_row("area (um2)", ours.area_um2, kit.area_um2, 4)]
    for mine, theirs in zip(ours.arcs, kit.arcs, strict=True):
        arc = f"{mine.pin} to {pair.output}"
        rows += [
            ratio_row(f"{arc} rise delay (ns)", mine.rise_ns, theirs.rise_ns, 4),
            ratio_row(f"{arc} fall delay (ns)", mine.fall_ns, theirs.fall_ns, 4),
            ratio_row(f"{arc} whole-cell energy per output transition (fJ)", mine.energy_fj, theirs.energy_fj, 2),
        ]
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
        "CKMUX2_X1 and sg13g2_mux2_1 both give X = S ? A1 : A0 on the same pins. CKMUX2_X1 adds the "
        "consensus term A0·A1 to its first stage, so that X holds its level while S switches with A0 "
        "and A1 at the same level. The page shows the arc from A0, the clock path while S is low, and "
        "the arc from S, the select path. The arc from A1, the clock path while S is high, is left off."
    ),
}


def loop_section(results, spice_name):
    """The C2_X1 comparison with the kit loop and the checks of its bench."""
    lines = [
        "## C2_X1 and the kit loop",
        "",
        "C2_X1 is the library's Muller C-element. Its output Y rises when A and B are both high, "
        "falls when both are low, and holds while they differ.",
        "",
        "You can build the same function from three of the kit's cells, with the output fed back "
        "into the second gate. This page calls that circuit the kit loop.",
        "",
        *table(("instance", "kit cell", "connections", "function"), (
            ("nand_a", "sg13g2_nand2_1", "A = A, B = B, Y = n1", "n1 = !(A & B)"),
            ("o21ai", "sg13g2_o21ai_1", "A1 = A, A2 = B, B1 = Y, Y = n2", "n2 = !((A | B) & Y)"),
            ("nand_y", "sg13g2_nand2_1", "A = n1, B = n2, Y = Y", "Y = !(n1 & n2)"),
        )),
        "",
        "The delays and the energy are those of A switching, while B already sits at the level that "
        "lets Y switch.",
        "",
    ]

    # Results of each corner
    for result in results:
        lines += [
            f"### Results at {result.corner.name}",
            "",
            corner_line(result.corner),
            "",
            *table(("figure", "C2_X1", "kit loop", "C2_X1 / kit loop"), figure_rows(result.ours, result.kit)),
            "",
        ]

    # Sources
    gains = [-check.difference for result in results for check in result.checks if check.unit == "ns"]
    low, high = min(gains), max(gains)
    lines += [
        "### Where the figures come from",
        "",
        f"C2_X1's figures are read from our Liberty files ({code_list(r.our_lib for r in results)}). The kit "
        f"loop's area is read from the kit's Liberty files ({code_list(r.kit_lib.name for r in results)}). The "
        "kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs "
        f"of the bench `{BENCH}`, which instantiates the three cells from the kit's `{spice_name}`.",
        "",
        *table(("figure", "C2_X1", "kit loop"), (
            ("area", "`area` of C2_X1", "sum of the `area` of nand2_1, o21ai_1 and nand2_1"),
            ("A to Y delay", "`cell_rise` and `cell_fall` of the arc from A at the operating point",
             "ngspice transient, 50% of A to 50% of Y"),
            ("whole-cell energy per output transition",
             "Y's and A's internal_power entries at the operating point, as the section on energy "
             "describes",
             "ngspice transient, the mean of the two edges' supply energy after the load's CV² "
             "is taken off the rising edge"),
            ("leakage", "`cell_leakage_power`, the mean over the six held states",
             "ngspice operating point, the mean over the same six held states"),
        )),
        "",
        "The bench drives A with a straight ramp of the named slew over 20% to 80%, so the ramp runs "
        "from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A "
        "with B high, and the fall of Y on the falling edge of A with B low. It integrates the current "
        "of the VDD source from each edge of A to the next edge of the sequence. Each run uses the "
        "corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.",
        "",
        "The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on "
        "the netlist extracted from the layout. " + schematic_note(low, high),
        "",
        "### Checks of the bench",
        "",
        "Sign-off does not simulate the kit loop again, so each kind of measurement is compared once "
        "with a second simulation or a hand calculation. The page is only written when every check "
        "is within its limit.",
        "",
    ]
    rows = []
    for result in results:
        for check in result.checks:
            rows.append((check.corner, check.item, f"{fixed(check.bench, check.places)} {check.unit}",
                         f"{fixed(check.reference, check.places)} {check.unit}",
                         check.reference_source, f"{percent(check.difference)}%",
                         f"{check.limit * 100:g}%"))
    lines += [*table(("corner", "measurement", "bench", "reference", "reference from", "difference",
                      "limit"), rows), ""]
    gap = min(result.swap_gap for result in results)
    lines += [
        "The nand2_1 run is the delay measurement on one lone kit cell at the same slew and load. "
        f"Each of its delays is at least {gap * 100:.0f}% away from the other edge's table entry, "
        "more than the limit, so a swapped edge would show. The capacitor "
        "run replaces the subject with a bare load that a smooth conductance charges from VDD while "
        "A is high, and the resistor run puts a resistor across the supply in the leakage bench.",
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


def state_rows(cells, pairs):
    """Cells, figure, input edge, output, levels before the edge: one row for each edge summed."""
    shown = []
    if CELL in cells:
        shown.append(("C2_X1 and the kit loop", OUTPUT, [(f"{C2_ARC.pin} to {OUTPUT}", C2_ARC.transitions())]))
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


def energy_section(cells, pairs):
    """The rule that adds up each energy, and the states it is taken in."""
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
        "Both sides of a comparison are taken in the same states, which this table gives.",
        "",
        *table(("cells", "figure", "input edge", "output", "levels before the edge"),
               state_rows(cells, pairs)),
        "",
    ]


def build_page(comparison):
    cells = comparison.cells
    pairs = [pair for pair in PAIRS if pair.cell in cells]
    counterparts = []
    if CELL in cells:
        counterparts.append((CELL, LOOP_MODULE.TITLE,
                             "the kit loop, sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 with the "
                             "output fed back", "the kit's Liberty for the area, an ngspice bench for the rest"))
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
        *energy_section(cells, pairs),
    ]
    if comparison.loop:
        lines += loop_section(comparison.loop, comparison.spice_name)
    for pair in pairs:
        lines += pair_section(pair, [result for result in comparison.pairs if result.pair == pair])
    if comparison.pairs:
        lines += pair_sources(comparison.pairs)

    # Command
    needs = (f"ngspice and the kit under `$PDK_ROOT/{tech.KIT_NAME}`" if comparison.loop
             else f"the kit under `$PDK_ROOT/{tech.KIT_NAME}`")
    lines += [
        "## Running it again",
        "",
        f"You need {needs}. The command reads the corners from `{LIMITS}` and keeps every deck and log "
        f"of the kit loop under `{WORK}/CORNER/RUN/`.",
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
                            cell_figures(kit_library, kit_scale, kit_lib, pair.kit_cell, pair),
                            our_lib, kit_lib)
        step(f"{corner.name}: {pair.cell} area {fixed(result.ours.area_um2, 4)} um2, "
             f"{pair.kit_cell} {fixed(result.kit.area_um2, 4)} um2")
        results.append(result)
    return results


def compare(limits=LIMITS, work=WORK, names=None, libs=None, cells=None, workers=None):
    cells = select_cells(cells)
    corners = select(read_corners(limits), names)
    libs = dict(libs or {})
    pairs = [pair for pair in PAIRS if pair.cell in cells]
    spice = pins = None
    if CELL in cells:
        spice = tech.stdcell_path("spice")
        step(f"reading {spice.name} through klayout.db.Netlist")
        pins = kit_loop.kit_pins(spice)
    loop, pair_results = [], []
    for corner in corners:
        our_lib = Path(libs.get(corner.name, corner.lib))
        kit_lib = kit_liberty_path(corner)
        kit_cells = list(dict.fromkeys([*(LOOP_CELLS if CELL in cells else ()),
                                        *(pair.kit_cell for pair in pairs)]))
        kit_library = kit_scale = None
        if kit_cells:
            step(f"{corner.name}: reading {', '.join(kit_cells)} from {kit_lib}")
            kit_library, kit_scale = open_liberty(kit_lib, corner, kit_cells)

        # Read both sides of the clock cells before any bench runs
        if pairs:
            step(f"{corner.name}: reading {', '.join(pair.cell for pair in pairs)} from {our_lib}")
            our_library, our_scale = open_liberty(our_lib, corner, [pair.cell for pair in pairs])
            pair_results += compare_pairs(corner, pairs, our_lib, our_scale, our_library,
                                          kit_lib, kit_scale, kit_library)

        # Refuse a loop that no bench builds before the first bench runs
        unbenched = [name for name in cells if name in UNBENCHED]
        if unbenched:
            raise ComparisonError(f"no bench builds the kit loop of {', '.join(unbenched)}")

        # Run the kit loop's bench
        if CELL in cells:
            kit_table = kit_liberty_figures(kit_library, kit_scale, kit_lib)
            loop.append(compare_corner(corner, our_lib, kit_lib, kit_table, work, spice, pins, workers))

    missed = [check for result in loop for check in result.checks if not check.ok]
    if missed:
        raise ComparisonError("bench checks out of limit: " + "; ".join(
            f"{check.corner} {check.item} {percent(check.difference)}% (limit {check.limit * 100:g}%)"
            for check in missed))
    return Comparison(cells, tuple(loop), tuple(pair_results), spice.name if spice else None)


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
    except (ComparisonError, FolderError, LibertyError, BenchError, CornerError, NetlistError, NgspiceError,
            tech.KitError) as error:
        print(f"kit_comparison: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    step(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
