"""Drawing machinery shared by the primitives"""

import math
from dataclasses import dataclass, field

from glint_celem import tech
from glint_celem.layout import GRID, rules
from glint_celem.primitives.devices import (
    ceil_grid, contact_column, contact_height, floor_grid, on_grid, plan_fingers,
    widening_reach,
)

# Design ranges of device width and length, in um
WIDTH = (0.15, 2.0)
LENGTH = (0.13, 0.5)

# Pad search reach beyond the strip, in um
SEARCH_REACH = 4.0


class ParameterError(ValueError):
    pass


# Parameter checks

def check_choice(name, value, choices):
    if value not in choices:
        listed = ", ".join(repr(choice) for choice in choices)
        raise ParameterError(f"{name} must be one of {listed}, got {value!r}")
    return value


def check_count(name, value, limits):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    low, high = limits
    if not low <= value <= high:
        raise ParameterError(f"{name} must lie in {low} to {high}, got {value}")
    return value


def check_length(name, value, limits):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number in um, got {value!r}")
    low, high = limits
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ParameterError(f"{name} must lie in {low} to {high} um, got {value} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ParameterError(f"{name} = {value} um is off the {GRID} um grid")
    return round(value, 6)


def check_flag(name, value):
    if not isinstance(value, bool):
        raise ParameterError(f"{name} must be True or False, got {value!r}")
    return value


# Parameter clamping for KLayout's own placement

def number(value):
    """value as a float, or None for NaN, a bool, a string or anything else not a number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    if math.isnan(value):
        return None
    return float(value)


def clamp_choice(value, choices, default):
    return value if value in choices else default


def clamp_count(value, limits, default):
    """Nearest whole number in limits, a half rounding up."""
    found = number(value)
    if found is None:
        return default
    low, high = limits
    return int(math.floor(min(max(found, low), high) + 0.5))


def clamp_length(value, limits, default):
    """Nearest grid point in limits, whose ends lie on the grid."""
    found = number(value)
    if found is None:
        return default
    low, high = limits
    return on_grid(min(max(found, low), high))


def clamp_flag(value, default):
    if isinstance(value, bool):
        return value
    if number(value) in (0.0, 1.0):
        return bool(value)
    return default


# Drawn boxes, kept for spacing look-ups

def net_label(net):
    """Net name without the suffix that tells apart shapes not yet joined."""
    return net.split("/")[0]


def box_distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


@dataclass
class Shape:
    layer: str
    net: str
    box: tuple
    kind: str = ""


class Board:
    """Boxes drawn on a canvas, by layer and net."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = []

    def box(self, layer, net, left, bottom, right, top, kind=""):
        left, right = sorted((round(left, 6), round(right, 6)))
        bottom, top = sorted((round(bottom, 6), round(top, 6)))
        self.canvas.box(layer, left, bottom, right, top)
        box = (left, bottom, right, top)
        self.shapes.append(Shape(layer, net, box, kind))
        return box

    def record(self, layer, net, box, kind=""):
        self.shapes.append(Shape(layer, net, tuple(round(value, 6) for value in box), kind))

    def label(self, text, x, y):
        self.canvas.label("Metal1.text", text, on_grid(x), on_grid(y))

    def select(self, layer, kind=None):
        return [shape for shape in self.shapes
                if shape.layer == layer and (kind is None or shape.kind == kind)]

    def clear(self, layer, box, space, net=None, kind=None):
        """True when box keeps space from every shape on layer of another net."""
        for shape in self.select(layer, kind):
            if net is not None and shape.net == net:
                continue
            if box_distance(box, shape.box) < space - 1e-9:
                return False
        return True


# Strip drawing

@dataclass
class Diffusion:
    x: float
    net: str
    contacts: list
    low: float
    high: float
    metal: tuple = None


@dataclass
class Finger:
    left: float
    length: float
    net: str
    box: tuple

    @property
    def right(self):
        return round(self.left + self.length, 6)

    @property
    def centre(self):
        return self.left + self.length / 2


@dataclass
class Strip:
    polarity: str
    left: float
    right: float
    bottom: float
    top: float
    low: float
    high: float
    diffusions: list
    fingers: list
    activ: list = field(default_factory=list)


def draw_strip(board, plan, y, width, lengths, nets, gate_nets, polarity):
    """Draw Activ, gates, contacts and contact Metal1 of one planned strip.

    nets names the net of each diffusion, None for an uncontacted one.
    """
    r = rules()
    need = contact_height()
    dogbone = width < need - 1e-9
    below = floor_grid((need - width) / 2) if dogbone else 0.0
    above = round(need - width - below, 6) if dogbone else 0.0
    top = round(y + width, 6)

    # Draw the channel strip
    activ = [board.box("Activ", "activ", plan.left, y, plan.right, top, kind=polarity)]

    # Draw gates on the planned edges
    fingers = []
    for index, length in enumerate(lengths):
        left = plan.gate_lefts[index] + floor_grid((plan.lengths[index] - length) / 2)
        box = board.box("GatPoly", gate_nets[index], left, y - r.poly_endcap,
                        left + length, top + r.poly_endcap, kind="gate")
        fingers.append(Finger(on_grid(left), length, gate_nets[index], box))

    # Widen the Activ under each contact of a narrow strip
    diffusions = []
    for index, net in enumerate(nets):
        x = plan.diffusion_centres[index]
        low, high = y, top
        if net is not None and dogbone:
            left = plan.left
            if index > 0:
                left = fingers[index - 1].right + widening_reach(lengths[index - 1])
            right = plan.right
            if index < len(lengths):
                right = fingers[index].left - widening_reach(lengths[index])
            low, high = round(y - below, 6), round(top + above, 6)
            activ.append(board.box("Activ", "activ", left, low, right, high, kind=polarity))
        diffusions.append(Diffusion(x, net, [], low, high))

    # Contact each named diffusion and cover it with Metal1
    half = r.contact / 2
    cap = r.metal1_endcap
    for diffusion in diffusions:
        if diffusion.net is None:
            continue
        diffusion.contacts = contact_column(board.canvas, diffusion.x, diffusion.low, diffusion.high)
        for centre in diffusion.contacts:
            board.record("Cont", diffusion.net, (diffusion.x - half, centre - half,
                                                 diffusion.x + half, centre + half), kind="diffusion")
        diffusion.metal = board.box("Metal1", diffusion.net, diffusion.x - half,
                                    diffusion.contacts[0] - half - cap, diffusion.x + half,
                                    diffusion.contacts[-1] + half + cap)

    low = min(box[1] for box in activ)
    high = max(box[3] for box in activ)
    return Strip(polarity, plan.left, plan.right, y, top, low, high, diffusions, fingers, activ)


def grow_strip_ends(plan, width, lengths, contacted):
    """Lengthen uncontacted ends until the Activ meets the minimum area."""
    area = tech.rule("Act_d")
    ends = [index for index in (0, len(contacted) - 1) if not contacted[index]]
    if not ends:
        return plan
    extra = (area / width - (plan.right - plan.left)) / len(ends)
    if extra <= 0:
        return plan
    end_length = ceil_grid(tech.rule("Act_c") + extra)
    return plan_fingers(plan.left, lengths, contacted, plan.dogbone, end_length)


# Metal1 routing

@dataclass
class Route:
    net: str
    columns: list
    track: int = 0

    @property
    def span(self):
        half = rules().contact / 2
        xs = [diffusion.x for diffusion in self.columns]
        return min(xs) - half, max(xs) + half


def assign_tracks(routes):
    """Give each route on one side a track index so that no vertical crosses a track."""
    r = rules()
    space = r.metal1_space
    half = r.contact / 2
    placed = []

    def overlaps(first, second):
        return first[0] - space < second[1] and second[0] - space < first[1]

    def crosses(route, other):
        left, right = other.span
        return any(left - space - half < column.x < right + space + half for column in route.columns)

    for route in sorted(routes, key=lambda item: item.span[1] - item.span[0]):
        for index in range(len(routes)):
            same = [other for other in placed if other.track == index]
            nearer = [other for other in placed if other.track < index]
            further = [other for other in placed if other.track > index]
            if any(overlaps(route.span, other.span) for other in same):
                continue
            if any(crosses(route, other) for other in nearer):
                continue
            if any(crosses(other, route) for other in further):
                continue
            route.track = index
            placed.append(route)
            break
        else:
            raise ValueError(f"net {route.net} cannot be routed on Metal1 without a crossing")
    return routes


def route_side(board, strips, routes, side):
    """Join the columns of each net by verticals and a horizontal track beside the strips."""
    r = rules()
    if not routes:
        return {}
    assign_tracks(routes)
    pitch = r.metal1_width + r.metal1_space
    half = r.contact / 2
    columns = [diffusion.metal for strip in strips for diffusion in strip.diffusions if diffusion.metal]
    tracks = {}
    for route in routes:
        if side == "down":
            top = min(box[1] for box in columns) - r.metal1_space - route.track * pitch
            bottom = top - r.metal1_width
        else:
            bottom = max(box[3] for box in columns) + r.metal1_space + route.track * pitch
            top = bottom + r.metal1_width
        for column in route.columns:
            if side == "down":
                board.box("Metal1", route.net, column.x - half, bottom, column.x + half, column.metal[3])
            else:
                board.box("Metal1", route.net, column.x - half, column.metal[1], column.x + half, top)
        left, right = route.span
        tracks[route.net] = board.box("Metal1", route.net, left, bottom, right, top)
        board.label(net_label(route.net), (left + right) / 2, (bottom + top) / 2)
    return tracks


def metal_area_height(width):
    return ceil_grid(tech.rule("M1_d") / width)


def grow_island(board, net, box):
    """Grow a lone Metal1 box to the minimum area into free room."""
    r = rules()
    width = round(box[2] - box[0], 6)
    height = round(box[3] - box[1], 6)
    if width * height >= tech.rule("M1_d") - 1e-9:
        return box
    extra_height = metal_area_height(width) - height
    extra_width = ceil_grid(tech.rule("M1_d") / height) - width
    left, bottom, right, top = box
    low = floor_grid(extra_height / 2)
    side = floor_grid(extra_width / 2)
    candidates = [
        (left, bottom - low, right, top + extra_height - low),
        (left, bottom, right, top + extra_height),
        (left, bottom - extra_height, right, top),
        (left - side, bottom, right + extra_width - side, top),
        (left - extra_width, bottom, right, top),
        (left, bottom, right + extra_width, top),
    ]
    for candidate in candidates:
        if board.clear("Metal1", candidate, r.metal1_space, net=net):
            return board.box("Metal1", net, *candidate)
    raise ValueError(f"no room to grow the Metal1 of {net} to the minimum area")


# Gate pads

@dataclass
class Pad:
    poly: tuple
    contact: tuple
    metal: tuple
    lines: list


def ordered(box):
    left, right = sorted((box[0], box[2]))
    bottom, top = sorted((box[1], box[3]))
    return (on_grid(left), on_grid(bottom), on_grid(right), on_grid(top))


def pad_metals(contact, side):
    """Metal1 choices over a pad contact, grown away from the strip to the minimum area."""
    r = rules()
    cap = r.metal1_endcap
    left, bottom, right, top = contact
    outward = 1 if side == "up" else -1
    start_long = bottom - cap if outward > 0 else top + cap
    start_wide = bottom if outward > 0 else top

    # Try a narrow bar with end caps along the gate, then a wide one with caps across it
    tall = max(r.contact + 2 * cap, metal_area_height(r.contact))
    narrow = (left, start_long, right, start_long + outward * tall)
    width = r.contact + 2 * cap
    tall = max(r.contact, metal_area_height(width))
    wide = (left - cap, start_wide, right + cap, start_wide + outward * tall)
    return [ordered(narrow), ordered(wide)]


def find_pad(board, net, positions, side, start, lines=None, reach=SEARCH_REACH):
    """Closest clear place for a poly pad with its contact and Metal1.

    lines(pad_box) gives further poly boxes of the same net as pairs
    (box, keeps_off_activ), such as the line from the gate to the pad.
    """
    r = rules()
    pad = r.poly_pad
    half = r.contact / 2
    for step in range(int(round(reach / GRID))):
        offset = step * GRID
        bottom = on_grid(start + offset) if side == "up" else on_grid(start - offset - pad)
        for x in positions:
            poly = (on_grid(x), bottom, on_grid(x + pad), on_grid(bottom + pad))
            centre_x = poly[0] + pad / 2
            centre_y = poly[1] + pad / 2
            contact = (centre_x - half, centre_y - half, centre_x + half, centre_y + half)
            extra = lines(poly) if lines else []
            shapes = [poly] + [box for box, _ in extra]
            off_activ = [poly] + [box for box, keeps_off in extra if keeps_off]
            if not all(board.clear("Activ", shape, r.poly_to_activ) for shape in off_activ):
                continue
            if not board.clear("Activ", contact, r.poly_contact_to_activ):
                continue
            if not all(board.clear("GatPoly", shape, r.poly_space, net=net) for shape in shapes):
                continue
            if not all(board.clear("Cont", shape, r.contact_to_gate, kind="diffusion") for shape in shapes):
                continue
            if not board.clear("Cont", contact, r.contact_space, net=net):
                continue
            for metal in pad_metals(contact, side):
                if board.clear("Metal1", metal, r.metal1_space, net=net):
                    return Pad(poly, contact, metal, [box for box, _ in extra])
    raise ValueError(f"no room for the pad of gate {net} within {reach} um of the strip")


def draw_pad(board, net, pad):
    board.box("GatPoly", net, *pad.poly)
    for line in pad.lines:
        board.box("GatPoly", net, *line)
    board.canvas.box("Cont", *pad.contact)
    board.record("Cont", net, pad.contact, kind="pad")
    board.box("Metal1", net, *pad.metal)
    board.label(net_label(net), (pad.contact[0] + pad.contact[2]) / 2,
                (pad.contact[1] + pad.contact[3]) / 2)


def pad_positions(finger):
    """Pad left edges: centred on the gate, flush with its right edge, flush with its left edge."""
    pad = rules().poly_pad
    choices = []
    for x in (finger.left + floor_grid((finger.length - pad) / 2), finger.right - pad, finger.left):
        if on_grid(x) not in choices:
            choices.append(on_grid(x))
    return choices


def gate_pad(board, strip, finger, side, positions=None, start=None):
    """Place and draw the pad of one gate, with the poly line from the gate to it."""
    r = rules()
    if start is None:
        start = strip.high + r.poly_to_activ if side == "up" else strip.low - r.poly_to_activ

    # Run the line through the whole pad so that no sliver of end cap sticks out
    def line(poly):
        if side == "up":
            return [((finger.left, strip.top, finger.right, poly[3]), False)]
        return [((finger.left, poly[1], finger.right, strip.bottom), False)]

    pad = find_pad(board, finger.net, positions or pad_positions(finger), side, start, line)
    draw_pad(board, finger.net, pad)
    return pad


# Taps, implant and well

def psd_tap_margin():
    return max(tech.rule("pSD_c1"), tech.rule("Cnt_g2") - tech.rule("Cnt_c"))


def tap_width():
    return ceil_grid(max(contact_height(), tech.rule("pSD_a") - 2 * psd_tap_margin()))


def tap_length():
    """Shortest tap whose Activ, pSD and Metal1 each meet their minimum area."""
    r = rules()
    width = tap_width()
    margin = psd_tap_margin()
    lengths = [
        tech.rule("Act_d") / width,
        tech.rule("pSD_k") / (width + 2 * margin) - 2 * margin,
        tech.rule("M1_d") / r.contact,
        contact_height(),
    ]
    return ceil_grid(max(lengths))


def tap_left(shapes, polarity, width):
    """Leftmost tap edge that keeps every rule toward the shapes on its left."""
    r = rules()
    margin = psd_tap_margin()
    inset = (width - r.contact) / 2
    left = -1e9
    for shape in shapes:
        need = None
        if shape.layer == "Activ":
            need = r.activ_space
            if polarity == "n":
                need = max(need, tech.rule("pSD_d") + margin)
        elif shape.layer == "GatPoly":
            need = r.poly_to_activ
            if polarity == "n" and shape.kind == "gate":
                need = max(need, r.psd_to_ngate + margin)
        elif shape.layer == "Metal1":
            need = r.metal1_space - inset
        elif shape.layer == "Cont":
            need = r.contact_space - inset
            if polarity == "n" and shape.kind == "diffusion":
                need = max(need, tech.rule("Cnt_g1") + margin)
        elif shape.layer == "pSD" and polarity == "p":
            need = tech.rule("pSD_d1")
        if need is not None:
            left = max(left, shape.box[2] + need)
    return ceil_grid(left)


def draw_tap(board, polarity, bottom, top, keepout=None, anchor="centre"):
    """Draw a contacted tap column right of the shapes in keepout (by default all).

    polarity "n" (beside NMOS) draws a ptap in pSD, "p" (beside PMOS) an ntap.
    anchor keeps the bottom, the top or the centre of the span when the tap
    must be longer than the span.
    """
    r = rules()
    width = tap_width()
    length = tap_length()
    if top - bottom < length - 1e-9:
        if anchor == "bottom":
            top = bottom + length
        elif anchor == "top":
            bottom = top - length
        else:
            bottom = on_grid(bottom - floor_grid((length - (top - bottom)) / 2))
            top = bottom + length
    left = tap_left(board.shapes if keepout is None else keepout, polarity, width)

    # Draw Activ, contacts, Metal1 and, for a ptap, the implant
    net = "ptap" if polarity == "n" else "ntap"
    activ = board.box("Activ", net, left, bottom, left + width, top, kind="tap")
    x = on_grid(left + width / 2)
    half = r.contact / 2
    for centre in contact_column(board.canvas, x, activ[1], activ[3]):
        board.record("Cont", net, (x - half, centre - half, x + half, centre + half), kind="tap")
    board.box("Metal1", net, x - half, activ[1], x + half, activ[3])
    board.label("VSS" if polarity == "n" else "VDD", x, (activ[1] + activ[3]) / 2)
    if polarity == "n":
        margin = psd_tap_margin()
        board.box("pSD", net, activ[0] - margin, activ[1] - margin, activ[2] + margin, activ[3] + margin)
    return activ


def enlarged_bbox(groups):
    """Bounding box of boxes, each group enlarged by its own margin."""
    boxes = [(box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
             for margin, listed in groups for box in listed]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def gate_regions(strip):
    """Gate areas, poly over the channel, of one strip."""
    return [(finger.left, strip.bottom, finger.right, strip.top) for finger in strip.fingers]


def pmos_implant(strips):
    r = rules()
    activ = [box for strip in strips for box in strip.activ]
    gates = [box for strip in strips for box in gate_regions(strip)]
    return enlarged_bbox([(r.psd_over_activ, activ), (r.psd_over_pgate, gates)])


def draw_nwell(board, strips, tap_activ=None):
    r = rules()
    groups = [(r.nwell_over_pactiv, [box for strip in strips for box in strip.activ])]
    if tap_activ:
        groups.append((r.nwell_over_ntap, [tap_activ]))
    return board.box("NWell", "nwell", *enlarged_bbox(groups))


def finish_device(board, strips, polarity, tap):
    """Add the tap and, for PMOS, the implant and the well; returns the tap Activ."""
    low = min(strip.low for strip in strips)
    high = max(strip.high for strip in strips)
    tap_activ = None
    if polarity == "p":
        board.box("pSD", "psd", *pmos_implant(strips))
    if tap:
        tap_activ = draw_tap(board, polarity, low, high)
    if polarity == "p":
        draw_nwell(board, strips, tap_activ)
    return tap_activ
