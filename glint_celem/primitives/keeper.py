"""Feedback inverter and clocked feedback inverter"""

from glint_celem import tech
from glint_celem.layout import rules
from glint_celem.primitives.board import (
    LENGTH, WIDTH, Board, Route, check_choice, check_flag, check_length, draw_nwell,
    draw_pad, draw_strip, draw_tap, find_pad, gate_pad, metal_area_height, pmos_implant,
    route_side,
)
from glint_celem.primitives.devices import ceil_grid, contact_height, floor_grid, plan_fingers

MODES = ("inverter", "gated")

# Ranges by parameter, for the checks below and the PCell clamping
LIMITS = {"mode": MODES, "wn": WIDTH, "wp": WIDTH, "ln": LENGTH, "lp": LENGTH}

# Nets of each strip: diffusions from left to right, then gates
NETS = {
    "inverter": {"n": (["VSS", "Y"], ["A"]), "p": (["VDD", "Y"], ["A"])},
    "gated": {"n": (["VSS", None, "Y"], ["A", "CK"]), "p": (["VDD", None, "Y"], ["A", "CKB"])},
}


def middle_gap():
    """Activ to Activ distance between the NMOS and the PMOS strip.

    Besides the well and implant rules, the room must hold the input pad and
    its Metal1 between the source contacts of the two strips.
    """
    r = rules()
    inset = r.activ_over_contact - r.metal1_endcap
    pad_room = 2 * (r.metal1_space - inset) + metal_area_height(r.contact)
    well_room = tech.rule("NW_d") + r.nwell_over_pactiv
    implant_room = max(r.psd_to_ngate + r.psd_over_pgate, tech.rule("pSD_d") + r.psd_over_activ)
    return ceil_grid(max(pad_room, well_room, implant_room))


def draw_keeper(canvas, mode="inverter", wn=0.15, wp=0.15, ln=0.13, lp=0.13, tap=True):
    """Draw the keeper with the NMOS channel starting at (0, 0); returns the board."""
    check_choice("mode", mode, LIMITS["mode"])
    wn = check_length("wn", wn, LIMITS["wn"])
    wp = check_length("wp", wp, LIMITS["wp"])
    ln = check_length("ln", ln, LIMITS["ln"])
    lp = check_length("lp", lp, LIMITS["lp"])
    check_flag("tap", tap)
    r = rules()
    board = Board(canvas)
    need = contact_height()

    # Plan both strips on one set of gate columns
    n_nets, n_gates = NETS[mode]["n"]
    p_nets, p_gates = NETS[mode]["p"]
    count = len(n_gates)
    contacted = [net is not None for net in n_nets]
    plan = plan_fingers(0.0, [max(ln, lp)] * count, contacted, min(wn, wp) < need - 1e-9)

    # Draw the NMOS strip, then the PMOS strip above the middle gap
    names = {"A": "A", "CK": "CK/1", "CKB": "CKB/1"}
    nmos = draw_strip(board, plan, 0.0, wn, [ln] * count, n_nets,
                      [names[gate] for gate in n_gates], "n")
    lowered = floor_grid((need - wp) / 2) if wp < need - 1e-9 else 0.0
    p_bottom = round(nmos.high + middle_gap() + lowered, 6)
    pmos = draw_strip(board, plan, p_bottom, wp, [lp] * count, p_nets,
                      [names[gate] for gate in p_gates], "p")

    # Take the sources out and join the drains
    route_side(board, [nmos], [Route("VSS", [nmos.diffusions[0]])], "down")
    route_side(board, [pmos], [Route("VDD", [pmos.diffusions[0]])], "up")
    half = r.contact / 2
    n_drain = nmos.diffusions[-1]
    p_drain = pmos.diffusions[-1]
    board.box("Metal1", "Y", n_drain.x - half, n_drain.metal[1], p_drain.x + half, p_drain.metal[3])
    board.label("Y", n_drain.x, (nmos.high + pmos.low) / 2)

    # Join the input gates through one pad in the middle
    draw_input_pad(board, nmos, pmos)
    if mode == "gated":
        gate_pad(board, nmos, nmos.fingers[1], "down")
        gate_pad(board, pmos, pmos.fingers[1], "up")

    # Add taps, the implant and the well
    keepout = list(board.shapes)
    if tap:
        draw_tap(board, "n", nmos.low, nmos.high, keepout, anchor="top")
    board.box("pSD", "psd", *pmos_implant([pmos]))
    keepout.append(board.shapes[-1])
    tap_activ = None
    if tap:
        tap_activ = draw_tap(board, "p", pmos.low, pmos.high, keepout, anchor="bottom")
    draw_nwell(board, [pmos], tap_activ)
    return board


def draw_input_pad(board, nmos, pmos):
    """One pad between the strips that both input gates reach."""
    r = rules()
    pad = r.poly_pad
    lower = nmos.fingers[0]
    upper = pmos.fingers[0]
    left = min(lower.left, upper.left)
    right = max(lower.right, upper.right)
    positions = [right - pad, left + floor_grid((right - left - pad) / 2), left]

    # Run both lines through the whole pad so that no sliver of end cap sticks out
    def lines(poly):
        return [((lower.left, nmos.top, lower.right, poly[3]), False),
                ((upper.left, poly[1], upper.right, pmos.bottom), False)]

    found = find_pad(board, "A", positions, "up", nmos.high + r.poly_to_activ, lines,
                     reach=pmos.low - nmos.high)
    draw_pad(board, "A", found)
