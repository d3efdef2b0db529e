"""Kit DRC runs and marker reports"""

import ast
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

# klayout.db binds the geometry types that klayout.rdb values return, so it comes first
import klayout.db as db
import klayout.rdb as rdb

from glint_celem import process_group, tech

NO_DENSITY_NOTE = (
    "Density rules M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g were not checked. "
    "They hold for a whole chip, so the kit deck ran with --no_density."
)

# The kit deck reports deep-mode markers once per cell, so the runner asks
# for a flat run to get every placement in top-cell coordinates.
RUN_MODE = "flat"
TIMEOUT_SECONDS = 1800
DECK_OUTPUT_NAME = "run_drc.out"

LOG_NAME = re.compile(r"drc_run_\d{4}(?:_\d{2}){5}\.log")
LOG_LINE = re.compile(r"^.*? \| (DEBUG|INFO|WARNING|ERROR|CRITICAL)\s*\| (.*)$")
PASSED_TEXT = "KLayout DRC Check Passed"
VIOLATIONS_TEXT = "KLayout DRC Check Failed: Violations were detected in the layout"
VIOLATED_RULES = re.compile(r"^Violated rules are : (\{.*\}|set\(\))\s*$")
BANNER = re.compile(r"^=+$")


class DrcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Marker:
    """One DRC marker, shapes in um in top-cell coordinates."""

    rule: str
    description: str
    shapes: tuple

    def bbox(self):
        box = db.DBox()
        for shape in self.shapes:
            box += shape.bbox()
        return box

    def box_text(self):
        box = self.bbox()
        return f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


@dataclass(frozen=True)
class Stray:
    """A marker that no single instance holds, with the instances that hold it."""

    marker: Marker
    owners: tuple

    def text(self):
        where = "in no instance" if not self.owners else "in " + " and ".join(self.owners)
        return f"{self.marker.rule} {self.marker.box_text()} lies {where}"


# Deck run

def run_drc(gds_path, run_dir, topcell=None, cores=1, kit=tech.KIT_NAME, timeout=TIMEOUT_SECONDS):
    """Run the kit deck on one GDS in a fresh run folder and return its markers."""
    if not isinstance(cores, int) or cores < 1:
        raise DrcError(f"cores must be a positive integer, got {cores!r}")
    try:
        script = tech.drc_script_path(kit)
    except tech.KitError as error:
        raise DrcError(f"no DRC deck for kit {kit}: {error}") from error

    # Claim a fresh run folder
    run_dir = Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise DrcError(f"run folder {run_dir} is not empty, each run needs its own")
    run_dir.mkdir(parents=True, exist_ok=True)

    # Build the deck command
    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [
        python, str(script),
        f"--path={Path(gds_path).resolve()}",
        f"--run_dir={run_dir}",
        "--no_density",
        f"--mp={cores}",
        f"--density_thr={cores}",
        f"--run_mode={RUN_MODE}",
    ]
    if topcell:
        command.append(f"--topcell={topcell}")

    # Run it in its own process group so a time-out ends every child
    try:
        status, output = process_group.run(command, timeout, cwd=run_dir, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise DrcError(f"cannot start {python}: {error}") from error
    except subprocess.TimeoutExpired:
        raise DrcError(f"run_drc.py did not finish within {timeout} s on {gds_path}") from None

    # Keep the deck output beside its report
    (run_dir / DECK_OUTPUT_NAME).write_text(output)
    return read_run(run_dir, status, output, top_cell=topcell)


# Run folder

def read_run(run_dir, exit_status, output="", top_cell=None):
    """Check one finished run folder and return its markers.

    run_drc.py exits 1 both when it found violations and when it stopped
    early, so status 1 is accepted only with the violation verdict in its log.
    """
    run_dir = Path(run_dir)
    log = _read_deck_log(run_dir)

    # Match the exit status to the log verdict
    verdict = log["verdict"] if log else None
    if exit_status != 0 and not (exit_status == 1 and verdict == "violations"):
        reason = log["errors"][0] if log and log["errors"] else _tail(output)
        raise DrcError(f"run_drc.py exited with status {exit_status} in {run_dir}: {reason}")
    if log is None:
        raise DrcError(f"no run_drc.py log in {run_dir}")
    if exit_status == 0 and verdict != "passed":
        raise DrcError(f"run_drc.py exited 0 but its log in {run_dir} has no pass verdict")
    if log["errors"]:
        raise DrcError(f"the DRC deck stopped with an error in {run_dir}: {log['errors'][0]}")

    # Read the one report database
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"no report database (.lyrdb) in {run_dir}")
    if len(reports) > 1:
        names = ", ".join(report.name for report in reports)
        raise DrcError(f"several report databases in {run_dir}: {names}")
    markers = read_report(reports[0], top_cell)

    # Cross-check markers against the log
    rules = {marker.rule for marker in markers}
    if log["verdict"] == "passed" and markers:
        raise DrcError(f"log of {run_dir} says clean but {reports[0].name} "
                       f"has {_count(len(markers), 'marker')}")
    if log["verdict"] == "violations" and rules != log["violated"]:
        raise DrcError(f"log of {run_dir} names rules {sorted(log['violated'])} "
                       f"but {reports[0].name} holds {sorted(rules)}")
    return markers


