"""CKMUX2_X1 glitch-free clock multiplexer"""

import math

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.cells.ckg import minimum_length
from glint_celem.layout import rules
from glint_celem.primitives.devices import (
    ceil_grid, contact, contact_column, gate, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "CKMUX2_X1"
TITLE = "glitch-free clock multiplexer"
SUMMARY = "X = the clock that S chose, switched while both are low"
SITES = 11
PINS = {"A0": "input", "A1": "input", "S": "input", "X": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um (see cdl/CKMUX2_X1.cdl). The select and data devices of the first stage
# and the output inverter take the widest Activ that the row holds, the select inverter what
# its two SB gates need, and the consensus devices the narrowest Activ that holds a contact.
STAGE_N = 0.96
STAGE_P = 1.24
CONSENSUS_N = 0.30
CONSENSUS_P = 0.30
SELECT_N = 0.64
SELECT_P = 1.00
OUTPUT_N = 0.96
OUTPUT_P = 1.24
LENGTH = 0.13
PIN_WIDTH = 0.22
OUTPUT_WIDTH = 0.22

# Metal1 that an input pin offers along its Via1 row, the least length at which an on-track
# Via1 fits at all seven Metal2 track offsets when the pin's left edge is placed for it
PIN_LENGTH = 0.57

# Logic for the characteriser and Liberty. Each enable is a flip-flop that samples on the
# falling edge of its own clock, EN0 taking !S & !EN1 and EN1 taking S & !EN0, so that an
# enable moves only while its clock is low and only once the other enable is off.
INPUTS = ("A0", "A1", "S")
OUTPUT = "X"
STATETABLE = {
    "inputs": "A0 A1 S",
    "node": "EN0 EN1",
    "rows": (
        "F ~F L : - L : H N", "F ~F L : - H : L N", "F ~F H : - - : L N",
        "~F F H : L - : N H", "~F F H : H - : N L", "~F F L : - - : N L",
        "F F L : - L : H L", "F F L : - H : L L", "F F H : L - : L H", "F F H : H - : L L",
        "~F ~F - : - - : N N",
    ),
}
STATE_FUNCTION = "(A0&EN0)|(A1&EN1)"

# Levels of each flip-flop's nets in a held state, which the leakage runs start from. The slave's
# SL and EN carry the enable. The master's M carries it while the clock is low and takes the
# next value while the clock is high.
STATE_NETS = {
    "M0": "(A0&!S&!EN1)|(!A0&EN0)", "MB0": "!((A0&!S&!EN1)|(!A0&EN0))", "SL0": "!EN0", "EN0": "EN0",
    "M1": "(A1&S&!EN0)|(!A1&EN1)", "MB1": "!((A1&S&!EN0)|(!A1&EN1))", "SL1": "!EN1", "EN1": "EN1",
}

# Both enables low at power-up, as the start nets of sign-off and the primitives' initial value.
# The cell has no reset, so the silicon settles within two cycles of each clock instead.
POWER_UP = {"EN0": 0, "EN1": 0}

# Steps that set one enable from any state. S low and a falling A1 clear EN1 before a falling A0
# sets EN0. S high and a falling A0 clear EN0 before a falling A1 sets EN1.
SET_EN0 = {"start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"A0": 0})}
SET_EN1 = {"start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0}, {"A1": 0})}

# Moves that give the other clock and S each pair of levels once an enable is set
A0_SIDES = ((), ({"A1": 1},), ({"S": 1},), ({"A1": 1}, {"S": 1}))
A1_SIDES = ((), ({"A0": 1},), ({"S": 0},), ({"A0": 1}, {"S": 0}))

# Timing arcs by output edge. A clock reaches X through its NAND while its enable is set, whatever
# the other clock and S do, and S reaches X only through a falling clock edge, so it has no arc.
ARCS = (
    {"pin": "A0", "sense": "positive_unate",
     "rise": tuple({**SET_EN0, "steps": SET_EN0["steps"] + sides} for sides in A0_SIDES),
     "fall": tuple({**SET_EN0, "steps": SET_EN0["steps"] + ({"A0": 1},) + sides} for sides in A0_SIDES)},
    {"pin": "A1", "sense": "positive_unate",
     "rise": tuple({**SET_EN1, "steps": SET_EN1["steps"] + sides} for sides in A1_SIDES),
     "fall": tuple({**SET_EN1, "steps": SET_EN1["steps"] + ({"A1": 1},) + sides} for sides in A1_SIDES)},
)

# Setup and hold of S against the falling edge of each clock, with the other enable cleared and
# its clock held low. X shows the captured enable in the clock's next high phase: S low lets A0
# through and S high keeps it out, and the other way round for A1.
CONSTRAINTS = (
    {"pin": "S", "related": "A0", "timing_type": "setup_falling", "captures": {0: 1, 1: 0},
     "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0},)},
    {"pin": "S", "related": "A0", "timing_type": "hold_falling", "captures": {0: 1, 1: 0},
     "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0},)},
    {"pin": "S", "related": "A1", "timing_type": "setup_falling", "captures": {0: 0, 1: 1},
     "start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0},)},
    {"pin": "S", "related": "A1", "timing_type": "hold_falling", "captures": {0: 0, 1: 1},
     "start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0},)},
)

# S has no arc, so its capacitance is taken with both clocks low and both masters holding
PIN_STATES = {"S": {"A0": 0, "A1": 0}}

# Input energy with X still. A clock moves while its enable is off and its falling edge leaves
# it off, or sets it behind the low clock. With the other enable set, the other clock is high, so
# that each state has a run of its own. S moves in each pair of clock levels with EN0 set.
CLEAR_BOTH = {"start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"S": 1}, {"A0": 0})}
PIN_POWER = (
    {"pin": "A0", "when": "!EN0&!EN1&!S", "start": CLEAR_BOTH["start"], "steps": CLEAR_BOTH["steps"] + ({"S": 0},)},
    {"pin": "A0", "when": "!EN0&!EN1&S", **CLEAR_BOTH},
    {"pin": "A0", "when": "!EN0&EN1", "start": SET_EN1["start"], "steps": SET_EN1["steps"] + ({"A1": 1},)},
    {"pin": "A1", "when": "!EN0&!EN1&!S", "start": CLEAR_BOTH["start"], "steps": CLEAR_BOTH["steps"] + ({"S": 0},)},
    {"pin": "A1", "when": "!EN0&!EN1&S", **CLEAR_BOTH},
    {"pin": "A1", "when": "EN0&!EN1", "start": SET_EN0["start"], "steps": SET_EN0["steps"] + ({"A0": 1},)},
    {"pin": "S", "when": "!A0&!A1", **SET_EN0},
    {"pin": "S", "when": "A0&!A1", "start": SET_EN0["start"], "steps": SET_EN0["steps"] + ({"A0": 1},)},
    {"pin": "S", "when": "!A0&A1", "start": SET_EN0["start"], "steps": SET_EN0["steps"] + ({"A1": 1},)},
    {"pin": "S", "when": "A0&A1", "start": SET_EN0["start"], "steps": SET_EN0["steps"] + ({"A0": 1, "A1": 1},)},
)

# Narrowest pulses of each clock that still move its enable, each the widest of its states, with
# X during the pulse and after it. A high pulse loads the master and shows at X only once the clock
# rises again after it. A low pulse passes the master to the slave and shows as the clock returns.
PULSE_WIDTHS = (
    {"pin": "A0", "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"S": 1}, {"A0": 0}, {"S": 0}),
     "then": ({"A0": 1},), "during": 0, "after": 1},
    {"pin": "A0", "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"A0": 0}, {"S": 1}),
     "then": ({"A0": 1},), "during": 1, "after": 0},
    {"pin": "A0", "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"S": 1}, {"A0": 0}, {"S": 0}, {"A0": 1}),
     "during": 0, "after": 1},
    {"pin": "A0", "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"A0": 0}, {"S": 1}, {"A0": 1}),
     "during": 0, "after": 0},
    {"pin": "A1", "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"S": 1}, {"A0": 0}),
     "then": ({"A1": 1},), "during": 0, "after": 1},
    {"pin": "A1", "start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0}, {"A1": 0}, {"S": 0}),
     "then": ({"A1": 1},), "during": 1, "after": 0},
    {"pin": "A1", "start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0}, {"S": 1}, {"A0": 0}, {"A1": 1}),
     "during": 0, "after": 1},
    {"pin": "A1", "start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0}, {"A1": 0}, {"S": 0}, {"A1": 1}),
     "during": 0, "after": 0},
)

# The cell switches only on falling clock edges, so it belongs in clock paths, placed by hand
DONT_USE = True

# Leakage states: every input state with each pair of enables that the cell reaches, never both set
ENABLES = ((0, 0), (1, 0), (0, 1))
LEAKAGE = tuple(
    ("&".join(name if level else f"!{name}" for name, level in zip(("A0", "A1", "S", "EN0", "EN1"),
                                                                    (a0, a1, s, en0, en1))),
     {"A0": a0, "A1": a1, "S": s, "EN0": en0, "EN1": en1, "X": (a0 & en0) | (a1 & en1)})
    for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1) for en0, en1 in ENABLES
)

# Kit counterpart with the arc from A0 shown against it, with EN0 set
KIT = {
    "cell": "sg13g2_mux2_1",
    "arcs": (("A0", "A0=0 A1=0 S=0 EN0=1 EN1=0 X=0", "A0=1 A1=0 S=0 EN0=1 EN1=0 X=1"),),
}


def corner_reach(gap_y, space):
    """Sideways distance that two boxes gap_y apart in y need for a space of M1.b at their corners."""
    if gap_y >= space:
        return 0.0
    return ceil_grid(math.sqrt(space ** 2 - max(gap_y, 0.0) ** 2))


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    half_contact = r.contact / 2
    half_gate = LENGTH / 2
    half_wire = r.metal1_width / 2
    half_pin = PIN_WIDTH / 2
    pad = r.poly_pad
    space = r.metal1_space
    pitch = r.metal1_width + space
    pad_reach = half_contact + r.metal1_endcap
    landing_across = r.via1 / 2 + r.metal1_over_via1
    landing_along = r.via1 / 2 + r.metal1_endcap_via1
    act_c = tech.rule("Act_c")

    # Plan the stage strip: the consensus column, SB, A1 over the PMOS only, A0, A1 over
    # the NMOS only, S, then the select inverter. Every diffusion is a contact pitch long,
    # so that each gate pad has a gap of its own.
    stage_gates = [LENGTH] * 7
    stage_contacted = [True] * 8
    stage = plan_fingers(0.0, stage_gates, stage_contacted, dogbone=False)
    output = plan_fingers(0.0, [LENGTH], [True, True], dogbone=False)

    # Centre both strips, one Activ space apart and far enough from each side for
    # Act.b and pSD.c at abutment
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    span = stage.right + r.activ_space + output.right
    left = on_grid((width - span) / 2)
    if left < margin - 1e-9:
        raise ValueError(f"CKMUX2_X1 needs {span + 2 * margin:.3f} um, more than {SITES} sites")
    stage = plan_fingers(left, stage_gates, stage_contacted, dogbone=False)
    output = plan_fingers(on_grid(stage.right + r.activ_space), [LENGTH], [True, True], dogbone=False)
    c = stage.gate_centres
    d = stage.diffusion_centres
    zg = output.gate_centres[0]
    rail_out, x_out = output.diffusion_centres

    # Place device rows, each Activ NW.d below the NWell or NW.c inside it
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    n_top = n_bottom + STAGE_N
    p_bottom = p_top - STAGE_P
    if row.NWELL_BOTTOM - (n_bottom + max(STAGE_N, SELECT_N, OUTPUT_N)) < tech.rule("NW_d") - 1e-9:
        raise ValueError("CKMUX2_X1 NMOS Activ comes closer than NW.d to the NWell")
    if p_top - max(STAGE_P, SELECT_P, OUTPUT_P) - row.NWELL_BOTTOM < r.nwell_over_pactiv - 1e-9:
        raise ValueError("CKMUX2_X1 PMOS Activ reaches closer than NW.c to the NWell edge")

    # Draw Activ: the consensus column and the select inverter are shorter than the stage
    consensus_step = c[1] - half_gate - act_c
    select_step = c[5] + half_gate + act_c
    canvas.box("Activ", stage.left, n_bottom, consensus_step, n_bottom + CONSENSUS_N)
    canvas.box("Activ", consensus_step, n_bottom, select_step, n_top)
    canvas.box("Activ", select_step, n_bottom, stage.right, n_bottom + SELECT_N)
    canvas.box("Activ", stage.left, p_top - CONSENSUS_P, consensus_step, p_top)
    canvas.box("Activ", consensus_step, p_bottom, select_step, p_top)
    canvas.box("Activ", select_step, p_top - SELECT_P, stage.right, p_top)
    canvas.box("Activ", output.left, n_bottom, output.right, n_bottom + OUTPUT_N)
    canvas.box("Activ", output.left, p_top - OUTPUT_P, output.right, p_top)

    # Fix the Metal1 rows from the rails inwards. Over the SB column they hold, one space
    # apart, the n0 link, A1, the SB landing, A0 and the p1 link. The A1 and A0 pins are
    # wider over the data columns, where the gate pads sit between them.
    supply_n = n_bottom + r.activ_over_contact + half_contact
    supply_p = p_top - r.activ_over_contact - half_contact
    link_n = supply_n + pad_reach + space + half_wire
    a1_y = link_n + pitch
    sb_y = a1_y + half_wire + space + landing_across
    a0_y = sb_y + landing_across + space + half_wire
    link_p = a0_y + pitch
    high_p = supply_p - pad_reach - space - half_wire
    pad_y = a1_y + half_wire + space + half_contact
    a1_bottom = a1_y + half_wire - PIN_WIDTH
    z_top = a1_bottom - space
    z_y = z_top - half_wire
    s_y = a0_y - half_pin - space - half_pin

    # Draw full gates: SB, A0, S, the select inverter and the output inverter
    for centre in (c[1], c[3], c[5], c[6], zg):
        gate(canvas, centre, LENGTH, n_bottom, p_top)

    # Draw the consensus column: A1C rises from the NMOS and A0C comes down from the
    # PMOS, each to a pad over the end of the strip
    canvas.box("GatPoly", c[0] - half_gate, n_bottom - r.poly_endcap, c[0] + half_gate, a1_y)
    a1c_x = poly_contact(canvas, c[0], a1_y, pad_left=c[0] + half_gate - pad)
    canvas.box("GatPoly", c[0] - half_gate, a0_y, c[0] + half_gate, p_top + r.poly_endcap)
    a0c_x = poly_contact(canvas, c[0], a0_y, pad_left=c[0] + half_gate - pad)

    # Draw A1 over the PMOS and over the NMOS, each ending at its pad in the channel
    canvas.box("GatPoly", c[2] - half_gate, pad_y, c[2] + half_gate, p_top + r.poly_endcap)
    a1p_x = poly_contact(canvas, c[2], pad_y, pad_left=c[2] - half_gate)
    canvas.box("GatPoly", c[4] - half_gate, n_bottom - r.poly_endcap, c[4] + half_gate, pad_y)
    a1n_x = poly_contact(canvas, c[4], pad_y, pad_left=c[4] - half_gate)

    # Draw the SB and A0 pads, each in the gap to its right
    sb_x = poly_contact(canvas, c[1], sb_y, pad_left=c[1] - half_gate)
    a0_x = poly_contact(canvas, c[3], pad_y, pad_left=c[3] - half_gate)

    # Join S to the select inverter with a pad across the supply gap between them
    canvas.box("GatPoly", c[5] - half_gate, s_y - pad / 2, c[6] + half_gate, s_y + pad / 2)
    contact(canvas, d[6], s_y)

    # Connect sources to the rails
    for x in (d[1], d[6], rail_out):
        contact(canvas, x, supply_n)
        row.supply_contact(canvas, x, supply_n, to_top=False)
        contact(canvas, x, supply_p)
        row.supply_contact(canvas, x, supply_p, to_top=True)

    # Link n0 and p1 to the drains of the consensus devices at the left end
    contact(canvas, d[0], supply_n)
    contact(canvas, d[2], link_n)
    canvas.box("Metal1", d[0] - half_wire, supply_n - pad_reach, d[0] + half_wire, link_n + half_wire)
    canvas.box("Metal1", d[0] - half_wire, link_n - half_wire, d[2] + pad_reach, link_n + half_wire)
    contact(canvas, d[0], supply_p)
    contact(canvas, d[2], link_p)
    canvas.box("Metal1", d[0] - half_wire, link_p - half_wire, d[0] + half_wire, supply_p + pad_reach)
    canvas.box("Metal1", d[0] - half_wire, link_p - half_wire, d[2] + pad_reach, link_p + half_wire)

    # Draw A1: from the A1C pad under the SB landing to both A1 pads, with the pin
    # between them under the gate pads, one corner space past the n0 link
    canvas.box("Metal1", a1c_x - pad_reach, a1_y - half_wire, a1n_x + half_wire, a1_y + half_wire)
    for x in (a1p_x, a1n_x):
        canvas.box("Metal1", x - pad_reach, pad_y - half_contact, x + pad_reach, pad_y + half_contact)
        canvas.box("Metal1", x - half_wire, a1_y - half_wire, x + half_wire, pad_y)
    a1_left = max(a1p_x - half_wire, d[2] + pad_reach + corner_reach(a1_bottom - (link_n + half_wire), space))
    a1_box = (a1_left, a1_bottom, a1n_x + half_wire, a1_y + half_wire)

    # Draw A0: from the A0C pad over the SB landing to the A0 pad, with the pin over the
    # gate pads from one corner space past the p1 contact
    canvas.box("Metal1", a0c_x - pad_reach, a0_y - half_wire, a0_x + half_wire, a0_y + half_wire)
    canvas.box("Metal1", a0_x - pad_reach, pad_y - half_contact, a0_x + pad_reach, pad_y + half_contact)
    canvas.box("Metal1", a0_x - half_wire, pad_y, a0_x + half_wire, a0_y)
    a0_left = d[2] + pad_reach + corner_reach(link_p - half_contact - (a0_y + half_pin), space)
    a0_box = (a0_left, a0_y - half_pin, a1n_x + pad_reach, a0_y + half_pin)

    # Draw the output inverter's drains and its gate pad one space from X
    output_n = contact_column(canvas, x_out, n_bottom, n_bottom + OUTPUT_N)
    output_p = contact_column(canvas, x_out, p_top - OUTPUT_P, p_top)
    x_half = OUTPUT_WIDTH / 2
    x_box = (x_out - x_half, output_n[0] - pad_reach, x_out + x_half, output_p[-1] + pad_reach)
    zg_x = x_box[0] - space - half_wire
    poly_contact(canvas, zg, s_y, pad_left=zg_x - pad / 2)

    # Draw Z: the NMOS drain runs under the A1 pin, rises clear of the rail contact at
    # the select inverter, and reaches the output gate pad beside X. The PMOS drain joins
    # it on Metal2, since A1 and A0 cross its column on Metal1.
    contact(canvas, d[4], z_y)
    z_via_y = z_top - landing_across
    canvas.box("Metal1", d[3] - landing_along, z_y - half_wire, c[5], z_top)
    canvas.box("Metal1", c[5] - r.metal1_width, z_y - half_wire, c[5], link_n + half_wire)
    canvas.box("Metal1", c[5] - r.metal1_width, link_n - half_wire, zg_x + half_wire, link_n + half_wire)
    canvas.box("Metal1", zg_x - half_wire, link_n - half_wire, zg_x + half_wire, s_y + pad_reach)
    contact(canvas, d[3], high_p)
    canvas.box("Metal1", d[3] - pad_reach, a0_y + half_pin + space, d[3] + pad_reach, high_p + landing_across)
    z_low = via1(canvas, d[3], z_via_y, across=True)
    z_high = via1(canvas, d[3], high_p, across=True)
    canvas.box("Metal2", z_low[0], z_low[1], z_high[2], z_high[3])

    # Draw SB: the select inverter's drains join on Metal2 across the Z track. SB runs back
    # over the PMOS, next to the rail over the data columns, and a Metal2 drop crosses the
    # p1 link and A0 into a landing under the SB pad.
    contact(canvas, d[7], supply_n)
    contact(canvas, d[7], high_p)
    sb_n = via1(canvas, d[7], supply_n, across=True)
    sb_p = via1(canvas, d[7], high_p, across=True)
    canvas.box("Metal2", sb_n[0], sb_n[1], sb_p[2], sb_p[3])
    canvas.box("Metal1", d[7] - landing_along, supply_n + landing_across - minimum_length(2 * landing_along),
               d[7] + landing_along, supply_n + landing_across)
    top_x = d[1] + half_wire + space + landing_along
    canvas.box("Metal1", d[5] - half_wire, high_p - half_wire, d[7] + landing_along, high_p + half_wire)
    canvas.box("Metal1", d[5] - half_wire, high_p - half_wire, d[5] + half_wire, supply_p + half_wire)
    canvas.box("Metal1", top_x - landing_along, supply_p - half_wire, d[5] + half_wire, supply_p + half_wire)
    drop_high = via1(canvas, top_x, supply_p, across=True)
    drop_low = via1(canvas, sb_x, sb_y, across=True)
    canvas.box("Metal2", min(drop_low[0], drop_high[0]), drop_low[1],
               max(drop_low[2], drop_high[2]), drop_high[3])
    canvas.box("Metal1", sb_x + landing_along - minimum_length(2 * landing_across), sb_y - landing_across,
               sb_x + landing_along, sb_y + landing_across)

    # Draw S: the pin over the supply gap, from one space past the A1 pad to one space short of Z
    s_box = (a1n_x + pad_reach + space, s_y - half_pin, zg_x - half_wire - space, s_y + half_pin)

    # Check pin lengths
    for name, box in (("A0", a0_box), ("A1", a1_box), ("S", s_box)):
        if box[2] - box[0] < PIN_LENGTH - 1e-9:
            raise ValueError(f"CKMUX2_X1 {name} pin is shorter than {PIN_LENGTH} um")

    # Mark pins
    for name, box in (("A0", a0_box), ("A1", a1_box), ("S", s_box), ("X", x_box)):
        canvas.box("Metal1", *box)
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
