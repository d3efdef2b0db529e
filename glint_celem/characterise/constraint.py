"""Setup and hold by bisection inside one ngspice deck"""

from dataclasses import dataclass

from glint_celem import step_rule
from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.deck import (
    DELAY_THRESHOLD, MAX_STEP, PREAMBLE_SETTLE, PREAMBLE_START, SLEW_HIGH, SLEW_LOW, STEP_SHARE, TAIL, TAIL_PER_PF,
    check_ports, header, held_check, held_start, number, slew_literal, step_events, waveform,
)
from glint_celem.ngspice import Deck, control_start, point_lines

# Index grid of the kit's 4 by 4 constraint tables, constrained pin by related pin
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)   # ns
CONSTRAINT_LOAD = 0.001                                # pF on the output

# Bisection: a fixed count of halvings of a window of skews around the related edge.
# The window reaches WINDOW_BASE beyond half of both ramps on either side.
SEARCH_STEPS = 12
WINDOW_BASE = 0.5e-9

# Capture criterion. A trial captures a level that moves the output when the output is
# past the delay threshold from PUSH_OUT past its reference delay until the run closes,
# and a level that keeps it when it stays on its side of the threshold from the related
# edge on. The reference delay is that of the output with the pin held at the level that
# moves it.
PUSH_OUT = 0.1

# A trial's run closes this long after its last input edge ends
OBSERVE = 1e-9

# A search's first edge starts here. The cell starts from the operating point of its input
# levels, so the run needs no settling time before it.
ORIGIN = PREAMBLE_START

# A constraint with a side state first takes its inputs through the steps, one every STEP_GAP
# with ramps of the fastest slew, and then moves the pin to its level before the search, so that
# the search starts one gap after that. Against a falling edge, the related pin rises again
# SHOW_GAP after the later of the two searched edges ends, and the output shows the capture in
# that high phase.
STEP_SLEW = 0.0186   # ns
STEP_RAMP = STEP_SLEW * 1e-9 / (SLEW_HIGH - SLEW_LOW)
STEP_GAP = STEP_RAMP + PREAMBLE_SETTLE + TAIL + TAIL_PER_PF * 0.001
SHOW_GAP = 1e-9

SEARCH_NAMES = ("runs", "step", "reference", "good", "bad", "good_passes", "bad_passes", "steps")

# A warm search starts from its neighbour's result and steps out by this many resolutions first.
# The bracket closes to the cold search's resolution, which a float may miss by a hair.
WARM_BRACKET = 8
RESOLUTION_SLACK = 1e-6
PULSE_NAMES = ("runs", "step", "good", "bad", "good_passes", "bad_passes", "steps")

# Pulse width search: from no pulse to one that clears the ramps by PULSE_MARGIN. A pulse
# passes when the output reaches within SWING_LIMIT of the other rail and is back within
# SWING_LIMIT of its own rail when the run closes.
PULSE_MARGIN = 1e-9
SWING_LIMIT = 0.1
PULSE_FLAT = 1e-3
TRIAL_NAMES = ("runs", "step", "reference", "passes")

# A trial that ngspice ends short runs once more with its step scaled by this share
RETRY_SHARE = 0.97


@dataclass(frozen=True)
class Timeline:
    """Ramps, search window and step of one grid point, in seconds."""
    pin_ramp: float
    related_ramp: float
    half_width: float
    step: float

    @classmethod
    def at(cls, pin_slew, related_slew):
        """Timeline of a grid point from the two slews in ns."""
        pin_ramp = pin_slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        related_ramp = related_slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        half_width = WINDOW_BASE + (pin_ramp + related_ramp) / 2
        step = step_rule.decision_step(pin_slew, related_slew)
        return cls(pin_ramp, related_ramp, half_width, step)


# Bisection in the control language

def exact(value):
    """A number for the control language with the precision of the bisection's ends."""
    return f"{value:.12g}"


def keep(names):
    """Lines that copy values of the plot of the last run into the constant plot, which outlives it."""
    lines = [f"set kept_{name} = \"$&{name}\"" for name in names]
    lines.append("setplot const")
    lines += [f"let {name} = $kept_{name}" for name in names]
    return lines


def search_lines(trial, good, bad, steps=SEARCH_STEPS):
    """Control lines that bisect between a passing and a failing value of mid.

    trial holds the lines of one trial at mid; they end on the constant plot with the
    variable passed set to 1 or 0. Both ends run first, and the halvings run only where
    good passes and bad fails, so that a boundary outside the window is reported.
    """
    if steps < 1:
        raise CharacteriseError(f"a bisection needs at least one step, not {steps}")
    lines = [
        f"let good = {number(good)}",
        f"let bad = {number(bad)}",
        "let steps = 0",
        "let mid = good",
        *trial,
        "let good_passes = $passed",
        "let mid = bad",
        *trial,
        "let bad_passes = $passed",
        *halving_lines(trial, f"repeat {steps}"),
    ]
    return lines