def _read_deck_log(run_dir):
    logs = [path for path in run_dir.glob("drc_run_*.log") if LOG_NAME.fullmatch(path.name)]
    if not logs:
        return None
    if len(logs) > 1:
        raise DrcError(f"expected one run_drc.py log in {run_dir}, found {len(logs)}")

    # Sort the error lines into verdict and stops
    verdict = None
    violated = None
    errors = []
    for line in logs[0].read_text(errors="replace").splitlines():
        match = LOG_LINE.match(line)
        if not match:
            continue
        level, message = match.group(1), match.group(2).strip()
        if level == "INFO" and PASSED_TEXT in message:
            verdict = "passed"
        elif level not in ("ERROR", "CRITICAL"):
            continue
        elif VIOLATIONS_TEXT in message:
            verdict = "violations"
        elif VIOLATED_RULES.match(message):
            violated = _parse_rule_set(VIOLATED_RULES.match(message).group(1), logs[0])
        elif not BANNER.match(message):
            errors.append(message)

    if verdict == "violations" and violated is None:
        raise DrcError(f"{logs[0]} reports violations but names no rules")
    return {"verdict": verdict, "violated": violated or set(), "errors": errors}


def _parse_rule_set(text, log_path):
    try:
        rules = ast.literal_eval(text)
    except (ValueError, SyntaxError):
        raise DrcError(f"cannot read the violated rules {text!r} in {log_path}") from None
    if not isinstance(rules, set) or not all(isinstance(rule, str) for rule in rules):
        raise DrcError(f"cannot read the violated rules {text!r} in {log_path}")
    return rules


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _tail(output, lines=5):
    text = " | ".join(line.strip() for line in output.strip().splitlines()[-lines:])
    return text or "no output"


# Report database

def read_report(path, top_cell=None):
    """Read the markers of a report database (.lyrdb) written by a flat deck run."""
    path = Path(path)
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        reason = str(error).removesuffix(" in ReportDatabase.load")
        raise DrcError(f"cannot read report database {path}: {reason}") from None

    # Check the top cell
    report_top = database.top_cell_name
    if not report_top:
        raise DrcError(f"{path} names no top cell")
    if top_cell is not None and report_top != top_cell:
        raise DrcError(f"{path} checked top cell {report_top!r}, not {top_cell!r}")

    # Read every item
    markers = []
    for number, item in enumerate(database.each_item(), start=1):
        where = f"{path} item {number}"
        cell = database.cell_by_id(item.cell_id())
        name = cell.qname() if cell is not None else ""
        if name != report_top:
            raise DrcError(f"{where} lies in cell {name!r}, not in the top cell {report_top!r}, "
                           f"and a flat run puts every marker in the top cell")
        shapes = tuple(_geometry(value, where) for value in item.each_value())
        if not shapes:
            raise DrcError(f"{where} has no geometry")
        category = database.category_by_id(item.category_id())
        markers.append(Marker(_rule_name(category), category.description, shapes))
    return markers


def _rule_name(category):
    """Dotted category path without quotes, as run_drc.py names violated rules."""
    names = []
    while category is not None:
        names.append(category.name())
        category = category.parent()
    return ".".join(reversed(names))


def _geometry(value, where):
    """Shape of one report value in um, or an error for a value that is not geometry."""
    for kind in ("box", "polygon", "edge_pair", "edge", "path"):
        if getattr(value, f"is_{kind}")():
            return getattr(value, kind)()
    raise DrcError(f"{where} has a value {value.to_s()!r} that is not geometry")


# Markers by instance

def assign_markers(markers, instances):
    """Give each marker to the one instance box holding its whole bounding box.

    instances is a list of (name, DBox or (left, bottom, right, top) in um).
    A marker inside no instance or inside several is stray and comes back
    as a Stray with the instances that hold it.
    """
    boxes = []
    for name, box in instances:
        if any(name == known for known, _ in boxes):
            raise ValueError(f"instance name {name!r} appears twice")
        boxes.append((name, _dbu_box(box, name)))

    by_instance = {name: [] for name, _ in boxes}
    stray = []
    for marker in markers:
        left, bottom, right, top = _dbu_box(marker.bbox(), marker.rule)
        owners = [name for name, (box_left, box_bottom, box_right, box_top) in boxes
                  if box_left <= left and box_bottom <= bottom
                  and right <= box_right and top <= box_top]
        if len(owners) == 1:
            by_instance[owners[0]].append(marker)
        else:
            stray.append(Stray(marker, tuple(owners)))
    return by_instance, stray


def _dbu_box(box, name):
    if isinstance(box, db.DBox):
        if box.empty():
            raise ValueError(f"box of {name!r} is empty")
        box = (box.left, box.bottom, box.right, box.top)
    if len(box) != 4:
        raise ValueError(f"box of {name!r} needs left, bottom, right and top, got {box!r}")
    left, bottom, right, top = (tech.to_dbu(float(value)) for value in box)
    if left > right or bottom > top:
        raise ValueError(f"box of {name!r} is inverted: {box!r}")
    return left, bottom, right, top
