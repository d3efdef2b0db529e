"""ngspice benches of the kit-gate C-elements"""

from dataclasses import dataclass
from itertools import permutations, product
from pathlib import Path

from glint_celem import step_rule
from glint_celem.logic import LogicError, next_state
from glint_celem.netlist import read_pins
from glint_celem.ngspice import Deck, control_start, point_lines, run_deck

NGSPICE_TIMEOUT = 300
MODEL_LIBRARY = "cornerMOSlv.lib"
POINT = "bench"

NAND2 = "sg13g2_nand2_1"
NAND3 = "sg13g2_nand3_1"
O21AI = "sg13g2_o21ai_1"
OR3 = "sg13g2_or3_1"
A21OI = "sg13g2_a21oi_1"
INV = "sg13g2_inv_1"

# Sequence of a transient run, in ns
START_NS = 1.0
PHASE_NS = 4.0
SETTLE_MARGIN_NS = 0.01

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

OUTPUT = "y"


class BenchError(RuntimeError):
    """A subject does not fit the bench, or its output does not reach the levels the bench expects."""


# Kit netlist

def kit_pins(spice_path, names):
    """Pin order of each named subcircuit of the kit's SPICE file."""
    return read_pins(spice_path, names)


def instance(name, cell, pins, nets):
    """An X line with nets given by pin name, in the subcircuit's pin order."""
    order = pins[cell]
    if set(order) != set(nets):
        raise BenchError(f"{cell} has pins {' '.join(order)}, the bench connects {' '.join(nets)}")
    return f"X{name} {' '.join(nets[pin] for pin in order)} {cell}"


# Loops of kit gates

@dataclass(frozen=True)
class Gate:
    """One kit cell of a loop, with the net on each of its signal pins."""

    name: str
    cell: str
    nets: tuple     # (pin, net) pairs, the output pin last

    @property
    def output(self):
        return self.nets[-1]

    @property
    def inputs(self):
        return self.nets[:-1]


@dataclass(frozen=True)
class Loop:
    """A C-element built from kit gates. Each input pin of the cell drives the net of its name in
    lower case, and the last gate drives y."""

    inputs: tuple   # pins of our cell, such as ("A", "B", "RN")
    gates: tuple

    @property
    def cells(self):
        return tuple(gate.cell for gate in self.gates)

    @property
    def nets(self):
        return tuple(pin.lower() for pin in self.inputs)


C2_LOOP = Loop(("A", "B"), (
    Gate("nand_a", NAND2, (("A", "a"), ("B", "b"), ("Y", "n1"))),
    Gate("o21ai", O21AI, (("A1", "a"), ("A2", "b"), ("B1", "y"), ("Y", "n2"))),
    Gate("nand_y", NAND2, (("A", "n1"), ("B", "n2"), ("Y", "y"))),
))

C3_LOOP = Loop(("A", "B", "C"), (
    Gate("nand3", NAND3, (("A", "a"), ("B", "b"), ("C", "c"), ("Y", "n1"))),
    Gate("or3", OR3, (("A", "a"), ("B", "b"), ("C", "c"), ("X", "any"))),
    Gate("nand_any", NAND2, (("A", "any"), ("B", "y"), ("Y", "n2"))),
    Gate("nand_y", NAND2, (("A", "n1"), ("B", "n2"), ("Y", "y"))),
))

# RN low drives reset high through the inverter, and reset high pulls y low through
# the a21oi's B1 whatever n1 and n2 hold. With RN high the a21oi is the C2 loop's
# output nand, y = !(n1 & n2).
RESET_LOOP = Loop(("A", "B", "RN"), (
    Gate("nand_a", NAND2, (("A", "a"), ("B", "b"), ("Y", "n1"))),
    Gate("o21ai", O21AI, (("A1", "a"), ("A2", "b"), ("B1", "y"), ("Y", "n2"))),
    Gate("a21oi", A21OI, (("A1", "n1"), ("A2", "n2"), ("B1", "reset"), ("Y", "y"))),
    Gate("inv_rn", INV, (("A", "rn"), ("Y", "reset"))),
))

