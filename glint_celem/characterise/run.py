"""Deck runs over cells and corners"""

import os
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.cells import condition, expression
from glint_celem.characterise.constraint import (
    CONSTRAINT_SLEWS, SEARCH_STEPS, Timeline, constraint_deck, constraint_point, pin_deck, pulse_deck, pulse_point,
)
from glint_celem.characterise.deck import (
    LOADS, SLEWS, arc_deck, leakage_deck, load_literal, pin_power_deck, slew_literal,
)
from glint_celem.characterise.measure import (
    edge_point, leakage_power, pin_capacitance, pin_power_point, slowest, states_differ, still_level,
)
from glint_celem.netlist import check_subcircuits
from glint_celem.ngspice import run_deck


@dataclass(frozen=True)
class Job:
    corner: object
    cell: object
    name: str
    folder: Path
    deck: object
    edge: object = None
    side_state: object = None
    constraint: object = None
    direction: str = None
    point: tuple = None      # constrained and related slew in ns, or the pin's slew of a pulse
    pin: str = None          # of a capacitance run
    pin_power: object = None
    pulse_width: object = None
    pulse: str = None        # high or low

    @property
    def kind(self):
        if self.edge is not None:
            return "arc"
        if self.constraint is not None:
            return "constraint"
        if self.pin is not None:
            return "pin"
        if self.pin_power is not None:
            return "pin_power"
        if self.pulse_width is not None:
            return "pulse"
        return "leakage"


@dataclass(frozen=True)
class ConditionFigures:
    """Tables of one arc in the side states of one level of the other inputs."""
    when: str
    sdf_cond: str
    sense: str
    rise: tuple    # rows by slew of Points by load, or None where the state has no such edge
    fall: tuple


@dataclass(frozen=True)
class ArcFigures:
    pin: str
    sense: str
    rise: tuple    # rows by slew of Points by load, or None
    fall: tuple
    timing_type: str = "combinational"
    conditions: tuple = ()   # ConditionFigures, where side states differ enough to be told apart


@dataclass(frozen=True)
class PinPowerFigures:
    pin: str
    when: str
    rise: tuple    # pJ by slew
    fall: tuple


@dataclass(frozen=True)
class PulseWidthFigures:
    pin: str
    high: tuple    # ns by pin slew
    low: tuple
    slews: tuple = CONSTRAINT_SLEWS


@dataclass(frozen=True)
class ConstraintFigures:
    pin: str
    related: str
    timing_type: str
    rise: tuple    # rows by constrained slew of ns by related slew
    fall: tuple
    slews: tuple = CONSTRAINT_SLEWS


@dataclass(frozen=True)
class CellFigures:
    cell: object
    corner: object
    leakage: tuple       # (when, pW)
    arcs: tuple          # ArcFigures
    capacitance: dict    # pin: (rise, fall) in pF
    slews: tuple
    loads: tuple
    constraints: tuple = ()   # ConstraintFigures
    pin_powers: tuple = ()    # PinPowerFigures
    pulse_widths: tuple = ()  # PulseWidthFigures


@dataclass(frozen=True)
class CornerCost:
    """Runs of one corner: its decks, their transients and CPU time, its wall time and slowest deck."""
    corner: str
    decks: int
    transients: int
    cpu_seconds: float
    wall: float
    slowest: str
    slowest_seconds: float


@dataclass(frozen=True)
class Summary:
    transients: int
    operating_points: int
    wall: float
    workers: int
    corners: tuple = ()   # CornerCost

    @property
    def cpu_seconds(self):
        return sum(item.cpu_seconds for item in self.corners)


def worker_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def state_key(levels):
    return tuple(sorted(levels.items()))


# Plan

