"""C3_X1 three-input Muller C-element"""

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.cells.ckg import minimum_length
from glint_celem.layout import rules
from glint_celem.primitives.devices import (
    contact, contact_column, gate, metal_pad, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "C3_X1"
TITLE = "three-input Muller C-element"
SUMMARY = "Y = ABC + Y(A+B+C)"
SITES = 9
PINS = {"A": "input", "B": "input", "C": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um (see cdl/C3_X1.cdl). The three-high stacks switch X on every edge of Y,
# so they are the widest devices of the majority stage. The hold branch, Y over A, B and C
# in parallel, only keeps X while the inputs disagree.
STACK_N = 0.75
STACK_P = 0.98
HOLD_N = 0.30
HOLD_P = 0.45
OUTPUT_N = 0.74
OUTPUT_P = 1.12
LENGTH = 0.13
PIN_WIDTH = 0.22
OUTPUT_WIDTH = 0.22

# Metal1 that an input pin offers along its Via1 row, the least length at which an on-track
# Via1 fits at all seven Metal2 track offsets when the pin's left edge is placed for it
PIN_LENGTH = 0.57

# Logic for the characteriser and Liberty, where IQ holds while A, B and C disagree
INPUTS = ("A", "B", "C")
OUTPUT = "Y"
STATETABLE = {
    "inputs": "A B C",
    "node": "IQ",
    "rows": (
        "L L L : - : L",
        "H H H : - : H",
        "L L H : - : N",
        "L H L : - : N",
        "L H H : - : N",
        "H L L : - : N",
        "H L H : - : N",
        "H H L : - : N",
    ),
}
STATE_FUNCTION = "IQ"

# X, the majority stage's output, carries the inverse of IQ, so the leakage runs start it there
STATE_NETS = {"X": "!IQ"}

# Timing arcs by output edge. Each side state starts from input levels that force the
# opposite stored output, moves the other two inputs together to the level that lets Y
# switch, and then switches the pin.
ARCS = (
    {"pin": "A", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0, "C": 0}, "side": {"B": 1, "C": 1}},),
     "fall": ({"start": {"A": 1, "B": 1, "C": 1}, "side": {"B": 0, "C": 0}},)},
    {"pin": "B", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0, "C": 0}, "side": {"A": 1, "C": 1}},),
     "fall": ({"start": {"A": 1, "B": 1, "C": 1}, "side": {"A": 0, "C": 0}},)},
    {"pin": "C", "sense": "positive_unate",
     "rise": ({"start": {"A": 0, "B": 0, "C": 0}, "side": {"A": 1, "B": 1}},),
     "fall": ({"start": {"A": 1, "B": 1, "C": 1}, "side": {"A": 0, "B": 0}},)},
)

# Input energy in the states that keep Y still, each input moving away and back
PIN_POWER = (
    {"pin": "A", "when": "!B&!C&!Y", "start": {"A": 0, "B": 0, "C": 0}},
    {"pin": "A", "when": "B&C&Y", "start": {"A": 1, "B": 1, "C": 1}},
    {"pin": "B", "when": "!A&!C&!Y", "start": {"A": 0, "B": 0, "C": 0}},
    {"pin": "B", "when": "A&C&Y", "start": {"A": 1, "B": 1, "C": 1}},
    {"pin": "C", "when": "!A&!B&!Y", "start": {"A": 0, "B": 0, "C": 0}},
    {"pin": "C", "when": "A&B&Y", "start": {"A": 1, "B": 1, "C": 1}},
)

# Leakage states, every input state and each held output, with their Liberty condition
LEAKAGE = (
    ("!A&!B&!C", {"A": 0, "B": 0, "C": 0, "Y": 0}),
    ("A&B&C", {"A": 1, "B": 1, "C": 1, "Y": 1}),
    ("!A&!B&C&!Y", {"A": 0, "B": 0, "C": 1, "Y": 0}),
    ("!A&!B&C&Y", {"A": 0, "B": 0, "C": 1, "Y": 1}),
    ("!A&B&!C&!Y", {"A": 0, "B": 1, "C": 0, "Y": 0}),
    ("!A&B&!C&Y", {"A": 0, "B": 1, "C": 0, "Y": 1}),
    ("!A&B&C&!Y", {"A": 0, "B": 1, "C": 1, "Y": 0}),
    ("!A&B&C&Y", {"A": 0, "B": 1, "C": 1, "Y": 1}),
    ("A&!B&!C&!Y", {"A": 1, "B": 0, "C": 0, "Y": 0}),
    ("A&!B&!C&Y", {"A": 1, "B": 0, "C": 0, "Y": 1}),
    ("A&!B&C&!Y", {"A": 1, "B": 0, "C": 1, "Y": 0}),
    ("A&!B&C&Y", {"A": 1, "B": 0, "C": 1, "Y": 1}),
    ("A&B&!C&!Y", {"A": 1, "B": 1, "C": 0, "Y": 0}),
    ("A&B&!C&Y", {"A": 1, "B": 1, "C": 0, "Y": 1}),
)