def halving_lines(trial, loop):
    """Control lines that halve a bracket between good and bad under the loop header, where good
    passes and bad fails, counting the halvings in steps."""
    return [
        "if good_passes > bad_passes",
        f" {loop}",
        "  let mid = (good + bad) / 2",
        *(f"  {line}" for line in trial),
        "  if $passed",
        "   let good = mid",
        "  else",
        "   let bad = mid",
        "  end",
        "  let steps = steps + 1",
        " end",
        "end",
    ]


def warm_search_lines(trial, good, bad, guess, resolution, bracket=None):
    """Control lines that find the boundary between a passing good and a failing bad end of a
    window from a guess, to the given resolution.

    The trial at the guess tells which side the boundary lies on. The search then steps away from
    the guess by bracket resolutions, doubling the step each time, until a trial on the other side
    brackets the boundary or the window's end is reached, and halves the bracket until it is no
    wider than the resolution. guess is a control expression; it is moved into the window.
    """
    bracket = bracket or WARM_BRACKET
    sign = 1 if bad > good else -1
    past_bad = ">" if bad > good else "<"
    past_good = "<" if bad > good else ">"
    nested = [f"  {line}" for line in trial]
    return [
        f"let resolution = {exact(resolution)}",
        f"let reach = {exact(bracket)} * resolution",
        "let steps = 0",
        f"let mid = {guess}",
        f"if mid {past_bad} {exact(bad)}",
        f" let mid = {exact(bad)}",
        "end",
        f"if mid {past_good} {exact(good)}",
        f" let mid = {exact(good)}",
        "end",
        "let good = mid",
        "let bad = mid",
        "let ended = 0",
        *trial,
        "if $passed",
        " let good_passes = 1",
        " let bad_passes = 1",
        " while bad_passes > 0.5 and ended < 0.5",
        f"  let bad = good + {sign} * reach",
        f"  if bad {past_bad} {exact(bad)}",
        f"   let bad = {exact(bad)}",
        "   let ended = 1",
        "  end",
        "  let mid = bad",
        *nested,
        "  if $passed",
        "   let good = bad",
        "   let reach = 2 * reach",
        "  else",
        "   let bad_passes = 0",
        "  end",
        " end",
        "else",
        " let good_passes = 0",
        " let bad_passes = 0",
        " while good_passes < 0.5 and ended < 0.5",
        f"  let good = bad - {sign} * reach",
        f"  if good {past_good} {exact(good)}",
        f"   let good = {exact(good)}",
        "   let ended = 1",
        "  end",
        "  let mid = good",
        *nested,
        "  if $passed",
        "   let good_passes = 1",
        "  else",
        "   let bad = good",
        "   let reach = 2 * reach",
        "  end",
        " end",
        "end",
        *halving_lines(trial, f"while abs(good - bad) > resolution * {exact(1 + RESOLUTION_SLACK)}"),
    ]


def warm_result(values, good, bad, resolution, what="search"):
    """The passing end of a finished warm search; good and bad are the window's ends."""
    missing = [name for name in ("good", "bad", "good_passes", "bad_passes", "steps") if name not in values]
    if missing:
        raise CharacteriseError(f"{what}: the results have no {' '.join(missing)}")
    low, high = min(good, bad), max(good, bad)
    if values["good_passes"] != 1:
        raise CharacteriseError(f"{what}: no trial passes from the guess to {good:.6g}, so the boundary lies "
                                f"outside the window {low:.6g} to {high:.6g}")
    if values["bad_passes"] != 0:
        raise CharacteriseError(f"{what}: no trial fails from the guess to {bad:.6g}, so the boundary lies "
                                f"outside the window {low:.6g} to {high:.6g}")
    found, other = values["good"], values["bad"]
    if not (low <= found <= high and low <= other <= high):
        raise CharacteriseError(f"{what}: the ends {found:.6g} and {other:.6g} left the window {low:.6g} to {high:.6g}")
    if not 0 < abs(found - other) <= resolution * (1 + RESOLUTION_SLACK):
        raise CharacteriseError(f"{what}: the ends are {abs(found - other):.6g} apart, not within {resolution:.6g}")
    if (found - other) * (good - bad) < 0:
        raise CharacteriseError(f"{what}: the passing end {found:.6g} crossed the failing end {other:.6g}")
    return found


