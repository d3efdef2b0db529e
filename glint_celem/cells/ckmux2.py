"""CKMUX2_X1 glitch-free clock multiplexer"""

from dataclasses import dataclass

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.layout import rules
from glint_celem.primitives.devices import ceil_grid, contact, on_grid, poly_contact, via1

NAME = "CKMUX2_X1"
TITLE = "glitch-free clock multiplexer"
SUMMARY = "X = the clock that S chose, switched while both are low"
SITES = 47
PINS = {"A0": "input", "A1": "input", "S": "input", "X": "output", "VDD": "inout", "VSS": "inout"}

# Device widths in um (see cdl/CKMUX2_X1.cdl). The flip-flops take the narrowest Activ that
# holds a contact, except the three PMOS in series of each clocked NOR. The NAND into N0 or N1
# and the NAND into X carry the clock, so they are as wide as the channel tracks allow.
FLOP_N = 0.30
FLOP_P = 0.30
NOR_P = 0.50
NAND_N = 0.96
NAND_CLOCK_P = 0.89
NAND_ENABLE_P = 0.30
OUTPUT_N = 0.96
OUTPUT_P = 0.89
SELECT_N = 0.30
SELECT_P = 0.30
LENGTH = 0.13
PIN_WIDTH = 0.22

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
# its clock held low. The enable that the clock loads shows the capture at the clock's edge. Each
# captured level starts where its capture moves that enable. S low sets EN0 from clear and S high
# clears it from set, with A0 high again after the edge that set it, and the other way round for EN1.
CLEAR_EN1 = {"start": {"A0": 1, "A1": 1, "S": 0}, "steps": ({"A1": 0},)}
CLEAR_EN0 = {"start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0},)}
HELD_EN0 = {"start": SET_EN0["start"], "steps": SET_EN0["steps"] + ({"A0": 1},)}
HELD_EN1 = {"start": SET_EN1["start"], "steps": SET_EN1["steps"] + ({"A1": 1},)}
CONSTRAINTS = (
    {"pin": "S", "related": "A0", "timing_type": "setup_falling", "captures": {0: 1, 1: 0}, "shows": "EN0",
     **CLEAR_EN1, "states": {1: HELD_EN0}},
    {"pin": "S", "related": "A0", "timing_type": "hold_falling", "captures": {0: 1, 1: 0}, "shows": "EN0",
     **CLEAR_EN1, "states": {1: HELD_EN0}},
    {"pin": "S", "related": "A1", "timing_type": "setup_falling", "captures": {0: 0, 1: 1}, "shows": "EN1",
     **CLEAR_EN0, "states": {0: HELD_EN1}},
    {"pin": "S", "related": "A1", "timing_type": "hold_falling", "captures": {0: 0, 1: 1}, "shows": "EN1",
     **CLEAR_EN0, "states": {0: HELD_EN1}},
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



# Gate columns of one enable half, in its flip-flop strip from the outer edge and in its clock
# strip, and of the NAND into X. Every gate sits a contacted pitch from the next, so that each
# gate pad has room beside its neighbours. The master hold and the pass gate take the inverse
# clock on their NMOS, so each stands in two half columns, and the clock keeps the lowest track.
HALF_GATES = ("nor_clock_n", "nor_select", "nor_enable", "nor_clock", "master_hold_n", "master_hold_p",
              "master_hold", "master", "pass_n", "pass_p", "slave_hold_clock", "slave_hold", "slave")
CLOCK_GATES = ("clock", "nand_enable", "nand_clock")
OUTPUT_GATES = ("n1_far", "n0_near", "n1_near", "n0_far")


@dataclass
class Tracks:
    """Rows in y: the contact rows over each device row, five channel tracks and the two Metal3
    enable lines."""

    low: float
    high: float
    channel: tuple
    low_line: float
    high_line: float


class Mirror:
    """A canvas seen in a mirror, so that the A1 half is drawn by the A0 half's code."""

    def __init__(self, canvas, width):
        self.canvas = canvas
        self.width = width

    def box(self, name, x1, y1, x2, y2):
        return self.canvas.box(name, self.width - x2, y1, self.width - x1, y2)

    def label(self, name, text, x, y):
        self.canvas.label(name, text, self.width - x, y)


class Pen:
    """Drawing steps on one canvas, in the rule values of the kit."""

    def __init__(self, canvas, rows):
        r = rules()
        self.canvas = canvas
        self.rows = rows
        self.half_contact = r.contact / 2
        self.half_wire = r.metal1_width / 2
        self.pad_reach = r.contact / 2 + r.metal1_endcap
        self.across = r.via1 / 2 + r.metal1_over_via1
        self.along = r.via1 / 2 + r.metal1_endcap_via1
        self.metal2_half = max(r.via1 / 2 + r.metal2_over_via1, r.metal2_width / 2)
        self.metal2_cap = r.via1 / 2 + r.metal2_endcap_via1
        self.metal3_half = max(r.via2 / 2 + r.metal3_over_via2, r.metal3_width / 2)
        self.metal3_cap = r.via2 / 2 + r.metal3_endcap_via2
        self.line_cap = r.via2 / 2 + r.metal2_endcap_via2
        self.line_length = ceil_grid(tech.rule("Mn_d") / (2 * self.metal2_half))
        self.half_via2 = r.via2 / 2
        self.rail_clear = row.RAIL_WIDTH / 2 + r.metal1_space
        self.poly_pad = r.poly_pad

    def wire(self, y, x1, x2):
        self.canvas.box("Metal1", min(x1, x2), y - self.half_wire, max(x1, x2), y + self.half_wire)

    def pad(self, x, y, shift=0.0):
        """Poly contact on a gate with its Metal1 reaching along the track; returns the contact x."""
        centre = poly_contact(self.canvas, x, y, pad_left=on_grid(x + shift - self.poly_pad / 2))
        self.wire(y, centre - self.pad_reach, centre + self.pad_reach)
        return centre

    def via(self, x, y):
        via1(self.canvas, x, y, across=True)

    def metal2(self, x, y1, y2):
        """Metal2 between two Via1, with the end caps over a contact row turned to the sides."""
        low, high = min(y1, y2), max(y1, y2)
        reach = [self.metal2_half if y in self.rows else self.metal2_cap for y in (low, high)]
        self.canvas.box("Metal2", x - self.metal2_half, low - reach[0], x + self.metal2_half, high + reach[1])
        for y in {low, high} & set(self.rows):
            self.canvas.box("Metal2", x - self.metal2_cap, y - self.metal2_half, x + self.metal2_cap,
                            y + self.metal2_half)

    def line(self, x, y1, line):
        """Metal2 from a Via1 at y1 to a Via2 on an enable line, run on past the Via2 for M2.d."""
        sense = 1 if line > y1 else -1
        reach = max(self.line_cap, self.line_length - abs(line - y1) - self.metal2_cap)
        self.canvas.box("Metal2", x - self.metal2_half, y1 - sense * self.metal2_cap, x + self.metal2_half,
                        line + sense * reach)
        self.canvas.box("Via2", x - self.half_via2, line - self.half_via2, x + self.half_via2,
                        line + self.half_via2)

    def drop(self, x, y1, y2, *stops):
        """Via1 at both ends and at each stop, joined on Metal2."""
        for y in (y1, y2, *stops):
            self.via(x, y)
        self.metal2(x, y1, y2)

    def drain(self, x, y, low):
        """Drain contact with a Via1, its Metal1 run out toward the rail for the minimum area."""
        contact(self.canvas, x, y)
        self.via(x, y)
        if low:
            self.canvas.box("Metal1", x - self.along, self.rail_clear, x + self.along, y + self.across)
        else:
            self.canvas.box("Metal1", x - self.along, y - self.across, x + self.along,
                            row.ROW_HEIGHT - self.rail_clear)

    def supply(self, x, y, low):
        """Source contact tied to its rail, with the Metal1 end caps to the sides."""
        contact(self.canvas, x, y)
        if low:
            self.canvas.box("Metal1", x - self.pad_reach, 0, x + self.pad_reach, y + self.half_contact)
        else:
            self.canvas.box("Metal1", x - self.pad_reach, y - self.half_contact, x + self.pad_reach,
                            row.ROW_HEIGHT)


def tracks():
    """Rows that keep Via1 landings on neighbouring rows one space apart, and the Metal3 lines
    that carry the enables across the cell over the second and fourth tracks."""
    r = rules()
    landing = r.via1 + 2 * r.metal1_over_via1
    low = row.nmos_bottom() + r.activ_over_contact + r.contact / 2
    high = row.pmos_top() - r.activ_over_contact - r.contact / 2
    pitch = landing + r.metal1_space
    channel = tuple(on_grid(low + (index + 1) * pitch) for index in range(5))
    if channel[-1] + landing / 2 + r.metal1_space > high - landing / 2 + 1e-9:
        raise ValueError("CKMUX2_X1 channel tracks do not fit between the contact rows")
    return Tracks(on_grid(low), on_grid(high), channel, channel[1], channel[3])


def check_rows(t):
    """Keep every device row off the NWell edge and clear of the pads on its nearest track, and
    each enable line's Via2 on its enable's Metal2 between the contact rows, one Metal3 space
    from the other line."""
    r = rules()
    reach = r.via2 / 2 + r.metal2_endcap_via2
    if t.low_line - reach < t.low - 1e-9 or t.high_line + reach > t.high + 1e-9:
        raise ValueError("CKMUX2_X1 enable lines leave the span between the contact rows")
    if t.high_line - t.low_line < r.metal3_width + r.metal3_space - 1e-9:
        raise ValueError("CKMUX2_X1 enable lines come closer than M3.b to each other")
    n_bottom = row.nmos_bottom()
    p_top = row.pmos_top()
    for name, width in (("FLOP_N", FLOP_N), ("NAND_N", NAND_N), ("OUTPUT_N", OUTPUT_N), ("SELECT_N", SELECT_N)):
        if row.NWELL_BOTTOM - (n_bottom + width) < tech.rule("NW_d") - 1e-9:
            raise ValueError(f"CKMUX2_X1 {name} Activ comes closer than NW.d to the NWell")
    for name, width in (("FLOP_P", FLOP_P), ("NOR_P", NOR_P), ("NAND_CLOCK_P", NAND_CLOCK_P),
                        ("NAND_ENABLE_P", NAND_ENABLE_P), ("OUTPUT_P", OUTPUT_P), ("SELECT_P", SELECT_P)):
        if p_top - width - row.NWELL_BOTTOM < r.nwell_over_pactiv - 1e-9:
            raise ValueError(f"CKMUX2_X1 {name} Activ reaches closer than NW.c to the NWell edge")
    clear = r.contact / 2 + r.poly_contact_to_activ
    contact_width = r.contact + 2 * r.activ_over_contact
    rows = (("flip-flop NMOS", n_bottom + FLOP_N, t.channel[0], 1),
            ("select NMOS", n_bottom + SELECT_N, t.channel[1], 1),
            ("flip-flop PMOS", p_top - max(FLOP_P, NOR_P), t.channel[4], -1),
            ("NAND PMOS", p_top - max(NAND_CLOCK_P, OUTPUT_P, NAND_ENABLE_P), t.channel[3], -1))
    for name, edge, track, sense in rows:
        if sense * (track - edge) < clear - 1e-9:
            raise ValueError(f"CKMUX2_X1 {name} Activ comes within Cnt.e of the pads on its track")
    for name, width in (("FLOP_N", FLOP_N), ("FLOP_P", FLOP_P), ("SELECT_N", SELECT_N), ("SELECT_P", SELECT_P)):
        if width < contact_width - 1e-9:
            raise ValueError(f"CKMUX2_X1 {name} is too narrow for a contact")


def activ(canvas, centres, widths, n_row):
    """One device row of a strip: a base as high as a contact needs from end to end, and each
    device at its own width, Act.c past its gate or out to the end of the row."""
    r = rules()
    half = LENGTH / 2
    placed = [(x, width) for x, width in zip(centres, widths) if width is not None]
    base = r.contact + 2 * r.activ_over_contact
    start = placed[0][0] - half - r.end_diffusion
    stop = placed[-1][0] + half + r.end_diffusion

    def rectangle(left, right, height):
        if n_row:
            canvas.box("Activ", left, row.nmos_bottom(), right, row.nmos_bottom() + height)
        else:
            canvas.box("Activ", left, row.pmos_top() - height, right, row.pmos_top())

    rectangle(start, stop, base)
    reach = tech.rule("Act_c")
    for index, (x, width) in enumerate(placed):
        left = start if index == 0 else x - half - reach
        right = stop if index == len(placed) - 1 else x + half + reach
        rectangle(left, right, width)


def gate_column(canvas, x, n_pad=None, p_pad=None, n_device=True, p_device=True):
    """Poly of one column: whole, or split into an NMOS part up to its pad and a PMOS part down
    to its pad, either of which may be left out."""
    r = rules()
    half = LENGTH / 2
    bottom = row.nmos_bottom() - r.poly_endcap
    top = row.pmos_top() + r.poly_endcap
    if n_pad is None and p_pad is None:
        canvas.box("GatPoly", x - half, bottom, x + half, top)
        return
    if n_device:
        canvas.box("GatPoly", x - half, bottom, x + half, n_pad)
    if p_device:
        canvas.box("GatPoly", x - half, p_pad, x + half, top)


def strip_centres(first, count):
    pitch = on_grid(LENGTH + rules().contacted_diffusion)
    return [on_grid(first + index * pitch) for index in range(count)]


def half_span():
    """Width of one half from its outer Activ edge to the inner edge of its clock strip."""
    r = rules()
    pitch = LENGTH + r.contacted_diffusion
    end = LENGTH / 2 + r.end_diffusion
    return (len(HALF_GATES) - 1) * pitch + 2 * end + r.activ_space + (len(CLOCK_GATES) - 1) * pitch + 2 * end


def draw_half(canvas, start, t, clock_pin, own_line, other_line):
    """One enable half from its outer Activ edge at start; returns the x of its enable drain,
    the pad that takes the other enable, the output drain and its inner Activ edge."""
    r = rules()
    pen = Pen(canvas, (t.low, t.high))
    half = LENGTH / 2
    end = half + r.end_diffusion
    t1, t2, t3, t4, t5 = t.channel

    # Place both strips
    flop = dict(zip(HALF_GATES, strip_centres(on_grid(start + end), len(HALF_GATES))))
    flop_end = flop["slave"] + end
    gates = dict(zip(CLOCK_GATES, strip_centres(on_grid(flop_end + r.activ_space + end), len(CLOCK_GATES))))
    stop = gates["nand_clock"] + end
    step = on_grid((LENGTH + r.contacted_diffusion) / 2)

    def after(name):
        return on_grid({**flop, **gates}[name] + step)

    def before(name):
        return on_grid({**flop, **gates}[name] - step)

    # Draw Activ
    n_widths = {name: FLOP_N for name in HALF_GATES}
    p_widths = {name: FLOP_P for name in HALF_GATES}
    for name in ("nor_select", "nor_enable", "nor_clock"):
        p_widths[name] = NOR_P
    for name in ("nor_clock_n", "master_hold_n", "pass_n"):
        p_widths[name] = None
    for name in ("master_hold_p", "pass_p"):
        n_widths[name] = None
    xs = [flop[name] for name in HALF_GATES]
    activ(canvas, xs, [n_widths[name] for name in HALF_GATES], True)
    activ(canvas, xs, [p_widths[name] for name in HALF_GATES], False)
    xs = [gates[name] for name in CLOCK_GATES]
    activ(canvas, xs, [FLOP_N, NAND_N, NAND_N], True)
    activ(canvas, xs, [FLOP_P, NAND_ENABLE_P, NAND_CLOCK_P], False)

    # Draw poly. Split columns put the clock pad on the lowest track and its inverse on the
    # highest, and a half column reaches the far track over the opposite row.
    for name in ("nor_select", "nor_enable", "master_hold", "master", "slave_hold", "slave"):
        gate_column(canvas, flop[name])
    for name in ("nor_clock", "slave_hold_clock"):
        gate_column(canvas, flop[name], n_pad=t1, p_pad=t5)
    gate_column(canvas, flop["nor_clock_n"], n_pad=t1, p_device=False)
    for name in ("master_hold_n", "pass_n"):
        gate_column(canvas, flop[name], n_pad=t5, p_device=False)
    for name in ("master_hold_p", "pass_p"):
        gate_column(canvas, flop[name], p_pad=t1, n_device=False)
    for name in CLOCK_GATES:
        gate_column(canvas, gates[name])

    # Tie sources
    for x in (after("nor_select"), after("master_hold"), after("slave_hold")):
        pen.supply(x, t.low, low=True)
    for x in (before("nor_select"), after("master_hold"), after("slave_hold")):
        pen.supply(x, t.high, low=False)
    pen.supply(after("clock"), t.low, low=True)
    pen.supply(after("clock"), t.high, low=False)
    pen.supply(after("nand_clock"), t.high, low=False)

    # Draw the clock. Metal2 lifts it to the NAND's pad, since the wide NAND devices leave no room
    # for a pad on the lowest track. The inverter's pad leans away from the NAND's NMOS for Cnt.e.
    clock_x = after("clock")
    for name in ("nor_clock_n", "nor_clock", "master_hold_p", "pass_p", "slave_hold_clock"):
        pen.pad(flop[name], t1)
    pen.pad(gates["clock"], t1, shift=-(r.poly_pad / 2 - half))
    pen.wire(t1, flop["nor_clock_n"] - pen.pad_reach, clock_x)
    pen.drop(clock_x, t1, t4)
    pen.pad(gates["nand_clock"], t4)
    pen.wire(t4, clock_x, gates["nand_clock"])

    # Mark the clock pin between landings on the contact row
    pin = (flop["slave_hold_clock"], t1 - PIN_WIDTH / 2, flop["slave"], t1 + PIN_WIDTH / 2)
    if pin[2] - pin[0] < PIN_LENGTH - 1e-9:
        raise ValueError(f"CKMUX2_X1 {clock_pin} pin is shorter than {PIN_LENGTH} um")
    canvas.box("Metal1", *pin)
    canvas.box("Metal1.pin", *pin)
    canvas.label("Metal1.text", clock_pin, (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)

    # Draw the inverse clock
    inverse_x = before("clock")
    pen.drain(inverse_x, t.low, low=True)
    pen.drain(inverse_x, t.high, low=False)
    pen.drop(inverse_x, t.low, t.high, t5)
    for name in ("nor_clock", "master_hold_n", "pass_n", "slave_hold_clock"):
        pen.pad(flop[name], t5)
    pen.wire(t5, flop["nor_clock"] - pen.pad_reach, inverse_x)

    # Draw M
    m_far = before("nor_clock_n")
    m_near = after("nor_clock")
    pen.drain(m_far, t.low, low=True)
    pen.drop(m_far, t.low, t4)
    pen.drain(m_near, t.low, low=True)
    pen.drain(m_near, t.high, low=False)
    pen.drop(m_near, t.low, t.high, t4)
    pen.pad(flop["master"], t4)
    pen.wire(t4, m_far, flop["master"])

    # Draw MB
    mb_x = after("master")
    pen.drain(mb_x, t.low, low=True)
    pen.drain(mb_x, t.high, low=False)
    pen.drop(mb_x, t.low, t.high, t3)
    pen.pad(flop["master_hold"], t3)
    pen.wire(t3, flop["master_hold"], mb_x)

    # Draw SL
    sl_x = after("pass_p")
    pen.drain(sl_x, t.low, low=True)
    pen.drain(sl_x, t.high, low=False)
    pen.drop(sl_x, t.low, t.high, t4)
    pen.pad(flop["slave"], t4)
    pen.wire(t4, sl_x, flop["slave"])

    # Draw the own enable and its drop to the line
    enable_x = after("slave")
    pen.drain(enable_x, t.low, low=True)
    pen.drain(enable_x, t.high, low=False)
    pen.drop(enable_x, t.low, t.high, t3)
    pen.line(enable_x, t3, own_line)
    pen.pad(flop["slave_hold"], t3)
    pen.pad(gates["nand_enable"], t3)
    pen.wire(t3, flop["slave_hold"], gates["nand_enable"])

    # Draw the other enable, on a stub long enough for M1.d
    other_x = flop["nor_enable"]
    pen.pad(other_x, t3)
    pen.via(other_x, t3)
    pen.line(other_x, t3, other_line)
    stub = ceil_grid(tech.rule("M1_d") / r.metal1_width / 2)
    pen.wire(t3, other_x - stub, other_x + stub)

    # Draw the select input
    pen.pad(flop["nor_select"], t2)
    pen.wire(t2, flop["nor_select"], stop)

    # Draw N, out along the third track
    n_p = after("nand_enable")
    n_x = after("nand_clock")
    pen.drain(n_p, t.high, low=False)
    pen.drop(n_p, t.high, t5)
    pen.drain(n_x, t.low, low=True)
    pen.drop(n_x, t.low, t5, t3)
    pen.wire(t5, n_p, n_x)
    return {"enable": enable_x, "other": other_x, "output": n_x, "stop": stop}


def draw(canvas):
    r = rules()
    width = row.draw_row(canvas, SITES)
    t = tracks()
    check_rows(t)
    pen = Pen(canvas, (t.low, t.high))
    half = LENGTH / 2
    end = half + r.end_diffusion
    step = on_grid((LENGTH + r.contacted_diffusion) / 2)
    t2, t3, t4 = t.channel[1:4]

    # Size the middle. The SB drain sits far enough from the S pad for its landing on the same track.
    select_reach = max(step, ceil_grid(pen.pad_reach + r.metal1_space + pen.along))
    output_span = (len(OUTPUT_GATES) - 1) * 2 * step + 2 * end
    select_span = r.end_diffusion + half + select_reach + r.contact / 2 + r.activ_over_contact
    middle = output_span + r.activ_space + select_span
    span = 2 * half_span() + 2 * r.activ_space + middle
    margin = max(r.activ_space / 2, r.psd_over_activ - row.PSD_OVERHANG)
    if span + 2 * margin > width + 1e-9:
        raise ValueError(f"CKMUX2_X1 needs {span + 2 * margin:.3f} um, more than {SITES} sites")
    left = on_grid((width - span) / 2)
    right = on_grid(width - left - span)

    # Draw both halves, A1's in a mirror
    first = draw_half(canvas, left, t, "A0", t.high_line, t.low_line)
    second = draw_half(Mirror(canvas, width), right, t, "A1", t.low_line, t.high_line)
    second = {key: on_grid(width - value) for key, value in second.items()}

    # Join the enables on Metal3, clear of the strap vias that land on the rails
    for a, b, y in ((first["enable"], second["other"], t.high_line), (second["enable"], first["other"], t.low_line)):
        canvas.box("Metal3", min(a, b) - pen.metal3_cap, y - pen.metal3_half,
                   max(a, b) + pen.metal3_cap, y + pen.metal3_half)

    # Draw the NAND into X. Each N has one device next to X and one next to VSS.
    output = dict(zip(OUTPUT_GATES, strip_centres(on_grid(first["stop"] + r.activ_space + end), 4)))
    xs = [output[name] for name in OUTPUT_GATES]
    activ(canvas, xs, [OUTPUT_N] * 4, True)
    activ(canvas, xs, [OUTPUT_P] * 4, False)
    for x in xs:
        gate_column(canvas, x)
    vss_left, vss_right = on_grid(xs[0] - step), on_grid(xs[-1] + step)
    x_p = (on_grid(xs[0] + step), on_grid(xs[2] + step))
    x_n = on_grid(xs[1] + step)
    for x in (vss_left, vss_right):
        pen.supply(x, t.low, low=True)
    for x in (vss_left, x_n, vss_right):
        pen.supply(x, t.high, low=False)

    # Draw X, with the pin along the contact row
    x_box = (vss_left + pen.pad_reach + r.metal1_space, t.low - PIN_WIDTH / 2,
             vss_right - pen.pad_reach - r.metal1_space, t.low + PIN_WIDTH / 2)
    contact(canvas, x_n, t.low)
    for x in x_p:
        pen.drain(x, t.high, low=False)
        pen.drop(x, t.high, t.low)

    # Draw N0 and N1. N1 steps up to the fourth track past the NAND with its two Via1 apart in x
    # as well, since one track pitch leaves less than V1.b between them.
    step_x = on_grid(xs[-1] + end + r.activ_space / 2)
    offset = ceil_grid((r.via1 + tech.rule("V1_b")) / 2)
    for name in ("n0_near", "n0_far"):
        pen.pad(output[name], t3)
    for name in ("n1_near", "n1_far"):
        pen.pad(output[name], t4)
    pen.wire(t3, first["output"], output["n0_far"])
    pen.wire(t4, output["n1_far"], step_x - offset)
    pen.wire(t3, step_x + offset, second["output"])
    pen.via(step_x - offset, t4)
    pen.via(step_x + offset, t3)
    canvas.box("Metal2", step_x - offset - pen.metal2_half, t3 - pen.metal2_cap,
               step_x + offset + pen.metal2_half, t4 + pen.metal2_cap)

    # Draw the select inverter
    select = on_grid(step_x + r.activ_space / 2 + end)
    sb_x = on_grid(select + select_reach)
    supply_x = on_grid(select - step)
    select_end = sb_x + r.contact / 2 + r.activ_over_contact
    canvas.box("Activ", select - end, row.nmos_bottom(), select_end, row.nmos_bottom() + SELECT_N)
    canvas.box("Activ", select - end, row.pmos_top() - SELECT_P, select_end, row.pmos_top())
    gate_column(canvas, select)
    pen.supply(supply_x, t.low, low=True)
    pen.supply(supply_x, t.high, low=False)
    pen.pad(select, t2)
    pen.wire(t2, first["stop"], select)
    pen.drain(sb_x, t.low, low=True)
    pen.drain(sb_x, t.high, low=False)
    pen.drop(sb_x, t.low, t.high, t2)
    pen.wire(t2, sb_x, second["stop"])

    # Mark pins, S over the NAND into X
    s_box = (vss_left, t2 - PIN_WIDTH / 2, vss_right, t2 + PIN_WIDTH / 2)
    if s_box[2] - s_box[0] < PIN_LENGTH - 1e-9:
        raise ValueError(f"CKMUX2_X1 S pin is shorter than {PIN_LENGTH} um")
    for name, box in (("S", s_box), ("X", x_box)):
        canvas.box("Metal1", *box)
        canvas.box("Metal1.pin", *box)
        canvas.label("Metal1.text", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return width
