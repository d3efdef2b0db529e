"""Select glitch bench of the clock multiplexer"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from glint_celem import step_rule, tech
from glint_celem.corners import LIMITS, CornerError, read_corners, select
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.netlist import NetlistError, PinReader, check_subcircuits, read_pins
from glint_celem.ngspice import COMMAND, Deck, NgspiceError, control_start, point_lines, run_deck

BENCH_NAME = "glitch"
MODEL_LIBRARY = "cornerMOSlv.lib"
NGSPICE_TIMEOUT = 300
POINT = "glitch"
PORTS = ("A0", "A1", "S", "X", "VDD", "VSS")

CELL = "CKMUX2_X1"
KIT_CELL = "sg13g2_mux2_1"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
WORK = Path("build/glitch")

# S rises and falls once with straight ramps at the fastest input slew of the
# characterisation grid, and X carries the grid's lightest load, so that a glitch
# reaches X with the least filtering. The slew runs from 20% to 80% of VDD.
SLEW_NS = 0.0186
LOAD_PF = 0.001
SLEW_SHARE = 0.6
S_RISE_NS = 3.0
S_FALL_NS = 6.0
STOP_NS = 9.0

# Before the S edges both copies take A1 low and then A0 low with S low, which sets EN0 of a
# multiplexer that samples S on falling clock edges and leaves a plain one as it was. The copy
# with both clocks high then raises them again. The clocks move with the same ramps as S. Each
# step waits 0.9 ns or more, so that EN1 has cleared before A0 falls and A0 stays low for longer
# than its narrowest low pulse at every corner.
PRELUDE_A1_NS = 0.1
PRELUDE_A0_NS = 1.0
PRELUDE_BACK_NS = 2.0

# Levels that X must hold before the first S edge and at the end, as a share of VDD
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

MEASURES = ("high_before", "low_before", "high_end", "low_end",
            "high_rise_min", "high_fall_min", "low_rise_max", "low_fall_max")


class BenchError(RuntimeError):
    """A subject does not fit the bench, or X does not hold the level that A0 and A1 set."""


@dataclass(frozen=True)
class Subject:
    """A multiplexer with the ports A0 A1 S X VDD VSS, named by its figures' prefix."""

    name: str
    cell: str
    netlist: Path


@dataclass(frozen=True)
class Glitches:
    """Largest excursions of X over both S edges, as a share of VDD."""

    high_dip_frac: float
    low_bump_frac: float
    edges: dict


def subjects(netlist=NETLIST, cell=CELL):
    """Our cell from its extracted netlist, and the kit's mux2_1 beside it."""
    return (Subject("ckmux2", cell, Path(netlist)),
            Subject("mux2_1", KIT_CELL, tech.stdcell_path("spice")))


def step(message):
    """A progress line, written whole so that the lines of parallel runs do not run together."""
    sys.stderr.write(f"{BENCH_NAME}: {message}\n")
    sys.stderr.flush()


# Deck

@lru_cache(maxsize=None)
def ports(netlist, cell):
    """Port order of a subcircuit, checked against the ports that the bench connects."""
    order = read_pins(netlist, [cell], PinReader())[cell]
    if sorted(pin.upper() for pin in order) != sorted(PORTS):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(order)}, the bench connects {' '.join(PORTS)}")
    return tuple(pin.upper() for pin in order)


def instance(name, subject, nets):
    """An X line with nets by port, in the subcircuit's own port order."""
    order = ports(Path(subject.netlist), subject.cell)
    return f"X{name} {' '.join(nets[pin] for pin in order)} {subject.cell}"