def search_result(values, good, bad, steps=SEARCH_STEPS, what="search"):
    """The passing end of a finished bisection, from its printed values; good and bad are the window's ends."""
    missing = [name for name in ("good", "bad", "good_passes", "bad_passes", "steps") if name not in values]
    if missing:
        raise CharacteriseError(f"{what}: the results have no {' '.join(missing)}")
    if values["good_passes"] != 1:
        raise CharacteriseError(f"{what}: the trial at {good:.6g} fails, so the boundary lies outside the window "
                                f"{min(good, bad):.6g} to {max(good, bad):.6g}")
    if values["bad_passes"] != 0:
        raise CharacteriseError(f"{what}: the trial at {bad:.6g} passes, so the boundary lies outside the window "
                                f"{min(good, bad):.6g} to {max(good, bad):.6g}")
    if values["steps"] != steps:
        raise CharacteriseError(f"{what}: the bisection ran {values['steps']:g} steps, not {steps}")

    # Require the ends to stay in the window and to close in by half each step
    found, other = values["good"], values["bad"]
    low, high = min(good, bad), max(good, bad)
    width = abs(good - bad) / 2 ** steps
    if not (low <= found <= high and low <= other <= high):
        raise CharacteriseError(f"{what}: the ends {found:.6g} and {other:.6g} left the window {low:.6g} to {high:.6g}")
    if abs(abs(found - other) - width) > 1e-6 * width:
        raise CharacteriseError(f"{what}: the ends are {abs(found - other):.6g} apart, not {width:.6g}")
    if (found - other) * (good - bad) < 0:
        raise CharacteriseError(f"{what}: the passing end {found:.6g} crossed the failing end {other:.6g}")
    return found


# Constraint deck

def captured_level(constraint, pin_level):
    return dict(constraint.captures)[pin_level]