def plan(cells, corners, build, slews=SLEWS, loads=LOADS, step=None, constraint_slews=CONSTRAINT_SLEWS):
    """Jobs: one deck per cell, corner and edge with its side state, one per constraint and edge
    that searches the whole grid of slews in turn, one per pin without an arc, and one for leakage."""
    root = Path(build) / "characterise"
    jobs = []
    for corner in corners:
        for cell in cells:
            folder = root / corner.name / cell.name
            for edge in cell.edges():
                for side_state in edge.side_states:
                    name = edge.run_name(side_state)
                    deck = arc_deck(cell, edge, side_state, corner, slews, loads, step)
                    jobs.append(Job(corner, cell, name, folder / name, deck, edge, side_state))
            for constraint in cell.constraints:
                for direction in ("rise", "fall"):
                    name = f"{constraint.pin}_{constraint.timing_type}_{constraint.related}_{direction}"
                    deck = constraint_deck(cell, constraint, direction, corner, constraint_slews, constraint_slews)
                    jobs.append(Job(corner, cell, name, folder / name, deck, constraint=constraint,
                                    direction=direction, point=tuple(constraint_slews)))
            for pin, levels in cell.pin_states:
                name = f"{pin}_capacitance"
                jobs.append(Job(corner, cell, name, folder / name, pin_deck(cell, pin, levels, corner), pin=pin))
            for item in cell.pin_powers:
                name = item.run_name
                deck = pin_power_deck(cell, item, corner, slews, step)
                jobs.append(Job(corner, cell, name, folder / name, deck, pin_power=item))
            for item in cell.pulse_widths:
                deck = pulse_deck(cell, item, corner, constraint_slews)
                jobs.append(Job(corner, cell, item.run_name, folder / item.run_name, deck, pulse_width=item,
                                pulse=item.pulse, point=tuple(constraint_slews)))
            jobs.append(Job(corner, cell, "leakage", folder / "leakage", leakage_deck(cell, corner)))

    # Require a folder of its own for each run, since a run empties its folder first
    folders = [job.folder for job in jobs]
    repeated = sorted({str(item) for item in folders if folders.count(item) > 1})
    if repeated:
        raise CharacteriseError(f"runs share the folder {' '.join(repeated)}")
    return jobs


# Run

def run_jobs(jobs, workers, report=print):
    """Results of every job, run on workers threads that each wait for one ngspice process."""
    lock = threading.Lock()

    def say(text):
        with lock:
            report(text)

    def run_job(job):
        label = f"{job.corner.name} {job.cell.name} {job.name}"
        if job.kind == "constraint":
            say(f"{label}: started, {len(job.point) ** 2} searches to {SEARCH_STEPS} halvings of the window")
        elif job.kind == "pulse":
            say(f"{label}: started, {len(job.point)} searches to {SEARCH_STEPS} halvings of the window")
        elif job.kind == "pin":
            say(f"{label}: started, one rise and fall")
        elif job.deck.analysis == "tran":
            say(f"{label}: started, {len(job.deck.points)} grid points")
        else:
            say(f"{label}: started, {len(job.deck.points)} states in one operating point")
        start = time.monotonic()
        results = run_deck(job.folder, job.deck)
        runs = sum(int(values.get("runs", 0)) for values in results.values())
        counted = f", {runs} transients" if runs else ""
        cpu = getattr(results, "cpu_seconds", 0.0)
        say(f"{label}: finished in {time.monotonic() - start:.1f} s, {cpu:.1f} CPU-s{counted}")
        return results

    # Start the longest decks first: grids of constraint searches, grid sweeps with more steps
    # leading, then pulse searches
    def weight(index):
        job = jobs[index]
        if job.kind == "constraint":
            return (0, 0)
        if job.kind == "arc":
            return (1, -len(job.side_state.steps))
        if job.kind == "pulse":
            return (2, 0)
        return (3, 0)

    order = sorted(range(len(jobs)), key=weight)
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, jobs[index]): index for index in order}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            error = future.exception()
            if error is not None:
                raise error
        for future, index in futures.items():
            results[index] = future.result()
    return [results[index] for index in range(len(jobs))]


# Assemble

def pin_levels(cell, state):
    """Levels of the inputs, the output and the key nodes in a leakage state."""
    return tuple(item for item in state if item[0] not in cell.nodes or item[0] in cell.key_nodes)