LOOPS = (C2_LOOP, C3_LOOP, RESET_LOOP)


def loop_of(cells, inputs):
    """The loop of the named kit cells for a cell with these input pins."""
    for loop in LOOPS:
        if loop.cells == tuple(cells) and loop.inputs == tuple(inputs):
            return loop
    raise BenchError(f"the bench has no loop of {', '.join(cells)} for the inputs {' '.join(inputs)}")


# Subjects

@dataclass(frozen=True)
class Subject:
    """What a bench drives: subcircuit lines on the nodes y, the input nets, vdd and vss."""

    name: str
    lines: tuple
    inputs: tuple = ("a", "b")


def loop_subject(loop, pins, name="kit loop"):
    lines = []
    for gate in loop.gates:
        nets = dict(gate.nets)
        nets.update(VDD="vdd", VSS="vss")
        lines.append(instance(gate.name, gate.cell, pins, nets))
    return Subject(name, tuple(lines), loop.nets)


def nand2_subject(pins):
    return Subject(NAND2, (
        instance("nand", NAND2, pins, {"Y": "y", "A": "a", "B": "b", "VDD": "vdd", "VSS": "vss"}),
    ))


def capacitor_subject(vdd):
    """Two conductances that charge Y's load from the supply while A is high."""
    return Subject("capacitor", (
        f"Bcharge vdd y I = (v(vdd) - v(y)) * max(0, 2 * v(a) / {vdd:g} - 1) / {SWITCH_OHMS:g}",
        f"Bdischarge y vss I = (v(y) - v(vss)) * max(0, 1 - 2 * v(a) / {vdd:g}) / {SWITCH_OHMS:g}",
    ))


def resistor_subject(ohms=RESISTOR_OHMS):
    """A resistor across the supply, with Y tied low."""
    return Subject("resistor", (f"Rbare vdd vss {ohms:g}", "Rtie y vss 1"))


# Plans

@dataclass(frozen=True)
class Step:
    """Levels of every input net from one step of a run on, and Y's level at the step's end.

    A measured step switches the one input edge and Y's delay and supply energy are taken over it."""

    levels: tuple   # (net, 0 or 1) of every input
    output: int
    edge: str = None


@dataclass(frozen=True)
class Plan:
    initial: tuple   # (net, level) of every input at the start
    output: int      # Y's level at the start
    steps: tuple

    def times(self):
        """Start of each step and the end of the last, in ns."""
        return tuple(START_NS + place * PHASE_NS for place in range(len(self.steps) + 1))

    def measured(self):
        """Place, step and the levels before it of each measured step."""
        found = []
        before = dict(self.initial), self.output
        for place, step in enumerate(self.steps):
            if step.edge:
                found.append((place, step, before))
            before = dict(step.levels), step.output
        return found


def edge_direction(before, after):
    return "rise" if after > before else "fall"


def gate_plan(inverting):
    """A rise and a fall of A with B high, for a lone gate or a stand-in."""
    low, high = (("a", 0), ("b", 1)), (("a", 1), ("b", 1))
    rest, active = (1, 0) if inverting else (0, 1)
    return Plan(low, rest, (Step(low, rest), Step(high, active, "a"), Step(high, active), Step(low, rest, "a")))


def settle(statetable, levels, state):
    """The statetable's node after it settles at the levels from state."""
    for _ in range(4):
        try:
            following = next_state(statetable, levels, state)
        except LogicError as error:
            raise BenchError(str(error)) from None
        if following == state:
            return state
        state = following
    raise BenchError(f"the statetable does not settle at {levels_text(levels)}")