def constraint_deck(cell, constraint, direction, corner, pin_slews, related_slews, skews=None,
                    steps=SEARCH_STEPS, step=None):
    """Deck that finds one constraint for one edge of the pin over a grid of pin and related slews,
    in seconds of skew, the points in rows of pin slew.

    The first point is searched over its whole window. Each later one starts a warm search, which
    closes to the same resolution, from a guess: along the first row, the result before or the line
    through the two before; in later rows, the point above moved by the change along the row. With
    skews the deck runs one trial at each, at a single grid point, for a check of a search. A setup
    skew is the time from the pin's mid crossing to the related pin's, and a hold skew the time from
    the related pin's mid crossing to the pin's. A step in seconds replaces the rule's step, for a
    check of the rule. Against a falling edge the output shows the capture once the related pin
    has risen again.
    """
    check_ports(cell)
    falling = constraint.related_direction == "fall"
    pin_slews, related_slews = tuple(pin_slews), tuple(related_slews)
    if not pin_slews or not related_slews:
        raise CharacteriseError(f"{cell.name}: a constraint deck needs a pin slew and a related slew")
    if skews is not None and (len(pin_slews), len(related_slews)) != (1, 1):
        raise CharacteriseError(f"{cell.name}: trials at given skews take one grid point")
    vdd = corner.vdd
    new = 1 if direction == "rise" else 0
    first = Timeline.at(pin_slews[0], related_slews[0])

    # The pin moves to the captured level before the edge for setup, away from it after the edge for hold
    # The reference holds the pin, and its PWL corners lie a second past the related edge, since
    # flat corners inside the run can leave ngspice short of a timestep at a slow clock edge
    if constraint.check == "setup":
        captured, before, after = new, 1 - new, new
        pin_mid, offset, parked = "related_mid-skew", "-mid", -1
    else:
        captured, before, after = 1 - new, 1 - new, new
        pin_mid, offset, parked = "related_mid+skew", "mid", 1
    output_level = captured_level(constraint, captured)

    # Take the inputs through the side state of the captured level and the pin to its level before
    # the search, or start them there where the cell starts held
    state, nodesets, held = held_start(cell, constraint.state_of(captured), vdd, constraint.pin)
    count = len(state.steps) + 1 if state and not held else 0
    origin = ORIGIN + count * STEP_GAP

    # Against a falling edge the output shows the capture in the related pin's next high phase,
    # unless a node shows it at the edge. The output starts low before it shows. The node must
    # start at the other level from the one that the capture gives it, so that the capture moves it.
    later = falling and constraint.shows is None
    probe = f"v(Xcell.{constraint.shows})" if constraint.shows else f"v({cell.output})"
    start = held.get(constraint.shows) if constraint.shows else 0
    if constraint.shows is not None and start != 1 - output_level:
        raise CharacteriseError(f"{cell.name}: {constraint.timing_type} of {constraint.pin} {direction} against "
                                f"{constraint.related} starts {constraint.shows} at {start}, not "
                                f"{1 - output_level}, so its capture would not move it")

    # The reference holds the pin at the level whose capture moves the probe from its start
    moving = [level for level, output in constraint.captures if output != start][0]

    # Sources: the related pin makes its edge, and rises again after a falling one, the pin makes
    # one edge, the others stay. The first point's timeline with no skew gives the parameters, so
    # that every ramp starts after time zero.
    lead = max(first.related_ramp, first.pin_ramp) / 2
    lines = header(f"{cell.name} {constraint.timing_type} of {constraint.pin} {direction} against "
                   f"{constraint.related} {constraint.related_direction}, pin slews "
                   f"{' '.join(f'{slew} ns' for slew in pin_slews)} by related slews "
                   f"{' '.join(f'{slew} ns' for slew in related_slews)}, corner {corner.name}", cell, corner)
    others = dict(constraint.levels)
    lines += [
        f".param vdd={number(vdd)} ramp={number(first.pin_ramp)} related_ramp={number(first.related_ramp)}",
        f".param related_mid={number(origin + lead)} skew=0 before={number(before * vdd)} after={number(after * vdd)}",
    ]
    if later:
        lines.append(f".param show_mid={number(origin + lead + first.related_ramp + SHOW_GAP)}")
    if count:
        lines.append(f".param preamble={number(PREAMBLE_START)} gap={number(STEP_GAP)} "
                     f"step_ramp={number(STEP_RAMP)}")
    lines += ["Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    if count:
        lines += side_state_sources(cell, constraint, state, vdd, pin_mid, later)
    else:
        lines += [
            f"V{constraint.related} {constraint.related} 0 PWL({related_tail(falling, later, True)})",
            f"V{constraint.pin} {constraint.pin} 0 PWL(0 {{before}} {{{pin_mid}-ramp/2}} {{before}} "
            f"{{{pin_mid}+ramp/2}} {{after}})",
        ]
        for pin in cell.inputs:
            if pin not in (constraint.pin, constraint.related):
                lines.append(f"V{pin} {pin} 0 {number(others[pin] * vdd)}")
    lines += [
        f"Cload {cell.output} 0 {number(CONSTRAINT_LOAD * 1e-12)}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
        *nodesets,
    ]
    checks = held_check(held, vdd)
    lines += control_start()
    lines.append("let runs = 0")
    points = []
    for row, pin_slew in enumerate(pin_slews):
        for column, related_slew in enumerate(related_slews):
            timeline = Timeline.at(pin_slew, related_slew)
            lines.append("let runs = 0")
            lines += reference_lines(probe, timeline, moving, vdd, step, origin, later, checks, parked,
                                     "fall" if start else "rise")
            trial = trial_lines(probe, timeline, offset, output_level, before, after, vdd,
                                "$&step" if step is None else step, origin, later, checks, start)

            # Bisect the first window whole, and start each later one from the results before it
            half = timeline.half_width
            if skews is not None:
                return search_deck(lines, trial, half, -half, steps, skews, SEARCH_NAMES, TRIAL_NAMES)
            if (row, column) == (0, 0):
                lines += search_lines(trial, half, -half, steps)
            else:
                guess = warm_guess(related_slews, row, column)
                lines += warm_search_lines(trial, half, -half, guess, 2 * half / 2 ** steps)
            lines.append(f"let found_{row}_{column} = good")
            point = f"{slew_literal(pin_slew)} {slew_literal(related_slew)}"
            lines += point_lines(point, SEARCH_NAMES)
            points.append(point)
    lines += [".endc", ".end"]
    return Deck("\n".join(lines) + "\n", tuple(points), SEARCH_NAMES, "tran")


def related_tail(falling, later, start=False):
    """PWL points of the related pin's searched edge, and of its next rise where that shows the
    capture, from its level at time zero where start is set."""
    level, other = ("{vdd}", "0") if falling else ("0", "{vdd}")
    points = f"{{related_mid-related_ramp/2}} {level} {{related_mid+related_ramp/2}} {other}"
    if later:
        points += " {show_mid-related_ramp/2} 0 {show_mid+related_ramp/2} {vdd}"
    return f"0 {level} {points}" if start else points


def side_state_sources(cell, constraint, state, vdd, pin_mid, falling):
    """Sources of a constraint with a side state: every input through its steps, one each gap with
    ramps of step_ramp, the pin then to its level before the search, and the searched edges, with
    the related pin's next rise where falling is set."""
    count = len(state.steps)
    start = dict(state.start)
    tails = {
        constraint.pin: f" {{{pin_mid}-ramp/2}} {{before}} {{{pin_mid}+ramp/2}} {{after}}",
        constraint.related: f" {related_tail(constraint.related_direction == 'fall', falling)}",
    }
    lines = []
    for pin in cell.inputs:
        level = start[pin]
        points = [f"0 {number(level * vdd)}"]
        for index, moves in enumerate(state.steps):
            moved = dict(moves).get(pin, level)
            if moved != level:
                time = "preamble" if index == 0 else f"preamble+{index}*gap"
                points.append(f"{{{time}}} {number(level * vdd)} {{{time}+step_ramp}} {number(moved * vdd)}")
                level = moved
        if pin == constraint.pin:
            time = f"preamble+{count}*gap"
            points.append(f"{{{time}}} {number(level * vdd)} {{{time}+step_ramp}} {{before}}")
        if pin in tails:
            lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)}{tails[pin]})")
        elif len(points) == 1:
            lines.append(f"V{pin} {pin} 0 {number(level * vdd)}")
        else:
            lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
    return lines


