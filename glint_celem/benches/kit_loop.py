"""ngspice benches of the kit-gate C-element"""

from dataclasses import dataclass
from pathlib import Path

from glint_celem import step_rule
from glint_celem.netlist import read_pins
from glint_celem.ngspice import Deck, control_start, point_lines, run_deck

NGSPICE_TIMEOUT = 300
MODEL_LIBRARY = "cornerMOSlv.lib"
POINT = "bench"

NAND2 = "sg13g2_nand2_1"
O21AI = "sg13g2_o21ai_1"
KIT_CELLS = (NAND2, O21AI)

# Sequence of a transient run, in ns
START_NS = 1.0
PHASE_NS = 4.0
SETTLE_MARGIN_NS = 0.01

# Held states of a C-element as (A, B, Y)
HELD_STATES = ((0, 0, 0), (1, 1, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1))

# Stand-ins for the cross-checks. The load charges through a conductance that
# grows as A rises above half the supply and discharges through one that grows
# as A falls below it. Both change smoothly, because an abrupt switch puts a
# step in the supply current that the integral misses by about 5% at 10 ps
# steps, and never conduct together, so no current crosses from VDD to VSS.
SWITCH_OHMS = 1000.0
RESISTOR_OHMS = 1e6

# Output levels that count as settled, as a share of VDD
LOW_SHARE = 0.1
HIGH_SHARE = 0.9


class BenchError(RuntimeError):
    """A subject does not fit the bench, or its output does not reach the levels the bench expects."""


# Kit netlist

def kit_pins(spice_path, names=KIT_CELLS):
    """Pin order of each named subcircuit of the kit's SPICE file."""
    return read_pins(spice_path, names)


def instance(name, cell, pins, nets):
    """An X line with nets given by pin name, in the subcircuit's pin order."""
    order = pins[cell]
    if set(order) != set(nets):
        raise BenchError(f"{cell} has pins {' '.join(order)}, the bench connects {' '.join(nets)}")
    return f"X{name} {' '.join(nets[pin] for pin in order)} {cell}"


# Subjects

@dataclass(frozen=True)
class Subject:
    """What a bench drives: subcircuit lines on the nodes y a b vdd vss.

    A C-element gets B at the enabling level before each A edge. A plain
    gate keeps B high throughout.
    """

    name: str
    lines: tuple
    c_element: bool
    inverting: bool


def loop_subject(pins):
    return Subject("kit loop", (
        instance("nand_a", NAND2, pins, {"Y": "n1", "A": "a", "B": "b", "VDD": "vdd", "VSS": "vss"}),
        instance("o21ai", O21AI, pins, {"Y": "n2", "A1": "a", "A2": "b", "B1": "y",
                                         "VDD": "vdd", "VSS": "vss"}),
        instance("nand_y", NAND2, pins, {"Y": "y", "A": "n1", "B": "n2", "VDD": "vdd", "VSS": "vss"}),
    ), c_element=True, inverting=False)


def nand2_subject(pins):
    return Subject(NAND2, (
        instance("nand", NAND2, pins, {"Y": "y", "A": "a", "B": "b", "VDD": "vdd", "VSS": "vss"}),
    ), c_element=False, inverting=True)


def capacitor_subject(vdd):
    """Two conductances that charge Y's load from the supply while A is high."""
    return Subject("capacitor", (
        f"Bcharge vdd y I = (v(vdd) - v(y)) * max(0, 2 * v(a) / {vdd:g} - 1) / {SWITCH_OHMS:g}",
        f"Bdischarge y vss I = (v(y) - v(vss)) * max(0, 1 - 2 * v(a) / {vdd:g}) / {SWITCH_OHMS:g}",
    ), c_element=False, inverting=False)


def resistor_subject(ohms=RESISTOR_OHMS):
    """A resistor across the supply, with Y tied low."""
    return Subject("resistor", (f"Rbare vdd vss {ohms:g}", "Rtie y vss 1"),
                   c_element=False, inverting=False)


# Decks

