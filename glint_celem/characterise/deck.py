"""ngspice decks for arcs and leakage"""

from glint_celem import step_rule
from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.cells import SUPPLIES, SideState, output_moves
from glint_celem.logic import LogicError, walk
from glint_celem.ngspice import Deck, control_start, point_lines
from glint_celem.step_rule import MAX_STEP, STEP_SHARE

# Index grid of the kit's 7 by 7 tables
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # ns
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)           # pF

# Thresholds as shares of VDD
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# A point runs first with a window of breakpoints over its input ramp, and again with one over
# the output edge where that edge is faster than ten of the rule's largest steps

# Timeline in seconds. The tail after the measured ramp grows with the load, so that
# a 0.3 pF load at ss still settles within 1% of VDD before the window closes.
PREAMBLE_START = 0.1e-9
PREAMBLE_SETTLE = 0.3e-9
TAIL = 0.5e-9
TAIL_PER_PF = 20e-9

# Steps before a measured edge ramp at the fastest slew of the grid and wait the settling time
# and the fixed tail. A step that may move the output also waits the load's part of the tail,
# so that the output settles before the next step and before the edge.
STEP_SLEW = SLEWS[0]
STEP_RAMP = STEP_SLEW * 1e-9 / (SLEW_HIGH - SLEW_LOW)
STEP_GAP = STEP_RAMP + PREAMBLE_SETTLE + TAIL

ARC_NAMES = ("runs", "step", "edge", "stop", "pin_mid", "out_mid", "out_low", "out_high",
             "out_start", "out_end", "supply_charge", "pin_charge")
LEAKAGE_NAMES = ("supply", "output")
PIN_POWER_NAMES = ("runs", "step", "edge", "second", "stop", "first_mid", "second_mid", "out_start", "out_low",
                   "out_high", "first_charge", "second_charge")

# Load on the output while an input moves without moving it, as the constraint runs have
STILL_LOAD = 0.001   # pF


def number(value):
    return f"{value:.6g}"


def slew_literal(slew):
    return number(slew * 1e-9)


def load_literal(load):
    return number(load * 1e-12)


def header(title, cell, corner):
    return [
        f"* {title}",
        "* written by python3 -m glint_celem.characterise",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {cell.netlist.resolve()}",
        f".temp {number(corner.temp)}",
    ]


def check_ports(cell):
    known = {*cell.inputs, cell.output, *SUPPLIES}
    unknown = [port for port in cell.ports if port not in known]
    if unknown:
        raise CharacteriseError(f"{cell.name}: port {' '.join(unknown)} is no input, output or supply")


# Held start

# A node that starts a held run further than this share of VDD from its rail stops the deck
HELD_LIMIT = 0.1


def held_start(cell, side_state, vdd, pin=None):
    """The side state that a run of the cell starts from, its .ic lines, and the levels of the key
    nodes there.

    A cell whose output does not tell its nodes apart starts at the inputs' levels after the side
    state's steps, with its state nets set by .ic at the levels that the steps leave from power-up,
    instead of taking the steps. The operating point holds the nets there and the run lets them go,
    so every level must be the one that the circuit keeps. A .nodeset guess is not enough, since
    gmin stepping may settle a loop in the other state. Where pin is given, that input starts at
    the parameter before, and each net's level follows it. Other cells take their steps.
    """
    if not side_state or not cell.key_nodes:
        return side_state, [], {}
    if not cell.state_nets or not cell.power_up:
        raise CharacteriseError(f"{cell.name}: a cell with nodes {' '.join(cell.key_nodes)} needs state nets and "
                                f"power-up levels to start a run in a held state")
    power_up = {node: str(level) for node, level in cell.power_up}
    try:
        levels, states = walk(cell.statetable, dict(side_state.start), [dict(step) for step in side_state.steps],
                              power_up)
    except LogicError as error:
        raise CharacteriseError(f"{cell.name}: {error}") from None
    unknown = [node for node in cell.key_nodes if states[node] not in ("0", "1")]
    if unknown:
        raise CharacteriseError(f"{cell.name}: the side state{side_state.label()} leaves {' '.join(unknown)} "
                                f"unknown from power-up")
    nodes = {node: int(states[node]) for node in cell.key_nodes}

    # Set each net at its level, or where the pin starts at before, at the level of either pin level
    lines = []
    for net, level in cell.state_nets:
        if pin is None:
            lines.append(f".ic v(Xcell.{net})={number(level({**levels, **nodes}) * vdd)}")
            continue
        low, high = (level({**levels, pin: value, **nodes}) for value in (0, 1))
        shown = number(low * vdd) if low == high else ("{before}" if high else "{vdd-before}")
        lines.append(f".ic v(Xcell.{net})={shown}")
    held = SideState(tuple((name, levels[name]) for name in cell.inputs), ())
    return held, lines, nodes


