"""Setup and hold by bisection inside one ngspice deck"""

from dataclasses import dataclass

from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.deck import (
    DELAY_THRESHOLD, MAX_STEP, PREAMBLE_SETTLE, PREAMBLE_START, SLEW_HIGH, SLEW_LOW, STEP_SHARE, TAIL, TAIL_PER_PF,
    check_ports, header, number, slew_literal, waveform,
)
from glint_celem.ngspice import Deck, control_start, point_lines

# Index grid of the kit's 4 by 4 constraint tables, constrained pin by related pin
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)   # ns
CONSTRAINT_LOAD = 0.001                                # pF on the output

# Bisection: a fixed count of halvings of a window of skews around the related edge.
# The window reaches WINDOW_BASE beyond half of both ramps on either side.
SEARCH_STEPS = 12
WINDOW_BASE = 0.5e-9

# Capture criterion. A trial captures a high output when the output stays above the
# delay threshold from PUSH_OUT past its reference delay until the run closes, and a
# low output when it stays below the delay threshold from the related edge on. The
# reference delay is that of the output with the pin held at the level that raises it.
PUSH_OUT = 0.1

# A trial's run closes this long after its last input edge ends
OBSERVE = 1e-9

SEARCH_NAMES = ("runs", "step", "reference", "good", "bad", "good_passes", "bad_passes", "steps")
PULSE_NAMES = ("runs", "step", "good", "bad", "good_passes", "bad_passes", "steps")

# Pulse width search: from no pulse to one that clears the ramps by PULSE_MARGIN. A pulse
# passes when the output reaches within SWING_LIMIT of the other rail and is back within
# SWING_LIMIT of its own rail when the run closes.
PULSE_MARGIN = 1e-9
SWING_LIMIT = 0.1
TRIAL_NAMES = ("runs", "step", "reference", "passes")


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
        step = min(STEP_SHARE * min(pin_slew, related_slew) * 1e-9, MAX_STEP)
        return cls(pin_ramp, related_ramp, half_width, step)


# Bisection in the control language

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
        "if good_passes > bad_passes",
        f" repeat {steps}",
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
    return lines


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