# Nearest kit counterpart, a C-element built from kit gates, and the arc shown against it
KIT = {
    "loop": ("sg13g2_nand3_1", "sg13g2_or3_1", "sg13g2_nand2_1", "sg13g2_nand2_1"),
    "arcs": (("A", "A=0 B=1 C=1 Y=0", "A=1 B=0 C=0 Y=1"),),
}


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    half_contact = r.contact / 2
    half_gate = LENGTH / 2
    half_wire = r.metal1_width / 2
    pad = r.poly_pad
    cap = r.metal1_endcap
    space = r.metal1_space
    pad_reach = half_contact + cap
    landing_across = r.via1 / 2 + r.metal1_over_via1
    landing_along = r.via1 / 2 + r.metal1_endcap_via1
    act_c = tech.rule("Act_c")

    # Require the hold branch to be the narrowest Activ, since each step sits beside the taller gate
    for stage, hold, others in (("NMOS", HOLD_N, (STACK_N, OUTPUT_N)), ("PMOS", HOLD_P, (STACK_P, OUTPUT_P))):
        if hold > min(others) + 1e-9:
            raise ValueError(f"C3_X1 {stage} hold branch is wider than its neighbours, so the Activ steps turn round")

    # Plan gate columns: B A in parallel, the stack A B C, Y, C in parallel, then the output
    # inverter. The stack's A sits beside the parallel A, so that poly bridges join the two
    # gates and the middle of the stack's A column can give way to the B pad.
    gates = [LENGTH] * 8
    contacted = [True, True, True, False, False, True, True, True, True]
    probe = plan_fingers(0.0, gates, contacted, dogbone=False)
    pitch = probe.gate_centres[7] - probe.gate_centres[6]

    # Space the parallel C and the inverter for the X pad beside the output column
    c6_to_pad = half_gate + r.poly_space + pad / 2
    pad_to_c7 = (OUTPUT_WIDTH / 2 + space + pad_reach) - (half_gate + r.contact_to_gate + half_contact)
    extra = [0.0] * 9
    extra[7] = max(0.0, c6_to_pad + pad_to_c7 - pitch)
    span = plan_fingers(0.0, gates, contacted, dogbone=False, extra=extra)

    # Centre the strip, with Activ far enough from each side for Act.b and pSD.c at abutment
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    left = on_grid((width - span.right) / 2)
    if left < margin - 1e-9:
        raise ValueError(f"C3_X1 needs {span.right + 2 * margin:.3f} um, more than {SITES} sites")
    plan = plan_fingers(left, gates, contacted, dogbone=False, extra=extra)
    d = plan.diffusion_centres
    c = plan.gate_centres
    x_pad = c[6] + c6_to_pad

    # Place device rows
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    hold_n_top = n_bottom + HOLD_N
    stack_n_top = n_bottom + STACK_N
    output_n_top = n_bottom + OUTPUT_N
    hold_p_bottom = p_top - HOLD_P
    stack_p_bottom = p_top - STACK_P
    output_p_bottom = p_top - OUTPUT_P

    # Draw Activ: the stack and the inverter are taller than the hold branch, and each
    # step lies Act.c from the taller gate
    stack_left = c[2] - half_gate - act_c
    stack_right = c[4] + half_gate + act_c
    output_left = c[7] - half_gate - act_c
    sections = (
        (plan.left, stack_left, hold_n_top, hold_p_bottom),
        (stack_left, stack_right, stack_n_top, stack_p_bottom),
        (stack_right, output_left, hold_n_top, hold_p_bottom),
        (output_left, plan.right, output_n_top, output_p_bottom),
    )
    for x1, x2, n_top, p_bottom in sections:
        canvas.box("Activ", x1, n_bottom, x2, n_top)
        canvas.box("Activ", x1, p_bottom, x2, p_top)

    # Fix horizontal tracks from the rules: straps, A, X, B, C and the Y feedback line
    supply_n = n_bottom + r.activ_over_contact + half_contact
    supply_p = p_top - r.activ_over_contact - half_contact
    strap_n_bottom = supply_n + half_contact + cap + space
    strap_n_top = strap_n_bottom + r.metal1_width
    strap_p_top = supply_p - half_contact - cap - space
    strap_p_bottom = strap_p_top - r.metal1_width
    a_bottom = strap_n_top + space
    a_top = a_bottom + PIN_WIDTH
    x_contact_y = output_n_top + r.poly_contact_to_activ + half_contact
    b_bottom = a_top + space
    b_top = b_bottom + PIN_WIDTH
    c_bottom = max(a_top, x_contact_y + landing_across, x_contact_y + half_contact) + space
    c_top = c_bottom + PIN_WIDTH
    a_y = (a_bottom + a_top) / 2
    b_y = (b_bottom + b_top) / 2
    c_y = (c_bottom + c_top) / 2

    # Keep the Y pad Gat.b above the C pad that shares its gap, and the Y line M1.b above the C pin
    y_y = max(c_y + pad + r.poly_space, c_top + space + half_wire)
    y_bottom = y_y - half_wire
    y_top = y_y + half_wire
    if x_contact_y - landing_across < strap_n_top + space - 1e-9:
        raise ValueError("C3_X1 X landing comes too close to the NMOS strap")
    if y_top + space > strap_p_bottom + 1e-9:
        raise ValueError("C3_X1 channel tracks do not fit between the straps")
    if a_y - half_contact - hold_n_top < r.poly_contact_to_activ - 1e-9:
        raise ValueError("C3_X1 A pad comes too close to the hold NMOS")
    if hold_p_bottom - (y_y + half_contact) < r.poly_contact_to_activ - 1e-9:
        raise ValueError("C3_X1 Y pad comes too close to the hold PMOS")

    # Place the A bridges. The stack's A column stops short of the B pad beside it, and
    # each half joins the parallel A column with a poly bridge clear of the stack's Activ.
    lower_bridge_bottom = stack_n_top + r.poly_to_activ
    lower_bridge_top = max(lower_bridge_bottom + LENGTH, stack_n_top + r.poly_endcap)
    upper_bridge_bottom = b_y + pad / 2 + r.poly_space
    upper_bridge_top = upper_bridge_bottom + LENGTH
    if b_y - pad / 2 - lower_bridge_top < r.poly_space - 1e-9:
        raise ValueError("C3_X1 lower A bridge comes too close to the B pad")
    if stack_p_bottom - upper_bridge_top < r.poly_to_activ - 1e-9 \
            or stack_p_bottom - upper_bridge_bottom < r.poly_endcap - 1e-9:
        raise ValueError("C3_X1 upper A bridge comes too close to the stack PMOS")

    # Draw gates
    for index in (0, 1, 3, 4, 5, 6, 7):
        gate(canvas, c[index], LENGTH, n_bottom, p_top)
    canvas.box("GatPoly", c[2] - half_gate, n_bottom - r.poly_endcap, c[2] + half_gate, lower_bridge_top)
    canvas.box("GatPoly", c[1] - half_gate, lower_bridge_bottom, c[2] + half_gate, lower_bridge_top)
    canvas.box("GatPoly", c[2] - half_gate, upper_bridge_bottom, c[2] + half_gate, p_top + r.poly_endcap)
    canvas.box("GatPoly", c[1] - half_gate, upper_bridge_bottom, c[2] + half_gate, upper_bridge_top)

    # Connect sources to the rails
    for x in (d[0], d[2], d[7]):
        contact(canvas, x, supply_n)
        row.supply_contact(canvas, x, supply_n, to_top=False)
        contact(canvas, x, supply_p)
        row.supply_contact(canvas, x, supply_p, to_top=True)

    # Strap n2 and p2 over the rails' contacts, from the parallel pair to the parallel C
    for x in (d[1], d[6]):
        contact(canvas, x, supply_n)
        canvas.box("Metal1", x - half_contact, supply_n - half_contact - cap, x + half_contact, strap_n_top)
        contact(canvas, x, supply_p)
        canvas.box("Metal1", x - half_contact, strap_p_bottom, x + half_contact, supply_p + half_contact + cap)
    canvas.box("Metal1", d[1] - half_contact, strap_n_bottom, d[6] + half_contact, strap_n_top)
    canvas.box("Metal1", d[1] - half_contact, strap_p_bottom, d[6] + half_contact, strap_p_top)

    # Join X of both networks on Metal2 under the straps that cross it. Each end's landing
    # turns its end caps sideways and grows away from its strap to the Metal1 minimum area.
    landing_length = minimum_length(2 * landing_along)
    contact(canvas, d[5], supply_n)
    contact(canvas, d[5], supply_p)
    low = via1(canvas, d[5], supply_n, across=True)
    high = via1(canvas, d[5], supply_p, across=True)
    middle = via1(canvas, d[5], x_contact_y, across=True)
    low_landing_bottom = supply_n + landing_across - landing_length
    high_landing_top = supply_p - landing_across + landing_length
    if low_landing_bottom < row.RAIL_WIDTH / 2 + space - 1e-9 \
            or high_landing_top > row.ROW_HEIGHT - row.RAIL_WIDTH / 2 - space + 1e-9:
        raise ValueError("C3_X1 X landings come too close to the rails")
    canvas.box("Metal1", d[5] - landing_along, low_landing_bottom, d[5] + landing_along, supply_n + landing_across)
    canvas.box("Metal1", d[5] - landing_along, supply_p - landing_across, d[5] + landing_along, high_landing_top)
    canvas.box("Metal2", low[0], low[1], high[2], high[3])
    if not (low[1] <= middle[1] and middle[3] <= high[3]):
        raise ValueError("C3_X1 channel Via1 of X leaves the Metal2 strap")

    # Take X from the channel Via1 to the output inverter gate through a poly stub
    canvas.box("Metal1", d[5], x_contact_y - half_contact, x_pad, x_contact_y + half_contact)
    poly_contact(canvas, x_pad, x_contact_y)
    canvas.box("GatPoly", x_pad, x_contact_y - pad / 2, c[7] + half_gate, x_contact_y + pad / 2)
    metal_pad(canvas, x_pad, x_contact_y)

    # Draw inputs: every pad sits flush with one edge of its gate, on the side with room
    a_pad = poly_contact(canvas, c[1], a_y, pad_left=c[1] + half_gate - pad)
    b_left = poly_contact(canvas, c[0], b_y, pad_left=c[0] + half_gate - pad)
    b_right = poly_contact(canvas, c[3], b_y, pad_left=c[3] + half_gate - pad)
    c_left = poly_contact(canvas, c[4], c_y, pad_left=c[4] - half_gate)
    poly_contact(canvas, c[6], c_y, pad_left=c[6] + half_gate - pad)
    y_feedback = poly_contact(canvas, c[5], y_y, pad_left=c[5] - half_gate)
    pin_left = d[0] - half_contact
    a_box = (min(pin_left, a_pad - pad_reach), a_bottom, d[5] - landing_along - space, a_top)
    b_box = (min(pin_left, b_left - pad_reach), b_bottom, b_right + pad_reach, b_top)
    c_box = (c_left - pad_reach, c_bottom, d[8] - OUTPUT_WIDTH / 2 - space, c_top)
    for name, box in (("A", a_box), ("B", b_box), ("C", c_box)):
        if box[2] - box[0] < PIN_LENGTH - 1e-9:
            raise ValueError(f"C3_X1 {name} pin is shorter than {PIN_LENGTH} um")
        canvas.box("Metal1", *box)

    # Draw output: inverter drain column and the feedback line
    output_n = contact_column(canvas, d[8], n_bottom, output_n_top)
    output_p = contact_column(canvas, d[8], output_p_bottom, p_top)
    y_half = OUTPUT_WIDTH / 2
    y_box = (d[8] - y_half, output_n[0] - half_contact - cap, d[8] + y_half, output_p[-1] + half_contact + cap)
    canvas.box("Metal1", *y_box)
    canvas.box("Metal1", y_feedback - pad_reach, y_bottom, d[8], y_top)

    # Mark pins
    for name, box in (("A", a_box), ("B", b_box), ("C", c_box), ("Y", y_box)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