def assemble(cell, corner, jobs, results, slews, loads, constraint_slews=CONSTRAINT_SLEWS):
    """Figures of one cell at one corner from its jobs' results."""
    mine = [(job, result) for job, result in zip(jobs, results) if job.cell is cell and job.corner is corner]

    # Leakage of each state
    leakage = {}
    listed = []
    for job, result in mine:
        if job.kind == "leakage":
            for index, (when, state) in enumerate(cell.leakage, 1):
                levels = pin_levels(cell, state)
                pins = {pin: level for pin, level in state if pin in (*cell.inputs, cell.output)}
                power = leakage_power(result[str(index)], pins, cell.output, corner.vdd,
                                      f"{cell.name} {corner.name} leakage state {when}")
                leakage[levels] = power.supply
                listed.append((when, power.total))
    if not listed:
        raise CharacteriseError(f"{cell.name} {corner.name}: no leakage run")

    # Points of each side state of each edge, and each side state's points by the pin's direction
    # for the capacitance
    states = {}
    by_pin = {}
    for edge in cell.edges():
        found = []
        for job, result in mine:
            if job.edge is edge:
                points = side_state_points(cell, corner, edge, job, result, leakage, slews, loads)
                found.append((job.side_state, points))
                by_pin.setdefault((edge.pin, edge.pin_direction_of(job.side_state)), []).append(points)
        if len(found) != len(edge.side_states):
            raise CharacteriseError(f"{cell.name} {corner.name}: {edge.pin} {edge.direction} lacks a side state run")
        states[edge] = found
    arcs = [arc_figures(cell, arc, states) for arc in cell.arcs]

    # Constraints, each table by constrained slew and related slew
    constraints = []
    for constraint in cell.constraints:
        found = {}
        for job, result in mine:
            if job.constraint is constraint:
                for row, pin_slew in enumerate(job.point):
                    for column, related_slew in enumerate(job.point):
                        what = (f"{cell.name} {corner.name} {constraint.timing_type} of {constraint.pin} "
                                f"{job.direction} at {pin_slew} ns by {related_slew} ns")
                        values = result[f"{slew_literal(pin_slew)} {slew_literal(related_slew)}"]
                        value, _resolution = constraint_point(values, Timeline.at(pin_slew, related_slew), what,
                                                              warm=(row, column) != (0, 0))
                        found[(job.direction, pin_slew, related_slew)] = value
        directions = []
        for direction in ("rise", "fall"):
            rows = []
            for pin_slew in constraint_slews:
                row = []
                for related_slew in constraint_slews:
                    key = (direction, pin_slew, related_slew)
                    if key not in found:
                        raise CharacteriseError(f"{cell.name} {corner.name}: {constraint.timing_type} of "
                                                f"{constraint.pin} {direction} has no search at {pin_slew} ns by "
                                                f"{related_slew} ns")
                    row.append(found[key])
                rows.append(tuple(row))
            directions.append(tuple(rows))
        constraints.append(ConstraintFigures(constraint.pin, constraint.related, constraint.timing_type,
                                             *directions, tuple(constraint_slews)))

    # Take pin capacitance from the pin's slowest side state of each pin edge at the fastest slew and
    # least load where the pin switches the output both ways, and else from its own run in the pin's state
    capacitance = {}
    for job, result in mine:
        if job.kind == "pin":
            capacitance[job.pin] = pin_capacitance(result[job.deck.points[0]], corner.vdd,
                                                   f"{cell.name} {corner.name} {job.pin}")
    for pin in cell.inputs:
        if pin in capacitance:
            continue
        if (pin, "rise") not in by_pin or (pin, "fall") not in by_pin:
            raise CharacteriseError(f"{cell.name}: input {pin} has no arc for each of its edges and no pin state "
                                    f"to measure its capacitance in")
        capacitance[pin] = tuple(slowest([points[0][0] for points in by_pin[(pin, direction)]]).capacitance
                                 for direction in ("rise", "fall"))

    # Energy of each input in each state that keeps the output still
    pin_powers = []
    for item in cell.pin_powers:
        runs = [(job, result) for job, result in mine if job.pin_power is item]
        if len(runs) != 1:
            raise CharacteriseError(f"{cell.name} {corner.name}: pin power of {item.pin} when {item.when} "
                                    f"has {len(runs)} runs, not one")
        job, result = runs[0]
        pin_powers.append(pin_power_figures(cell, corner, item, job, result, leakage, slews))

    # Pulse widths by the pin's slew, each the widest of the states that a pulse of its kind starts from
    pulse_widths = []
    for pin in dict.fromkeys(item.pin for item in cell.pulse_widths):
        found = {}
        for job, result in mine:
            if job.pulse_width is not None and job.pulse_width.pin == pin:
                for index, slew in enumerate(job.point):
                    what = f"{cell.name} {corner.name} {job.name} at {slew} ns"
                    width = pulse_point(result[slew_literal(slew)], slew, what, warm=index > 0)[0]
                    found.setdefault((job.pulse, slew), []).append(width)
        tables = []
        for pulse in ("high", "low"):
            missing = [slew for slew in constraint_slews if (pulse, slew) not in found]
            if missing:
                raise CharacteriseError(f"{cell.name} {corner.name}: no {pulse} pulse of {pin} is searched "
                                        f"at {' '.join(f'{slew} ns' for slew in missing)}")
            tables.append(tuple(max(found[(pulse, slew)]) for slew in constraint_slews))
        pulse_widths.append(PulseWidthFigures(pin, *tables, tuple(constraint_slews)))
    return CellFigures(cell, corner, tuple(listed), tuple(arcs), capacitance, tuple(slews), tuple(loads),
                       tuple(constraints), tuple(pin_powers), tuple(pulse_widths))


