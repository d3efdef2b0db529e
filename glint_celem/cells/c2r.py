"""C2R_X1 Muller C-element with active-low reset"""

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.layout import rules
from glint_celem.primitives.devices import (
    contact, contact_column, gate, metal_pad, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "C2R_X1"
TITLE = "Muller C-element with active-low reset"
SUMMARY = "Y = AB + Y(A+B) while RN is high, 0 while RN is low"
SITES = 9
PINS = {"A": "input", "B": "input", "RN": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um. The reset NMOS foots the whole
# pull-down, so it takes the tallest Activ that keeps Cnt.e and Gat.d to the RN pad
# on the A track. The reset PMOS only charges X while the foot is off, so it takes
# 0.30 um, the narrowest Activ that holds a contact without a dogbone.
MAJORITY_N = 0.50
MAJORITY_P = 0.75
OUTPUT_N = 0.74
OUTPUT_P = 1.12
RESET_N = 0.69
RESET_P = 0.30
LENGTH = 0.13
PIN_WIDTH = 0.22
OUTPUT_WIDTH = 0.22

# Metal1 that an input pin offers along its Via1 row, the least length at which an on-track
# Via1 fits at all seven Metal2 track offsets when the pin's left edge is placed for it
PIN_LENGTH = 0.57

# Logic for the characteriser and Liberty. RN low clears IQ. With RN high, IQ
# follows A and B where they agree and holds while they differ.
INPUTS = ("A", "B", "RN")
OUTPUT = "Y"
STATETABLE = {
    "inputs": "A B RN",
    "node": "IQ",
    "rows": ("- - L : - : L", "L L H : - : L", "H H H : - : H", "L H H : - : N", "H L H : - : N"),
}
STATE_FUNCTION = "IQ"

# X, the majority stage's output, carries the inverse of IQ, so the leakage runs start it there
STATE_NETS = {"X": "!IQ"}

# Timing arcs by output edge. The A and B arcs are those of C2_X1 with RN high.
# The clear arc starts from each state that stores a high Y, and the slowest is kept.
# Y also rises when RN is released while A and B are high, which is the rising arc.
ARCS = (
    {"pin": "A", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0, "RN": 1}, "side": {"B": 1}},),
     "fall": ({"start": {"A": 1, "B": 1, "RN": 1}, "side": {"B": 0}},)},
    {"pin": "B", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0, "RN": 1}, "side": {"A": 1}},),
     "fall": ({"start": {"A": 1, "B": 1, "RN": 1}, "side": {"A": 0}},)},
    {"pin": "RN", "sense": "positive_unate", "timing_type": "clear",
     "fall": ({"start": {"A": 1, "B": 1, "RN": 1}},
              {"start": {"A": 1, "B": 1, "RN": 1}, "side": {"A": 0}},
              {"start": {"A": 1, "B": 1, "RN": 1}, "side": {"B": 0}})},
    {"pin": "RN", "sense": "positive_unate", "timing_type": "combinational_rise",
     "rise": ({"start": {"A": 1, "B": 1, "RN": 0}},)},
)

# Input energy in the states that keep Y still. A and B see Y held by the majority stage or
# cleared by RN, and RN moves while A and B cannot raise Y on its release.
PIN_POWER = (
    {"pin": "A", "when": "!B&!Y", "start": {"A": 0, "B": 0, "RN": 1}},
    {"pin": "A", "when": "B&RN&Y", "start": {"A": 1, "B": 1, "RN": 1}},
    {"pin": "A", "when": "B&!RN", "start": {"A": 0, "B": 1, "RN": 0}},
    {"pin": "B", "when": "!A&!Y", "start": {"A": 0, "B": 0, "RN": 1}},
    {"pin": "B", "when": "A&RN&Y", "start": {"A": 1, "B": 1, "RN": 1}},
    {"pin": "B", "when": "A&!RN", "start": {"A": 1, "B": 0, "RN": 0}},
    {"pin": "RN", "when": "!A&!B", "start": {"A": 0, "B": 0, "RN": 1}},
    {"pin": "RN", "when": "A&!B&!Y", "start": {"A": 0, "B": 0, "RN": 1}, "steps": ({"A": 1},)},
    {"pin": "RN", "when": "!A&B&!Y", "start": {"A": 0, "B": 0, "RN": 1}, "steps": ({"B": 1},)},
)

