"""Running-clock bench of the clock multiplexer"""

import itertools
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from glint_celem import step_rule
from glint_celem.benches.glitch import (
    CELL, KIT_CELL, MODEL_LIBRARY, BenchError, Subject, command, instance, ports, ramp_ns,
)
from glint_celem.corners import Corner
from glint_celem.folders import input_folder
from glint_celem.netlist import check_subcircuits
from glint_celem.ngspice import COMMAND, Deck, control_start, point_lines, run_deck

BENCH_NAME = "clock_switch"
NGSPICE_TIMEOUT = 300
POINT = "waveform"
MEASURES = ("samples",)
WAVEFORM = "waveform.txt"
WORK = Path("build/clock_switch")

# A0 runs at 500 MHz and A1 at 333 MHz, rates that both cells pass with each half period several
# times their delay at ss. The unequal periods give the S edges every pair of clock levels, and their
# common period of 6 ns is short enough for the phases to cover it closely.
A0_PERIOD_NS = 2.0
A1_PERIOD_NS = 3.0
PERIODS = {"A0": A0_PERIOD_NS, "A1": A1_PERIOD_NS}

# Clock and S edges are straight ramps at the input slew of the kit comparison, 20% to 80% of VDD,
# and X carries that comparison's load
SLEW_NS = 0.0966
LOAD_PF = 0.0234

# Each instance of the subject takes its own S, which rises two common periods after the clocks
# start and falls three common periods later. The S edges of the instances lie at the middle of
# equal steps of the common period, so that none meets a clock edge head on.
PHASES = 16
CLOCK_START_NS = 1.0
RISE_PERIODS = 2
FALL_PERIODS = 5

# A sequential multiplexer without reset settles within two cycles of each clock after power-up.
# The first window opens after that, so that no start-up pulse is taken for one that S made.
SETTLE_CYCLES = 2

# A window opens one period of the slower clock before its S edge, which takes in the phase that
# S cuts and a whole cycle before it. Where it ends, reach_ns says.
LEAD_NS = max(A0_PERIOD_NS, A1_PERIOD_NS)

# At the end of each window X must follow the selected clock: its last two rising edges lie one
# period of that clock apart, and each lies within the tolerance of a rising edge of it. X lags
# its clock by the clock-to-X delay, about 0.3 ns at most in CKMUX2_X1 and sg13g2_mux2_1 at ss.
# X on the other clock or on an inverted clock is off by 1 ns or more in period or in place.
# The tolerance lies between the two, at half of that 1 ns.
FOLLOW_TOLERANCE_NS = 0.5

# X has settled on a rail once it comes within a tenth of VDD of it. Every window must settle on
# both rails, so that a runt of 0 comes from a rail that X held and not from a stuck or missing X.
SETTLED_SHARE = 0.1

EDGES = ("rise", "fall")
SWITCHES = {"rise": "A0 to A1", "fall": "A1 to A0"}
OLD_CLOCKS = {"rise": "A0", "fall": "A1"}
SELECTED = {"rise": "A1", "fall": "A0"}
HELD_LEVELS = {"A0": 0, "A1": 1}

# Sign-off mode reads these variables. Signoff also sets SIGNOFF_SEED, empty outside mismatch
# runs, which the bench leaves alone since its header already carries the seed option.
SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
SIGNOFF_SUBJECT = "ckmux2"


@dataclass(frozen=True)
class Window:
    """Narrowest high and low pulse at X around one S edge of one instance, the largest runt as a
    share of VDD with the level of the stretch that holds it, and the larger lag of X's last two
    rising edges behind the selected clock."""

    edge: str
    phase_ns: float
    high_ns: float
    low_ns: float
    runt_frac: float
    runt_level: str
    lag_ns: float


@dataclass(frozen=True)
class Narrowest:
    """The narrowest pulse over every window, with the window that gave it."""

    width_ns: float
    level: str
    window: Window


def step(message):
    """A progress line, written whole so that the lines of parallel runs do not run together."""
    sys.stderr.write(f"{BENCH_NAME}: {message}\n")
    sys.stderr.flush()


# Timing