def warm_guess(related_slews, row, column):
    """Control expression of a warm search's start at one grid point, from the results before it."""
    if row > 0:
        if column == 0:
            return f"found_{row - 1}_0"
        return f"found_{row - 1}_{column} + found_{row}_{column - 1} - found_{row - 1}_{column - 1}"
    if column == 1:
        return "found_0_0"
    share = ((related_slews[column] - related_slews[column - 1])
             / (related_slews[column - 1] - related_slews[column - 2]))
    return f"found_0_{column - 1} + (found_0_{column - 1} - found_0_{column - 2}) * {exact(share)}"


def reference_lines(out, timeline, moving, vdd, step=None, origin=ORIGIN, falling=False, checks=(), parked=0,
                    edge="rise"):
    """Control lines of one grid point's reference run, with the pin held at the level moving, which
    makes an edge of the output that out probes. They leave the output's delay from the related edge
    that shows the capture on the constant plot, and the step of the trials: a tenth of the fastest
    of the two input edges and the output's edge, at most the rule's, or the given step. Where
    falling is set the related pin's next rise shows the capture. The checks follow the run. parked
    is the skew, in seconds, that moves the pin's flat edge past the run."""
    mid = number(DELAY_THRESHOLD * vdd)
    related_half = number(timeline.related_ramp / 2)
    shown = "show_mid" if falling else "related_mid"
    since = "td=$&show_start" if falling else f"td={number(origin)}"
    edge_lines, kept, faster = [], ("reference",), []
    if step is None:
        edge_lines = [
            f"meas tran out_low when {out}={number(SLEW_LOW * vdd)} {edge}=1 {since}",
            f"meas tran out_high when {out}={number(SLEW_HIGH * vdd)} {edge}=1 {since}",
            "let output_edge = abs(out_high - out_low)",
        ]
        kept = ("reference", "output_edge")
        faster = [
            f"if output_edge * {number(STEP_SHARE)} < step",
            f" let step = output_edge * {number(STEP_SHARE)}",
            "end",
        ]
    close = [f"let close = related_mid + {related_half} + {number(OBSERVE)}"]
    if falling:
        close = [
            f"let show_mid = related_mid + {number(timeline.related_ramp + SHOW_GAP)}",
            f"let show_start = show_mid - {related_half}",
            f"let close = show_mid + {related_half} + {number(OBSERVE)}",
            "alterparam show_mid = $&show_mid",
        ]
    return [
        f"let step = {number(timeline.step if step is None else step)}",
        "let runs = runs + 1",
        f"let related_mid = {number(origin)} + {number(max(timeline.related_ramp, timeline.pin_ramp) / 2)}",
        *close,
        f"alterparam ramp = {number(timeline.pin_ramp)}",
        f"alterparam related_ramp = {number(timeline.related_ramp)}",
        f"alterparam before = {number(moving * vdd)}",
        f"alterparam after = {number(moving * vdd)}",
        "alterparam related_mid = $&related_mid",
        f"alterparam skew = {parked}",
        "reset",
        step_rule.tran("$&close", timeline.step if step is None else step),
        *step_rule.reached(f"close - {number(timeline.step if step is None else step)}"),
        *checks,
        f"meas tran out_mid when {out}={mid} {edge}=1 {since}",
        *edge_lines,
        f"let reference = out_mid - {shown}",
        *keep(kept),
        *faster,
        "destroy all",
    ]