def levels_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def move(statetable, levels, target, state):
    """The node's level after the inputs move from levels to target at once.

    Every order in which the changed inputs can arrive must end at the same level and change the
    node at most once on the way, so that no step relies on a race between two ramps."""
    changed = [pin for pin in levels if levels[pin] != target[pin]]
    outcomes = set()
    for order in permutations(changed):
        present, node, switches = dict(levels), state, 0
        for pin in order:
            present[pin] = target[pin]
            following = settle(statetable, present, node)
            switches += following != node
            node = following
        if switches > 1:
            raise BenchError(f"moving from {levels_text(levels)} to {levels_text(target)} switches "
                             f"{statetable['node']} more than once when {' then '.join(order)} arrive in turn")
        outcomes.add(node)
    if len(outcomes) != 1:
        raise BenchError(f"moving from {levels_text(levels)} to {levels_text(target)} ends with "
                         f"{statetable['node']} at either level, by the order of the inputs")
    return outcomes.pop()


def _nets(levels):
    return tuple((pin.lower(), level) for pin, level in levels.items())


def forcing(statetable, level):
    """Levels of every input at level, which must force the node there from either state."""
    inputs = statetable["inputs"].split()
    levels = {pin: level for pin in inputs}
    if any(settle(statetable, levels, state) != level for state in (0, 1)):
        raise BenchError(f"{levels_text(levels)} does not force {statetable['node']} to {level}")
    return levels


def edge_plan(statetable, output, transitions):
    """Plan of a run that takes each edge of transitions in turn, each a (pin, levels before) with the
    levels of every input and of the output.

    Before each edge the inputs move to the edge's levels at once. Where that would not leave the
    output at its level, they move through the state that forces it."""
    inputs = statetable["inputs"].split()
    steps = []
    levels = state = None
    for pin, before in transitions:
        unknown = sorted(set(before) - {*inputs, output})
        if unknown or set(inputs) - set(before) or output not in before:
            raise BenchError(f"the levels {levels_text(before)} are not those of {' '.join(inputs)} and {output}")
        target = {name: before[name] for name in inputs}
        wanted = before[output]
        if pin not in inputs:
            raise BenchError(f"{pin} is not an input of the statetable ({' '.join(inputs)})")

        # Reach the levels before the edge
        if levels is None:
            levels, state = forcing(statetable, wanted), wanted
            initial = levels
        if settle(statetable, target, wanted) != wanted:
            raise BenchError(f"{output}={wanted} does not hold at {levels_text(target)}")
        if move(statetable, levels, target, state) != wanted:
            force = forcing(statetable, wanted)
            state = move(statetable, levels, force, state)
            steps.append(Step(_nets(force), state))
            levels = force
            if move(statetable, levels, target, state) != wanted:
                raise BenchError(f"{levels_text(target)} cannot be reached with {output}={wanted}")
        steps.append(Step(_nets(target), wanted))

        # Switch the pin
        after = dict(target, **{pin: 1 - target[pin]})
        state = settle(statetable, after, wanted)
        if state == wanted:
            raise BenchError(f"{output} holds when {pin} switches from {levels_text(before)}")
        steps.append(Step(_nets(after), state, pin.lower()))
        levels = after

    # Return to the start, so that every net of the run rises as often as it falls
    if not steps:
        raise BenchError("the plan has no edge")
    start = transitions[0][1][output]
    if levels != initial or state != start:
        state = move(statetable, levels, initial, state)
        steps.append(Step(_nets(initial), state))
        if state != start:
            raise BenchError(f"the plan cannot return to {levels_text(initial)} with {output}={start}")
    return Plan(_nets(initial), start, tuple(steps))


def function_plan(statetable):
    """Plan of a run that visits every held state of the statetable and switches each input from it.

    The inputs move one at a time, through the forcing state of the held level, so each step has
    one outcome."""
    inputs = statetable["inputs"].split()
    held = [(dict(zip(inputs, combination)), level)
            for combination in product((0, 1), repeat=len(inputs)) for level in (0, 1)
            if settle(statetable, dict(zip(inputs, combination)), level) == level]
    levels = forcing(statetable, 0)
    state = 0
    initial = levels
    steps = []

    def go(pin, level):
        nonlocal levels, state
        levels = dict(levels, **{pin: level})
        state = settle(statetable, levels, state)
        steps.append(Step(_nets(levels), state))

    for target, level in held:
        for pin in inputs:
            # Force the held level, then leave for the held state
            for name in inputs:
                if levels[name] != level:
                    go(name, level)
            for name in inputs:
                if target[name] != level:
                    go(name, target[name])
            if state != level:
                raise BenchError(f"the plan reached {levels_text(target)} with {statetable['node']}={state}")

            # Switch one input
            go(pin, 1 - target[pin])
    return Plan(_nets(initial), 0, tuple(steps))