def common_period_ns(first=A0_PERIOD_NS, second=A1_PERIOD_NS):
    """Least common multiple of two periods given in ns."""
    first, second = Fraction(str(first)), Fraction(str(second))
    multiple = math.lcm(first.numerator * second.denominator, second.numerator * first.denominator)
    return float(Fraction(multiple, first.denominator * second.denominator))


def phases_ns(count=PHASES):
    """Offset of each instance's S edges from the common rising edge of both clocks."""
    period = common_period_ns()
    return tuple((index + 0.5) * period / count for index in range(count))


def edge_ns(edge, phase_ns):
    """50% point of an S edge in the run."""
    periods = RISE_PERIODS if edge == "rise" else FALL_PERIODS
    return CLOCK_START_NS + periods * common_period_ns() + phase_ns


def handover_ns(edge):
    """Longest time from an S edge to the first rising edge of the new clock at X in a sequenced
    clock switch. The old enable waits up to a period of the old clock for its falling edge, the
    new enable then up to a period of the new clock for its own, and X up to the new clock's low
    phase for its rising edge."""
    new = PERIODS[SELECTED[edge]]
    return PERIODS[OLD_CLOCKS[edge]] + new + new / 2


def reach_ns():
    """How far a window reaches after its S edge. It takes in the longest hand-over, one more
    period of the new clock for the second rising edge that the follow check needs, and one period
    of the slower clock for the enables' setup and clock-to-output time and the delay of X."""
    slower = max(PERIODS.values())
    return max(handover_ns(edge) + PERIODS[SELECTED[edge]] for edge in EDGES) + slower


def window_ns(edge, phase_ns):
    """Start and end of the window around an S edge."""
    middle = edge_ns(edge, phase_ns)
    return middle - LEAD_NS, middle + reach_ns()


def stop_ns():
    return window_ns("fall", max(phases_ns()))[1] + step_rule.MAX_STEP * 1e9


# Deck

def clock_source(name, net, period_ns, vdd, ramp):
    """A clock of half period high and half low between its 50% points, rising first at CLOCK_START_NS."""
    width = period_ns / 2 - ramp
    return (f"V{name} {net} 0 PULSE(0 {vdd:g} {CLOCK_START_NS - ramp / 2:.6g}n {ramp:.6g}n {ramp:.6g}n "
            f"{width:.6g}n {period_ns:g}n)")


def select_source(index, phase_ns, vdd, ramp, held):
    """S of one instance, switching at its phase or held at the level that selects clock held."""
    if held is not None:
        return f"Vs{index} s{index} 0 DC {HELD_LEVELS[held] * vdd:g}"
    rise, fall = edge_ns("rise", phase_ns), edge_ns("fall", phase_ns)
    return (f"Vs{index} s{index} 0 PWL(0 0 {rise - ramp / 2:.6g}n 0 {rise + ramp / 2:.6g}n {vdd:g} "
            f"{fall - ramp / 2:.6g}n {vdd:g} {fall + ramp / 2:.6g}n 0)")


def outputs(count=PHASES):
    return tuple(f"x{index}" for index in range(count))


def clock_switch_deck(corner, subject, slew_ns=SLEW_NS, load_pf=LOAD_PF, held=None, header=None):
    """One run with an instance of the subject for each phase, on two running clocks. With held
    A0 or A1, every S stays at the level that selects that clock. A header file, such as the one
    that signoff writes, takes the place of the deck's own models and temperature."""
    if held is not None and held not in HELD_LEVELS:
        raise BenchError(f"S can hold A0 or A1, not {held!r}")
    vdd = corner.vdd
    ramp = ramp_ns(slew_ns)
    names = outputs()
    if header is None:
        models = [f".lib {MODEL_LIBRARY} {corner.models}", f".temp {corner.temp:g}"]
    else:
        models = [f".include {Path(header).resolve()}"]
    lines = [
        f"* {BENCH_NAME}: {subject.cell} at {corner.name}, A0 every {A0_PERIOD_NS:g} ns and A1 every "
        f"{A1_PERIOD_NS:g} ns with {slew_ns:g} ns edges, "
        + (f"S held on {held}" if held else f"S switching at {PHASES} phases") + f", {load_pf:g} pF on X",
        *models,
        f".include {Path(subject.netlist).resolve()}",
        f"Vsupply vdd 0 DC {vdd:g}",
        clock_source("a0", "a0", A0_PERIOD_NS, vdd, ramp),
        clock_source("a1", "a1", A1_PERIOD_NS, vdd, ramp),
    ]
    for index, phase in enumerate(phases_ns()):
        nets = {"A0": "a0", "A1": "a1", "S": f"s{index}", "X": names[index], "VDD": "vdd", "VSS": "0"}
        lines += [select_source(index, phase, vdd, ramp, held),
                  instance(str(index), subject, nets),
                  f"Cload{index} {names[index]} 0 {load_pf:g}p"]
    lines += [
        *control_start(),

        # Keep every step within a tenth of the clock edge, since any clock edge of the run may cut a pulse
        step_rule.tran(f"{stop_ns():.6g}e-9", step_rule.decision_step(slew_ns)),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVEFORM} {' '.join(f'v({name})' for name in names)}",
        "let samples = length(time)",
        *point_lines(POINT, MEASURES),
        "quit",
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", (POINT,), MEASURES, "tran")