def trial_lines(out, timeline, offset, output_level, before, after, vdd, step, origin=ORIGIN, falling=False,
                checks=(), start=0):
    """Control lines of one trial at mid, ending on the constant plot with passed set; out probes
    the output, which stands at start before the related edge. The earliest edge starts at the
    origin, and the run closes OBSERVE after the last edge, so that no trial simulates idle time.
    Where falling is set the last edge is the related pin's next rise, SHOW_GAP after the later
    searched edge, and the output is judged from there. The checks follow the run."""
    mid = number(DELAY_THRESHOLD * vdd)
    pin_half = number(timeline.pin_ramp / 2)
    related_half = number(timeline.related_ramp / 2)
    shown = "show_mid" if falling else "related_mid"

    # Judge a captured level that moves the output from PUSH_OUT past its reference delay, and one
    # that keeps it from the related edge on
    if output_level != start:
        window = f"{shown} + {number(1 + PUSH_OUT)} * reference"
    else:
        window = f"{shown} - {related_half}"
    if output_level == 1:
        judge = ["meas tran extreme min " + out + " from=$&window to=$&close", f"let pass = extreme gt {mid}"]
    else:
        judge = ["meas tran extreme max " + out + " from=$&window to=$&close", f"let pass = extreme lt {mid}"]
    show = []
    if falling:
        show = [
            f"let show_mid = related_mid + lag + {number(SHOW_GAP)} + {related_half}",
            f"let close = show_mid + {related_half} + {number(OBSERVE)}",
            "alterparam show_mid = $&show_mid",
        ]
    return [
        f"let offset = {offset}",
        f"let lead = {related_half}",
        f"if {pin_half} - offset > lead",
        f" let lead = {pin_half} - offset",
        "end",
        f"let lag = {related_half}",
        f"if offset + {pin_half} > lag",
        f" let lag = offset + {pin_half}",
        "end",
        f"let related_mid = {number(origin)} + lead",
        f"let close = related_mid + lag + {number(OBSERVE)}",
        *show,
        f"let window = {window}",
        f"alterparam before = {number(before * vdd)}",
        f"alterparam after = {number(after * vdd)}",
        "alterparam related_mid = $&related_mid",
        "alterparam skew = $&mid",
        "reset",
        step_rule.tran("$&close", step),
        *retry_lines(step),
        *checks,
        *judge,
        "set passed = \"$&pass\"",
        "setplot const",
        "let runs = runs + 1",
        "destroy all",
    ]


def retry_lines(step):
    """Control lines that run a trial that ngspice ended short again once, with a step 3% shorter,
    and stop the deck where that run ends short too. ngspice may find no timestep where a PWL
    corner of the pin meets a slave that flips at a slow clock edge, and a shorter step moves the
    timepoints off that corner."""
    step = "step" if step == "$&step" else number(step)
    return [
        "let reached = time[length(time) - 1]",
        f"if reached < close - {step}",
        f" let retry_step = {step} * {RETRY_SHARE}",
        " reset",
        step_rule.tran("$&close", "$&retry_step", 1),
        "end",
        *step_rule.reached(f"close - {step}"),
    ]


def search_deck(lines, trial, good, bad, steps, trials, search_names, trial_names):
    """Deck that ends its control lines with a bisection of mid between good and bad, or with one
    trial at each value of trials where they are given."""
    if trials is None:
        lines = [*lines, *search_lines(trial, good, bad, steps), *point_lines("search", search_names), ".endc", ".end"]
        return Deck("\n".join(lines) + "\n", ("search",), search_names, "tran")
    points = []
    lines = list(lines)
    for value in trials:
        point = number(value)
        lines += [f"let mid = {point}", *trial, "let passes = $passed"]
        lines += point_lines(point, trial_names)
        points.append(point)
    lines += [".endc", ".end"]
    return Deck("\n".join(lines) + "\n", tuple(points), trial_names, "tran")


def constraint_point(values, timeline, what, steps=SEARCH_STEPS, warm=False):
    """Constraint in ns and the search's resolution in ns, from one search's values."""
    resolution = 2 * timeline.half_width / 2 ** steps
    if warm:
        found = warm_result(values, timeline.half_width, -timeline.half_width, resolution, what)
    else:
        found = search_result(values, timeline.half_width, -timeline.half_width, steps, what)
    return found * 1e9, resolution * 1e9


# Pin capacitance deck

PIN_NAMES = ("runs", "rise_charge", "fall_charge")


