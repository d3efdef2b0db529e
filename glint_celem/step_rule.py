"""Transient step rule of every deck"""

import math

# Every step is at most MAX_STEP, which keeps the energy integrals of a long settling tail within
# 0.1 fJ. Near each edge that a deck measures, a row of ngspice breakpoints a tenth of that edge
# (20% to 80%) apart keeps the steps there no longer than that, and ngspice keeps a breakpoint at
# every corner of a PWL input ramp, so a fast input edge no longer sets the step of a whole run.
# A trial that decides whether a cell captures decides over its whole run, so it takes a tenth of
# the fastest edge that it knows throughout.
MAX_STEP = 10e-12
STEP_SHARE = 0.1

# A straight ramp lasts 1 / 0.6 of its 20% to 80% edge. A measured output edge gets a window
# from OUTPUT_LEAD edges before its first crossing to one edge after its second, which takes in
# the inner stages that switch on the way to the output.
RAMP_SPAN = 1 / 0.6
OUTPUT_LEAD = 5.0
OUTPUT_SPAN = OUTPUT_LEAD + 2.0

# A window parked here lies past the end of every run, so its breakpoints do nothing
PARKED = 1.0


def window_points(span):
    """Breakpoints of a window that spans span edges, a tenth of an edge apart or closer."""
    return int(math.ceil(round(span / STEP_SHARE, 9))) + 1


RAMP_POINTS = window_points(RAMP_SPAN)
OUTPUT_POINTS = window_points(OUTPUT_SPAN)


def number(value):
    return f"{value:.6g}"


# Deck lines

def grid_source(name, points):
    """A source whose PWL corners are the window's breakpoints. It holds 0 V throughout, and its
    corners follow the parameters NAME_start and NAME_spacing."""
    corners = " ".join(f"{{{name}_start+{index}*{name}_spacing}} 0" for index in range(points))
    return f"V{name} {name} 0 PWL(0 0 {corners})"


def grid_parameters(names):
    """A .param line that parks every window, so that the deck reads cleanly before any is set."""
    values = " ".join(f"{name}_start={number(PARKED)} {name}_spacing=1e-12" for name in names)
    return f".param {values}"


def grid_control(name, start, edge, span, indent=0):
    """Control lines that place window name over an edge, from control expressions for its start
    and its 20% to 80% time; the deck must reset before the next run."""
    pad = " " * indent
    points = window_points(span)
    return [
        f"{pad}let {name}_start = {start}",
        f"{pad}if {name}_start < {number(MAX_STEP)}",
        f"{pad} let {name}_start = {number(MAX_STEP)}",
        f"{pad}end",
        f"{pad}let {name}_spacing = {number(span)} * ({edge}) / {points - 1}",
        f"{pad}alterparam {name}_start = $&{name}_start",
        f"{pad}alterparam {name}_spacing = $&{name}_spacing",
    ]


def park_control(name, indent=0):
    """Control lines that move window name past the end of the run."""
    pad = " " * indent
    return [f"{pad}alterparam {name}_start = {number(PARKED)}", f"{pad}alterparam {name}_spacing = 1e-12"]


def tran(stop, step=None, indent=0):
    """Control line of a transient to stop, a control expression. Without step the run takes the
    rule's largest step; with step, in seconds or as a control expression, every step is at most that."""
    pad = " " * indent
    if isinstance(step, str):
        return f"{pad}tran {number(MAX_STEP * STEP_SHARE)} {stop} 0 {step}"
    largest = number(MAX_STEP if step is None else step)
    first = number((MAX_STEP if step is None else step) * STEP_SHARE)
    return f"{pad}tran {first} {stop} 0 {largest}"


def reached(least, indent=0):
    """Control lines that stop the deck where ngspice ended the last run before least, a control
    expression a step or more short of the run's stop, since ngspice may end a hair short of it.
    An aborted transient keeps the points it made, and a measure over a window past them need not
    fail."""
    pad = " " * indent
    return [
        f"{pad}let reached = time[length(time) - 1]",
        f"{pad}if reached < {least}",
        f"{pad} echo \"error: the run ended at $&reached s, short of its stop\"",
        f"{pad}end",
    ]


def decision_step(*slews):
    """Largest step of a trial whose run decides a capture, from its input slews in ns."""
    return min(STEP_SHARE * min(slews) * 1e-9, MAX_STEP)


def slew_step(step=None, indent=0):
    """Control lines that set step to a tenth of the sweep's $slew, at most MAX_STEP, or to step."""
    pad = " " * indent
    if step is not None:
        return [f"{pad}let step = {number(step)}"]
    return [
        f"{pad}let step = {number(MAX_STEP)}",
        f"{pad}if $slew * {number(STEP_SHARE)} < step",
        f"{pad} let step = $slew * {number(STEP_SHARE)}",
        f"{pad}end",
    ]