# Waveform

def read_waveform(path, names, samples):
    """Time and each named column of a wrdata file in ns and V; the file must hold samples rows
    of numbers under a header of time and the names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no waveform {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = ["time", *(f"v({name})" for name in names)]
    if not lines or lines[0].split() != header:
        raise BenchError(f"{path}: the header is not {' '.join(header)}")
    if len(lines) - 1 != samples:
        raise BenchError(f"{path}: {len(lines) - 1} rows, ngspice counted {samples:g} samples")

    # Read each row and check that time goes forward
    times = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path}:{number}: {len(words)} values, the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite: {line.strip()!r}")
        if times and values[0] * 1e9 < times[-1]:
            raise BenchError(f"{path}:{number}: time goes back to {words[0]}")
        times.append(values[0] * 1e9)
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return times, columns


def crossings(times, values, level):
    """Times in ns where values pass level, each with its sense, rise or fall, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        start, end = times[index - 1], times[index]
        found.append((start + (end - start) * before / (before - after), "rise" if after >= 0 else "fall"))
    return found


# Figures

def check_crossings(found, where):
    """Stop at crossings that are not numbers in time order with alternating senses."""
    for index, item in enumerate(found):
        if not isinstance(item, tuple) or len(item) != 2:
            raise BenchError(f"{where}: crossing {index} is {item!r}, not a time and a sense")
        moment, sense = item
        if isinstance(moment, bool) or not isinstance(moment, (int, float)) or not math.isfinite(moment):
            raise BenchError(f"{where}: crossing {index} has the time {moment!r}")
        if sense not in ("rise", "fall"):
            raise BenchError(f"{where}: crossing {index} has the sense {sense!r}")
        if index:
            previous, previous_sense = found[index - 1]
            if moment <= previous:
                raise BenchError(f"{where}: crossing {index} at {moment:g} ns does not follow {previous:g} ns")
            if sense == previous_sense:
                raise BenchError(f"{where}: crossings {index - 1} and {index} both {sense}")


def window_pulses(found, start_ns, end_ns, where):
    """Narrowest high and low pulse in ns between successive crossings that both lie in the window."""
    check_crossings(found, where)
    inside = [item for item in found if start_ns <= item[0] <= end_ns]
    if not inside:
        raise BenchError(f"{where}: X does not cross half of VDD from {start_ns:g} to {end_ns:g} ns")
    high = [end - start for (start, sense), (end, _) in zip(inside, inside[1:]) if sense == "rise"]
    low = [end - start for (start, sense), (end, _) in zip(inside, inside[1:]) if sense == "fall"]
    if not high or not low:
        raise BenchError(f"{where}: too few crossings from {start_ns:g} to {end_ns:g} ns for a high and a "
                         f"low pulse ({len(inside)})")
    return min(high), min(low)


def narrowest(windows):
    """The narrowest pulse over the windows, high before low and the first window on a tie."""
    if not windows:
        raise BenchError("no window to pick from")
    best = None
    for window in windows:
        for level, width in (("high", window.high_ns), ("low", window.low_ns)):
            if best is None or width < best.width_ns:
                best = Narrowest(width, level, window)
    return best