def constraint_deck(cell, constraint, direction, corner, pin_slew, related_slew, skews=None,
                    steps=SEARCH_STEPS):
    """Deck that finds one constraint for one edge of the pin at one grid point, in seconds of skew.

    Without skews the deck bisects the window; with skews it runs one trial at each, for a check
    of a search. A setup skew is the time from the pin's mid crossing to the related pin's, and a
    hold skew the time from the related pin's mid crossing to the pin's.
    """
    check_ports(cell)
    if constraint.related_direction != "rise":
        raise CharacteriseError(f"{cell.name}: {constraint.timing_type} needs a rising related edge")
    vdd = corner.vdd
    timeline = Timeline.at(pin_slew, related_slew)
    new = 1 if direction == "rise" else 0

    # The pin moves to the captured level before the edge for setup, away from it after the edge for hold
    if constraint.check == "setup":
        captured, before, after = new, 1 - new, new
        pin_mid, offset = "related_mid-skew", "-mid"
    else:
        captured, before, after = 1 - new, 1 - new, new
        pin_mid, offset = "related_mid+skew", "mid"
    output_level = captured_level(constraint, captured)
    raising = [level for level, output in constraint.captures if output == 1][0]

    # Sources: the related pin rises once, the pin makes one edge, the others stay
    lines = header(f"{cell.name} {constraint.timing_type} of {constraint.pin} {direction} against "
                   f"{constraint.related} {constraint.related_direction}, {pin_slew} ns by {related_slew} ns, "
                   f"corner {corner.name}", cell, corner)
    others = dict(constraint.levels)
    lines += [
        f".param vdd={number(vdd)} ramp={number(timeline.pin_ramp)} related_ramp={number(timeline.related_ramp)}",
        f".param related_mid=1e-9 skew=0 before={number(before * vdd)} after={number(after * vdd)}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"V{constraint.related} {constraint.related} 0 PWL(0 0 {{related_mid-related_ramp/2}} 0 "
        f"{{related_mid+related_ramp/2}} {{vdd}})",
        f"V{constraint.pin} {constraint.pin} 0 PWL(0 {{before}} {{{pin_mid}-ramp/2}} {{before}} "
        f"{{{pin_mid}+ramp/2}} {{after}})",
    ]
    for pin in cell.inputs:
        if pin not in (constraint.pin, constraint.related):
            lines.append(f"V{pin} {pin} 0 {number(others[pin] * vdd)}")
    lines += [
        f"Cload {cell.output} 0 {number(CONSTRAINT_LOAD * 1e-12)}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
    ]

    # Reference run with the pin held at the level that raises the output, again where its edge is faster
    out = f"v({cell.output})"
    mid = number(DELAY_THRESHOLD * vdd)
    pin_half = number(timeline.pin_ramp / 2)
    related_half = number(timeline.related_ramp / 2)
    origin = number(PREAMBLE_START + PREAMBLE_SETTLE)
    reference_measures = [
        f"meas tran out_mid when {out}={mid} rise=1 td=$&edge_start",
        f"meas tran out_low when {out}={number(SLEW_LOW * vdd)} rise=1 td=$&edge_start",
        f"meas tran out_high when {out}={number(SLEW_HIGH * vdd)} rise=1 td=$&edge_start",
        "let output_edge = abs(out_high - out_low)",
        "let reference = out_mid - related_mid",
    ]
    lines += control_start()
    lines += [
        f"let step = {number(timeline.step)}",
        "let runs = 1",
        f"let related_mid = {origin} + {related_half}",
        f"let edge_start = {origin}",
        f"let close = related_mid + {related_half} + {number(OBSERVE)}",
        f"alterparam before = {number(raising * vdd)}",
        f"alterparam after = {number(raising * vdd)}",
        "alterparam related_mid = $&related_mid",
        "reset",
        "tran $&step $&close",
        *reference_measures,
        *keep(("output_edge", "reference")),
        "destroy all",
        f"if output_edge * {number(STEP_SHARE)} < step",
        f" let step = output_edge * {number(STEP_SHARE)}",
        " let runs = 2",
        " reset",
        " tran $&step $&close",
        *(f" {line}" for line in reference_measures),
        *(f" {line}" for line in keep(("output_edge", "reference"))),
        " destroy all",
        "end",
    ]

    # One trial at mid. Its earliest edge starts at the origin, and the run closes OBSERVE
    # after its last edge, so that no trial simulates idle time.
    if output_level == 1:
        window = f"related_mid + {number(1 + PUSH_OUT)} * reference"
        judge = ["meas tran extreme min " + out + " from=$&window to=$&close", f"let pass = extreme gt {mid}"]
    else:
        window = f"related_mid - {related_half}"
        judge = ["meas tran extreme max " + out + " from=$&window to=$&close", f"let pass = extreme lt {mid}"]
    trial = [
        f"let offset = {offset}",
        f"let lead = {related_half}",
        f"if {pin_half} - offset > lead",
        f" let lead = {pin_half} - offset",
        "end",
        f"let lag = {related_half}",
        f"if offset + {pin_half} > lag",
        f" let lag = offset + {pin_half}",
        "end",
        f"let related_mid = {origin} + lead",
        f"let close = related_mid + lag + {number(OBSERVE)}",
        f"let window = {window}",
        f"alterparam before = {number(before * vdd)}",
        f"alterparam after = {number(after * vdd)}",
        "alterparam related_mid = $&related_mid",
        "alterparam skew = $&mid",
        "reset",
        "tran $&step $&close",
        *judge,
        "set passed = \"$&pass\"",
        "setplot const",
        "let runs = runs + 1",
        "destroy all",
    ]

    # Bisect the window, or run the given trials
    return search_deck(lines, trial, timeline.half_width, -timeline.half_width, steps, skews, SEARCH_NAMES,
                       TRIAL_NAMES)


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


def constraint_point(values, timeline, what, steps=SEARCH_STEPS):
    """Constraint in ns and the bisection step in ns, from one search's values."""
    found = search_result(values, timeline.half_width, -timeline.half_width, steps, what)
    return found * 1e9, 2 * timeline.half_width / 2 ** steps * 1e9


# Pin capacitance deck

PIN_NAMES = ("runs", "rise_charge", "fall_charge")


def pin_deck(cell, pin, levels, corner, slew=CONSTRAINT_SLEWS[0]):
    """Deck that raises and lowers a pin with no arc while the other inputs hold levels."""
    check_ports(cell)
    vdd = corner.vdd
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    step = min(STEP_SHARE * slew * 1e-9, MAX_STEP)
    rise = PREAMBLE_START + PREAMBLE_SETTLE
    fall = rise + ramp + 2 * PREAMBLE_SETTLE
    stop = fall + ramp + 2 * PREAMBLE_SETTLE
    lines = header(f"{cell.name} {pin} capacitance at {slew} ns, corner {corner.name}", cell, corner)
    lines += [
        f"Vvdd VDD 0 {number(vdd)}",
        "Vvss VSS 0 0",
        f"V{pin} {pin} 0 PWL(0 0 {number(rise)} 0 {number(rise + ramp)} {number(vdd)} {number(fall)} "
        f"{number(vdd)} {number(fall + ramp)} 0)",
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
        f"tran {number(step)} {number(stop + step)}",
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
    """Widest and narrowest pulse of the search in seconds, and the step, at one pin slew in ns."""
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    return ramp + PULSE_MARGIN, 0.0, min(STEP_SHARE * slew * 1e-9, MAX_STEP)


def clipped(time, ramp):
    """Expression that ramps from 0 to 1 over ramp seconds from time."""
    return f"max(0, min(1, (time - {number(time)}) / {number(ramp)}))"


def pulse_deck(cell, pulse_width, corner, slew, steps=SEARCH_STEPS, widths=None):
    """Deck that finds the narrowest pulse of a pin at one slew from one state, in seconds from the
    pin's mid crossing to its next one.

    The side state's steps ramp one after another, each given the long gap to settle, and the
    pulse follows. Every edge is a straight ramp of the slew. A pulse narrower than its ramp turns
    before it reaches the rail, where the two ramps cross, so the pin is a behavioural source that
    takes the lower of the two. A trial passes when the output comes within SWING_LIMIT of the
    level it has during the pulse and is within SWING_LIMIT of the level it has after it when the
    run closes. Without widths the deck bisects the window; with widths it runs one trial at each.
    """
    check_ports(cell)
    vdd = corner.vdd
    widest, narrowest, step = pulse_window(slew)
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    pin = pulse_width.pin
    state = pulse_width.side_state
    count = len(state.steps)
    gap = ramp + PREAMBLE_SETTLE + TAIL + TAIL_PER_PF * CONSTRAINT_LOAD
    start = PREAMBLE_START + count * gap if count else PREAMBLE_START + PREAMBLE_SETTLE
    lines = header(f"{cell.name} {pin} {pulse_width.pulse} pulse width{state.label()} at {slew} ns, "
                   f"corner {corner.name}", cell, corner)
    lines += [
        f".param vdd={number(vdd)} width={number(widest)}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
    ]

    # Drive the other inputs through the steps, and the pin through its steps and the pulse
    level = dict(state.start)[pin]
    terms = [number(level)]
    for index, step_levels in enumerate(state.steps):
        time = PREAMBLE_START + index * gap
        for name, new in step_levels:
            if name == pin and new != level:
                terms.append(f"{number(new - level)} * {clipped(time, ramp)}")
                level = new
    if level != state.levels()[pin]:
        raise CharacteriseError(f"{cell.name}: pulse state of {pin} ends at the wrong level")
    triangle = (f"max(0, min(1, min((time - {number(start)}) / {number(ramp)}, "
                f"({number(start)} + {{width}} + {number(ramp)} - time) / {number(ramp)})))")
    sign = "+" if level == 0 else "-"
    lines.append(f"B{pin} {pin} 0 V = {number(vdd)} * ({' + '.join(terms)} {sign} {triangle})")
    for name in cell.inputs:
        if name == pin:
            continue
        events = []
        for index, step_levels in enumerate(state.steps):
            if name in dict(step_levels):
                events.append((number(PREAMBLE_START + index * gap), dict(step_levels)[name]))
        lines.append(waveform(name, events, dict(state.start)[name], vdd).replace("ramp}", f"{number(ramp)}}}"))
    lines += [
        f"Cload {cell.output} 0 {number(CONSTRAINT_LOAD * 1e-12)}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
    ]

    # One trial at mid
    out = f"v({cell.output})"
    if pulse_width.during:
        reach = [f"meas tran reach max {out} from={number(start)} to=$&close",
                 f"let reached = reach gt {number((1 - SWING_LIMIT) * vdd)}"]
    else:
        reach = [f"meas tran reach min {out} from={number(start)} to=$&close",
                 f"let reached = reach lt {number(SWING_LIMIT * vdd)}"]
    if pulse_width.after:
        settled = f"let settled = after gt {number((1 - SWING_LIMIT) * vdd)}"
    else:
        settled = f"let settled = after lt {number(SWING_LIMIT * vdd)}"
    trial = [
        f"let close = {number(start)} + mid + {number(ramp)} + {number(OBSERVE)}",
        f"let finish = close + {number(step)}",
        "alterparam width = $&mid",
        "reset",
        f"tran {number(step)} $&finish",
        *reach,
        f"meas tran after find {out} at=$&close",
        settled,
        "let pass = reached and settled",
        "set passed = \"$&pass\"",
        "setplot const",
        "let runs = runs + 1",
        "destroy all",
    ]
    lines += control_start()
    lines += ["let runs = 0", f"let step = {number(step)}"]
    return search_deck(lines, trial, widest, narrowest, steps, widths, PULSE_NAMES, ("runs", "passes"))


def pulse_point(values, slew, what, steps=SEARCH_STEPS):
    """Pulse width in ns and the bisection step in ns, from one search's values."""
    widest, narrowest, _step = pulse_window(slew)
    found = search_result(values, widest, narrowest, steps, what)
    return found * 1e9, (widest - narrowest) / 2 ** steps * 1e9
