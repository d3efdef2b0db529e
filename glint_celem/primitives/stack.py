"""Transistor stacks on one diffusion strip"""

from glint_celem.layout import rules
from glint_celem.primitives.board import (
    LENGTH, WIDTH, Board, Route, check_choice, check_count, check_flag, check_length,
    draw_pad, draw_strip, find_pad, finish_device, gate_pad, grow_island, grow_strip_ends,
    route_side,
)
from glint_celem.primitives.devices import contact_height, floor_grid, plan_fingers

# Design ranges of the stack
FINGERS = (1, 4)
POLARITIES = ("n", "p")
CONNECTIONS = ("series", "parallel")

# Ranges by parameter, for the checks below and the PCell clamping
LIMITS = {"polarity": POLARITIES, "connection": CONNECTIONS, "fingers": FINGERS,
          "w": WIDTH, "l": LENGTH}


# Stack primitive

def stack_nets(connection, fingers, shared_ends):
    if connection == "series":
        nets = ["S"] + [None] * (fingers - 1) + ["D"]
        gates = [f"G{index + 1}" for index in range(fingers)]
    else:
        nets = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
        gates = ["G"] * fingers
    if shared_ends:
        nets[0] = None
        nets[-1] = None
    return nets, gates


def draw_stack(canvas, polarity="n", connection="series", fingers=2, w=0.5, l=0.13,
               shared_ends=False, tap=True):
    """Draw a series or parallel stack with its channel starting at (0, 0); returns the board.

    With shared_ends the end diffusions are uncontacted and Act_c long, so
    that the strip can abut a neighbour. A strip too small to meet the
    minimum Activ area on its own gets longer ends instead.
    """
    check_choice("polarity", polarity, LIMITS["polarity"])
    check_choice("connection", connection, LIMITS["connection"])
    check_count("fingers", fingers, LIMITS["fingers"])
    w = check_length("w", w, LIMITS["w"])
    l = check_length("l", l, LIMITS["l"])
    check_flag("shared_ends", shared_ends)
    check_flag("tap", tap)
    board = Board(canvas)

    # Plan and draw the strip
    nets, gate_nets = stack_nets(connection, fingers, shared_ends)
    contacted = [net is not None for net in nets]
    lengths = [l] * fingers
    dogbone = w < contact_height() - 1e-9
    plan = plan_fingers(0.0, lengths, contacted, dogbone)
    plan = grow_strip_ends(plan, w, lengths, contacted)
    strip = draw_strip(board, plan, 0.0, w, lengths, nets, gate_nets, polarity)

    # Wire it and finish the device
    if connection == "parallel":
        draw_parallel_wiring(board, strip)
    else:
        draw_series_wiring(board, strip)
    finish_device(board, [strip], polarity, tap)
    return board


def one_sided_pads(fingers):
    """True when neighbouring gates leave room for pads all on one side."""
    r = rules()
    pad = r.poly_pad
    for first, second in zip(fingers, fingers[1:]):
        distance = second.centre - first.centre
        need = r.poly_space + max(pad, pad / 2 + max(first.length, second.length) / 2)
        if distance < need - 1e-9:
            return False
    return True


def draw_series_wiring(board, strip):
    """A pad on every gate, staggered above and below when gates stand close."""
    one_side = one_sided_pads(strip.fingers)
    for index, finger in enumerate(strip.fingers):
        side = "up" if one_side or index % 2 else "down"
        gate_pad(board, strip, finger, side)
    for diffusion in strip.diffusions:
        if diffusion.metal:
            grow_island(board, diffusion.net, diffusion.metal)
            board.label(diffusion.net, diffusion.x, (diffusion.metal[1] + diffusion.metal[3]) / 2)


def draw_parallel_wiring(board, strip):
    """Sources strapped below, drains above, gates joined by a poly bar above."""
    r = rules()
    for net, side in (("S", "down"), ("D", "up")):
        columns = [diffusion for diffusion in strip.diffusions if diffusion.net == net]
        if columns:
            route_side(board, [strip], [Route(net, columns)], side)

    # Join the gates by a bar with its pad over the first diffusion
    pad = r.poly_pad
    positions = [floor_grid(strip.diffusions[0].x - pad / 2)]
    last = strip.fingers[-1]

    def bar(poly):
        lines = [((poly[0], poly[1], last.right, poly[3]), True)]
        for finger in strip.fingers:
            lines.append(((finger.left, strip.top, finger.right, poly[3]), False))
        return lines

    found = find_pad(board, "G", positions, "up", strip.high + r.poly_to_activ, bar)
    draw_pad(board, "G", found)
