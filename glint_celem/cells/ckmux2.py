"""CKMUX2_X1 hazard-free clock multiplexer"""

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.layout import rules
from glint_celem.primitives.devices import (
    contact, contact_column, gate, metal_pad, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "CKMUX2_X1"
TITLE = "hazard-free clock multiplexer"
SUMMARY = "X = S ? A1 : A0"
SITES = 11
PINS = {"A0": "input", "A1": "input", "S": "input", "X": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um, sized for equal rise and fall at X (see cdl/CKMUX2_X1.cdl).
# The output NMOS is as wide as the row allows. Its Activ ends NW.d below the NWell.
OUTPUT_N = 0.96
OUTPUT_P = 1.12
AOI_N = 0.57
AOI_P = 1.00
SELECT_N = 0.40
SELECT_P = 0.60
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


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    half_contact = r.contact / 2
    half_gate = LENGTH / 2
    half_pin = PIN_WIDTH / 2
    pad = r.poly_pad
    cap = r.metal1_endcap
    row_pitch = r.contact + r.metal1_space
    act_c = tech.rule("Act_c")

    # Plan gate columns: the output inverter on Z, the AOI222 on A0 A1 A1 S A0 SB,
    # then the select inverter on S. Every diffusion is contacted on the PMOS side.
    # The diffusion between SB and the select inverter holds a gap in the NMOS row,
    # between the Z drain of the AOI222 and the VSS source of the inverter.
    gates = [LENGTH] * 8
    contacted = [True] * 9
    pitch = LENGTH + r.contacted_diffusion
    split = LENGTH + 2 * r.end_diffusion + r.activ_space
    extra = [0.0] * 9
    extra[7] = split - pitch
    span = plan_fingers(0.0, gates, contacted, dogbone=False, extra=extra)

    # Centre the strip, with Activ far enough from each side for Act.b and pSD.c at abutment
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    left = on_grid((width - span.right) / 2)
    if left < margin - 1e-9:
        raise ValueError(f"CKMUX2_X1 needs {span.right + 2 * margin:.3f} um, more than {SITES} sites")
    plan = plan_fingers(left, gates, contacted, dogbone=False, extra=extra)
    d = plan.diffusion_centres
    c = plan.gate_centres
    z_drain = c[6] + half_gate + r.contact_to_gate + half_contact
    select_source = c[7] - half_gate - r.contact_to_gate - half_contact

    # Place device rows
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    n_output_top = n_bottom + OUTPUT_N
    n_aoi_top = n_bottom + AOI_N
    n_select_top = n_bottom + SELECT_N
    p_output_bottom = p_top - OUTPUT_P
    p_aoi_bottom = p_top - AOI_P
    p_select_bottom = p_top - SELECT_P

    # Draw Activ: steps to the taller inverters, and the gap in the NMOS row
    output_step = c[0] + half_gate + act_c
    select_step = c[7] - half_gate - act_c
    aoi_n_right = z_drain + half_contact + r.activ_over_contact
    select_n_left = select_source - half_contact - r.activ_over_contact
    canvas.box("Activ", plan.left, n_bottom, output_step, n_output_top)
    canvas.box("Activ", output_step, n_bottom, aoi_n_right, n_aoi_top)
    canvas.box("Activ", select_n_left, n_bottom, plan.right, n_select_top)
    canvas.box("Activ", plan.left, p_output_bottom, output_step, p_top)
    canvas.box("Activ", output_step, p_aoi_bottom, select_step, p_top)
    canvas.box("Activ", select_step, p_select_bottom, plan.right, p_top)

    # Draw gates
    for centre in c:
        gate(canvas, centre, LENGTH, n_bottom, p_top)

    # Fix the PMOS contact rows: q2 along the top, q1 below it, Z lowest
    supply_p = p_top - r.activ_over_contact - half_contact
    q1_row = supply_p - row_pitch
    z_row_p = q1_row - row_pitch
    if z_row_p - half_contact - r.activ_over_contact < p_aoi_bottom - 1e-9:
        raise ValueError("CKMUX2_X1 AOI222 PMOS is too narrow for three contact rows")

    # Fix the NMOS contact rows and the Z strap. The VSS contacts take their end caps
    # sideways, so that the strap can pass over them one space higher.
    supply_n = n_bottom + r.activ_over_contact + half_contact
    z_row_n = n_aoi_top - r.activ_over_contact - half_contact
    strap_bottom = supply_n + half_contact + r.metal1_space
    strap_top = strap_bottom + r.metal1_width
    strap_y = (strap_bottom + strap_top) / 2
    landing_across = r.via1 / 2 + r.metal1_over_via1
    landing_along = r.via1 / 2 + r.metal1_endcap_via1

    # Fix the channel tracks: A0 and SB low, A1 and S high, the Z landing above them.
    # Space the high row from the S pad on the select inverter, which takes its end
    # caps above and below and so stands out of the S track.
    low_y = max(strap_top, strap_y + landing_across) + r.metal1_space + half_pin
    high_y = low_y + half_pin + r.metal1_space + max(half_pin, half_contact + cap)
    z_landing_y = high_y + half_pin + r.metal1_space + landing_along
    if low_y - half_contact - n_aoi_top < r.poly_contact_to_activ - 1e-9:
        raise ValueError("CKMUX2_X1 low input pads come too close to the NMOS row")
    if p_aoi_bottom - high_y - half_contact < r.poly_contact_to_activ - 1e-9:
        raise ValueError("CKMUX2_X1 high input pads come too close to the PMOS row")
    if z_landing_y + landing_along > z_row_p + half_contact + 1e-9:
        raise ValueError("CKMUX2_X1 Z landing rises past the PMOS Z contact")

    # Connect sources to the rails
    for x in (d[1], d[5], select_source):
        contact(canvas, x, supply_n)
        metal_pad(canvas, x, supply_n)
        canvas.box("Metal1", x - half_contact, 0, x + half_contact, supply_n)
    for x in (d[1], z_drain, select_source):
        contact(canvas, x, supply_p)
        row.supply_contact(canvas, x, supply_p, to_top=True)

    # Strap q2 along the top row and q1 one row lower
    for x in (d[3], d[5]):
        contact(canvas, x, supply_p)
    canvas.box("Metal1", d[3] - half_contact - cap, supply_p - half_contact,
               d[5] + half_contact + cap, supply_p + half_contact)
    for x in (d[2], d[6]):
        contact(canvas, x, q1_row)
    canvas.box("Metal1", d[2] - half_contact - cap, q1_row - half_contact,
               d[6] + half_contact + cap, q1_row + half_contact)

    # Strap the Z drains of the NMOS row from the output inverter's gate pad to the SB drain
    zg_x = d[0] + OUTPUT_WIDTH / 2 + r.metal1_space + half_contact
    zg_y = n_output_top + r.poly_contact_to_activ + half_contact
    if zg_x + pad / 2 + r.poly_space > c[1] - half_gate + 1e-9:
        raise ValueError("CKMUX2_X1 Z gate pad comes too close to the A0 column")
    poly_contact(canvas, c[0], zg_y, pad_left=zg_x - pad / 2)
    metal_pad(canvas, zg_x, zg_y, horizontal=False)
    canvas.box("Metal1", zg_x - half_contact, strap_bottom, zg_x + half_contact, zg_y)
    canvas.box("Metal1", zg_x - half_contact, strap_bottom, z_drain + half_contact + cap, strap_top)
    for x in (d[3], z_drain):
        contact(canvas, x, z_row_n)
        canvas.box("Metal1", x - half_contact, z_row_n - half_contact - cap, x + half_contact, strap_top)

    # Join the PMOS Z drain to the strap on Metal2, since the A0 and S tracks cross its column
    contact(canvas, d[4], z_row_p)
    metal_pad(canvas, d[4], z_row_p)
    canvas.box("Metal1", d[4] - landing_across, z_landing_y, d[4] + landing_across, z_row_p)
    low = via1(canvas, d[4], strap_y, across=True)
    high = via1(canvas, d[4], z_landing_y)
    canvas.box("Metal2", low[0], low[1], high[2], high[3])

    # Draw A0: pads on both A0 columns, shifted away from their close neighbours
    a0_left = poly_contact(canvas, c[1], low_y, pad_left=c[1] - half_gate)
    a0_right = poly_contact(canvas, c[5], low_y, pad_left=c[5] + half_gate - pad)
    a0_box = (a0_left - half_contact - cap, low_y - half_pin, a0_right + half_contact + cap, low_y + half_pin)
    canvas.box("Metal1", *a0_box)

    # Draw A1: one poly bridge joins the two adjacent A1 columns
    canvas.box("GatPoly", c[2] - half_gate, high_y - pad / 2, c[3] + half_gate, high_y + pad / 2)
    contact(canvas, d[3], high_y)

    # Draw S: from the AOI222 column to the select inverter. The select pad ends
    # without a side cap, one space from the SB column, so it takes its caps above and below.
    s_left = poly_contact(canvas, c[4], high_y, pad_left=c[4] + half_gate - pad)
    s_right = poly_contact(canvas, c[7], high_y, pad_left=c[7] + half_gate - pad)
    s_box = (s_left - half_contact - cap, high_y - half_pin, s_right + half_contact, high_y + half_pin)
    canvas.box("Metal1", *s_box)
    canvas.box("Metal1", s_right - half_contact, high_y - half_contact - cap,
               s_right + half_contact, high_y + half_contact + cap)

    # Fit the A1 pin between the Z gate pad and the S track
    a1_box = (zg_x + half_contact + r.metal1_space, high_y - half_pin,
              s_box[0] - r.metal1_space, high_y + half_pin)
    if a1_box[2] - a1_box[0] < PIN_LENGTH - 1e-9:
        raise ValueError("CKMUX2_X1 A1 pin does not fit between the Z pad and the S track")
    if not (a1_box[0] <= d[3] - half_contact - cap and d[3] + half_contact + cap <= a1_box[2]):
        raise ValueError("CKMUX2_X1 A1 pin does not cover its contact")
    canvas.box("Metal1", *a1_box)

    # Draw SB: select inverter drains, then the low track to the SB column
    sb_n = contact_column(canvas, d[8], n_bottom, n_select_top)
    sb_p = contact_column(canvas, d[8], p_select_bottom, p_top)
    canvas.box("Metal1", d[8] - half_contact, sb_n[0] - half_contact - cap,
               d[8] + half_contact, sb_p[-1] + half_contact + cap)
    if s_right + half_contact + r.metal1_space > d[8] - half_contact + 1e-9:
        raise ValueError("CKMUX2_X1 S pad comes too close to the SB column")
    sb_pad = poly_contact(canvas, c[6], low_y, pad_left=c[6] - half_gate)
    canvas.box("Metal1", sb_pad - half_contact - cap, low_y - half_pin, d[8], low_y + half_pin)

    # Draw output: inverter drain column at the left edge
    output_n = contact_column(canvas, d[0], n_bottom, n_output_top)
    output_p = contact_column(canvas, d[0], p_output_bottom, p_top)
    x_half = OUTPUT_WIDTH / 2
    x_box = (d[0] - x_half, output_n[0] - half_contact - cap, d[0] + x_half, output_p[-1] + half_contact + cap)
    canvas.box("Metal1", *x_box)

    # Mark pins
    for name, box in (("A0", a0_box), ("A1", a1_box), ("S", s_box), ("X", x_box)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
