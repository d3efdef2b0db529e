"""CKG_X1 latch-based clock gate"""

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.layout import GRID, rules
from glint_celem.primitives.devices import (
    ceil_grid, contact, contact_column, gate, metal_pad, on_grid, poly_contact, via1,
)

NAME = "CKG_X1"
TITLE = "latch-based clock gate"
SUMMARY = "GCLK = CLK & latched GATE"
SITES = 15
PINS = {"CLK": "input", "GATE": "input", "GCLK": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um, sized against sg13g2_lgcp_1 (see cdl/CKG_X1.cdl). CLOCK is the CLK
# inverter, DELAY the CLKB inverter that makes CLKBB, INPUT the clocked input inverter,
# HOLD the clocked feedback inverter and FORWARD the inverter from S to Q.
CLOCK_N = 0.60
CLOCK_P = 0.30
DELAY_N = 0.50
DELAY_P = 0.60
INPUT_N = 0.96
INPUT_P = 1.24
HOLD = 0.30
FORWARD_N = 0.60
FORWARD_P = 0.96
NAND_N = 0.74
NAND_CLOCK_P = 0.96
NAND_LATCH_P = 0.30
OUTPUT_N = 0.68
OUTPUT_P = 0.96
LENGTH = 0.13
OUTPUT_WIDTH = 0.26

# The CLK pin runs between two tracks. It takes a Via1 with its Metal1 enclosure without growing
# toward them, so the router finds an access point on it.
CLK_WIDTH = 0.26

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
    act_c = tech.rule("Act_c")
    half_gate = LENGTH / 2
    half_contact = r.contact / 2
    half_wire = r.metal1_width / 2
    pad = r.poly_pad
    cap = r.metal1_endcap
    space = r.metal1_space
    end = r.end_diffusion
    joint = r.contacted_diffusion
    across = r.via1 / 2 + r.metal1_over_via1
    along = r.via1 / 2 + r.metal1_endcap_via1

    # Space the gate columns: CLK inverter, output fingers, NAND2, then past a diffusion break
    # the forward inverter, the latch and the CLKB inverter. The feedback devices on Q sit in
    # half columns, PMOS only left of the latch and NMOS only right of it, so that every other
    # column carries one net in both rows and no clock crosses another.
    gaps = {
        "output_b": max(joint, ceil_grid(2 * half_contact + space + cap + pad / 2 + r.poly_space
                                         - joint / 2 - LENGTH)),
        "output_a": joint,
        "nand_clock": joint,
        "nand_latch": joint,
        "forward": 2 * end + r.activ_space,
        "hold_p": max(joint, ceil_grid(act_c + r.poly_contact_to_activ + half_contact - half_gate)),
        "clkb": ceil_grid(pad / 2 - half_gate + r.poly_space),
        "gate": end + r.poly_to_activ,
        "clkbb": joint,
    }
    order = ["clock", *gaps]
    lefts = {"clock": 0.0}
    for previous, name in zip(order, order[1:]):
        lefts[name] = on_grid(lefts[previous] + LENGTH + gaps[name])

    # Fit the CLKBB pad beside the S riser, and the NMOS half column clear of the input PMOS
    s_riser = lefts["gate"] + LENGTH + joint / 2
    clkbb_pad_left = on_grid(min(lefts["clkbb"], s_riser + 2 * half_contact + space - pad / 2))
    lefts["hold_n"] = on_grid(max(
        clkbb_pad_left + pad + r.poly_space,
        lefts["clkbb"] + LENGTH + act_c + r.poly_to_activ,
        lefts["clkbb"] + LENGTH + act_c + r.poly_contact_to_activ + half_contact - pad / 2))
    lefts["delay"] = on_grid(lefts["hold_n"] + max(
        LENGTH + joint, pad / 2 + half_contact + r.poly_contact_to_activ + act_c))
    span = lefts["delay"] + LENGTH + 2 * end

    # Centre the columns in the cell
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    if span + 2 * margin > width + 1e-9:
        raise ValueError(f"CKG_X1 needs {span + 2 * margin:.3f} um, more than {SITES} sites")
    offset = on_grid((width - span) / 2 + end)
    left = {name: on_grid(value + offset) for name, value in lefts.items()}
    right = {name: on_grid(value + LENGTH) for name, value in left.items()}
    centre = {name: value + half_gate for name, value in left.items()}
    s_riser += offset
    clkbb_pad_left += offset

    # Diffusion centres
    clkb_drain = left["clock"] - joint / 2
    supply_a = right["clock"] + joint / 2
    gclk_x = right["output_b"] + joint / 2
    supply_b = right["output_a"] + joint / 2
    gclkb_p = right["nand_clock"] + joint / 2
    gclkb_n = right["nand_latch"] + joint / 2
    q_drain = left["forward"] - joint / 2
    supply_c = right["forward"] + joint / 2
    s_p = left["gate"] - r.contact_to_gate - half_contact
    supply_d = right["hold_n"] + joint / 2
    clkbb_drain = right["delay"] + joint / 2

    # Set device heights
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    n_height = {"clock": CLOCK_N, "output_b": OUTPUT_N, "output_a": OUTPUT_N, "nand_clock": NAND_N,
                "nand_latch": NAND_N, "forward": FORWARD_N, "clkb": INPUT_N, "gate": INPUT_N,
                "clkbb": HOLD, "hold_n": HOLD, "delay": DELAY_N}
    p_height = {"clock": CLOCK_P, "output_b": OUTPUT_P, "output_a": OUTPUT_P, "nand_clock": NAND_CLOCK_P,
                "nand_latch": NAND_LATCH_P, "forward": FORWARD_P, "hold_p": HOLD, "clkb": HOLD,
                "gate": INPUT_P, "clkbb": INPUT_P, "delay": DELAY_P}
    n_top = {name: n_bottom + value for name, value in n_height.items()}
    p_bottom = {name: p_top - value for name, value in p_height.items()}

    # Draw Activ: devices, strip ends, the supply diffusions under the half columns, and room
    # for the S contact beside the input PMOS
    def device(name, bottom, top):
        canvas.box("Activ", left[name] - act_c, bottom, right[name] + act_c, top)

    for name, height in n_height.items():
        device(name, n_bottom, n_bottom + height)
    for name, height in p_height.items():
        device(name, p_top - height, p_top)
    for first, last in (("clock", "nand_latch"), ("forward", "delay")):
        canvas.box("Activ", left[first] - end, n_bottom, left[first], n_top[first])
        canvas.box("Activ", right[last], n_bottom, right[last] + end, n_top[last])
        canvas.box("Activ", left[first] - end, p_bottom[first], left[first], p_top)
        canvas.box("Activ", right[last], p_bottom[last], right[last] + end, p_top)
    canvas.box("Activ", right["forward"], n_bottom, left["clkb"], n_top["forward"])
    canvas.box("Activ", right["clkbb"], p_top - HOLD, left["delay"], p_top)
    canvas.box("Activ", right["hold_n"], n_bottom, left["delay"], n_bottom + HOLD)
    canvas.box("Activ", left["gate"] - end, p_bottom["gate"], left["gate"], p_top)

    # Draw gates and half columns
    full = [name for name in left if name in n_height and name in p_height]
    for name in full:
        gate(canvas, centre[name], LENGTH, n_bottom, p_top)
    hold_pad_y = p_top - HOLD - r.poly_contact_to_activ - half_contact
    hold_pad_y = min(hold_pad_y, p_top - r.activ_over_contact - 2 * half_contact - cap - space - half_wire)
    canvas.box("GatPoly", left["hold_p"], hold_pad_y - pad / 2, right["hold_p"], p_top + r.poly_endcap)
    canvas.box("GatPoly", left["hold_n"], n_bottom - r.poly_endcap, right["hold_n"], hold_pad_y + pad / 2)

    # Fix contact rows and tracks. Left of the break the tracks carry GCLKB, then CLK and Q,
    # then CLKB. Over the latch they carry S, CLKB and GATE, and Q runs above the input PMOS.
    low_row = n_bottom + r.activ_over_contact + half_contact
    high_row = p_top - r.activ_over_contact - half_contact
    track_s = on_grid(low_row + half_contact + cap + space + half_wire)
    track_clkb = on_grid(track_s + half_contact + cap + space + half_wire)
    track_gate = on_grid(max(track_clkb + half_contact + cap + space + half_wire,
                             n_top["gate"] + r.poly_contact_to_activ + half_contact))
    track_gclkb = on_grid(max(n_top["output_a"] + r.poly_contact_to_activ + half_contact,
                              low_row + half_contact + cap + space + half_wire))
    half_clk = CLK_WIDTH / 2
    track_clk = on_grid(track_gclkb + across + space + half_clk)
    track_high = on_grid(track_clk + half_clk + space + half_wire)
    track_q = on_grid(min(hold_pad_y, high_row - half_contact - cap - space - half_wire))
    s_p_row = on_grid(track_q - half_wire - space - across)
    if s_p_row - half_contact - r.activ_over_contact < p_bottom["gate"] - 1e-9:
        raise ValueError("CKG_X1 S contact falls below the input PMOS")
    if track_gate + half_contact > p_bottom["gate"] - r.poly_contact_to_activ + 1e-9:
        raise ValueError("CKG_X1 GATE pad comes too close to the input PMOS")

    # Connect sources to the rails
    for x in (supply_a, supply_b, supply_c, supply_d):
        contact(canvas, x, low_row)
        row.supply_contact(canvas, x, low_row, to_top=False)
        contact(canvas, x, high_row)
        row.supply_contact(canvas, x, high_row, to_top=True)
    contact(canvas, gclkb_n, high_row)
    row.supply_contact(canvas, gclkb_n, high_row, to_top=True)

    # Draw CLKB: the CLK inverter's drains, the high track, the latch pad and the CLKB inverter
    contact(canvas, clkb_drain, low_row)
    contact(canvas, clkb_drain, high_row)
    canvas.box("Metal1", clkb_drain - half_contact, low_row - half_contact - cap,
               clkb_drain + half_contact, high_row + half_contact + cap)
    clkb_x = on_grid(min(centre["clkb"], s_p - along - space - half_wire))
    clkb_x = poly_contact(canvas, centre["clkb"], track_gate, pad_left=clkb_x - pad / 2)
    canvas.box("Metal1", clkb_drain, track_high - half_wire, clkb_x + half_wire, track_high + half_wire)
    canvas.box("Metal1", clkb_x - half_wire, track_clkb - half_wire, clkb_x + half_wire, track_high + half_wire)
    delay_x = poly_contact(canvas, centre["delay"], track_clkb, pad_left=right["delay"] - pad)
    metal_pad(canvas, delay_x, track_clkb, horizontal=False)
    canvas.box("Metal1", clkb_x - half_wire, track_clkb - half_wire, delay_x, track_clkb + half_wire)

    # Draw CLKBB
    contact(canvas, clkbb_drain, low_row)
    contact(canvas, clkbb_drain, high_row)
    canvas.box("Metal1", clkbb_drain - half_contact, low_row - half_contact - cap,
               clkbb_drain + half_contact, high_row + half_contact + cap)
    clkbb_x = poly_contact(canvas, centre["clkbb"], track_s, pad_left=clkbb_pad_left)
    metal_pad(canvas, clkbb_x, track_s, horizontal=False)
    canvas.box("Metal1", clkbb_x, track_s - half_wire, clkbb_drain, track_s + half_wire)

    # Draw CLK
    clock_x = on_grid(clkb_drain + 2 * half_contact + space + cap)
    clock_x = poly_contact(canvas, centre["clock"], track_clk, pad_left=clock_x - pad / 2)
    nand_clock_x = poly_contact(canvas, centre["nand_clock"], track_clk)
    clk_box = (clock_x - half_contact - cap, track_clk - half_clk, nand_clock_x + half_contact + cap,
               track_clk + half_clk)
    canvas.box("Metal1", *clk_box)

    # Draw GATE
    gate_x = poly_contact(canvas, centre["gate"], track_gate)
    gate_box = (gate_x - half_contact - cap, track_gate - half_wire,
                clkbb_drain - half_contact - space, track_gate + half_wire)
    canvas.box("Metal1", *gate_box)

    # Draw S. The PMOS drain joins the low track on Metal2, since CLKB and GATE pass between them.
    contact(canvas, s_riser, low_row)
    canvas.box("Metal1", s_riser - half_contact, low_row - half_contact - cap,
               s_riser + half_contact, track_s + half_wire)
    forward_x = on_grid(q_drain + along + space + half_contact)
    forward_x = poly_contact(canvas, centre["forward"], track_clkb, pad_left=forward_x - pad / 2)
    metal_pad(canvas, forward_x, track_clkb, horizontal=False)
    canvas.box("Metal1", forward_x - half_contact, track_s - half_wire, forward_x + half_contact, track_clkb)
    canvas.box("Metal1", forward_x - half_contact, track_s - half_wire, s_riser + half_contact,
               track_s + half_wire)
    contact(canvas, s_p, s_p_row)
    s_high = via1(canvas, s_p, s_p_row, across=True)
    canvas.box("Metal1", s_p - along, s_p_row - across, s_p - along + minimum_length(2 * across),
               s_p_row + across)
    s_low = via1(canvas, s_p, track_s, across=True)
    canvas.box("Metal2", s_low[0], s_low[1], s_high[2], s_high[3])

    # Draw Q: drains joined on Metal2, the track over the latch PMOS, and the NAND2 pad
    q_n = contact_column(canvas, q_drain, n_bottom, n_top["forward"])
    q_p = contact_column(canvas, q_drain, p_bottom["forward"], p_top)
    if track_high + half_wire + space > q_p[0] - half_contact - cap + 1e-9:
        raise ValueError("CKG_X1 CLKB track comes too close to the Q drain of the forward PMOS")
    canvas.box("Metal1", q_drain - across, q_n[0] - along, q_drain + across, track_clk + half_wire)
    canvas.box("Metal1", q_drain - across, q_p[0] - half_contact - cap, q_drain + across, q_p[-1] + along)
    q_low = via1(canvas, q_drain, q_n[0])
    q_high = via1(canvas, q_drain, q_p[-1])
    canvas.box("Metal2", q_low[0], q_low[1], q_high[2], q_high[3])
    poly_contact(canvas, centre["hold_p"], track_q)
    hold_n_x = poly_contact(canvas, centre["hold_n"], track_q, pad_left=left["hold_n"])
    canvas.box("Metal1", q_drain - half_contact, track_q - half_wire, hold_n_x + half_contact + cap,
               track_q + half_wire)
    nand_latch_x = poly_contact(canvas, centre["nand_latch"], track_clk)
    canvas.box("Metal1", nand_latch_x - half_contact - cap, track_clk - half_wire, q_drain + half_contact,
               track_clk + half_wire)

    # Draw GCLKB: both drains, and a poly bridge that joins the output fingers over their drain
    gclkb_low = contact_column(canvas, gclkb_n, n_bottom, n_top["nand_latch"])
    canvas.box("Metal1", gclkb_n - half_contact, gclkb_low[0] - half_contact - cap, gclkb_n + half_contact,
               track_gclkb + half_wire)
    contact(canvas, gclkb_p, high_row)
    canvas.box("Metal1", gclkb_p - across, track_high + half_wire + space, gclkb_p + across, high_row + along)
    g_high = via1(canvas, gclkb_p, high_row)
    g_low = via1(canvas, gclkb_p, track_gclkb, across=True)
    canvas.box("Metal2", g_low[0], g_low[1], g_high[2], g_high[3])
    canvas.box("GatPoly", left["output_b"], track_gclkb - pad / 2, right["output_a"], track_gclkb + pad / 2)
    contact(canvas, gclk_x, track_gclkb)
    canvas.box("Metal1", gclk_x - half_contact - cap, track_gclkb - half_wire, gclkb_n + half_contact,
               track_gclkb + half_wire)

    # Draw GCLK. Its two drain columns are both pin, joined on Metal2 under the three tracks.
    out_n = contact_column(canvas, gclk_x, n_bottom, n_top["output_a"])
    out_p = contact_column(canvas, gclk_x, p_bottom["output_a"], p_top)
    half_out = OUTPUT_WIDTH / 2
    rail_clear = row.RAIL_WIDTH / 2 + space
    gclk_low = (gclk_x - half_out, rail_clear, gclk_x + half_out, track_gclkb - half_wire - space)
    gclk_high = (gclk_x - half_out, track_high + half_wire + space, gclk_x + half_out,
                 row.ROW_HEIGHT - rail_clear)
    canvas.box("Metal1", *gclk_low)
    canvas.box("Metal1", *gclk_high)
    o_low = via1(canvas, gclk_x, out_n[0])
    o_high = via1(canvas, gclk_x, out_p[-1])
    canvas.box("Metal2", o_low[0], o_low[1], o_high[2], o_high[3])

    # Mark pins
    for name, box in (("CLK", clk_box), ("GATE", gate_box), ("GCLK", gclk_low), ("GCLK", gclk_high)):
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