def ramp_ns(slew_ns):
    """0-100% time of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns / SLEW_SHARE


def glitch_deck(corner, subject, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """One run with two copies of the subject, A0 and A1 both high in one and both low in the other."""
    vdd = corner.vdd
    ramp = ramp_ns(slew_ns)
    s_wave = (f"PWL(0 0 {S_RISE_NS:g}n 0 {S_RISE_NS + ramp:.6g}n {vdd:g} "
              f"{S_FALL_NS:g}n {vdd:g} {S_FALL_NS + ramp:.6g}n 0)")

    def clock(fall_ns, back):
        wave = f"PWL(0 {vdd:g} {fall_ns:g}n {vdd:g} {fall_ns + ramp:.6g}n 0"
        if back:
            wave += f" {PRELUDE_BACK_NS:g}n 0 {PRELUDE_BACK_NS + ramp:.6g}n {vdd:g}"
        return wave + ")"

    high = {"A0": "a0_high", "A1": "a1_high", "S": "s", "X": "x_high", "VDD": "vdd", "VSS": "0"}
    low = {"A0": "a0_low", "A1": "a1_low", "S": "s", "X": "x_low", "VDD": "vdd", "VSS": "0"}
    clocks = [f"Va0_high a0_high 0 {clock(PRELUDE_A0_NS, True)}", f"Va1_high a1_high 0 {clock(PRELUDE_A1_NS, True)}",
              f"Va0_low a0_low 0 {clock(PRELUDE_A0_NS, False)}", f"Va1_low a1_low 0 {clock(PRELUDE_A1_NS, False)}"]
    measures = [
        f"meas tran high_before find v(x_high) at={S_RISE_NS:g}n",
        f"meas tran low_before find v(x_low) at={S_RISE_NS:g}n",
        f"meas tran high_end find v(x_high) at={STOP_NS:g}n",
        f"meas tran low_end find v(x_low) at={STOP_NS:g}n",
        f"meas tran high_rise_min min v(x_high) from={S_RISE_NS:g}n to={S_FALL_NS:g}n",
        f"meas tran high_fall_min min v(x_high) from={S_FALL_NS:g}n to={STOP_NS:g}n",
        f"meas tran low_rise_max max v(x_low) from={S_RISE_NS:g}n to={S_FALL_NS:g}n",
        f"meas tran low_fall_max max v(x_low) from={S_FALL_NS:g}n to={STOP_NS:g}n",
    ]
    lines = [
        f"* {BENCH_NAME}: {subject.cell} at {corner.name}, S edges of {slew_ns:g} ns with A0 and A1 "
        f"both high and both low, {load_pf:g} pF on X",
        f".lib {MODEL_LIBRARY} {corner.models}",
        f".include {Path(subject.netlist).resolve()}",
        f".temp {corner.temp:g}",
        step_rule.grid_parameters(("rise_grid", "fall_grid")),
        f"Vsupply vdd 0 DC {vdd:g}",
        f"Vs s 0 {s_wave}",
        *clocks,
        step_rule.grid_source("rise_grid", step_rule.OUTPUT_POINTS),
        step_rule.grid_source("fall_grid", step_rule.OUTPUT_POINTS),
        instance("high", subject, high),
        instance("low", subject, low),
        f"Cload_high x_high 0 {load_pf:g}p",
        f"Cload_low x_low 0 {load_pf:g}p",
        *control_start(),

        # Keep the steps short over each S edge and the excursion that follows it
        *step_rule.grid_control("rise_grid", f"{S_RISE_NS:g}e-9", f"{slew_ns:g}e-9", step_rule.OUTPUT_SPAN),
        *step_rule.grid_control("fall_grid", f"{S_FALL_NS:g}e-9", f"{slew_ns:g}e-9", step_rule.OUTPUT_SPAN),
        "reset",
        step_rule.tran(f"{STOP_NS + step_rule.MAX_STEP * 1e9:.6g}e-9"),
        *measures,
        *point_lines(POINT, MEASURES),
        "quit",
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", (POINT,), MEASURES, "tran")


# Figures

def largest_dip(minima, vdd):
    """Deepest fall below VDD over the given minima, as a share of VDD; 0 when none falls below."""
    return max(0.0, max((vdd - value) / vdd for value in minima))


def largest_bump(maxima, vdd):
    """Highest rise above VSS over the given maxima, as a share of VDD; 0 when none rises above."""
    return max(0.0, max(value / vdd for value in maxima))


def glitches(values, vdd, where):
    """Figures from one run's values, after checking that X held both levels."""
    for name in ("high_before", "high_end"):
        if values[name] < HIGH_SHARE * vdd:
            raise BenchError(f"{where}: X with A0 and A1 high is at {values[name]:.3g} V ({name}), "
                             f"below {HIGH_SHARE:g} of VDD")
    for name in ("low_before", "low_end"):
        if values[name] > LOW_SHARE * vdd:
            raise BenchError(f"{where}: X with A0 and A1 low is at {values[name]:.3g} V ({name}), "
                             f"above {LOW_SHARE:g} of VDD")
    edges = {
        "high_rise_dip": largest_dip([values["high_rise_min"]], vdd),
        "high_fall_dip": largest_dip([values["high_fall_min"]], vdd),
        "low_rise_bump": largest_bump([values["low_rise_max"]], vdd),
        "low_fall_bump": largest_bump([values["low_fall_max"]], vdd),
    }
    return Glitches(
        high_dip_frac=largest_dip([values["high_rise_min"], values["high_fall_min"]], vdd),
        low_bump_frac=largest_bump([values["low_rise_max"], values["low_fall_max"]], vdd),
        edges=edges,
    )


