"""C2_X1 Muller C-element"""

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.layout import rules
from glint_celem.primitives.devices import (
    ceil_grid, contact, contact_column, gate, metal_pad, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "C2_X1"
TITLE = "Muller C-element"
SUMMARY = "Y = AB + Y(A+B)"
SITES = 8
PINS = {"A": "input", "B": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um
MAJORITY_N = 0.95
MAJORITY_P = 0.69
OUTPUT_N = 0.74
OUTPUT_P = 1.12
LENGTH = 0.13
PIN_WIDTH = 0.22
OUTPUT_WIDTH = 0.26

# Logic for the characteriser and Liberty, where IQ holds while A and B differ
INPUTS = ("A", "B")
OUTPUT = "Y"
STATETABLE = {
    "inputs": "A B",
    "node": "IQ",
    "rows": ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"),
}
STATE_FUNCTION = "IQ"

# Timing arcs by output edge. Each side state starts from input levels that force
# the opposite stored output, moves the other input to the level that lets Y switch,
# and then switches the pin.
ARCS = (
    {"pin": "A", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0}, "side": {"B": 1}},),
     "fall": ({"start": {"A": 1, "B": 1}, "side": {"B": 0}},)},
    {"pin": "B", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0}, "side": {"A": 1}},),
     "fall": ({"start": {"A": 1, "B": 1}, "side": {"A": 0}},)},
)

# Input energy in the states that keep Y still, A and B each moving away and back
PIN_POWER = (
    {"pin": "A", "when": "!B&!Y", "start": {"A": 0, "B": 0}},
    {"pin": "A", "when": "B&Y", "start": {"A": 1, "B": 1}},
    {"pin": "B", "when": "!A&!Y", "start": {"A": 0, "B": 0}},
    {"pin": "B", "when": "A&Y", "start": {"A": 1, "B": 1}},
)

# Leakage states, every input state and each held output, with their Liberty condition
LEAKAGE = (
    ("!A&!B", {"A": 0, "B": 0, "Y": 0}),
    ("A&B", {"A": 1, "B": 1, "Y": 1}),
    ("!A&B&!Y", {"A": 0, "B": 1, "Y": 0}),
    ("!A&B&Y", {"A": 0, "B": 1, "Y": 1}),
    ("A&!B&!Y", {"A": 1, "B": 0, "Y": 0}),
    ("A&!B&Y", {"A": 1, "B": 0, "Y": 1}),
)

