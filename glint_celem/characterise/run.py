"""Deck runs over cells and corners"""

import os
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.deck import LOADS, SLEWS, arc_deck, leakage_deck, load_literal, slew_literal
from glint_celem.characterise.measure import edge_point, leakage_power, slowest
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


@dataclass(frozen=True)
class ArcFigures:
    pin: str
    sense: str
    rise: tuple    # rows by slew of Points by load
    fall: tuple


@dataclass(frozen=True)
class CellFigures:
    cell: object
    corner: object
    leakage: tuple       # (when, pW)
    arcs: tuple          # ArcFigures
    capacitance: dict    # pin: (rise, fall) in pF
    slews: tuple
    loads: tuple


@dataclass(frozen=True)
class Summary:
    transients: int
    operating_points: int
    wall: float
    workers: int


def worker_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def state_key(levels):
    return tuple(sorted(levels.items()))


# Plan

def plan(cells, corners, build, slews=SLEWS, loads=LOADS, step=None):
    """Jobs, one deck per cell, corner and edge with its side state, and one for leakage."""
    root = Path(build) / "characterise"
    jobs = []
    for corner in corners:
        for cell in cells:
            folder = root / corner.name / cell.name
            for edge in cell.edges():
                for side_state in edge.side_states:
                    name = f"{edge.pin}_{edge.pin_direction}{side_state.label()}"
                    deck = arc_deck(cell, edge, side_state, corner, slews, loads, step)
                    jobs.append(Job(corner, cell, name, folder / name, deck, edge, side_state))
            jobs.append(Job(corner, cell, "leakage", folder / "leakage", leakage_deck(cell, corner)))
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
        if job.deck.analysis == "tran":
            say(f"{label}: started, {len(job.deck.points)} grid points")
        else:
            say(f"{label}: started, {len(job.deck.points)} states in one operating point")
        start = time.monotonic()
        results = run_deck(job.folder, job.deck)
        runs = sum(int(values.get("runs", 0)) for values in results.values())
        counted = f", {runs} transients" if runs else ""
        say(f"{label}: finished in {time.monotonic() - start:.1f} s{counted}")
        return results

    # Start the longest decks first
    order = sorted(range(len(jobs)), key=lambda index: jobs[index].deck.analysis != "tran")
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

def assemble(cell, corner, jobs, results, slews, loads):
    """Figures of one cell at one corner from its jobs' results."""
    mine = [(job, result) for job, result in zip(jobs, results) if job.cell is cell and job.corner is corner]

    # Leakage of each state
    leakage = {}
    listed = []
    for job, result in mine:
        if job.edge is None:
            for index, (when, state) in enumerate(cell.leakage, 1):
                power = leakage_power(result[str(index)], dict(state), cell.output, corner.vdd,
                                      f"{cell.name} {corner.name} leakage state {when}")
                leakage[state] = power.supply
                listed.append((when, power.total))
    if not listed:
        raise CharacteriseError(f"{cell.name} {corner.name}: no leakage run")

    # Points of each edge, the slowest side state at each grid point
    tables = {}
    for edge in cell.edges():
        candidates = []
        for job, result in mine:
            if job.edge is edge:
                candidates.append(side_state_points(cell, corner, edge, job, result, leakage, slews, loads))
        if len(candidates) != len(edge.side_states):
            raise CharacteriseError(f"{cell.name} {corner.name}: {edge.pin} {edge.direction} lacks a side state run")
        tables[edge] = tuple(
            tuple(slowest([points[row][column] for points in candidates]) for column in range(len(loads)))
            for row in range(len(slews)))

    # Arcs, and pin capacitance where the pin's slowest edge is at the fastest slew and least load
    arcs = [ArcFigures(pin, sense, tables[rise], tables[fall]) for pin, sense, rise, fall in cell.arcs]
    capacitance = {}
    for pin in cell.inputs:
        edges = [edge for edge in cell.edges() if edge.pin == pin]
        if not edges:
            raise CharacteriseError(f"{cell.name}: input {pin} has no arc to measure its capacitance on")
        capacitance[pin] = tuple(
            slowest([tables[edge][0][0] for edge in edges if edge.pin_direction == direction]).capacitance
            for direction in ("rise", "fall"))
    return CellFigures(cell, corner, tuple(listed), tuple(arcs), capacitance, tuple(slews), tuple(loads))


def side_state_points(cell, corner, edge, job, result, leakage, slews, loads):
    before = dict(job.side_state.start)
    before.update(job.side_state.side)
    after = dict(before)
    after[edge.pin] = 1 - before[edge.pin]
    before[cell.output] = 0 if edge.direction == "rise" else 1
    after[cell.output] = 1 - before[cell.output]
    powers = []
    for state in (before, after):
        key = state_key(state)
        if key not in leakage:
            raise CharacteriseError(f"{cell.name}: the energy of {job.name} needs leakage state "
                                    f"{' '.join(f'{pin}={level}' for pin, level in key)}, which is not listed")
        powers.append(leakage[key])
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            point = f"{slew_literal(slew)} {load_literal(load)}"
            what = f"{cell.name} {corner.name} {job.name} at {slew} ns, {load} pF"
            row.append(edge_point(result[point], edge, corner.vdd, load, powers[0], powers[1], what))
        rows.append(tuple(row))
    return tuple(rows)


def characterise(cells, corners, build, workers=None, slews=SLEWS, loads=LOADS, step=None, report=print):
    """Figures of every cell at every corner, and a summary of the runs."""
    workers = workers or worker_count()
    start = time.monotonic()
    jobs = plan(cells, corners, build, slews, loads, step)
    report(f"characterise: {len(jobs)} decks on {workers} workers")
    results = run_jobs(jobs, workers, report)
    figures = [assemble(cell, corner, jobs, results, slews, loads) for corner in corners for cell in cells]
    transients = sum(values["runs"] for result in results for values in result.values() if "runs" in values)
    operating_points = sum(job.deck.analysis == "op" for job in jobs)
    summary = Summary(int(transients), operating_points, time.monotonic() - start, workers)
    return figures, summary