def held_check(nodes, vdd, indent=0):
    """Control lines that stop the deck where a key node did not start at its held level."""
    pad = " " * indent
    lines = []
    for node, level in nodes.items():
        lines += [
            f"{pad}meas tran held_{node.lower()} find v(Xcell.{node}) at=0",
            f"{pad}if abs(held_{node.lower()} - {number(level * vdd)}) > {number(HELD_LIMIT * vdd)}",
            f"{pad} echo \"error: {node} did not start at {level}\"",
            f"{pad}end",
        ]
    return lines


# Arc deck

def waveform(pin, events, start_level, vdd):
    """PWL source of one input from its level at time zero and its moves as (time expression, level),
    each ramping over the parameter ramp, or as (time expression, level, ramp parameter)."""
    level = start_level
    points = [f"0 {number(level * vdd)}"]
    for time, new, *ramp in events:
        if new == level:
            continue
        points.append(f"{{{time}}} {number(level * vdd)} {{{time}+{ramp[0] if ramp else 'ramp'}}} {number(new * vdd)}")
        level = new
    if len(points) == 1:
        return f"V{pin} {pin} 0 {number(level * vdd)}"
    return f"V{pin} {pin} 0 PWL({' '.join(points)})"


def step_events(side_state, pin, times=None):
    """Moves of one input in a side state's steps, as (time expression, level), one each gap from the
    preamble; or with a time expression for each step, as (time expression, level, "step_ramp")."""
    events = []
    for index, step_levels in enumerate(side_state.steps):
        if pin in dict(step_levels):
            if times is not None:
                events.append((times[index], dict(step_levels)[pin], "step_ramp"))
            else:
                time = "preamble" if index == 0 else f"preamble+{index}*gap"
                events.append((time, dict(step_levels)[pin]))
    return events


def step_times(moves):
    """Time expression of each step, and of the edge after them, from the flags of the steps that
    may move the output. Each step waits step_gap, and one that moves the output also load_tail."""
    times = []
    waited = 0
    for index, moving in enumerate((*moves, False)):
        times.append(f"preamble+{index}*step_gap+{waited}*load_tail")
        waited += moving
    return times[:-1], times[-1]


def arc_timeline(slew, load, moves):
    """Ramp, edge and stop of one grid point in seconds; slew in ns, load in pF, and moves the flags
    of the side state's steps that may move the output."""
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    tail = TAIL + TAIL_PER_PF * load
    if moves:
        edge = PREAMBLE_START + len(moves) * STEP_GAP + sum(moves) * TAIL_PER_PF * load
    else:
        edge = PREAMBLE_START + ramp + PREAMBLE_SETTLE
    return ramp, edge, edge + ramp + tail


