"""Device pieces shared by the primitives and the cells"""

import math
from dataclasses import dataclass

from glint_celem import tech
from glint_celem.layout import GRID, rules


# Grid arithmetic

def ceil_grid(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


# Strip planning

@dataclass
class StripPlan:
    """Gate left edges and diffusion centres along x, planned with lengths."""

    left: float
    right: float
    lengths: list
    gate_lefts: list
    diffusion_centres: list
    contacted: list
    dogbone: bool

    @property
    def gate_centres(self):
        return [left + length / 2 for left, length in zip(self.gate_lefts, self.lengths)]


def contact_height():
    r = rules()
    return round(r.contact + 2 * r.activ_over_contact, 6)


def widening_reach(length):
    """Distance from a gate edge to the widened Activ of a dogbone."""
    r = rules()
    return ceil_grid(max(r.poly_to_activ, (r.activ_space - length) / 2))


def contact_gap(length, dogbone):
    r = rules()
    if not dogbone:
        return r.contact_to_gate
    return max(r.contact_to_gate, widening_reach(length) + r.activ_over_contact)


def plan_fingers(x, lengths, contacted, dogbone, end_length=None, extra=None):
    """Place gates along a strip; contacted has one entry per diffusion.

    extra[i] lengthens diffusion i, with a contact kept in its middle.
    """
    r = rules()
    count = len(lengths)
    if len(contacted) != count + 1:
        raise ValueError("a strip needs one diffusion more than it has gates")
    end_length = tech.rule("Act_c") if end_length is None else end_length
    extra = extra or [0.0] * (count + 1)
    half = r.contact / 2
    inner_gap = r.poly_space
    gate_lefts = []
    centres = []

    # Start with the left end
    if contacted[0]:
        centre = x + r.activ_over_contact + half
        edge = centre + half + contact_gap(lengths[0], dogbone) + extra[0]
    else:
        edge = x + end_length + extra[0]
        centre = floor_grid((x + edge) / 2)
    centres.append(on_grid(centre))

    # Walk gate by gate
    right = edge
    for index, length in enumerate(lengths):
        gate_lefts.append(on_grid(edge))
        edge += length
        last = index == count - 1
        if contacted[index + 1]:
            centre = edge + contact_gap(length, dogbone) + half
            if last:
                right = centre + half + r.activ_over_contact + extra[index + 1]
            else:
                edge = centre + half + contact_gap(lengths[index + 1], dogbone) + extra[index + 1]
                centre += extra[index + 1] / 2
        elif last:
            right = edge + end_length + extra[index + 1]
            centre = floor_grid((edge + right) / 2)
        else:
            centre = floor_grid(edge + (inner_gap + extra[index + 1]) / 2)
            edge += inner_gap + extra[index + 1]
        centres.append(on_grid(centre))

    return StripPlan(on_grid(x), on_grid(right), list(lengths), gate_lefts, centres,
                     list(contacted), dogbone)


def gate(canvas, centre, length, bottom, top):
    """Draw a gate finger with its end caps beyond the Activ span."""
    r = rules()
    canvas.box("GatPoly", centre - length / 2, bottom - r.poly_endcap,
               centre + length / 2, top + r.poly_endcap)


def contact_column(canvas, x, bottom, top):
    """As many contacts as fit over Activ from bottom to top, centred on the grid."""
    r = rules()
    inner_bottom = bottom + r.activ_over_contact
    room = top - r.activ_over_contact - inner_bottom
    if room < r.contact - 1e-9:
        raise ValueError(f"Activ {top - bottom:.3f} um is too narrow for a contact")
    count = int((room + r.contact_space + 1e-9) // (r.contact + r.contact_space))
    span = count * r.contact + (count - 1) * r.contact_space
    first = on_grid(inner_bottom + floor_grid((room - span) / 2) + r.contact / 2)
    centres = []
    for index in range(count):
        y = on_grid(first + index * (r.contact + r.contact_space))
        contact(canvas, x, y)
        centres.append(y)
    return centres


def contact(canvas, x, y):
    half = rules().contact / 2
    canvas.box("Cont", x - half, y - half, x + half, y + half)


def poly_contact(canvas, x, y, pad_left=None):
    """Contact on GatPoly with its pad; pad_left shifts the pad off centre."""
    r = rules()
    pad = r.poly_pad
    left = x - pad / 2 if pad_left is None else pad_left
    canvas.box("GatPoly", left, y - pad / 2, left + pad, y + pad / 2)
    centre = left + pad / 2
    contact(canvas, centre, y)
    return centre


def metal_pad(canvas, x, y, horizontal=True):
    """Metal1 over one contact with end caps on two opposite sides."""
    r = rules()
    half = r.contact / 2
    cap = r.metal1_endcap
    if horizontal:
        canvas.box("Metal1", x - half - cap, y - half, x + half + cap, y + half)
    else:
        canvas.box("Metal1", x - half, y - half - cap, x + half, y + half + cap)


def via1(canvas, x, y, across=False):
    """Via1 on a contact pad; returns the Metal2 landing box.

    Its Metal1 end caps lie above and below, or left and right when across is
    set. The Metal2 end caps always lie above and below, for a vertical strap.
    """
    r = rules()
    half = r.via1 / 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    side1 = half + r.metal1_over_via1
    cap1 = half + r.metal1_endcap_via1
    if across:
        canvas.box("Metal1", x - cap1, y - side1, x + cap1, y + side1)
    else:
        canvas.box("Metal1", x - side1, y - cap1, x + side1, y + cap1)
    side2 = max(half + r.metal2_over_via1, r.metal2_width / 2)
    cap2 = half + r.metal2_endcap_via1
    return x - side2, y - cap2, x + side2, y + cap2