def slowest_table(tables):
    """Table of the slowest side state by delay at each grid point, from tables of Points."""
    if not tables:
        raise CharacteriseError("no side state table to choose from")
    return tuple(tuple(slowest([table[row][column] for table in tables]) for column in range(len(tables[0][row])))
                 for row in range(len(tables[0])))


def arc_figures(cell, arc, states):
    """Default tables of an arc at one corner, and a group for each level of the other inputs.
    settle_groups later keeps the groups only where they differ at some corner."""
    default = {edge.direction: slowest_table([points for _state, points in states[edge]]) for edge in arc.edges()}

    # Group the side states by the other inputs' levels just before the edge
    grouped = {}
    for edge in arc.edges():
        for side_state, points in states[edge]:
            when, sdf_cond = condition(arc.pin, side_state.levels(), cell.inputs)
            entry = grouped.setdefault(when, {"sdf_cond": sdf_cond, "tables": {}, "senses": set()})
            entry["tables"].setdefault(edge.direction, []).append(points)
            unate = edge.pin_direction_of(side_state) == edge.direction
            entry["senses"].add("positive_unate" if unate else "negative_unate")

    # Take each group's slowest table and the sense of its states
    items = []
    for when, entry in grouped.items():
        tables = {direction: slowest_table(found) for direction, found in entry["tables"].items()}
        sense = arc.sense
        if sense == "non_unate" and len(entry["senses"]) == 1:
            sense = next(iter(entry["senses"]))
        items.append(ConditionFigures(when, entry["sdf_cond"], sense, tables.get("rise"), tables.get("fall")))
    return ArcFigures(arc.pin, arc.sense, default.get("rise"), default.get("fall"), arc.timing_type, tuple(items))


def groups_differ(arc):
    """Whether two groups of an arc give one edge tables that differ by more than the split share."""
    for direction in ("rise", "fall"):
        found = [getattr(item, direction) for item in arc.conditions if getattr(item, direction) is not None]
        if any(states_differ(first, second) for index, first in enumerate(found) for second in found[index + 1:]):
            return True
    return False


def settle_groups(figures):
    """Figures with each arc's groups kept at every corner where they differ at any corner, and
    dropped at every corner otherwise, so that the libraries of all corners hold the same groups."""
    by_cell = {}
    for item in figures:
        by_cell.setdefault(item.cell.name, []).append(item)

    # Decide each arc of each cell over its corners
    keep = {}
    for name, found in by_cell.items():
        layouts = {tuple((arc.pin, tuple(group.when for group in arc.conditions)) for arc in item.arcs)
                   for item in found}
        if len(layouts) != 1:
            corners = " ".join(item.corner.name for item in found)
            raise CharacteriseError(f"{name}: the corners {corners} give different arcs or groups to split")
        keep[name] = [any(groups_differ(item.arcs[index]) for item in found) for index in range(len(found[0].arcs))]

    # Keep or drop the groups alike at every corner
    settled = []
    for item in figures:
        arcs = tuple(arc if kept else replace(arc, conditions=())
                     for arc, kept in zip(item.arcs, keep[item.cell.name]))
        settled.append(replace(item, arcs=arcs))
    return settled