# Decks

def ramp_ns(slew_ns):
    """0-100% time of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns / 0.6


def _wave(net, plan, vdd, ramp):
    """DC text of a net that stays put, or PWL text of one that ramps ramp ns long at each of its steps."""
    level = dict(plan.initial)[net]
    points = [(0.0, level * vdd)]
    for time, step in zip(plan.times(), plan.steps):
        following = dict(step.levels)[net]
        if following != level:
            points += [(time, level * vdd), (time + ramp, following * vdd)]
            level = following
    if len(points) == 1:
        return f"DC {points[0][1]:g}"
    return "PWL(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def _header(corner, spice_path, subject, title):
    lines = [f"* {title}, {subject.name} at {corner.name}",
             f".lib {MODEL_LIBRARY} {corner.models}"]
    if spice_path is not None:
        lines.append(f".include {Path(spice_path).resolve()}")
    lines += [f".temp {corner.temp:g}",
              f".subckt subject y {' '.join(subject.inputs)} vdd vss", *subject.lines, ".ends"]
    return lines


def _check_plan(subject, plan):
    nets = [net for net, _level in plan.initial]
    if nets != list(subject.inputs) or any([net for net, _level in step.levels] != nets for step in plan.steps):
        raise BenchError(f"the plan drives {' '.join(nets)}, the {subject.name} has the inputs "
                         f"{' '.join(subject.inputs)}")


def transient_deck(corner, subject, plan, slew_ns, load_pf, spice_path):
    """Deck of the plan's steps with Y loaded."""
    _check_plan(subject, plan)
    ramp = ramp_ns(slew_ns)
    times = plan.times()
    half = corner.vdd / 2
    margin = SETTLE_MARGIN_NS

    # Measure each measured edge, and Y at the start and at the end of every step
    measures, grids, edge_lines, windows = [], [], [], []
    for place, step, before in plan.measured():
        start, end = times[place], times[place + 1]
        pin_edge = edge_direction(before[0][step.edge], dict(step.levels)[step.edge])
        way = edge_direction(before[1], step.output)
        measures += [
            f"meas tran delay{place} trig v({step.edge}) val={half} td={start - margin:.6g}n {pin_edge}=1 "
            f"targ v(y) val={half} td={start - margin:.6g}n {way}=1",
            f"meas tran charge{place} integ i(Vsupply) from={start:.6g}n to={end:.6g}n",
        ]
        grids += [f"in{place}_grid", f"out{place}_grid"]
        windows.append(place)
        edge_lines += [
            f"meas tran out{place}_low when v(y)={LOW_SHARE * corner.vdd:g} {way}=1 td={start:.6g}n",
            f"meas tran out{place}_high when v(y)={HIGH_SHARE * corner.vdd:g} {way}=1 td={start:.6g}n",
            f"let out{place}_edge = abs(out{place}_high - out{place}_low) * {0.6 / (HIGH_SHARE - LOW_SHARE):.6g}",
            f"let out{place}_start = out{place}_low",
            f"if out{place}_high < out{place}_low",
            f" let out{place}_start = out{place}_high",
            "end",
        ]
    if not windows:
        raise BenchError(f"the plan for the {subject.name} measures no edge")
    measures.append(f"meas tran charge_run integ i(Vsupply) from={times[0]:.6g}n to={times[-1]:.6g}n")
    measures.append(f"meas tran level_start find v(y) at={times[0] - margin:.6g}n")
    measures += [f"meas tran level{place} find v(y) at={times[place + 1] - margin:.6g}n"
                 for place in range(len(plan.steps))]
    names = [line.split()[2] for line in measures]

    # Run with a window over each measured input edge, and again with one over each edge of Y
    # where any is faster than ten of the rule's largest steps
    finish = f"{times[-1] + step_rule.MAX_STEP * 1e9:.6g}e-9"
    waves = [f"V{net} {net} 0 {_wave(net, plan, corner.vdd, ramp)}" for net in subject.inputs]
    fast = " or ".join(f"out{place}_edge * {step_rule.STEP_SHARE:g} < {step_rule.MAX_STEP:g}" for place in windows)
    lines = _header(corner, spice_path, subject, "edges of Y") + [
        step_rule.grid_parameters(grids),
        f"Vsupply vdd 0 DC {corner.vdd:g}",
        *waves,
        f"Xsubject y {' '.join(subject.inputs)} vdd 0 subject",
        f"Cload y 0 {load_pf}p",
        *(step_rule.grid_source(f"in{place}_grid", step_rule.RAMP_POINTS) for place in windows),
        *(step_rule.grid_source(f"out{place}_grid", step_rule.OUTPUT_POINTS) for place in windows),
        *control_start(),
    ]
    for place in windows:
        lines += step_rule.grid_control(f"in{place}_grid", f"{times[place]:.6g}e-9", f"{slew_ns:g}e-9",
                                        step_rule.RAMP_SPAN)
    lines += ["reset", step_rule.tran(finish), *edge_lines, f"if {fast}"]
    for place in windows:
        lines += step_rule.grid_control(f"out{place}_grid", f"out{place}_start - {step_rule.OUTPUT_LEAD:g} * "
                                        f"out{place}_edge", f"out{place}_edge", step_rule.OUTPUT_SPAN, 1)
    lines += [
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


def level_deck(corner, subject, plan, slew_ns, load_pf, spice_path):
    """Deck of the plan's steps with Y loaded, reading Y at the start and at the end of every step."""
    _check_plan(subject, plan)
    ramp = ramp_ns(slew_ns)
    times = plan.times()
    measures = [f"meas tran level_start find v(y) at={times[0] - SETTLE_MARGIN_NS:.6g}n"]
    measures += [f"meas tran level{place} find v(y) at={times[place + 1] - SETTLE_MARGIN_NS:.6g}n"
                 for place in range(len(plan.steps))]
    names = [line.split()[2] for line in measures]
    lines = _header(corner, spice_path, subject, "held and switched states") + [
        f"Vsupply vdd 0 DC {corner.vdd:g}",
        *(f"V{net} {net} 0 {_wave(net, plan, corner.vdd, ramp)}" for net in subject.inputs),
        f"Xsubject y {' '.join(subject.inputs)} vdd 0 subject",
        f"Cload y 0 {load_pf}p",
        *control_start(),
        step_rule.tran(f"{times[-1] + step_rule.MAX_STEP * 1e9:.6g}e-9"),
        *measures,
        *point_lines(POINT, names),
        "quit",
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", (POINT,), tuple(names), "tran")


@dataclass(frozen=True)
class HeldState:
    levels: tuple   # (net, 0 or 1) of every input
    output: int
    inside: tuple = ()   # (net, 0 or 1) of nets inside the subject, as a start for the operating point


def leakage_deck(corner, subject, states, spice_path):
    """Deck of one operating point with a copy of the subject for each held state."""
    lines = _header(corner, spice_path, subject, "held-state leakage")
    nodesets = []
    for place, state in enumerate(states):
        levels = dict(state.levels)
        if list(levels) != list(subject.inputs):
            raise BenchError(f"the held state {levels_text(levels)} does not give the inputs "
                             f"{' '.join(subject.inputs)} of the {subject.name}")
        lines.append(f"Vdd{place} vdd{place} 0 DC {corner.vdd:g}")
        lines += [f"V{net}{place} {net}{place} 0 DC {levels[net] * corner.vdd:g}" for net in subject.inputs]
        lines.append(f"Xsubject{place} y{place} {' '.join(f'{net}{place}' for net in subject.inputs)} "
                     f"vdd{place} 0 subject")
        nodesets.append(f"v(y{place})={state.output * corner.vdd:g}")
        nodesets += [f"v(xsubject{place}.{net})={level * corner.vdd:g}" for net, level in state.inside]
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
class Edge:
    """Delay in ns and supply energy in fJ of one measured edge of Y."""

    pin: str            # input net that switched
    pin_edge: str       # rise or fall
    output_edge: str    # rise or fall
    delay_ns: float
    supply_fj: float


def check_levels(corner, subject, plan, values, run_dir):
    """Fail unless Y sat at the plan's level at the start and at the end of every step."""
    low, high = LOW_SHARE * corner.vdd, HIGH_SHARE * corner.vdd
    wanted = [("level_start", "at the start", plan.output, dict(plan.initial))]
    wanted += [(f"level{place}", f"after step {place + 1} of {len(plan.steps)}", step.output, dict(step.levels))
               for place, step in enumerate(plan.steps)]
    for name, when, level, levels in wanted:
        value = values[name]
        if not (value < low if level == 0 else value > high):
            raise BenchError(f"{run_dir}: Y of the {subject.name} is {value:.3g} V {when}, at "
                             f"{levels_text(levels)}, not {level * corner.vdd:g} V")


@dataclass(frozen=True)
class Edges:
    """The measured edges of a run, and the supply energy in fJ of the whole run."""

    edges: tuple
    run_fj: float

    def find(self, pin, output_edge):
        found = [edge for edge in self.edges if edge.pin == pin and edge.output_edge == output_edge]
        if len(found) != 1:
            raise BenchError(f"the run has {len(found)} edges of {pin} where Y {output_edge}s, not one")
        return found[0]


def measure_edges(corner, subject, plan, slew_ns, load_pf, run_dir, spice_path=None):
    """Delay and supply energy of each measured edge of the plan, after checking every level of Y."""
    values = run(transient_deck(corner, subject, plan, slew_ns, load_pf, spice_path), run_dir)
    check_levels(corner, subject, plan, values, run_dir)
    edges = []
    for place, step, before in plan.measured():
        edges.append(Edge(
            pin=step.edge,
            pin_edge=edge_direction(before[0][step.edge], dict(step.levels)[step.edge]),
            output_edge=edge_direction(before[1], step.output),
            delay_ns=values[f"delay{place}"] * 1e9,
            supply_fj=-values[f"charge{place}"] * corner.vdd * 1e15,
        ))
    return Edges(tuple(edges), -values["charge_run"] * corner.vdd * 1e15)


def check_function(corner, subject, plan, slew_ns, load_pf, run_dir, spice_path=None):
    """Run the plan and fail unless Y holds and switches at every step as the plan says."""
    values = run(level_deck(corner, subject, plan, slew_ns, load_pf, spice_path), run_dir)
    check_levels(corner, subject, plan, values, run_dir)
    return len(plan.steps)


def measure_leakage(corner, subject, states, run_dir, spice_path=None):
    """Supply power in pW of each held state, after checking that Y holds it."""
    values = run(leakage_deck(corner, subject, states, spice_path), run_dir)
    powers = []
    for place, state in enumerate(states):
        level = values[f"level{place}"]
        wanted = state.output * corner.vdd
        if abs(level - wanted) > LOW_SHARE * corner.vdd:
            raise BenchError(f"{run_dir}: the {subject.name} in state {levels_text(dict(state.levels))} "
                             f"settled at Y = {level:.3g} V, not {wanted:g} V")
        powers.append(values[f"power{place}"] * 1e12)
    return powers


def held_states(inputs, output, leakage):
    """The held states of a cell module's LEAKAGE entries, which must give every input and the output."""
    states = []
    for condition, levels in leakage:
        if set(levels) != {*inputs, output} or any(level not in (0, 1) for level in levels.values()):
            raise BenchError(f"the leakage state {condition} gives {levels_text(levels)}, "
                             f"not a level of each of {' '.join(inputs)} {output}")
        states.append(HeldState(tuple((pin.lower(), levels[pin]) for pin in inputs), levels[output]))
    return tuple(states)