def arc_deck(cell, edge, side_state, corner, slews=SLEWS, loads=LOADS, step=None):
    """Deck that sweeps one edge and side state over the grid; step in seconds overrides the rule.

    The steps of the side state ramp one after another from the preamble's start at the fastest
    slew, each a step gap apart, and a step that may move the output by the cell's logic also
    waits the load's part of the tail, so that the output has settled before the edge.
    """
    check_ports(cell)
    vdd = corner.vdd
    title = f"{side_state.label(edge.pin)}"
    side_state, nodesets, held = held_start(cell, side_state, vdd)
    start = dict(side_state.start)
    count = len(side_state.steps)
    moves = output_moves(cell, side_state)
    times, _edge = step_times(moves)
    pin_direction = edge.pin_direction_of(side_state)
    lines = header(f"{cell.name} {edge.pin} {pin_direction} to {edge.output} {edge.direction}"
                   f"{title}, corner {corner.name}", cell, corner)
    ramp, edge_time, _stop = arc_timeline(slews[0], loads[0], moves)
    lines += [
        f".param vdd={number(vdd)} ramp={number(ramp)} edge={number(edge_time)} load={load_literal(loads[0])}",
        f".param preamble={number(PREAMBLE_START)} step_ramp={number(STEP_RAMP)} step_gap={number(STEP_GAP)} "
        f"load_tail={number(TAIL_PER_PF * loads[0])}",
        step_rule.grid_parameters(("input_grid", "output_grid")),
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        step_rule.grid_source("input_grid", step_rule.RAMP_POINTS),
        step_rule.grid_source("output_grid", step_rule.OUTPUT_POINTS),
    ]

    # Drive every input through the steps, and the pin through its edge
    for pin in cell.inputs:
        events = step_events(side_state, pin, times)
        if pin == edge.pin:
            events.append(("edge", 1 - side_state.levels()[pin]))
        lines.append(waveform(pin, events, start[pin], vdd))
    lines += [
        f"Cload {cell.output} 0 {{load}}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
        *nodesets,
    ]

    # Sweep the grid with the timeline and step of each point
    mid = number(DELAY_THRESHOLD * vdd)
    low = number(SLEW_LOW * vdd)
    high = number(SLEW_HIGH * vdd)
    pin_way = f"{pin_direction}=1"
    out_way = f"{edge.direction}=1"
    out = f"v({cell.output})"
    slew_measures = [
        f"  meas tran out_low when {out}={low} {out_way} td=$&edge",
        f"  meas tran out_high when {out}={high} {out_way} td=$&edge",
    ]
    lines += control_start()
    lines.append(f"foreach slew {' '.join(slew_literal(slew) for slew in slews)}")
    lines.append(f" foreach load {' '.join(load_literal(load) for load in loads)}")
    lines.append(f"  let ramp = $slew / {number(SLEW_HIGH - SLEW_LOW)}")
    lines.append(f"  let load_tail = {number(TAIL_PER_PF)} * $load / 1e-12")
    if count:
        lines.append(f"  let edge = {number(PREAMBLE_START + count * STEP_GAP)} + {sum(moves)} * load_tail")
    else:
        lines.append(f"  let edge = {number(PREAMBLE_START)} + ramp + {number(PREAMBLE_SETTLE)}")
    lines.append(f"  let stop = edge + ramp + {number(TAIL)} + {number(TAIL_PER_PF)} * $load / 1e-12")

    # Run past the window by the largest step, since ngspice may end just short of the stop time
    lines += step_rule.slew_step(step, 2)
    if step is None:
        lines += step_rule.grid_control("input_grid", "edge", "$slew", step_rule.RAMP_SPAN, 2)
    lines += [
        *step_rule.park_control("output_grid", 2),
        f"  let finish = stop + {number(MAX_STEP if step is None else step)}",
        "  let runs = 1",
        "  alterparam ramp = $&ramp",
        "  alterparam edge = $&edge",
        "  alterparam load_tail = $&load_tail",
        "  alterparam load = $load",
        "  reset",
        step_rule.tran("$&finish", step, 2),
    ]

    # Run again with a window over the output edge where it is faster than ten of the largest steps
    if step is None:
        lines += slew_measures + [
            "  let output_edge = abs(out_high - out_low)",
            f"  if output_edge * {number(STEP_SHARE)} < {number(MAX_STEP)}",
            "   let output_first = out_low",
            "   if out_high < out_low",
            "    let output_first = out_high",
            "   end",
            *step_rule.grid_control("output_grid", f"output_first - {step_rule.OUTPUT_LEAD:g} * output_edge", "output_edge",
                                    step_rule.OUTPUT_SPAN, 3),
            f"   if output_edge * {number(STEP_SHARE)} < step",
            f"    let step = output_edge * {number(STEP_SHARE)}",
            "   end",
            "   let runs = 2",
            "   reset",
            step_rule.tran("$&finish", None, 3),
            "  end",
        ]

    # Measure the last run
    lines += step_rule.reached("stop", 2)
    lines += held_check(held, vdd, 2)
    lines += [
        f"  meas tran pin_mid when v({edge.pin})={mid} {pin_way} td=$&edge",
        f"  meas tran out_mid when {out}={mid} {out_way} td=$&edge",
        *slew_measures,
        f"  meas tran out_start find {out} at=$&edge",
        f"  meas tran out_end find {out} at=$&stop",
        "  meas tran supply_charge integ i(Vvdd) from=$&edge to=$&stop",
        f"  meas tran pin_charge integ i(V{edge.pin}) from=$&edge to=$&stop",
        *(f"  {line}" for line in point_lines("$slew $load", ARC_NAMES)),
        "  destroy all",
        " end",
        "end",
        ".endc",
        ".end",
    ]
    points = tuple(f"{slew_literal(slew)} {load_literal(load)}" for slew in slews for load in loads)
    return Deck("\n".join(lines) + "\n", points, ARC_NAMES, "tran")


