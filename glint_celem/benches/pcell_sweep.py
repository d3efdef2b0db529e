"""Primitive sweep under the kit DRC deck"""

import argparse
import os
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import klayout.db as db

from glint_celem import library, tech
from glint_celem.benches import drc
from glint_celem.folders import FolderError, output_folder
from glint_celem.layout import new_layout
from glint_celem.primitives import CONNECTIONS, DRAWERS, FUNCTIONS, MODES, POLARITIES

BENCH_NAME = "pcell_sweep"
FIGURE_NAME = "first_pass_clean_pct"
SPEC_ROW = "pcell_first_pass"
SHEET_NAME = "sheet"
PITCH = 30.0
COLUMNS = 10
MARGIN = 1.0


class SweepError(RuntimeError):
    pass


# Sweep points of the three primitives

def sweep_points():
    points = []
    for polarity in POLARITIES:
        for connection in CONNECTIONS:
            for fingers in (1, 2, 3, 4):
                for w in (0.15, 0.74, 2.0):
                    points.append(("stack", dict(polarity=polarity, connection=connection,
                                                 fingers=fingers, w=w)))
    for function in FUNCTIONS:
        for discharge in (False, True):
            for w in (0.15, 0.5):
                for l in (0.13, 0.5):
                    points.append(("dualrail_tree", dict(function=function, discharge=discharge,
                                                         w=w, l=l)))
    for mode in MODES:
        for wn in (0.15, 2.0):
            for wp in (0.15, 2.0):
                for l in (0.13, 0.5):
                    points.append(("keeper", dict(mode=mode, wn=wn, wp=wp, ln=l, lp=l)))
    return [(f"{pcell}_{index:02d}", pcell, parameters)
            for index, (pcell, parameters) in enumerate(points)]


# Sheets of primitives

class KLayoutRoute(dict):
    """Parameters of a point that place_sheet places through Layout.create_cell.

    That is the route of a KLayout script or the library browser, which clamps
    a value out of range where library.create_cell refuses it.
    """


def place_point(layout, pcell, parameters):
    """Create the variant of one point in layout, through the route its parameters ask for."""
    if pcell not in DRAWERS:
        raise ValueError(f"unknown primitive {pcell!r}")
    if not isinstance(parameters, KLayoutRoute):
        return library.create_cell(layout, pcell, parameters)

    # Place it as a KLayout script does, which reports a failed drawing only on stderr
    library.register()
    cell = layout.create_cell(pcell, library.LIBRARY_NAME, dict(parameters))
    if cell is None or cell.dbbox().area() == 0:
        raise SweepError(f"KLayout drew nothing for {pcell} {dict(parameters)}")
    return cell


def place_sheet(points, path, pitch=PITCH, columns=COLUMNS):
    """Write a GDS with one library instance per point, pitch um apart.

    points is a list of (name, primitive, parameters). Parameters given as a
    KLayoutRoute go through Layout.create_cell, the others through
    library.create_cell. Returns (name, DBox) pairs, each instance box grown
    by MARGIN, for drc.assign_markers.
    """
    layout = new_layout()
    top = layout.create_cell(SHEET_NAME)
    boxes = []
    for index, (name, pcell, parameters) in enumerate(points):
        cell = place_point(layout, pcell, parameters)

        # Place it on the grid
        row, column = divmod(index, columns)
        trans = db.DTrans(db.DVector(column * pitch, row * pitch))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        boxes.append((name, cell.dbbox().transformed(trans).enlarged(MARGIN, MARGIN)))
        if column == columns - 1 or index == len(points) - 1:
            print(f"{SHEET_NAME}: placed {index + 1} of {len(points)}", flush=True)
    layout.write(str(path))
    return boxes


def rule_counts(markers):
    counts = {}
    for marker in markers:
        counts[marker.rule] = counts.get(marker.rule, 0) + 1
    return counts


def describe(counts):
    return ", ".join(f"{rule} x{count}" for rule, count in sorted(counts.items())) or "clean"