def nearest_rise_ns(clock, moment_ns):
    """The 50% point of the rising edge of clock nearest to moment_ns."""
    period = PERIODS[clock]
    cycles = max(0, round((moment_ns - CLOCK_START_NS) / period))
    return CLOCK_START_NS + cycles * period


def check_follows(found, clock, start_ns, end_ns, where):
    """The larger lag of X's last two rising edges in the window behind the nearest rising edges
    of clock. Stops unless the two edges lie one period of clock apart and each lies within
    FOLLOW_TOLERANCE_NS of a rising edge of clock, so that a stuck X or one on the wrong clock
    fails here even where its pulses are clean."""
    check_crossings(found, where)
    if clock not in PERIODS:
        raise BenchError(f"{where}: X can follow A0 or A1, not {clock!r}")
    period = PERIODS[clock]
    rises = [moment for moment, sense in found if sense == "rise" and start_ns <= moment <= end_ns]
    if len(rises) < 2:
        raise BenchError(f"{where}: X does not follow {clock}, it rises {len(rises)} times from {start_ns:g} "
                         f"to {end_ns:g} ns")

    # Check the period, then the place of each edge
    earlier, later = rises[-2:]
    if abs(later - earlier - period) > FOLLOW_TOLERANCE_NS:
        raise BenchError(f"{where}: X does not follow {clock}, its last two rising edges at {earlier:.4f} and "
                         f"{later:.4f} ns lie {later - earlier:.4f} ns apart, and {clock} has a period of "
                         f"{period:g} ns")
    lags = []
    for moment in (earlier, later):
        lag = moment - nearest_rise_ns(clock, moment)
        if abs(lag) > FOLLOW_TOLERANCE_NS:
            raise BenchError(f"{where}: X does not follow {clock}, its rising edge at {moment:.4f} ns lies "
                             f"{lag:+.4f} ns from the nearest rising edge of {clock}, more than "
                             f"{FOLLOW_TOLERANCE_NS:g} ns")
        lags.append(lag)
    return max(lags)