# Input energy deck

def pin_power_deck(cell, pin_power, corner, slews=SLEWS, step=None):
    """Deck that moves one input away from its level and back in a state that keeps the output
    still, over every input slew; step in seconds overrides the rule.

    The second edge waits for the first edge's inner nodes to settle, and the run closes as long
    after the second edge. The output's lowest and highest levels over both edges are printed,
    so that an output that moves is found.
    """
    check_ports(cell)
    vdd = corner.vdd
    side_state, nodesets, held = held_start(cell, pin_power.side_state, vdd)
    start = dict(side_state.start)
    count = len(side_state.steps)
    moves = output_moves(cell, side_state)
    times, _edge = step_times(moves)
    pin = pin_power.pin
    first = pin_power.first_direction
    second = "fall" if first == "rise" else "rise"
    level = side_state.levels()[pin]
    settle = TAIL + TAIL_PER_PF * STILL_LOAD
    ramp, edge_time, _stop = arc_timeline(slews[0], STILL_LOAD, moves)
    lines = header(f"{cell.name} {pin} energy when {pin_power.when}, corner {corner.name}", cell, corner)
    lines += [
        f".param vdd={number(vdd)} ramp={number(ramp)} edge={number(edge_time)} "
        f"second={number(edge_time + ramp + settle)}",
        f".param preamble={number(PREAMBLE_START)} step_ramp={number(STEP_RAMP)} step_gap={number(STEP_GAP)} "
        f"load_tail={number(TAIL_PER_PF * STILL_LOAD)}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
    ]

    # Drive every input through the steps, and the pin away and back
    for name in cell.inputs:
        events = step_events(side_state, name, times)
        if name == pin:
            events += [("edge", 1 - level), ("second", level)]
        lines.append(waveform(name, events, start[name], vdd))
    lines += [
        f"Cload {cell.output} 0 {load_literal(STILL_LOAD)}",
        f"Xcell {' '.join(cell.ports)} {cell.name}",
        *nodesets,
    ]

    # Sweep the slews, each with its own timeline. The energy of the inner nodes has no edge to
    # place windows on, so the run takes a tenth of the slew, at most the decision step, throughout.
    mid = number(DELAY_THRESHOLD * vdd)
    out = f"v({cell.output})"
    lines += control_start()
    lines.append(f"foreach slew {' '.join(slew_literal(slew) for slew in slews)}")
    lines.append(f" let ramp = $slew / {number(SLEW_HIGH - SLEW_LOW)}")
    if count:
        lines.append(f" let edge = {number(edge_time)}")
    else:
        lines.append(f" let edge = {number(PREAMBLE_START)} + ramp + {number(PREAMBLE_SETTLE)}")
    lines += [
        f" let second = edge + ramp + {number(settle)}",
        f" let stop = second + ramp + {number(settle)}",
    ]
    lines += step_rule.slew_step(step, 1)
    lines += [
        " let finish = stop + step",
        " let runs = 1",
        " alterparam ramp = $&ramp",
        " alterparam edge = $&edge",
        " alterparam second = $&second",
        " reset",
        step_rule.tran("$&finish", "$&step", 1),
        *step_rule.reached("stop", 1),
        *held_check(held, vdd, 1),
        f" meas tran first_mid when v({pin})={mid} {first}=1 td=$&edge",
        f" meas tran second_mid when v({pin})={mid} {second}=1 td=$&second",
        f" meas tran out_start find {out} at=$&edge",
        f" meas tran out_low min {out} from=$&edge to=$&stop",
        f" meas tran out_high max {out} from=$&edge to=$&stop",
        " meas tran first_charge integ i(Vvdd) from=$&edge to=$&second",
        " meas tran second_charge integ i(Vvdd) from=$&second to=$&stop",
        *(f" {line}" for line in point_lines("$slew", PIN_POWER_NAMES)),
        " destroy all",
        "end",
        ".endc",
        ".end",
    ]
    points = tuple(slew_literal(slew) for slew in slews)
    return Deck("\n".join(lines) + "\n", points, PIN_POWER_NAMES, "tran")