def check_points(points, run_dir, cores=1, label="sheet"):
    """Place the points on one sheet, run the kit deck once and return markers by instance."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{label.replace(' ', '_')}.gds"

    # Draw the sheet
    print(f"{label}: placing {len(points)} instances {PITCH:g} um apart on {gds}", flush=True)
    boxes = place_sheet(points, gds)

    # Run the deck once
    print(f"{label}: running the kit deck with --no_density on {cores} core(s)", flush=True)
    start = time.monotonic()
    markers = drc.run_drc(gds, run_dir / "deck", topcell=SHEET_NAME, cores=cores)
    print(f"{label}: deck took {time.monotonic() - start:.1f} s, "
          f"{len(markers)} markers ({describe(rule_counts(markers))})", flush=True)

    # Give each marker to its instance
    return drc.assign_markers(markers, boxes)


# Figure

def clean_share(by_instance, stray):
    """Per cent of instances without a marker. A stray marker or an empty sheet fails."""
    if stray:
        raise SweepError(f"{len(stray)} marker(s) lie in no instance or in several, "
                         f"first: {stray[0].text()}")
    if not by_instance:
        raise SweepError("the sheet has no instance")
    clean = sum(1 for markers in by_instance.values() if not markers)
    return 100.0 * clean / len(by_instance)


def summarise(points, by_instance, stray):
    """Print every point, the misses and the figure line, and return the figure."""
    for name, pcell, parameters in points:
        listed = " ".join(f"{key}={value}" for key, value in parameters.items())
        print(f"{BENCH_NAME}: {name} {pcell} {listed}: {describe(rule_counts(by_instance[name]))}")
    for marker in stray:
        print(f"{BENCH_NAME}: stray {marker.text()}")
    share = clean_share(by_instance, stray)

    # List the misses
    misses = [name for name, _, _ in points if by_instance[name]]
    for name in misses:
        print(f"{BENCH_NAME}: miss {name}: {describe(rule_counts(by_instance[name]))}")
    print(f"{BENCH_NAME}: {len(points) - len(misses)} of {len(points)} points clean at first pass")
    print(f"{BENCH_NAME}: {drc.NO_DENSITY_NOTE}")
    print(f"{FIGURE_NAME} = {share}", flush=True)
    return share


def run_sweep(run_dir, cores=1):
    points = sweep_points()
    print(f"{BENCH_NAME}: {len(points)} sweep points in {run_dir}", flush=True)
    by_instance, stray = check_points(points, run_dir, cores, label=BENCH_NAME)
    return summarise(points, by_instance, stray)


# Stand-in judgement

def spec_minimum(path, row=SPEC_ROW):
    """The min of the named [[spec]] row of a limits file, which must give this figure."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SweepError(f"limits file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == row]
    if len(rows) != 1:
        raise SweepError(f"{path} has {len(rows)} [[spec]] rows named {row}, expected one")
    if rows[0].get("figure") != f"{BENCH_NAME}.{FIGURE_NAME}":
        raise SweepError(f"{path}: row {row} judges {rows[0].get('figure')!r}, "
                         f"not {BENCH_NAME}.{FIGURE_NAME}")
    minimum = rows[0].get("min")
    if isinstance(minimum, bool) or not isinstance(minimum, (int, float)):
        raise SweepError(f"{path}: row {row} has no numeric min")
    return float(minimum)


def judge(share, minimum):
    """Print the verdict of the figure against the row's minimum; True when it is met."""
    met = share >= minimum
    state = "met" if met else "missed"
    print(f"{BENCH_NAME}: {SPEC_ROW} {state}: {FIGURE_NAME} = {share} against a minimum of {minimum:g}",
          flush=True)
    return met


# Command line

def default_run_dir():
    """A folder in the bench folder that signoff gives, or a new temporary folder."""
    bench_dir = os.environ.get("SIGNOFF_DIR")
    if bench_dir:
        return str(Path(bench_dir) / BENCH_NAME)
    return tempfile.mkdtemp(prefix="glint_sweep_")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m glint_celem.benches.{BENCH_NAME}",
        description="Run the kit deck once over the primitive sweep, list markers by point "
                    f"and print {FIGURE_NAME}.")
    parser.add_argument("--run-dir", help="empty or new run folder (default: pcell_sweep in "
                        "$SIGNOFF_DIR under signoff, else a new temporary folder)")
    parser.add_argument("-j", "--cores", type=int, default=len(os.sched_getaffinity(0)),
                        help="deck parts run in parallel (default: the cores this process may use)")
    parser.add_argument("--judge", metavar="LIMITS",
                        help=f"limits file whose row {SPEC_ROW} the figure is held to; "
                             "a figure below its min then exits 1")
    arguments = parser.parse_args(argv)
    run_dir = arguments.run_dir or default_run_dir()

    # Read the row first, so that a bad limits file stops before the deck runs
    start = time.monotonic()
    try:
        minimum = spec_minimum(arguments.judge) if arguments.judge else None
        share = run_sweep(output_folder(run_dir), arguments.cores)
    except (drc.DrcError, FolderError, SweepError, ValueError, tech.KitError) as error:
        print(f"{BENCH_NAME}: failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"{BENCH_NAME}: finished in {time.monotonic() - start:.1f} s", flush=True)

    # Without --judge only a run that cannot finish exits non-zero
    if minimum is not None and not judge(share, minimum):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