def ramp_ns(slew_ns):
    """0-100% time of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns / 0.6


def _pwl(edges, vdd, ramp):
    """PWL text of a signal that starts low and toggles at each edge time, ramps ramp ns long."""
    level = 0.0
    points = [(0.0, level)]
    for time in edges:
        points.append((time, level))
        level = 0.0 if level else vdd
        points.append((time + ramp, level))
    return "PWL(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def _header(corner, spice_path, subject, title):
    lines = [f"* {title}, {subject.name} at {corner.name}",
             f".lib {MODEL_LIBRARY} {corner.models}"]
    if spice_path is not None:
        lines.append(f".include {Path(spice_path).resolve()}")
    lines += [f".temp {corner.temp:g}",
              ".subckt subject y a b vdd vss", *subject.lines, ".ends"]
    return lines


@dataclass(frozen=True)
class Timing:
    a_rise: float
    b_fall: float
    a_fall: float
    stop: float


def sequence():
    """Edge times: B enables, A rises, B disables, A falls."""
    return Timing(a_rise=START_NS + PHASE_NS, b_fall=START_NS + 2 * PHASE_NS,
                  a_fall=START_NS + 3 * PHASE_NS, stop=START_NS + 4 * PHASE_NS)


def transient_deck(corner, subject, slew_ns, load_pf, spice_path):
    """Deck of A's two edges with Y loaded."""
    ramp = ramp_ns(slew_ns)
    times = sequence()
    half = corner.vdd / 2
    a_wave = _pwl((times.a_rise, times.a_fall), corner.vdd, ramp)
    if subject.c_element:
        b_wave = _pwl((START_NS, times.b_fall), corner.vdd, ramp)
    else:
        b_wave = f"DC {corner.vdd:g}"

    # Name the edges of Y
    y_first = "fall" if subject.inverting else "rise"
    y_second = "rise" if subject.inverting else "fall"
    measures = [
        f"meas tran delay_{y_first} trig v(a) val={half} td={times.a_rise - SETTLE_MARGIN_NS}n rise=1 "
        f"targ v(y) val={half} td={times.a_rise - SETTLE_MARGIN_NS}n {y_first}=1",
        f"meas tran delay_{y_second} trig v(a) val={half} td={times.a_fall - SETTLE_MARGIN_NS}n fall=1 "
        f"targ v(y) val={half} td={times.a_fall - SETTLE_MARGIN_NS}n {y_second}=1",
        f"meas tran charge_{y_first} integ i(Vsupply) from={times.a_rise}n to={times.b_fall}n",
        f"meas tran charge_{y_second} integ i(Vsupply) from={times.a_fall}n to={times.stop}n",
        f"meas tran y_before_{y_first} find v(y) at={times.a_rise}n",
        f"meas tran y_after_{y_first} find v(y) at={times.b_fall - SETTLE_MARGIN_NS}n",
        f"meas tran y_before_{y_second} find v(y) at={times.a_fall}n",
        f"meas tran y_after_{y_second} find v(y) at={times.stop - SETTLE_MARGIN_NS}n",
    ]
    names = [line.split()[2] for line in measures]

    # Run with a window over each edge of A, and again with one over each edge of Y where either
    # edge is faster than ten of the rule's largest steps
    grids = ("a_rise_grid", "a_fall_grid", "y_first_grid", "y_second_grid")
    edge_lines = []
    for name, time, way in (("first", times.a_rise, y_first), ("second", times.a_fall, y_second)):
        edge_lines += [
            f"meas tran y_{name}_low when v(y)={LOW_SHARE * corner.vdd:g} {way}=1 td={time:.6g}n",
            f"meas tran y_{name}_high when v(y)={HIGH_SHARE * corner.vdd:g} {way}=1 td={time:.6g}n",
            f"let y_{name}_edge = abs(y_{name}_high - y_{name}_low) * {0.6 / (HIGH_SHARE - LOW_SHARE):.6g}",
            f"let y_{name}_start = y_{name}_low",
            f"if y_{name}_high < y_{name}_low",
            f" let y_{name}_start = y_{name}_high",
            "end",
        ]
    finish = f"{times.stop + step_rule.MAX_STEP * 1e9:.6g}e-9"
    lines = _header(corner, spice_path, subject, "A to Y edges") + [
        step_rule.grid_parameters(grids),
        f"Vsupply vdd 0 DC {corner.vdd:g}",
        f"Va a 0 {a_wave}",
        f"Vb b 0 {b_wave}",
        "Xsubject y a b vdd 0 subject",
        f"Cload y 0 {load_pf}p",
        step_rule.grid_source("a_rise_grid", step_rule.RAMP_POINTS),
        step_rule.grid_source("a_fall_grid", step_rule.RAMP_POINTS),
        step_rule.grid_source("y_first_grid", step_rule.OUTPUT_POINTS),
        step_rule.grid_source("y_second_grid", step_rule.OUTPUT_POINTS),
        *control_start(),
        *step_rule.grid_control("a_rise_grid", f"{times.a_rise:.6g}e-9", f"{slew_ns:g}e-9", step_rule.RAMP_SPAN),
        *step_rule.grid_control("a_fall_grid", f"{times.a_fall:.6g}e-9", f"{slew_ns:g}e-9", step_rule.RAMP_SPAN),
        "reset",
        step_rule.tran(finish),
        *edge_lines,
        f"if y_first_edge * {step_rule.STEP_SHARE:g} < {step_rule.MAX_STEP:g} or "
        f"y_second_edge * {step_rule.STEP_SHARE:g} < {step_rule.MAX_STEP:g}",
        *step_rule.grid_control("y_first_grid", f"y_first_start - {step_rule.OUTPUT_LEAD:g} * y_first_edge", "y_first_edge",
                                step_rule.OUTPUT_SPAN, 1),
        *step_rule.grid_control("y_second_grid", f"y_second_start - {step_rule.OUTPUT_LEAD:g} * y_second_edge", "y_second_edge",
                                step_rule.OUTPUT_SPAN, 1),
        " reset",
        step_rule.tran(finish, indent=1),
        "end",
        *measures,
        *point_lines(POINT, names),
        "quit",
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", (POINT,), tuple(names), "tran")


def leakage_deck(corner, subject, states, spice_path):
    """Deck of one operating point with a copy of the subject for each held state."""
    lines = _header(corner, spice_path, subject, "held-state leakage")
    nodesets = []
    for place, (a, b, y) in enumerate(states):
        lines += [
            f"Vdd{place} vdd{place} 0 DC {corner.vdd:g}",
            f"Va{place} a{place} 0 DC {a * corner.vdd:g}",
            f"Vb{place} b{place} 0 DC {b * corner.vdd:g}",
            f"Xsubject{place} y{place} a{place} b{place} vdd{place} 0 subject",
        ]
        nodesets.append(f"v(y{place})={y * corner.vdd:g}")
    names = []
    control = [*control_start(), "op"]
    for place in range(len(states)):
        control += [f"let power{place} = -{corner.vdd:g} * i(Vdd{place})",
                    f"let level{place} = v(y{place})"]
        names += [f"power{place}", f"level{place}"]
    control += point_lines(POINT, names)
    lines += [f".nodeset {' '.join(nodesets)}", *control, "quit", ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", (POINT,), tuple(names), "op")


# Runs

def run(deck, run_dir):
    """Values of the one point of a deck, run in a fresh run folder."""
    return run_deck(run_dir, deck, time_out=NGSPICE_TIMEOUT)[POINT]


# Measurements

@dataclass(frozen=True)
class Edges:
    """Delays in ns and supply energies in fJ of the two Y edges."""

    delay_rise_ns: float
    delay_fall_ns: float
    supply_rise_fj: float
    supply_fall_fj: float


def measure_edges(corner, subject, slew_ns, load_pf, run_dir, spice_path=None):
    values = run(transient_deck(corner, subject, slew_ns, load_pf, spice_path), run_dir)

    # Check that Y started and ended at the rails
    low, high = LOW_SHARE * corner.vdd, HIGH_SHARE * corner.vdd
    for edge, start_ok, end_ok in (("rise", lambda v: v < low, lambda v: v > high),
                                   ("fall", lambda v: v > high, lambda v: v < low)):
        before, after = values[f"y_before_{edge}"], values[f"y_after_{edge}"]
        if not (start_ok(before) and end_ok(after)):
            raise BenchError(f"{run_dir}: Y of the {subject.name} did not {edge} from rail to rail "
                             f"(from {before:.3g} V to {after:.3g} V)")
    return Edges(
        delay_rise_ns=values["delay_rise"] * 1e9,
        delay_fall_ns=values["delay_fall"] * 1e9,
        supply_rise_fj=-values["charge_rise"] * corner.vdd * 1e15,
        supply_fall_fj=-values["charge_fall"] * corner.vdd * 1e15,
    )


def measure_leakage(corner, subject, states, run_dir, spice_path=None):
    """Supply power in pW of each held state, after checking that Y holds it."""
    values = run(leakage_deck(corner, subject, states, spice_path), run_dir)
    powers = []
    for place, state in enumerate(states):
        level = values[f"level{place}"]
        wanted = state[2] * corner.vdd
        if abs(level - wanted) > LOW_SHARE * corner.vdd:
            raise BenchError(f"{run_dir}: the {subject.name} in state A={state[0]} B={state[1]} "
                             f"settled at Y = {level:.3g} V, not {wanted:g} V")
        powers.append(values[f"power{place}"] * 1e12)
    return powers
