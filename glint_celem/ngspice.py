"""ngspice batch runs and their results file"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from glint_celem import process_group, tech

COMMAND = ("ngspice", "-b")
DECK = "deck.sp"
LOG = "ngspice.log"
RESULTS = "results.txt"
SPICEINIT = ".spiceinit"
TIME_OUT = 900

# ngspice prints "failed" for a meas that finds no crossing, "error" for the rest, and "warning"
# for what it mends or skips on its own. A warning stops a run unless it is named here with the
# reason it is harmless; none is.
TROUBLE = re.compile(r"\bfailed\b|\berror\b|\bwarning\b", re.IGNORECASE)
HARMLESS_WARNINGS = {}
VALUE = re.compile(r"^(?:\w+\.)?(\w+) = (\S+)$")


class NgspiceError(RuntimeError):
    """An ngspice run could not start, did not finish, or left no readable results."""


class Results(dict):
    """Values by point, with the CPU seconds of the ngspice run that printed them."""

    def __init__(self, values, cpu_seconds=0.0):
        super().__init__(values)
        self.cpu_seconds = cpu_seconds


@dataclass(frozen=True)
class Deck:
    text: str
    points: tuple       # keys that the results must hold, in order
    names: tuple        # values that each point must hold
    analysis: str       # tran or op


# Deck lines for the results file

def control_start():
    """Opening of a control section on one thread that starts the results file."""
    return [
        ".control",
        "set num_threads=1",
        "set noinit",
        "set numdgt=12",
        f"echo \"deck\" > {RESULTS}",
    ]


def point_lines(point, names):
    """Control lines that add one point and its values to the results file."""
    return [
        f"echo \"point {point}\" >> {RESULTS}",
        f"print {' '.join(names)} >> {RESULTS}",
    ]


# Run

def environment():
    return dict(os.environ, PDK=tech.KIT_NAME, PDK_ROOT=str(tech.pdk_root()), OMP_NUM_THREADS="1")


def run_deck(folder, deck, command=COMMAND, time_out=TIME_OUT):
    """Run deck in an emptied folder and return its results by point."""
    folder = Path(folder)

    # Empty the folder, so that no earlier result is read
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK).write_text(deck.text)
    shutil.copy(tech.kit_path("libs.tech", "ngspice", SPICEINIT), folder / SPICEINIT)

    # Run one ngspice process on one thread
    log = folder / LOG
    try:
        with open(log, "w") as handle:
            status, cpu_seconds = process_group.run_timed([*command, DECK], time_out, cwd=folder,
                                                          env=environment(), stdin=subprocess.DEVNULL,
                                                          stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise NgspiceError(f"{command[0]} not found") from None
    except OSError as error:
        raise NgspiceError(f"cannot start {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder / DECK}: ngspice ran past {time_out} s") from None
    if status != 0:
        raise NgspiceError(f"{folder / DECK}: ngspice exited with {status}; last lines of {log}:\n{tail(log)}")
    check_log(log)
    return Results(read_results(folder / RESULTS, deck.points, deck.names), cpu_seconds)


def tail(path, count=8):
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return "\n".join(lines[-count:])


# Log and results

def check_log(path):
    """Stop at the first failed measure, or else at the first error or warning that is not named harmless."""
    lines = Path(path).read_text(errors="replace").splitlines()
    trouble = [(number, line.strip()) for number, line in enumerate(lines, 1)
               if TROUBLE.search(line) and not any(text in line for text in HARMLESS_WARNINGS)]
    trouble.sort(key=lambda item: "failed" not in item[1])
    if trouble:
        number, line = trouble[0]
        raise NgspiceError(f"{path}:{number}: {line}")


def read_results(path, points, names):
    """Values by point and name from a results file; every point must hold every name."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"ngspice wrote no results file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0] != "deck":
        raise NgspiceError(f"{path}: does not start with the deck line")

    # Read point lines and the values under each
    results = {}
    current = None
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("point "):
            current = line[len("point "):]
            if current in results:
                raise NgspiceError(f"{path}:{number}: point {current} repeats")
            results[current] = {}
            continue
        match = VALUE.match(line.strip())
        if current is None or not match:
            raise NgspiceError(f"{path}:{number}: cannot read {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NgspiceError(f"{path}:{number}: {name} is no number: {text!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{path}:{number}: {name} is {text}")
        if name not in names:
            raise NgspiceError(f"{path}:{number}: unexpected value {name}")
        if name in results[current]:
            raise NgspiceError(f"{path}:{number}: {name} repeats at point {current}")
        results[current][name] = value

    # Require each point with each value
    unknown = [point for point in results if point not in points]
    if unknown:
        raise NgspiceError(f"{path}: unexpected point {unknown[0]}")
    for point in points:
        if point not in results:
            raise NgspiceError(f"{path}: point {point} is missing")
        missing = [name for name in names if name not in results[point]]
        if missing:
            raise NgspiceError(f"{path}: point {point} has no {' '.join(missing)}")
    return results