# Leakage deck

def leakage_deck(cell, corner):
    """Deck with one copy of the cell per leakage state, solved in one operating point.

    Each copy has its own supply and input sources, so that the power of every source is read apart.
    """
    check_ports(cell)
    vdd = corner.vdd
    lines = header(f"{cell.name} leakage, corner {corner.name}", cell, corner)
    for index, (_when, state) in enumerate(cell.leakage, 1):
        state = dict(state)
        nets = {pin: f"{pin}_{index}" for pin in (*cell.inputs, cell.output)}
        nets["VDD"] = f"VDD_{index}"
        nets["VSS"] = "0"
        lines.append(f"Vvdd_{index} VDD_{index} 0 {number(vdd)}")
        for pin in cell.inputs:
            lines.append(f"V{pin}_{index} {pin}_{index} 0 {number(state[pin] * vdd)}")
        lines.append(f"Xcell_{index} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
        lines.append(f".nodeset v({nets[cell.output]})={number(state[cell.output] * vdd)}")

        # Start the nets that hold the state on their side, since the output alone may not set them
        for net, level in cell.state_nets:
            level = level(state)
            lines.append(f".nodeset v(Xcell_{index}.{net})={number(level * vdd)}")
    lines += control_start()
    lines.append("op")
    names = (*LEAKAGE_NAMES, *(input_name(pin) for pin in cell.inputs))
    for index in range(1, len(cell.leakage) + 1):
        lines += [
            f"let supply = i(Vvdd_{index})",
            f"let output = v({cell.output}_{index})",
        ]
        lines += [f"let {input_name(pin)} = i(V{pin}_{index})" for pin in cell.inputs]
        lines += point_lines(index, names)
    lines += [".endc", ".end"]
    points = tuple(str(index) for index in range(1, len(cell.leakage) + 1))
    return Deck("\n".join(lines) + "\n", points, names, "op")


def input_name(pin):
    """Name of an input source's current in the results; ngspice prints vector names in lower case."""
    return f"input_{pin.lower()}"