def pin_power_figures(cell, corner, item, job, result, leakage, slews):
    """Rise and fall energy of an input by slew, in a state that must keep the output still."""
    firsts, seconds = [], []
    for slew in slews:
        values = result[slew_literal(slew)]
        what = f"{cell.name} {corner.name} {job.name} at {slew} ns"
        level = still_level(values, corner.vdd, what)
        before = {**item.side_state.levels(), cell.output: level, **cell.node_levels(item.side_state)}
        flipped = ((item.pin, 1 - before[item.pin]),)
        after = {**before, item.pin: 1 - before[item.pin], **cell.node_levels(item.side_state, (flipped,))}
        back = {**before, **cell.node_levels(item.side_state, (flipped, ((item.pin, before[item.pin]),)))}
        condition = expression(cell.name, item.when, (*cell.inputs, cell.output, *cell.key_nodes),
                               "pin power condition")
        if not condition(before):
            shown = " ".join(f"{pin}={value}" for pin, value in sorted(before.items()))
            raise CharacteriseError(f"{what}: the condition {item.when} does not hold in the state run, {shown}")
        powers = state_leakage(cell, job, leakage, (before, after, back))
        first, second = pin_power_point(values, corner.vdd, powers[0], powers[1], what, powers[2])
        firsts.append(first)
        seconds.append(second)
    if item.first_direction == "rise":
        return PinPowerFigures(item.pin, item.when, tuple(firsts), tuple(seconds))
    return PinPowerFigures(item.pin, item.when, tuple(seconds), tuple(firsts))


def state_leakage(cell, job, leakage, states):
    """VDD's leakage in pW of each listed state, which the energy of a run subtracts."""
    powers = []
    for state in states:
        key = state_key(state)
        if key not in leakage:
            raise CharacteriseError(f"{cell.name}: the energy of {job.name} needs leakage state "
                                    f"{' '.join(f'{pin}={level}' for pin, level in key)}, which is not listed")
        powers.append(leakage[key])
    return powers


def side_state_points(cell, corner, edge, job, result, leakage, slews, loads):
    before = job.side_state.levels()
    after = dict(before)
    after[edge.pin] = 1 - before[edge.pin]
    before[cell.output] = 0 if edge.direction == "rise" else 1
    after[cell.output] = 1 - before[cell.output]
    before.update(cell.node_levels(job.side_state))
    after.update(cell.node_levels(job.side_state, (((edge.pin, after[edge.pin]),),)))
    powers = state_leakage(cell, job, leakage, (before, after))
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            point = f"{slew_literal(slew)} {load_literal(load)}"
            what = f"{cell.name} {corner.name} {job.name} at {slew} ns, {load} pF"
            row.append(edge_point(result[point], edge, corner.vdd, load, powers[0], powers[1], what,
                                  edge.pin_direction_of(job.side_state)))
        rows.append(tuple(row))
    return tuple(rows)


def characterise(cells, corners, build, workers=None, slews=SLEWS, loads=LOADS, step=None, report=print,
                 constraint_slews=CONSTRAINT_SLEWS):
    """Figures of every cell at every corner, and a summary of the runs. The corners run one
    after another, so that each has a wall time of its own."""
    workers = workers or worker_count()
    start = time.monotonic()

    # Check every netlist before the first deck, since ngspice stops on a cut one only when its turn comes
    for netlist in dict.fromkeys(cell.netlist for cell in cells):
        check_subcircuits(netlist)
    jobs = plan(cells, corners, build, slews, loads, step, constraint_slews)
    report(f"characterise: {len(jobs)} decks on {workers} workers")
    results = [None] * len(jobs)
    costs = []
    for corner in corners:
        began = time.monotonic()
        indices = [index for index, job in enumerate(jobs) if job.corner is corner]
        for index, result in zip(indices, run_jobs([jobs[index] for index in indices], workers, report)):
            results[index] = result
        mine = [(jobs[index], results[index]) for index in indices]
        slowest_job, slowest_result = max(mine, key=lambda item: getattr(item[1], "cpu_seconds", 0.0))
        cost = CornerCost(corner.name, len(indices), count_transients(result for _job, result in mine),
                          sum(getattr(result, "cpu_seconds", 0.0) for _job, result in mine),
                          time.monotonic() - began, f"{slowest_job.cell.name} {slowest_job.name}",
                          getattr(slowest_result, "cpu_seconds", 0.0))
        report(f"characterise: corner {cost.corner}: {cost.decks} decks, {cost.transients} transients, "
               f"{cost.cpu_seconds:.1f} deck CPU-s, {cost.wall:.1f} s wall; slowest deck {cost.slowest} "
               f"{cost.slowest_seconds:.1f} CPU-s")
        costs.append(cost)
    figures = settle_groups([assemble(cell, corner, jobs, results, slews, loads, constraint_slews)
                             for corner in corners for cell in cells])
    operating_points = sum(job.deck.analysis == "op" for job in jobs)
    summary = Summary(count_transients(results), operating_points, time.monotonic() - start, workers, tuple(costs))
    return figures, summary


def count_transients(results):
    return int(sum(values["runs"] for result in results for values in result.values() if "runs" in values))