# Leakage states, every input state and each held output, with their Liberty condition
LEAKAGE = (
    ("!A&!B&!RN", {"A": 0, "B": 0, "RN": 0, "Y": 0}),
    ("!A&B&!RN", {"A": 0, "B": 1, "RN": 0, "Y": 0}),
    ("A&!B&!RN", {"A": 1, "B": 0, "RN": 0, "Y": 0}),
    ("A&B&!RN", {"A": 1, "B": 1, "RN": 0, "Y": 0}),
    ("!A&!B&RN", {"A": 0, "B": 0, "RN": 1, "Y": 0}),
    ("A&B&RN", {"A": 1, "B": 1, "RN": 1, "Y": 1}),
    ("!A&B&RN&!Y", {"A": 0, "B": 1, "RN": 1, "Y": 0}),
    ("!A&B&RN&Y", {"A": 0, "B": 1, "RN": 1, "Y": 1}),
    ("A&!B&RN&!Y", {"A": 1, "B": 0, "RN": 1, "Y": 0}),
    ("A&!B&RN&Y", {"A": 1, "B": 0, "RN": 1, "Y": 1}),
)

# Nearest kit counterpart, a C-element with reset built from kit gates, and the arcs shown
# against it. The clear arc from RN has a falling edge only, so its rising state is None.
KIT = {
    "loop": ("sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_a21oi_1", "sg13g2_inv_1"),
    "arcs": (("A", "A=0 B=1 RN=1 Y=0", "A=1 B=0 RN=1 Y=1"),
             ("RN", None, "A=1 B=1 RN=1 Y=1")),
}


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    half_contact = r.contact / 2
    half_gate = LENGTH / 2
    pad = r.poly_pad
    cap = r.metal1_endcap
    pad_reach = half_contact + cap
    act_c = tech.rule("Act_c")

    # Plan gate columns: B A Y B A, then RN and the output inverter. The series
    # pair puts B next to X, the mirror of C2_X1, so that the A pad sits on the
    # A track beside RN, clear of the bent reset gate.
    gates = [LENGTH] * 7
    contacted = [True, True, True, True, False, True, True, True]
    probe = plan_fingers(0.0, gates, contacted, dogbone=False)
    pitch = probe.gate_centres[6] - probe.gate_centres[5]

    # Space A and RN for the reset PMOS finger under the PMOS row, whose gate
    # bends off the RN column, and for a full-length RN pin between the A pad and X
    finger_span = half_gate + r.poly_space + r.poly_endcap + RESET_P + r.poly_to_activ + half_gate
    c5_to_pad = half_gate + r.poly_space + pad / 2
    a_pad_reach = pad / 2 - half_gate + pad_reach
    pin_span = a_pad_reach + 2 * r.metal1_space + PIN_LENGTH + pad_reach - c5_to_pad
    c4_to_c5 = max(pitch, finger_span, pin_span)

    # Space RN and the inverter for the X stub pad beside the output column
    pad_to_c6 = (OUTPUT_WIDTH / 2 + r.metal1_space + pad_reach) - (half_gate + r.contact_to_gate + half_contact)
    c5_to_c6 = max(pitch, c5_to_pad + pad_to_c6)

    # Widen the diffusions on either side of RN
    extra = [0.0] * 8
    extra[5] = c4_to_c5 - pitch
    extra[6] = c5_to_c6 - pitch
    span = plan_fingers(0.0, gates, contacted, dogbone=False, extra=extra)

    # Centre the strip, with Activ far enough from each side for Act.b and pSD.c at abutment
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    left = on_grid((width - span.right) / 2)
    if left < margin - 1e-9:
        raise ValueError(f"C2R_X1 needs {span.right + 2 * margin:.3f} um, more than {SITES} sites")
    plan = plan_fingers(left, gates, contacted, dogbone=False, extra=extra)
    d = plan.diffusion_centres
    c = plan.gate_centres

    # Place device rows. The foot strap runs along the VSS rail, so M1.e sets its
    # distance, and the NMOS row rises until its signal contacts clear the strap.
    foot_bottom = row.RAIL_WIDTH / 2 + tech.rule("M1_e")
    foot_top = foot_bottom + r.metal1_width
    n_bottom_lowest = foot_top + r.metal1_space + r.contact + r.activ_over_contact - MAJORITY_N
    n_bottom = max(row.nmos_bottom(), n_bottom_lowest)
    p_top = row.pmos_top()
    n_major_top = n_bottom + MAJORITY_N
    n_reset_top = n_bottom + RESET_N
    n_output_top = n_bottom + OUTPUT_N
    p_major_bottom = p_top - MAJORITY_P
    p_output_bottom = p_top - OUTPUT_P
    reset_step = c[5] - half_gate - act_c
    step = c[6] - half_gate - act_c

    # Place the reset PMOS finger: its gate runs along x just under the PMOS row
    reset_gate_top = p_major_bottom - r.poly_to_activ
    reset_gate_bottom = reset_gate_top - LENGTH
    finger_right = c[5] - half_gate - r.poly_to_activ
    finger_left = finger_right - RESET_P
    finger_x = (finger_left + finger_right) / 2
    finger_contact_y = reset_gate_bottom - r.contact_to_gate - half_contact
    finger_bottom = finger_contact_y - half_contact - r.activ_over_contact
    reset_gate_left = finger_left - r.poly_endcap
    if reset_gate_left < c[4] + half_gate + r.poly_space - 1e-9:
        raise ValueError("C2R_X1 reset gate is too close to the A column")

    # Draw Activ: the RN foot is taller than the majority stage
    canvas.box("Activ", plan.left, n_bottom, reset_step, n_major_top)
    canvas.box("Activ", reset_step, n_bottom, step, n_reset_top)
    canvas.box("Activ", step, n_bottom, plan.right, n_output_top)
    canvas.box("Activ", plan.left, p_major_bottom, step, p_top)
    canvas.box("Activ", step, p_output_bottom, plan.right, p_top)
    canvas.box("Activ", finger_left, finger_bottom, finger_right, p_major_bottom)

    # Lower the NWell under the finger by NW.c, below the row template's edge
    nwell_bottom = finger_bottom - r.nwell_over_pactiv
    if nwell_bottom - n_reset_top < tech.rule("NW_d") - 1e-9:
        raise ValueError("C2R_X1 NWell under the finger comes too close to the NMOS row")
    if finger_bottom - row.PSD_PMOS_BOTTOM < r.psd_over_activ - 1e-9:
        raise ValueError("C2R_X1 finger leaves the PMOS implant")
    canvas.box("NWell", finger_left - r.nwell_over_pactiv, nwell_bottom,
               finger_right + r.nwell_over_pactiv, row.NWELL_BOTTOM)

    # Draw gates; the RN column stops under the PMOS row and bends left over the finger
    for index in (0, 1, 2, 3, 4, 6):
        gate(canvas, c[index], LENGTH, n_bottom, p_top)
    canvas.box("GatPoly", c[5] - half_gate, n_bottom - r.poly_endcap, c[5] + half_gate, reset_gate_top)
    canvas.box("GatPoly", reset_gate_left, reset_gate_bottom, c[5] + half_gate, reset_gate_top)

    # Fix horizontal tracks from the rules
    supply_n = n_bottom + r.activ_over_contact + half_contact
    signal_n = n_major_top - r.activ_over_contact - half_contact
    supply_p = p_top - r.activ_over_contact - half_contact
    signal_p = p_major_bottom + r.activ_over_contact + half_contact
    x_via_n = foot_top + r.metal1_space + r.via1 / 2 + r.metal1_over_via1
    if signal_n - half_contact - foot_top < r.metal1_space - 1e-9:
        raise ValueError("C2R_X1 foot strap does not fit under the NMOS signal contacts")
    strap_n_bottom = supply_n + half_contact + cap + r.metal1_space
    strap_n_top = strap_n_bottom + r.metal1_width
    strap_p_top = supply_p - half_contact - cap - r.metal1_space
    strap_p_bottom = strap_p_top - r.metal1_width
    a_bottom = strap_n_top + r.metal1_space
    a_top = a_bottom + PIN_WIDTH
    a_y = (a_bottom + a_top) / 2
    x_contact_y = n_output_top + r.poly_contact_to_activ + half_contact
    y_bottom = max(a_top, x_contact_y + half_contact) + r.metal1_space
    y_top = y_bottom + r.metal1_width
    b_bottom = y_top + r.metal1_space
    b_top = b_bottom + PIN_WIDTH
    x_route_bottom = b_top + r.metal1_space
    x_route_top = x_route_bottom + r.metal1_width
    if b_top + r.metal1_space > strap_p_bottom + 1e-9:
        raise ValueError("C2R_X1 channel tracks do not fit between the straps")
    if finger_contact_y - half_contact < y_top + r.metal1_space - 1e-9:
        raise ValueError("C2R_X1 finger contact comes too close to the Y track")
    if a_y - half_contact - n_reset_top < r.poly_contact_to_activ - 1e-9:
        raise ValueError("C2R_X1 RN pad comes too close to the reset NMOS")
    if a_y - pad / 2 - n_reset_top < r.poly_to_activ - 1e-9:
        raise ValueError("C2R_X1 RN pad poly comes too close to the reset NMOS")
    b_y = (b_bottom + b_top) / 2
    y_y = (y_bottom + y_top) / 2

    # Connect the majority foot: both foot diffusions meet on a strap above VSS
    for x in (d[1], d[5]):
        contact(canvas, x, supply_n)
        canvas.box("Metal1", x - half_contact, foot_bottom, x + half_contact, supply_n + half_contact + cap)
    canvas.box("Metal1", d[1] - half_contact, foot_bottom, d[5] + half_contact, foot_top)

    # Connect sources to the rails
    contact(canvas, d[6], supply_n)
    row.supply_contact(canvas, d[6], supply_n, to_top=False)
    for x in (d[1], d[5]):
        contact(canvas, x, supply_p)
        row.supply_contact(canvas, x, supply_p, to_top=True)

    # Strap n2 and p2 across the parallel pair
    for x in (d[0], d[2]):
        contact(canvas, x, signal_n)
        canvas.box("Metal1", x - pad_reach, signal_n - half_contact, x + pad_reach, strap_n_top)
        contact(canvas, x, signal_p)
        canvas.box("Metal1", x - half_contact, signal_p - half_contact - cap, x + half_contact, strap_p_top)
    canvas.box("Metal1", d[0] - half_contact, strap_n_bottom, d[2] + half_contact, strap_n_top)
    canvas.box("Metal1", d[0] - half_contact, strap_p_bottom, d[2] + half_contact, strap_p_top)

    # Join X of both networks on Metal2; the lower Via1 turns its Metal1 end caps
    # sideways to stay clear of the foot strap
    contact(canvas, d[3], signal_n)
    contact(canvas, d[3], signal_p)
    low = via1(canvas, d[3], x_via_n, across=True)
    high = via1(canvas, d[3], signal_p)
    canvas.box("Metal1", d[3] - half_contact, x_via_n, d[3] + half_contact, strap_n_top)
    canvas.box("Metal2", low[0], low[1], high[2], high[3])

    # Take X over the B track to the finger's drain
    x_landing_top = signal_p + r.via1 / 2 + r.metal1_endcap_via1
    canvas.box("Metal1", d[3] - OUTPUT_WIDTH / 2, x_route_bottom, d[3] + OUTPUT_WIDTH / 2, x_landing_top)
    canvas.box("Metal1", d[3] - OUTPUT_WIDTH / 2, x_route_bottom, finger_x + half_contact, x_route_top)
    contact(canvas, finger_x, finger_contact_y)
    metal_pad(canvas, finger_x, finger_contact_y)
    canvas.box("Metal1", finger_x - half_contact, finger_contact_y - half_contact,
               finger_x + half_contact, x_route_top)

    # Take X to the output inverter gate through a poly stub
    x_pad = c[5] + c5_to_pad
    canvas.box("Metal1", d[3] - half_contact, strap_n_bottom, x_pad + half_contact, strap_n_top)
    canvas.box("Metal1", x_pad - half_contact, strap_n_bottom, x_pad + half_contact, x_contact_y + half_contact)
    poly_contact(canvas, x_pad, x_contact_y)
    canvas.box("GatPoly", x_pad, x_contact_y - pad / 2, c[6] + half_gate, x_contact_y + pad / 2)
    metal_pad(canvas, x_pad, x_contact_y)

    # Draw inputs: pads shifted away from the close neighbours
    b_left = poly_contact(canvas, c[0], b_y)
    a_left = poly_contact(canvas, c[1], a_y, pad_left=c[1] + half_gate - pad)
    y_feedback = poly_contact(canvas, c[2], y_y, pad_left=c[2] + half_gate - pad)
    b_right = poly_contact(canvas, c[3], b_y, pad_left=c[3] + half_gate - pad)
    a_right = poly_contact(canvas, c[4], a_y, pad_left=c[4] - half_gate)
    rn_centre = poly_contact(canvas, c[5], a_y, pad_left=c[5] + half_gate - pad)
    a_box = (a_left - pad_reach, a_bottom, a_right + pad_reach, a_top)
    b_box = (b_left - pad_reach, b_bottom, b_right + pad_reach, b_top)
    rn_box = (a_box[2] + r.metal1_space, a_bottom, x_pad - pad_reach - r.metal1_space, a_top)
    rn_inside = rn_box[0] <= rn_centre - pad_reach and rn_centre + pad_reach <= rn_box[2]
    if rn_box[2] - rn_box[0] < PIN_LENGTH - 1e-9 or not rn_inside:
        raise ValueError("C2R_X1 RN pin does not fit between the A pad and the X stub")
    canvas.box("Metal1", *a_box)
    canvas.box("Metal1", *b_box)
    canvas.box("Metal1", *rn_box)

    # Draw output: inverter drain column and the feedback line
    output_n = contact_column(canvas, d[7], n_bottom, n_output_top)
    output_p = contact_column(canvas, d[7], p_output_bottom, p_top)
    y_half = OUTPUT_WIDTH / 2
    y_box = (d[7] - y_half, output_n[0] - half_contact - cap, d[7] + y_half, output_p[-1] + half_contact + cap)
    canvas.box("Metal1", *y_box)
    canvas.box("Metal1", y_feedback - pad_reach, y_bottom, d[7], y_top)

    # Mark pins
    for name, box in (("A", a_box), ("B", b_box), ("RN", rn_box), ("Y", y_box)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
