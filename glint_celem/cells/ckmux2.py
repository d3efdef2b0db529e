"""CKMUX2_X1 hazard-free clock multiplexer"""

import math

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.cells.ckg import minimum_length
from glint_celem.layout import rules
from glint_celem.primitives.devices import (
    ceil_grid, contact, contact_column, gate, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "CKMUX2_X1"
TITLE = "hazard-free clock multiplexer"
SUMMARY = "X = S ? A1 : A0"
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

# Logic for the characteriser and Liberty: X = S ? A1 : A0, with no state
INPUTS = ("A0", "A1", "S")
OUTPUT = "X"
FUNCTION = "(S&A1) | (!S&A0)"

# Timing arcs by output edge, each side state given by the input levels just before the edge.
# A data arc has S at the level that selects the pin and the other data pin at either level.
# S is non_unate. X rises on S rising with A1 high and A0 low, or on S falling with A0 high
# and A1 low, and falls on the other two. The default group keeps each edge's slowest side
# state, and side states that differ get groups of their own.
ARCS = (
    {"pin": "A0", "sense": "positive_unate",
     "rise": ({"start": {"A0": 0, "A1": 0, "S": 0}}, {"start": {"A0": 0, "A1": 1, "S": 0}}),
     "fall": ({"start": {"A0": 1, "A1": 0, "S": 0}}, {"start": {"A0": 1, "A1": 1, "S": 0}})},
    {"pin": "A1", "sense": "positive_unate",
     "rise": ({"start": {"A0": 0, "A1": 0, "S": 1}}, {"start": {"A0": 1, "A1": 0, "S": 1}}),
     "fall": ({"start": {"A0": 0, "A1": 1, "S": 1}}, {"start": {"A0": 1, "A1": 1, "S": 1}})},
    {"pin": "S", "sense": "non_unate",
     "rise": ({"start": {"A0": 0, "A1": 1, "S": 0}}, {"start": {"A0": 1, "A1": 0, "S": 1}}),
     "fall": ({"start": {"A0": 1, "A1": 0, "S": 0}}, {"start": {"A0": 0, "A1": 1, "S": 1}})},
)

# Input energy with X still: a data pin while the other is selected, S while A0 and A1 agree
PIN_POWER = (
    {"pin": "A0", "when": "!A1&S", "start": {"A0": 0, "A1": 0, "S": 1}},
    {"pin": "A0", "when": "A1&S", "start": {"A0": 0, "A1": 1, "S": 1}},
    {"pin": "A1", "when": "!A0&!S", "start": {"A0": 0, "A1": 0, "S": 0}},
    {"pin": "A1", "when": "A0&!S", "start": {"A0": 1, "A1": 0, "S": 0}},
    {"pin": "S", "when": "!A0&!A1", "start": {"A0": 0, "A1": 0, "S": 0}},
    {"pin": "S", "when": "A0&A1", "start": {"A0": 1, "A1": 1, "S": 0}},
)

# A synthesis tool would take the cell for data multiplexers, so it reaches a netlist by instantiation only
DONT_USE = True

# Leakage states, every input state
LEAKAGE = (
    ("!A0&!A1&!S", {"A0": 0, "A1": 0, "S": 0, "X": 0}),
    ("!A0&!A1&S", {"A0": 0, "A1": 0, "S": 1, "X": 0}),
    ("!A0&A1&!S", {"A0": 0, "A1": 1, "S": 0, "X": 0}),
    ("!A0&A1&S", {"A0": 0, "A1": 1, "S": 1, "X": 1}),
    ("A0&!A1&!S", {"A0": 1, "A1": 0, "S": 0, "X": 1}),
    ("A0&!A1&S", {"A0": 1, "A1": 0, "S": 1, "X": 0}),
    ("A0&A1&!S", {"A0": 1, "A1": 1, "S": 0, "X": 1}),
    ("A0&A1&S", {"A0": 1, "A1": 1, "S": 1, "X": 1}),
)

# Kit counterpart with the arcs shown against it
KIT = {
    "cell": "sg13g2_mux2_1",
    "arcs": (("A0", "A0=0 A1=0 S=0 X=0", "A0=1 A1=0 S=0 X=1"),
             ("S", "A0=0 A1=1 S=0 X=0", "A0=0 A1=1 S=1 X=1")),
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