def measure(corner, subject, run_dir, slew_ns=SLEW_NS, load_pf=LOAD_PF, command=COMMAND):
    """Glitches of one subject at one corner, run in a fresh run folder."""
    deck = glitch_deck(corner, subject, slew_ns, load_pf)
    values = run_deck(run_dir, deck, command=command, time_out=NGSPICE_TIMEOUT)[POINT]
    return glitches(values, corner.vdd, f"{run_dir}: {subject.cell} at {corner.name}")


# Run

def run(corners, subject_list, work, slew_ns=SLEW_NS, load_pf=LOAD_PF, workers=None):
    """Print the figures of every subject at every corner; returns them by figure name. The runs
    go on workers threads, by default one a core, and print in a fixed order."""
    cases = [(corner, subject) for corner in corners for subject in subject_list]

    def one(case):
        corner, subject = case
        step(f"{subject.cell} at {corner.name} ({corner.models}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"S slew {slew_ns:g} ns, {load_pf:g} pF on X")
        start = time.monotonic()
        result = measure(corner, subject, Path(work) / f"{subject.name}_{corner.name}", slew_ns, load_pf)
        edges = ", ".join(f"{name} {value:.4f}" for name, value in result.edges.items())
        step(f"{subject.cell} at {corner.name}: {edges} ({time.monotonic() - start:.1f} s)")
        return result

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, cases))
    figures = {}
    for (corner, subject), result in zip(cases, results):
        for name, value in (("high_dip_frac", result.high_dip_frac), ("low_bump_frac", result.low_bump_frac)):
            figure = f"{subject.name}_{corner.name}_{name}"
            figures[figure] = value
            print(f"{figure} = {value:.4f}", flush=True)
    return figures


def command(argv, bench_name, description, work, run_bench, report=None, signoff=None):
    """Command line of a multiplexer bench: corners, netlist and folders checked before the first run.
    A bench that gives signoff, a function of no arguments, also takes --signoff, which runs it
    instead and takes no other option."""
    report = report or step
    parser = argparse.ArgumentParser(prog=f"python3 -m glint_celem.benches.{bench_name}", description=description)
    parser.add_argument("--netlist", type=Path, help=f"extracted netlist of {CELL}, by default {NETLIST}")
    parser.add_argument("--cell", help=f"subcircuit in the netlist, by default {CELL}")
    parser.add_argument("--limits", type=Path, help=f"limits file with the [[corner]] entries, by default {LIMITS}")
    parser.add_argument("--corner", action="append", help="corner to run, by default every corner")
    parser.add_argument("--work", type=Path, help=f"folder for the ngspice runs, by default {work}")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once, by default the core count")
    if signoff is not None:
        parser.add_argument("--signoff", action="store_true",
                            help=f"run {CELL} alone as a command bench of signoff, at the corner and on the "
                            "netlist that its SIGNOFF_ variables give, and print the figures without a prefix")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if getattr(args, "signoff", False):
            given = [option for option, value in (("--netlist", args.netlist), ("--cell", args.cell),
                                                  ("--limits", args.limits), ("--corner", args.corner),
                                                  ("--work", args.work), ("-j", args.jobs)) if value is not None]
            if given:
                raise BenchError(f"--signoff takes its corner, netlist and folder from signoff, not from "
                                 f"{' '.join(given)}")
            signoff()
        else:
            run_corners(args, work, run_bench)
    except (BenchError, CornerError, FolderError, NetlistError, NgspiceError, tech.KitError) as error:
        print(f"{bench_name}: error: {error}", file=sys.stderr, flush=True)
        return 1
    report(f"finished in {time.monotonic() - start:.1f} s")
    return 0


def run_corners(args, work, run_bench):
    """Run both subjects at the corners of the limits file, as the command line gives them."""
    if args.jobs is not None and args.jobs < 1:
        raise BenchError(f"-j takes a count of one or more, not {args.jobs}")
    netlist = args.netlist or NETLIST
    work = args.work or work
    corners = select(read_corners(args.limits or LIMITS), args.corner)

    # Check the folders and both netlists before the first run
    input_folder(netlist.parent)
    output_folder(work)
    subject_list = subjects(netlist, args.cell or CELL)
    for subject in subject_list:
        check_subcircuits(subject.netlist)
    run_bench(corners, subject_list, work, workers=args.jobs)


def main(argv=None):
    return command(argv, BENCH_NAME,
                   f"Switch S of {CELL} and of the kit's {KIT_CELL} while A0 and A1 are both high and "
                   "both low, and print the largest dip and bump at X as a share of VDD.", WORK, run)


if __name__ == "__main__":
    sys.exit(main())