def pin_deck(cell, pin, levels, corner, slew=CONSTRAINT_SLEWS[0]):
    """Deck that raises and lowers a pin with no arc while the other inputs hold levels."""
    check_ports(cell)
    vdd = corner.vdd
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    rise = PREAMBLE_START + PREAMBLE_SETTLE
    fall = rise + ramp + 2 * PREAMBLE_SETTLE
    stop = fall + ramp + 2 * PREAMBLE_SETTLE
    lines = header(f"{cell.name} {pin} capacitance at {slew} ns, corner {corner.name}", cell, corner)
    lines += [
        step_rule.grid_parameters(("rise_grid", "fall_grid")),
        f"Vvdd VDD 0 {number(vdd)}",
        "Vvss VSS 0 0",
        f"V{pin} {pin} 0 PWL(0 0 {number(rise)} 0 {number(rise + ramp)} {number(vdd)} {number(fall)} "
        f"{number(vdd)} {number(fall + ramp)} 0)",
        step_rule.grid_source("rise_grid", step_rule.RAMP_POINTS),
        step_rule.grid_source("fall_grid", step_rule.RAMP_POINTS),
    ]
    for other in cell.inputs:
        if other != pin:
            lines.append(f"V{other} {other} 0 {number(dict(levels)[other] * vdd)}")
    lines += [
        f"Cload {cell.output} 0 {number(CONSTRAINT_LOAD * 1e-12)}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
    ]
    lines += control_start()
    lines += [
        *step_rule.grid_control("rise_grid", number(rise), number(slew * 1e-9), step_rule.RAMP_SPAN),
        *step_rule.grid_control("fall_grid", number(fall), number(slew * 1e-9), step_rule.RAMP_SPAN),
        "reset",
        step_rule.tran(number(stop + MAX_STEP)),
        "let runs = 1",
        f"meas tran rise_charge integ i(V{pin}) from={number(rise)} to={number(fall)}",
        f"meas tran fall_charge integ i(V{pin}) from={number(fall)} to={number(stop)}",
        *point_lines(slew_literal(slew), PIN_NAMES),
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", (slew_literal(slew),), PIN_NAMES, "tran")


# Pulse width deck

def pulse_window(slew):
    """Widest and narrowest pulse of the search in seconds, and the step limit, at one pin slew in ns."""
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    return ramp + PULSE_MARGIN, 0.0, step_rule.decision_step(slew)


def pulse_deck(cell, pulse_width, corner, slews, steps=SEARCH_STEPS, widths=None):
    """Deck that finds the narrowest pulse of a pin from one state at each of its slews, in
    seconds from the pin's mid crossing to its next one.

    The side state's steps ramp one after another, each given the long gap to settle, and the
    pulse follows. Every edge is a straight ramp of the slew. A pulse narrower than its ramp turns
    before it reaches the rail, where the two ramps cross; its top is then a flat of a thousandth
    of the ramp, so that the PWL corners keep rising in time. A trial passes when the output comes
    within SWING_LIMIT of the level it has during the pulse and is within SWING_LIMIT of the level
    it has after it when the run closes. The first slew is searched over its whole window, and each
    later one starts a warm search from the result before, or from the line through the two before.
    With widths the deck runs one trial at each, at a single slew.
    """
    check_ports(cell)
    slews = tuple(slews)
    if not slews or (widths is not None and len(slews) != 1):
        raise CharacteriseError(f"{cell.name}: a pulse deck takes slews, or one slew with widths")
    vdd = corner.vdd
    pin = pulse_width.pin
    label = pulse_width.side_state.label()
    state, nodesets, held = held_start(cell, pulse_width.side_state, vdd)
    count = len(state.steps)
    level = state.levels()[pin]
    base = level * vdd

    def timeline(slew):
        ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        gap = ramp + PREAMBLE_SETTLE + TAIL + TAIL_PER_PF * CONSTRAINT_LOAD
        start = PREAMBLE_START + count * gap if count else PREAMBLE_START + PREAMBLE_SETTLE
        return ramp, gap, start

    ramp, gap, start = timeline(slews[0])
    widest = pulse_window(slews[0])[0]
    lines = header(f"{cell.name} {pin} {pulse_width.pulse} pulse width{label} at "
                   f"{' '.join(f'{slew} ns' for slew in slews)}, corner {corner.name}", cell, corner)
    lines += [
        f".param vdd={number(vdd)} ramp={number(ramp)} gap={number(gap)} preamble={number(PREAMBLE_START)}",
        f".param pulse_start={number(start)} pulse_turn={number(start + ramp)} pulse_back={number(start + widest)} "
        f"pulse_end={number(start + widest + ramp)} pulse_top={number((1 - level) * vdd)}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
    ]

    # Drive every input through the steps, the pin through its steps and the pulse, and the moves
    # after the pulse one gap apart
    then = [(f"pulse_end+{index}*gap", dict(move)) for index, move in enumerate(pulse_width.then, 1)]
    for name in cell.inputs:
        after = [(time, move[name]) for time, move in then if name in move]
        if name != pin:
            lines.append(waveform(name, step_events(state, name) + after, dict(state.start)[name], vdd))
            continue
        text = waveform(name, step_events(state, name), dict(state.start)[name], vdd)
        text = text[:-1] if text.endswith(")") else f"V{pin} {pin} 0 PWL(0 {number(base)}"
        text += (f" {{pulse_start}} {number(base)} {{pulse_turn}} {{pulse_top}} {{pulse_back}} {{pulse_top}} "
                 f"{{pulse_end}} {number(base)}")
        moved = level
        for time, new in after:
            if new != moved:
                text += f" {{{time}}} {number(moved * vdd)} {{{time}+ramp}} {number(new * vdd)}"
                moved = new
        lines.append(text + ")")
    lines += [
        f"Cload {cell.output} 0 {number(CONSTRAINT_LOAD * 1e-12)}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
        *nodesets,
    ]
    lines += control_start()
    lines.append("let runs = 0")

    # Search each slew, placing its timeline first
    out = f"v({cell.output})"
    sign = "+" if level == 0 else "-"
    points = []
    for index, slew in enumerate(slews):
        ramp, gap, start = timeline(slew)
        widest, narrowest, step = pulse_window(slew)
        flat = ramp * PULSE_FLAT

        # Judge the swing until the first move after the pulse, where there is one
        until = "$&reach_end" if then else "$&close"
        if pulse_width.during:
            reach = [f"meas tran swing max {out} from={number(start)} to={until}",
                     f"let reached = swing gt {number((1 - SWING_LIMIT) * vdd)}"]
        else:
            reach = [f"meas tran swing min {out} from={number(start)} to={until}",
                     f"let reached = swing lt {number(SWING_LIMIT * vdd)}"]
        closing = [f"let close = {number(start)} + mid + {number(ramp)} + {number(OBSERVE)}"]
        if then:
            closing = [f"let reach_end = ending + {number(gap)}",
                       f"let close = ending + {number(len(then) * gap + ramp + OBSERVE)}"]
        if pulse_width.after:
            settled = f"let settled = after gt {number((1 - SWING_LIMIT) * vdd)}"
        else:
            settled = f"let settled = after lt {number(SWING_LIMIT * vdd)}"
        trial = [
            f"let turn = {number(start + ramp)}",
            f"let back = {number(start)} + mid",
            "let share = 1",
            f"if mid < {number(ramp + 2 * flat)}",
            f" let turn = {number(start)} + ({number(ramp)} + mid) / 2 - {number(flat / 2)}",
            f" let back = turn + {number(flat)}",
            f" let share = (turn - {number(start)}) / {number(ramp)}",
            "end",
            f"let top = {number(base)} {sign} share * {number(vdd)}",
            f"let ending = {number(start + ramp)} + mid",
            *closing,
            f"let finish = close + {number(step)}",
            "alterparam pulse_turn = $&turn",
            "alterparam pulse_back = $&back",
            "alterparam pulse_end = $&ending",
            "alterparam pulse_top = $&top",
            "reset",
            step_rule.tran("$&finish", step),
            *step_rule.reached("close"),
            *held_check(held, vdd),
            *reach,
            f"meas tran after find {out} at=$&close",
            settled,
            "let pass = reached and settled",
            "set passed = \"$&pass\"",
            "setplot const",
            "let runs = runs + 1",
            "destroy all",
        ]
        lines += [
            "let runs = 0",
            f"let step = {number(step)}",
            f"alterparam ramp = {number(ramp)}",
            f"alterparam gap = {number(gap)}",
            f"alterparam pulse_start = {number(start)}",
        ]
        if widths is not None:
            return search_deck(lines, trial, widest, narrowest, steps, widths, PULSE_NAMES, ("runs", "passes"))
        if index == 0:
            lines += search_lines(trial, widest, narrowest, steps)
        else:
            lines += warm_search_lines(trial, widest, narrowest, warm_guess(slews, 0, index),
                                       (widest - narrowest) / 2 ** steps)
        lines.append(f"let found_0_{index} = good")
        lines += point_lines(slew_literal(slew), PULSE_NAMES)
        points.append(slew_literal(slew))
    lines += [".endc", ".end"]
    return Deck("\n".join(lines) + "\n", tuple(points), PULSE_NAMES, "tran")


def pulse_point(values, slew, what, steps=SEARCH_STEPS, warm=False):
    """Pulse width in ns and the search's resolution in ns, from one search's values."""
    widest, narrowest, _step = pulse_window(slew)
    resolution = (widest - narrowest) / 2 ** steps
    if warm:
        found = warm_result(values, widest, narrowest, resolution, what)
    else:
        found = search_result(values, widest, narrowest, steps, what)
    return found * 1e9, resolution * 1e9


