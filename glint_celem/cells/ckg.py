"""CKG_X1 latch-based clock gate"""

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.layout import GRID, rules
from glint_celem.primitives.devices import (
    ceil_grid, contact, contact_column, gate, on_grid, plan_fingers, poly_contact, via1,
)

NAME = "CKG_X1"
TITLE = "latch-based clock gate"
SUMMARY = "GCLK = CLK & latched GATE"
SITES = 11
PINS = {"CLK": "input", "GATE": "input", "GCLK": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um. The output inverter is C2_X1's, and the other devices take 0.30 um,
# the narrowest Activ that holds a contact (Cnt.a and Cnt.c) without a dogbone.
SMALL_N = 0.30
SMALL_P = 0.30
OUTPUT_N = 0.74
OUTPUT_P = 1.12
LENGTH = 0.13
PIN_WIDTH = 0.26
OUTPUT_WIDTH = 0.22

# Logic for the characteriser and Liberty. IQ follows GATE while CLK is low and
# holds while CLK is high. The schematic's Q carries it and S its inverse.
INPUTS = ("CLK", "GATE")
OUTPUT = "GCLK"
STATETABLE = {
    "inputs": "CLK GATE",
    "node": "IQ",
    "rows": ("L L : - : L", "L H : - : H", "H - : - : N"),
}
STATE_FUNCTION = "CLK & IQ"
STATE_NETS = {"Q": "IQ", "S": "!IQ"}
CLOCK_GATING = {"kind": "latch_posedge", "clock": "CLK", "enable": "GATE", "output": "GCLK"}

# Timing arcs by output edge, with GATE latched high. CLK falls either with GATE
# still high or after GATE has fallen behind the closed latch. The default group keeps
# the slower, and each gets a group of its own where they differ.
ARCS = (
    {"pin": "CLK", "sense": "positive_unate",
     "rise": ({"start": {"CLK": 0, "GATE": 1}},),
     "fall": ({"start": {"CLK": 0, "GATE": 1}, "steps": ({"CLK": 1},)},
              {"start": {"CLK": 0, "GATE": 1}, "steps": ({"CLK": 1}, {"GATE": 0})})},
)

# Setup and hold of GATE against the rising CLK, with GCLK showing the captured level
CONSTRAINTS = (
    {"pin": "GATE", "related": "CLK", "timing_type": "setup_rising", "captures": {0: 0, 1: 1}},
    {"pin": "GATE", "related": "CLK", "timing_type": "hold_rising", "captures": {0: 0, 1: 1}},
)

# GATE has no arc, so its capacitance is taken while the latch is transparent
PIN_STATES = {"GATE": {"CLK": 0}}

# Input energy with GCLK still. CLK moves with the latch holding low. GATE moves through
# the open latch while CLK is low, and behind the closed one with either level held.
PIN_POWER = (
    {"pin": "CLK", "when": "!GATE", "start": {"CLK": 0, "GATE": 0}},
    {"pin": "GATE", "when": "!CLK", "start": {"CLK": 0, "GATE": 0}},
    {"pin": "GATE", "when": "CLK&!GCLK", "start": {"CLK": 0, "GATE": 0}, "steps": ({"CLK": 1},)},
    {"pin": "GATE", "when": "CLK&GCLK", "start": {"CLK": 0, "GATE": 1}, "steps": ({"CLK": 1},)},
)

# Narrowest CLK pulses, each the widest of its states, with GCLK's level during and after
# the pulse. A low pulse must also be long enough for the open latch to take a new GATE.
PULSE_WIDTHS = (
    {"pin": "CLK", "start": {"CLK": 0, "GATE": 1}, "during": 1, "after": 0},
    {"pin": "CLK", "start": {"CLK": 0, "GATE": 1}, "steps": ({"CLK": 1},), "during": 0, "after": 1},
    {"pin": "CLK", "start": {"CLK": 0, "GATE": 0}, "steps": ({"CLK": 1}, {"GATE": 1}), "during": 0, "after": 1},
    {"pin": "CLK", "start": {"CLK": 0, "GATE": 1}, "steps": ({"CLK": 1}, {"GATE": 0}), "during": 0, "after": 0},
)

# Leakage states, every input state and each held latch level
LEAKAGE = (
    ("!CLK&!GATE", {"CLK": 0, "GATE": 0, "GCLK": 0, "IQ": 0}),
    ("!CLK&GATE", {"CLK": 0, "GATE": 1, "GCLK": 0, "IQ": 1}),
    ("CLK&!GATE&!GCLK", {"CLK": 1, "GATE": 0, "GCLK": 0, "IQ": 0}),
    ("CLK&!GATE&GCLK", {"CLK": 1, "GATE": 0, "GCLK": 1, "IQ": 1}),
    ("CLK&GATE&!GCLK", {"CLK": 1, "GATE": 1, "GCLK": 0, "IQ": 0}),
    ("CLK&GATE&GCLK", {"CLK": 1, "GATE": 1, "GCLK": 1, "IQ": 1}),
)

# Kit counterpart with the arc, the check and the whole-cycle energies shown against it
KIT = {
    "cell": "sg13g2_lgcp_1",
    "arcs": (("CLK", "CLK=0 GATE=1 GCLK=0", "CLK=1 GATE=1 GCLK=1"),),
    "checked": (("GATE", "CLK"),),
    "cycles": (
        ("GATE high", (("CLK", "CLK=0 GATE=1 GCLK=0", True), ("CLK", "CLK=1 GATE=1 GCLK=1", True))),
        ("GATE low", (("CLK", "CLK=0 GATE=0 GCLK=0", False), ("CLK", "CLK=1 GATE=0 GCLK=0", False))),
    ),
}

def minimum_length(width):
    """Length of a Metal1 box of the given width that meets the minimum area, one grid step over."""
    return ceil_grid(tech.rule("M1_d") / width) + GRID


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    half_contact = r.contact / 2
    half_gate = LENGTH / 2
    half_wire = r.metal1_width / 2
    half_pin = PIN_WIDTH / 2
    cap = r.metal1_endcap
    via_reach = r.via1 / 2 + r.metal1_endcap_via1

    # Plan the latch strip: CLK inverter, GATE, two split clock columns, Q, S
    latch_contacted = [True, True, False, True, False, True, True]
    latch = plan_fingers(0.0, [LENGTH] * 6, latch_contacted, dogbone=False)

    # Plan the output strip: NAND2 on CLK and Q, then the output inverter
    output_contacted = [True, True, True, True]
    output = plan_fingers(0.0, [LENGTH] * 3, output_contacted, dogbone=False)

    # Centre both strips in the cell, an Activ space apart
    margin = r.activ_space / 2
    needed = latch.right + r.activ_space + output.right + 2 * margin
    if needed > width + 1e-9:
        raise ValueError(f"CKG_X1 needs {needed:.3f} um, more than {SITES} sites")
    left = on_grid((width - needed) / 2 + margin)
    latch = plan_fingers(left, [LENGTH] * 6, latch_contacted, dogbone=False)
    output = plan_fingers(on_grid(latch.right + r.activ_space), [LENGTH] * 3,
                          output_contacted, dogbone=False)
    d = latch.diffusion_centres
    c = latch.gate_centres
    e = output.diffusion_centres
    g = output.gate_centres

    # Place device rows
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    n_top = n_bottom + SMALL_N
    p_bottom = p_top - SMALL_P
    n_output_top = n_bottom + OUTPUT_N
    p_output_bottom = p_top - OUTPUT_P
    step = g[2] - half_gate - tech.rule("Act_c")

    # Draw Activ with the step to the output inverter
    canvas.box("Activ", latch.left, n_bottom, latch.right, n_top)
    canvas.box("Activ", latch.left, p_bottom, latch.right, p_top)
    canvas.box("Activ", output.left, n_bottom, step, n_top)
    canvas.box("Activ", step, n_bottom, output.right, n_output_top)
    canvas.box("Activ", output.left, p_bottom, step, p_top)
    canvas.box("Activ", step, p_output_bottom, output.right, p_top)

    # Fix contact rows and the supply straps' inner ends
    n_row = n_bottom + r.activ_over_contact + half_contact
    p_row = p_top - r.activ_over_contact - half_contact
    n_strap_top = n_row + half_contact + cap
    p_strap_bottom = p_row - half_contact - cap
    poly_low = n_top + r.poly_contact_to_activ + half_contact
    poly_high = p_bottom - r.poly_contact_to_activ - half_contact

    # Stack the channel tracks around the split clock columns, lowest first.
    # CLKB reaches the lower left pad, the CLK poly jogs between the columns,
    # CLKB takes the upper right pad, CLK the upper left one, S runs above.
    poly_step = r.poly_pad / 2 + r.poly_space
    clkb_low = on_grid(max(poly_low, n_row + via_reach + r.metal1_space + half_wire,
                           n_strap_top + r.metal1_space + half_wire))
    jog = clkb_low + poly_step + half_gate
    clkb_high = jog + half_gate + poly_step
    clk_y = clkb_high + r.poly_pad + r.poly_space
    s_y = clk_y + half_pin + r.metal1_space + half_wire
    if s_y > poly_high + 1e-9 or s_y + half_wire + r.metal1_space > p_strap_bottom + 1e-9:
        raise ValueError("CKG_X1 channel tracks do not fit between the device rows")
    gate_y = clkb_low + half_wire + r.metal1_space + half_pin

    # Fix the output strip tracks: GCLKB below and above Q, its gate contact between
    gclkb_low = on_grid(n_strap_top + r.metal1_space + half_wire)
    q_y = gclkb_low + r.metal1_pitch
    gclkb_high = q_y + r.metal1_pitch
    gclkb_contact_y = n_output_top + r.poly_contact_to_activ + half_contact
    if not gclkb_low <= gclkb_contact_y <= gclkb_high:
        raise ValueError("CKG_X1 GCLKB gate contact misses its tracks")

    # Draw full gate columns
    for centre in (c[0], c[1], c[4], c[5], g[0], g[1], g[2]):
        gate(canvas, centre, LENGTH, n_bottom, p_top)

    # Draw the split columns: CLK in poly from the upper left to the lower right
    poly_bottom = n_bottom - r.poly_endcap
    poly_top = p_top + r.poly_endcap
    canvas.box("GatPoly", c[2] - half_gate, poly_bottom, c[2] + half_gate, clkb_low)
    canvas.box("GatPoly", c[2] - half_gate, jog - half_gate, c[2] + half_gate, poly_top)
    canvas.box("GatPoly", c[2] - half_gate, jog - half_gate, c[3] + half_gate, jog + half_gate)
    canvas.box("GatPoly", c[3] - half_gate, poly_bottom, c[3] + half_gate, jog + half_gate)
    canvas.box("GatPoly", c[3] - half_gate, clkb_high, c[3] + half_gate, poly_top)

    # Connect sources to the rails
    for x in (d[1], d[5], e[2]):
        contact(canvas, x, n_row)
        row.supply_contact(canvas, x, n_row, to_top=False)
    for x in (d[1], d[5], e[0], e[2]):
        contact(canvas, x, p_row)
        row.supply_contact(canvas, x, p_row, to_top=True)

    # Draw gate contacts, each pad shifted away from its close neighbour
    clk_inverter = poly_contact(canvas, c[0], clk_y, pad_left=c[0] - half_gate)
    poly_contact(canvas, c[1], gate_y, pad_left=c[1] + half_gate - r.poly_pad)
    poly_contact(canvas, c[2], clkb_low, pad_left=c[2] - half_gate)
    poly_contact(canvas, c[2], clk_y, pad_left=c[2] - half_gate)
    clkb_right = poly_contact(canvas, c[3], clkb_high, pad_left=c[3] + half_gate - r.poly_pad)
    q_feedback = poly_contact(canvas, c[4], q_y, pad_left=c[4] - half_gate)
    s_feedback = poly_contact(canvas, c[5], s_y)
    clk_nand = poly_contact(canvas, g[0], clk_y, pad_left=g[0] + half_gate - r.poly_pad)
    q_nand = poly_contact(canvas, g[1], q_y, pad_left=g[1] + half_gate - r.poly_pad)
    gclkb_x = poly_contact(canvas, g[2], gclkb_contact_y, pad_left=g[1] + half_gate + r.poly_space)

    # Draw CLKB: both drains, the lower left pad, then up between the columns
    contact(canvas, d[0], n_row)
    contact(canvas, d[0], p_row)
    canvas.box("Metal1", d[0] - half_wire, n_row - half_contact - cap,
               d[0] + half_wire, p_row + half_contact + cap)
    canvas.box("Metal1", d[0] - half_wire, clkb_low - half_wire,
               d[3] + half_wire, clkb_low + half_wire)
    canvas.box("Metal1", d[3] - half_wire, clkb_low - half_wire,
               d[3] + half_wire, clkb_high + half_wire)
    canvas.box("Metal1", d[3] - half_wire, clkb_high - half_wire,
               clkb_right + half_contact + cap, clkb_high + half_wire)

    # Join the S drains on Metal2, since CLKB crosses between the split columns on Metal1,
    # then take S to the feedback inverter gate
    contact(canvas, d[3], n_row)
    contact(canvas, d[3], p_row)
    s_low = via1(canvas, d[3], n_row)
    s_high = via1(canvas, d[3], p_row)
    canvas.box("Metal2", s_low[0], s_low[1], s_high[2], s_high[3])
    landing_half = r.via1 / 2 + r.metal1_over_via1
    canvas.box("Metal1", d[3] - landing_half, s_y - half_wire, d[3] + landing_half, p_row)
    canvas.box("Metal1", d[3] - landing_half, s_y - half_wire, s_feedback + half_contact + cap,
               s_y + half_wire)

    # Grow the lower S landing to the Metal1 minimum area
    landing = r.poly_pad
    canvas.box("Metal1", d[3] - landing / 2, n_row + via_reach - minimum_length(landing),
               d[3] + landing / 2, n_row + via_reach)

    # Join the Q drains on Metal2, since the CLK track passes between them to the NAND2,
    # and run Q from the lower landing to both Q gates
    contact(canvas, d[6], n_row)
    contact(canvas, d[6], p_row)
    q_low = via1(canvas, d[6], n_row)
    q_high = via1(canvas, d[6], p_row)
    canvas.box("Metal2", q_low[0], q_low[1], q_high[2], q_high[3])
    canvas.box("Metal1", d[6] - landing_half, n_row, d[6] + landing_half, q_y + half_wire)
    canvas.box("Metal1", q_feedback - half_contact - cap, q_y - half_wire,
               q_nand + half_contact + cap, q_y + half_wire)

    # Grow the upper Q landing to the Metal1 minimum area, away from the S pad
    canvas.box("Metal1", d[6] - landing_half, p_row - via_reach,
               d[6] - landing_half + minimum_length(2 * via_reach), p_row + via_reach)

    # Draw CLK: one track from the inverter to the NAND2 over the split column
    clk_box = (clk_inverter - half_contact, clk_y - half_pin, clk_nand + half_contact,
               clk_y + half_pin)
    canvas.box("Metal1", *clk_box)

    # Draw GATE: a pin between the CLKB line and the split column
    gate_box = (d[0] + half_wire + r.metal1_space, gate_y - half_pin,
                d[3] - half_wire - r.metal1_space, gate_y + half_pin)
    canvas.box("Metal1", *gate_box)

    # Draw GCLKB: the NAND2 drains meet at a line over the output inverter gate contact
    contact(canvas, e[0], n_row)
    contact(canvas, e[1], p_row)
    gclkb_left = gclkb_x - half_wire
    gclkb_right = gclkb_x + half_wire
    canvas.box("Metal1", e[0] - half_wire, n_row - half_contact - cap, e[0] + half_wire,
               gclkb_low + half_wire)
    canvas.box("Metal1", e[0] - half_wire, gclkb_low - half_wire, gclkb_right,
               gclkb_low + half_wire)
    canvas.box("Metal1", e[1] - half_wire, gclkb_high - half_wire, e[1] + half_wire,
               p_row + half_contact + cap)
    canvas.box("Metal1", e[1] - half_wire, gclkb_high - half_wire, gclkb_right,
               gclkb_high + half_wire)
    canvas.box("Metal1", gclkb_left, gclkb_low - half_wire, gclkb_right, gclkb_high + half_wire)

    # Draw the output: inverter drain column
    output_n = contact_column(canvas, e[3], n_bottom, n_output_top)
    output_p = contact_column(canvas, e[3], p_output_bottom, p_top)
    y_half = OUTPUT_WIDTH / 2
    gclk_box = (e[3] - y_half, output_n[0] - half_contact - cap, e[3] + y_half,
                output_p[-1] + half_contact + cap)
    canvas.box("Metal1", *gclk_box)

    # Mark pins
    for name, box in (("CLK", clk_box), ("GATE", gate_box), ("GCLK", gclk_box)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