def check_samples(times, values, vdd, where):
    """Stop at samples that are not numbers, come in columns of unequal length or go back in time."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"{where}: VDD of {vdd!r}")
    if len(times) != len(values):
        raise BenchError(f"{where}: {len(times)} times and {len(values)} values")
    for index, (moment, value) in enumerate(zip(times, values)):
        for item in (moment, value):
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise BenchError(f"{where}: sample {index} holds {item!r}")
        if index and moment < times[index - 1]:
            raise BenchError(f"{where}: sample {index} at {moment:g} ns goes back from {times[index - 1]:g} ns")


def stretches(values, level):
    """Runs of successive values on one side of level, each with its side, low below level and
    high at or above it, as crossings counts them."""
    return [("low" if low else "high", list(run))
            for low, run in itertools.groupby(values, key=lambda value: value < level)]


def runt_height(values):
    """Largest height by which a value stands above both the lowest value before it and the lowest after it."""
    lowest_after = list(itertools.accumulate(reversed(values), min))[::-1]
    lowest_before = math.inf
    height = 0.0
    for value, after in zip(values, lowest_after):
        lowest_before = min(lowest_before, value)
        height = max(height, value - max(lowest_before, after))
    return height


def window_runt(times, values, vdd, start_ns, end_ns, where):
    """Largest runt of X from start_ns to end_ns as a share of VDD, with the level of its stretch,
    the first stretch on a tie. A runt is a swing of X toward half of VDD that turns back inside a
    stretch on one side of it, as high as its peak stands above the higher of the lowest points
    before and after it within the stretch. An edge only moves one way inside a stretch, so it
    gives no height."""
    check_samples(times, values, vdd, where)
    inside = [value for moment, value in zip(times, values) if start_ns <= moment <= end_ns]
    if not inside:
        raise BenchError(f"{where}: no sample of X from {start_ns:g} to {end_ns:g} ns")

    # Check that X holds both rails
    for level, distances in (("low", inside), ("high", [vdd - value for value in inside])):
        if min(distances) > SETTLED_SHARE * vdd:
            raise BenchError(f"{where}: X does not come within {SETTLED_SHARE:g} of VDD of the {level} rail "
                             f"from {start_ns:g} to {end_ns:g} ns")

    # Measure each stretch toward half of VDD
    largest, largest_level = None, None
    for level, stretch in stretches(inside, vdd / 2):
        height = runt_height(stretch if level == "low" else [vdd - value for value in stretch])
        if largest is None or height > largest:
            largest, largest_level = height, level
    return largest / vdd, largest_level


def first_largest(windows, value):
    """The window with the largest value, the first window on a tie."""
    if not windows:
        raise BenchError("no window to pick from")
    best = None
    for window in windows:
        if best is None or value(window) > value(best):
            best = window
    return best


def largest_runt(windows):
    """The window with the largest runt, the first window on a tie."""
    return first_largest(windows, lambda window: window.runt_frac)


def largest_lag(windows):
    """The window whose X lags the selected clock most at its end, the first window on a tie."""
    return first_largest(windows, lambda window: window.lag_ns)


def windows(times, columns, vdd, where, held=None):
    """A window around each S edge of each instance, in phase order, rises before falls. X must
    follow the clock that S selects after the edge, or the held clock."""
    found = []
    for edge in EDGES:
        for index, phase in enumerate(phases_ns()):
            name = outputs()[index]
            start, end = window_ns(edge, phase)
            label = f"{where}: {name} at S {edge}"
            crossed = crossings(times, columns[name], vdd / 2)
            high, low = window_pulses(crossed, start, end, label)
            lag = check_follows(crossed, held or SELECTED[edge], start, end, label)
            runt, level = window_runt(times, columns[name], vdd, start, end, label)
            found.append(Window(edge, phase, high, low, runt, level, lag))
    return found


def measure(corner, subject, run_dir, slew_ns=SLEW_NS, load_pf=LOAD_PF, held=None, command=COMMAND,
            header=None):
    """Windows of one subject at one corner, run in a fresh run folder."""
    deck = clock_switch_deck(corner, subject, slew_ns, load_pf, held, header)
    samples = run_deck(run_dir, deck, command=command, time_out=NGSPICE_TIMEOUT)[POINT]["samples"]
    times, columns = read_waveform(Path(run_dir) / WAVEFORM, outputs(), samples)
    return windows(times, columns, corner.vdd, f"{run_dir}: {subject.cell} at {corner.name}", held)


def figures(result):
    """The figures of one subject at one corner by name, in print order."""
    best = narrowest(result)
    runt = largest_runt(result)
    return {
        "narrowest_high_ns": min(window.high_ns for window in result),
        "narrowest_low_ns": min(window.low_ns for window in result),
        "narrowest_pulse_ns": best.width_ns,
        "narrowest_phase_ns": best.window.phase_ns,
        "largest_runt_frac": runt.runt_frac,
        "largest_runt_phase_ns": runt.phase_ns,
        "largest_lag_ns": largest_lag(result).lag_ns,
    }


# Run

def describe(best):
    return (f"{best.width_ns:.4f} ns, a {best.level} pulse at S {best.window.edge} "
            f"({SWITCHES[best.window.edge]}) {best.window.phase_ns:g} ns into the common period")


def describe_runt(window):
    return (f"{window.runt_frac:.4f} of VDD, in a {window.runt_level} stretch at S {window.edge} "
            f"({SWITCHES[window.edge]}) {window.phase_ns:g} ns into the common period")


def run_case(corner, subject, run_dir, slew_ns=SLEW_NS, load_pf=LOAD_PF, command=COMMAND, header=None):
    """Windows of one subject at one corner, with progress lines by phase."""
    step(f"{subject.cell} at {corner.name} (process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
         f"A0 every {A0_PERIOD_NS:g} ns, A1 every {A1_PERIOD_NS:g} ns, {slew_ns:g} ns edges, "
         f"{load_pf:g} pF on X, windows from {LEAD_NS:g} ns before to {reach_ns():g} ns after each S edge")
    start = time.monotonic()
    result = measure(corner, subject, run_dir, slew_ns, load_pf, command=command, header=header)
    for edge in EDGES:
        widths = " ".join(f"{min(window.high_ns, window.low_ns):.3f}" for window in result if window.edge == edge)
        step(f"{subject.cell} at {corner.name}, S {edge}, narrowest pulse by phase: {widths}")
        runts = " ".join(f"{window.runt_frac:.3f}" for window in result if window.edge == edge)
        step(f"{subject.cell} at {corner.name}, S {edge}, largest runt by phase: {runts}")
        lags = " ".join(f"{window.lag_ns:.3f}" for window in result if window.edge == edge)
        step(f"{subject.cell} at {corner.name}, S {edge}, lag of X behind {SELECTED[edge]} by phase: {lags}")
    step(f"{subject.cell} at {corner.name}: narrowest {describe(narrowest(result))}, largest runt "
         f"{describe_runt(largest_runt(result))} ({time.monotonic() - start:.1f} s)")
    return result


def run(corners, subject_list, work, slew_ns=SLEW_NS, load_pf=LOAD_PF, workers=None):
    """Print the figures of every subject at every corner; returns them by figure name. The runs
    go on workers threads, by default one a core, and print in a fixed order."""
    cases = [(corner, subject) for corner in corners for subject in subject_list]

    def one(case):
        corner, subject = case
        return run_case(corner, subject, Path(work) / f"{subject.name}_{corner.name}", slew_ns, load_pf)

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, cases))
    printed = {}
    for (corner, subject), result in zip(cases, results):
        for name, value in figures(result).items():
            printed[f"{subject.name}_{corner.name}_{name}"] = value
            print(f"{subject.name}_{corner.name}_{name} = {value:.4f}", flush=True)
    return printed


# Sign-off mode

@dataclass(frozen=True)
class SignoffSetting:
    """The corner, run folder, model header and netlist that signoff gives a command bench."""

    corner: Corner
    folder: Path
    header: Path
    netlist: Path


def signoff_setting(environment):
    """The setting from the SIGNOFF_ variables of environment, each of which must be set and not
    empty, with a netlist that holds the cell."""
    values = {}
    for name in SIGNOFF_VARIABLES:
        if name not in environment:
            raise BenchError(f"{name} is not set; signoff sets it when it runs the bench")
        value = environment[name].strip()
        if not value:
            raise BenchError(f"{name} is empty; signoff sets it when it runs the bench")
        values[name] = value

    # Read the supply and temperature
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} is {values[name]!r}, not a number") from None
        if not math.isfinite(numbers[name]):
            raise BenchError(f"{name} is {values[name]!r}, not a number")
    if numbers["SIGNOFF_VDD"] <= 0:
        raise BenchError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']}, not a supply above 0 V")

    # Check the files and the folder
    header = Path(values["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header}: file not found")
    folder = input_folder(values["SIGNOFF_DIR"])
    netlist = Path(values["SIGNOFF_NETLIST"])
    check_subcircuits(netlist)
    ports(netlist, CELL)
    corner = Corner(values["SIGNOFF_CORNER"], values["SIGNOFF_PROCESS"], numbers["SIGNOFF_VDD"],
                    numbers["SIGNOFF_TEMP"], None)
    return SignoffSetting(corner, folder, header, netlist)


def run_signoff(environment=None, command=COMMAND):
    """Run our cell alone at the corner that signoff gives, in a folder of its own under
    SIGNOFF_DIR, and print its figures without a prefix; returns them by name."""
    setting = signoff_setting(os.environ if environment is None else environment)
    subject = Subject(SIGNOFF_SUBJECT, CELL, setting.netlist)
    result = run_case(setting.corner, subject, setting.folder / BENCH_NAME, command=command,
                      header=setting.header)
    printed = figures(result)
    for name, value in printed.items():
        print(f"{name} = {value:.4f}", flush=True)
    return printed


def main(argv=None):
    return command(argv, BENCH_NAME,
                   f"Switch S of {CELL} and of the kit's {KIT_CELL} at {PHASES} phases while A0 and A1 "
                   "run, check that X follows the selected clock at the end of each window, and print the "
                   "narrowest pulse and the largest runt at X.", WORK, run, report=step, signoff=run_signoff)


if __name__ == "__main__":
    sys.exit(main())