# Nearest kit counterpart, a C-element built from kit gates, and the arc shown against it
KIT = {
    "loop": ("sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"),
    "arcs": (("A", "A=0 B=1 Y=0", "A=1 B=0 Y=1"),),
}


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    half_contact = r.contact / 2
    pad = r.poly_pad
    cap = r.metal1_endcap

    # Plan gate columns: B A Y A B, then the output inverter
    gates = [LENGTH] * 6
    contacted = [True, True, True, True, False, True, True]
    probe = plan_fingers(0.0, gates, contacted, dogbone=False)

    # Widen the shared source between B and the inverter so that the X stub pad,
    # the B pad and the inverter's taller Activ keep their spacings
    c5_to_pad = LENGTH / 2 + r.poly_space + pad / 2
    pad_to_c6 = (OUTPUT_WIDTH / 2 + r.metal1_space + half_contact + cap) - (LENGTH / 2 + r.contact_to_gate + half_contact)
    b_pad_reach = pad - LENGTH / 2
    b_contact_reach = pad - LENGTH / 2 - r.poly_over_contact
    step_reach = max(b_pad_reach + r.poly_to_activ, b_contact_reach + r.poly_contact_to_activ)
    c5_to_c6 = max(c5_to_pad + pad_to_c6, step_reach + tech.rule("Act_c") + LENGTH / 2)
    widen = c5_to_c6 - (probe.gate_centres[5] - probe.gate_centres[4])
    extra = [0.0] * 7
    extra[5] = max(0.0, widen)
    span = plan_fingers(0.0, gates, contacted, dogbone=False, extra=extra)
    left = on_grid((width - span.right) / 2)
    plan = plan_fingers(left, gates, contacted, dogbone=False, extra=extra)
    d = plan.diffusion_centres
    c = plan.gate_centres

    # Place device rows
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    n_major_top = n_bottom + MAJORITY_N
    n_output_top = n_bottom + OUTPUT_N
    p_major_bottom = p_top - MAJORITY_P
    p_output_bottom = p_top - OUTPUT_P
    x_pad = c[4] + c5_to_pad
    step = c[5] - LENGTH / 2 - tech.rule("Act_c")

    # Draw Activ with the step to the output inverter
    canvas.box("Activ", plan.left, n_bottom, step, n_major_top)
    canvas.box("Activ", step, n_bottom, plan.right, n_output_top)
    canvas.box("Activ", plan.left, p_major_bottom, step, p_top)
    canvas.box("Activ", step, p_output_bottom, plan.right, p_top)

    # Draw gates
    for centre in c:
        gate(canvas, centre, LENGTH, n_bottom, p_top)

    # Fix the supply contacts and the straps from the rules
    supply_n = n_bottom + r.activ_over_contact + half_contact
    supply_p = p_top - r.activ_over_contact - half_contact
    strap_n_bottom = supply_n + half_contact + cap + r.metal1_space
    strap_n_top = strap_n_bottom + r.metal1_width
    strap_p_top = supply_p - half_contact - cap - r.metal1_space
    strap_p_bottom = strap_p_top - r.metal1_width
    signal_n = (strap_n_bottom + strap_n_top) / 2
    signal_p = (strap_p_bottom + strap_p_top) / 2
    if (signal_n + half_contact + r.activ_over_contact > n_major_top + 1e-9
            or signal_p - half_contact - r.activ_over_contact < p_major_bottom - 1e-9):
        raise ValueError("C2_X1 majority devices are too narrow for contacts on the straps")

    # Stack the A, Y and B tracks from the top of the NMOS majority row
    gate_pad_clearance = max(r.poly_to_activ + pad / 2, r.poly_contact_to_activ + half_contact)
    via_landing = r.via1 / 2 + r.metal1_endcap_via1
    a_y = max(strap_n_top + r.metal1_space + PIN_WIDTH / 2,
              signal_n + via_landing + r.metal1_space + PIN_WIDTH / 2,
              n_major_top + gate_pad_clearance)
    a_bottom = a_y - PIN_WIDTH / 2
    a_top = a_y + PIN_WIDTH / 2
    x_contact_y = max(n_major_top, n_output_top) + r.poly_contact_to_activ + half_contact
    y_bottom = max(a_top, x_contact_y + half_contact) + r.metal1_space
    y_top = y_bottom + r.metal1_width
    b_bottom = y_top + r.metal1_space
    b_top = b_bottom + PIN_WIDTH
    b_y = (b_bottom + b_top) / 2
    y_y = (y_bottom + y_top) / 2
    if b_top + r.metal1_space > strap_p_bottom + 1e-9:
        raise ValueError("C2_X1 channel tracks do not fit between the straps")
    if b_y + gate_pad_clearance > p_major_bottom + 1e-9:
        raise ValueError("C2_X1 B pads reach the PMOS majority row")

    # Connect sources to the rails
    for x in (d[1], d[5]):
        contact(canvas, x, supply_n)
        row.supply_contact(canvas, x, supply_n, to_top=False)
        contact(canvas, x, supply_p)
        row.supply_contact(canvas, x, supply_p, to_top=True)

    # Strap n2 and p2 across the parallel pair. The straps reach one end cap past the outer
    # contacts, so that the contacts need no end caps above or below them.
    for x in (d[0], d[2]):
        contact(canvas, x, signal_n)
        contact(canvas, x, signal_p)
    canvas.box("Metal1", d[0] - half_contact - cap, strap_n_bottom, d[2] + half_contact + cap, strap_n_top)
    canvas.box("Metal1", d[0] - half_contact - cap, strap_p_bottom, d[2] + half_contact + cap, strap_p_top)

    # Join X of both networks on Metal2, since Metal1 is full in the channel. The upper
    # contact sits in the PMOS row above the B pin, and its landing grows to the Metal1 minimum area.
    landing_bottom = b_top + r.metal1_space
    x_upper = max(landing_bottom + via_landing, p_major_bottom + r.activ_over_contact + half_contact)
    landing_top = max(x_upper + via_landing, landing_bottom + ceil_grid(tech.rule("M1_d") / OUTPUT_WIDTH))
    contact(canvas, d[3], signal_n)
    contact(canvas, d[3], x_upper)
    low = via1(canvas, d[3], signal_n)
    high = via1(canvas, d[3], x_upper)
    canvas.box("Metal1", d[3] - OUTPUT_WIDTH / 2, landing_bottom, d[3] + OUTPUT_WIDTH / 2, landing_top)
    canvas.box("Metal2", low[0], low[1], high[2], high[3])

    # Take X to the output inverter gate through a poly stub
    canvas.box("Metal1", d[3] - half_contact, strap_n_bottom, x_pad + half_contact, strap_n_top)
    canvas.box("Metal1", x_pad - half_contact, strap_n_bottom, x_pad + half_contact, x_contact_y + half_contact)
    poly_contact(canvas, x_pad, x_contact_y)
    canvas.box("GatPoly", x_pad, x_contact_y - pad / 2, c[5] + LENGTH / 2, x_contact_y + pad / 2)
    metal_pad(canvas, x_pad, x_contact_y)

    # Draw inputs: pads shifted away from the close neighbours
    b_left = poly_contact(canvas, c[0], b_y)
    a_left = poly_contact(canvas, c[1], a_y, pad_left=c[1] + LENGTH / 2 - pad)
    y_feedback = poly_contact(canvas, c[2], y_y, pad_left=c[2] + LENGTH / 2 - pad)
    a_right = poly_contact(canvas, c[3], a_y, pad_left=c[3] + LENGTH / 2 - pad)
    b_right = poly_contact(canvas, c[4], b_y, pad_left=c[4] - LENGTH / 2)
    a_box = (a_left - half_contact - cap, a_bottom, a_right + half_contact + cap, a_top)
    b_box = (b_left - half_contact - cap, b_bottom, b_right + half_contact + cap, b_top)
    canvas.box("Metal1", *a_box)
    canvas.box("Metal1", *b_box)

    # Draw output: inverter drain column and the feedback line
    output_n = contact_column(canvas, d[6], n_bottom, n_output_top)
    output_p = contact_column(canvas, d[6], p_output_bottom, p_top)
    y_half = OUTPUT_WIDTH / 2
    y_box = (d[6] - y_half, output_n[0] - half_contact - cap, d[6] + y_half, output_p[-1] + half_contact + cap)
    canvas.box("Metal1", *y_box)
    canvas.box("Metal1", y_feedback - half_contact - cap, y_bottom, d[6], y_top)

    # Mark pins
    for name, box in (("A", a_box), ("B", b_box), ("Y", y_box)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
