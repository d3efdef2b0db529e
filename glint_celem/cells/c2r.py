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
SITES = 10
PINS = {"A": "input", "B": "input", "RN": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um. The reset PMOS is two fingers of RESET_P on either side of one X
# diffusion, because it alone charges X while the foot is off and so sets the speed of the
# clear. The majority stage and the foot are wider than C2_X1's stage to carry the fingers'
# load on X.
MAJORITY_N = 0.60
MAJORITY_P = 0.90
OUTPUT_N = 0.74
OUTPUT_P = 1.12
RESET_N = 0.90
RESET_P = 0.75
LENGTH = 0.13
PIN_WIDTH = 0.22
OUTPUT_WIDTH = 0.22
OUTPUT_FINGERS = 1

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
    return draw_cell(canvas, NAME, SITES, OUTPUT_FINGERS)


def row_activ(canvas, centres, heights, left, right, base, upward):
    """Activ of one device row from the gate heights, None where a column has no device there.

    A step lies Act.c beyond the edge of the taller gate.
    """
    half_gate = LENGTH / 2
    act_c = tech.rule("Act_c")
    gated = [(x, height) for x, height in zip(centres, heights) if height is not None]
    edges = [left]
    for (x_left, h_left), (x_right, h_right) in zip(gated, gated[1:]):
        if h_left == h_right:
            edges.append(None)
            continue
        step = x_left + half_gate + act_c if h_left > h_right else x_right - half_gate - act_c
        if not x_left + half_gate - 1e-9 <= step <= x_right - half_gate + 1e-9:
            raise ValueError(f"Activ step at {step:.3f} um lies under a gate")
        edges.append(step)
    edges.append(right)

    # Draw one box for each run of gates of one height
    start = edges[0]
    for index, (_x, height) in enumerate(gated):
        stop = edges[index + 1]
        if stop is None:
            continue
        top = base + height if upward else base
        bottom = base if upward else base - height
        canvas.box("Activ", start, bottom, stop, top)
        start = stop


def supply_column(canvas, x, bottom, top, to_top):
    """Contact column over Activ from bottom to top, with Metal1 to its rail."""
    r = rules()
    centres = contact_column(canvas, x, bottom, top)
    half = r.contact / 2
    if to_top:
        canvas.box("Metal1", x - half, centres[0] - half - r.metal1_endcap, x + half, row.ROW_HEIGHT)
    else:
        canvas.box("Metal1", x - half, 0, x + half, centres[-1] + half + r.metal1_endcap)


def draw_cell(canvas, name, sites, output_fingers):
    """C2R layout with an output inverter of output_fingers fingers of OUTPUT_N and OUTPUT_P."""
    if output_fingers not in (1, 2):
        raise ValueError(f"{name} takes one or two output fingers, not {output_fingers}")
    r = rules()
    width = row.draw_row(canvas, sites)
    half_contact = r.contact / 2
    half_gate = LENGTH / 2
    pad = r.poly_pad
    cap = r.metal1_endcap
    pad_reach = half_contact + cap
    act_c = tech.rule("Act_c")

    # Plan gate columns: B A Y B A, RN with the foot and the first reset finger, RN with the
    # second finger alone, then the output inverter. The series pair puts B next to X and A
    # next to RN, the mirror of C2_X1, so that the B track is free beyond B's last pad for RN.
    count = 7 + output_fingers
    gates = [LENGTH] * count
    contacted = [True, True, True, True, False] + [True] * (count - 4)
    probe = plan_fingers(0.0, gates, contacted, dogbone=False)
    pitch = probe.gate_centres[6] - probe.gate_centres[5]

    # Space A and RN so that the foot keeps Gat.d and Cnt.e from the A pad beside it,
    # because the foot's Activ rises past the A track
    foot_reach = half_gate + act_c
    a_pad_right = pad - half_gate
    a_contact_right = pad / 2 - half_gate + half_contact
    c4_to_c5 = max(pitch, a_pad_right + r.poly_to_activ + foot_reach,
                   a_contact_right + r.poly_contact_to_activ + foot_reach)

    # Space the second RN column and the inverter for the X stub pad
    c6_to_pad = half_gate + r.poly_space + pad / 2
    pad_to_c7 = (OUTPUT_WIDTH / 2 + r.metal1_space + pad_reach) - (half_gate + r.contact_to_gate + half_contact)
    c6_to_c7 = max(pitch, c6_to_pad + pad_to_c7)

    # Widen the diffusions before RN and before the inverter
    extra = [0.0] * (count + 1)
    extra[5] = c4_to_c5 - pitch
    extra[7] = c6_to_c7 - pitch
    span = plan_fingers(0.0, gates, contacted, dogbone=False, extra=extra)

    # Centre the strip, with Activ far enough from each side for Act.b and pSD.c at abutment
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    left = on_grid((width - span.right) / 2)
    if left < margin - 1e-9:
        raise ValueError(f"{name} needs {span.right + 2 * margin:.3f} um, more than {sites} sites")
    plan = plan_fingers(left, gates, contacted, dogbone=False, extra=extra)
    d = plan.diffusion_centres
    c = plan.gate_centres
    outputs = range(7, count)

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
    p_reset_bottom = p_top - RESET_P
    p_output_bottom = p_top - OUTPUT_P
    if row.NWELL_BOTTOM - max(n_reset_top, n_output_top) < tech.rule("NW_d") - 1e-9:
        raise ValueError(f"{name} foot comes too close to the NWell")

    # Draw Activ: the second RN column has no NMOS, so the foot's VSS runs on to the inverter
    n_heights = [MAJORITY_N] * 5 + [RESET_N, None] + [OUTPUT_N] * output_fingers
    p_heights = [MAJORITY_P] * 5 + [RESET_P] * 2 + [OUTPUT_P] * output_fingers
    row_activ(canvas, c, n_heights, plan.left, plan.right, n_bottom, upward=True)
    row_activ(canvas, c, p_heights, plan.left, plan.right, p_top, upward=False)

    # Fix horizontal tracks from the rules
    supply_n = n_bottom + r.activ_over_contact + half_contact
    signal_n = n_major_top - r.activ_over_contact - half_contact
    supply_p = p_top - r.activ_over_contact - half_contact
    x_via_n = foot_top + r.metal1_space + r.via1 / 2 + r.metal1_over_via1
    if signal_n - half_contact - foot_top < r.metal1_space - 1e-9:
        raise ValueError(f"{name} foot strap does not fit under the NMOS signal contacts")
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
    b_y = (b_bottom + b_top) / 2
    y_y = (y_bottom + y_top) / 2
    if b_top + r.metal1_space > strap_p_bottom + 1e-9:
        raise ValueError(f"{name} channel tracks do not fit between the straps")

    # Keep both device rows clear of the pads on the A and B tracks
    if a_y - half_contact - n_major_top < r.poly_contact_to_activ - 1e-9 or \
            a_y - pad / 2 - n_major_top < r.poly_to_activ - 1e-9:
        raise ValueError(f"{name} majority NMOS comes too close to the A pads")
    lowest_p = min(p_major_bottom, p_reset_bottom)
    if lowest_p - (b_y + half_contact) < r.poly_contact_to_activ - 1e-9 or \
            lowest_p - (b_y + pad / 2) < r.poly_to_activ - 1e-9:
        raise ValueError(f"{name} PMOS row comes too close to the pads on the B track")

    # Raise the PMOS signal contacts until the X Via1 on them clears the B track
    signal_p = max(p_major_bottom + r.activ_over_contact + half_contact,
                   x_route_bottom + r.via1 / 2 + r.metal1_endcap_via1)

    # Draw gates; the second RN column starts at the RN pad, above the NMOS row
    for index in range(count):
        if index != 6:
            gate(canvas, c[index], LENGTH, n_bottom, p_top)
    canvas.box("GatPoly", c[6] - half_gate, b_y - pad / 2, c[6] + half_gate, p_top + r.poly_endcap)

    # Connect the majority foot: both foot diffusions meet on a strap above VSS
    for x in (d[1], d[5]):
        contact(canvas, x, supply_n)
        canvas.box("Metal1", x - half_contact, foot_bottom, x + half_contact, supply_n + half_contact + cap)
    canvas.box("Metal1", d[1] - half_contact, foot_bottom, d[5] + half_contact, foot_top)

    # Connect sources to the rails; the reset fingers share VDD with their neighbours
    for x in (d[6], d[7]):
        contact(canvas, x, supply_n)
        row.supply_contact(canvas, x, supply_n, to_top=False)
    for x in (d[1], d[5]):
        contact(canvas, x, supply_p)
        row.supply_contact(canvas, x, supply_p, to_top=True)
    supply_column(canvas, d[7], p_top - min(RESET_P, OUTPUT_P), p_top, to_top=True)
    for index in outputs[1::2]:
        supply_column(canvas, d[index + 1], n_bottom, n_output_top, to_top=False)
        supply_column(canvas, d[index + 1], p_output_bottom, p_top, to_top=True)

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

    # Take X over the B track to the drain between the reset fingers
    x_landing_top = signal_p + r.via1 / 2 + r.metal1_endcap_via1
    canvas.box("Metal1", d[3] - OUTPUT_WIDTH / 2, x_route_bottom, d[3] + OUTPUT_WIDTH / 2, x_landing_top)
    canvas.box("Metal1", d[3] - OUTPUT_WIDTH / 2, x_route_bottom, d[6] + half_contact, x_route_top)
    drain = contact_column(canvas, d[6], p_reset_bottom, p_top)
    canvas.box("Metal1", d[6] - half_contact, x_route_bottom, d[6] + half_contact, drain[-1] + half_contact + cap)

    # Take X to the output inverter gates through a poly stub
    x_pad = c[6] + c6_to_pad
    canvas.box("Metal1", d[3] - half_contact, strap_n_bottom, x_pad + half_contact, strap_n_top)
    canvas.box("Metal1", x_pad - half_contact, strap_n_bottom, x_pad + half_contact, x_contact_y + half_contact)
    poly_contact(canvas, x_pad, x_contact_y)
    canvas.box("GatPoly", x_pad, x_contact_y - pad / 2, c[count - 1] + half_gate, x_contact_y + pad / 2)
    metal_pad(canvas, x_pad, x_contact_y)

    # Join both RN columns with a poly bar on the B track, its contact between them
    canvas.box("GatPoly", c[5] - half_gate, b_y - pad / 2, c[6] + half_gate, b_y + pad / 2)
    contact(canvas, d[6], b_y)

    # Draw inputs: pads shifted away from the close neighbours
    b_left = poly_contact(canvas, c[0], b_y)
    a_left = poly_contact(canvas, c[1], a_y, pad_left=c[1] + half_gate - pad)
    y_feedback = poly_contact(canvas, c[2], y_y, pad_left=c[2] + half_gate - pad)
    b_right = poly_contact(canvas, c[3], b_y, pad_left=c[3] + half_gate - pad)
    a_right = poly_contact(canvas, c[4], a_y, pad_left=c[4] - half_gate)
    a_box = (a_left - pad_reach, a_bottom, a_right + pad_reach, a_top)
    b_box = (b_left - pad_reach, b_bottom, b_right + pad_reach, b_top)
    rn_box = (b_box[2] + r.metal1_space, b_bottom, d[6] + pad_reach, b_top)
    if rn_box[2] - rn_box[0] < PIN_LENGTH - 1e-9:
        raise ValueError(f"{name} RN pin is shorter than {PIN_LENGTH} um")
    canvas.box("Metal1", *a_box)
    canvas.box("Metal1", *b_box)
    canvas.box("Metal1", *rn_box)

    # Draw output: inverter drain columns and the feedback line
    y_half = OUTPUT_WIDTH / 2
    y_box = None
    for index in outputs[::2]:
        x = d[index + 1]
        output_n = contact_column(canvas, x, n_bottom, n_output_top)
        output_p = contact_column(canvas, x, p_output_bottom, p_top)
        box = (x - y_half, output_n[0] - half_contact - cap, x + y_half, output_p[-1] + half_contact + cap)
        canvas.box("Metal1", *box)
        y_box = y_box or box
    canvas.box("Metal1", y_feedback - pad_reach, y_bottom, y_box[0] + y_half, y_top)

    # Mark pins
    for pin, box in (("A", a_box), ("B", b_box), ("RN", rn_box), ("Y", y_box)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", pin, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
