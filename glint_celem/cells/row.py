"""Row template shared by every cell"""

import klayout.db as db

from glint_celem import tech
from glint_celem.layout import rules
from glint_celem.primitives.devices import contact, contact_height

# The kit study reads these values and compares them with the kit's cells
SITE_NAME = "CoreSite"
SITE_SYMMETRY = "Y"
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
RAIL_LAYER = "Metal1"
RAIL_WIDTH = 0.44
VSS_CENTRE = 0.0
VDD_CENTRE = ROW_HEIGHT
TAP_PITCH = SITE_WIDTH
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.24
NWELL_TOP_OVERHANG = 0.39
PSD_OVERHANG = 0.07
PSD_PMOS_BOTTOM = 1.76

# The kit's flow stacks Via1 to Via4 on the rails wherever a power strap crosses them, at any x
# along the row and whatever cell lies there. Metal2 and above in a row cell therefore keep Mn.b
# from the pads of that stack, or the strap shorts them to the rail.
UPPER_METALS = ("Metal2", "Metal3", "Metal4")


def tap_half_height():
    return contact_height() / 2


def nmos_bottom():
    """Lowest NMOS Activ edge: pSD.j from the ptap implant."""
    r = rules()
    return tap_half_height() + r.psd_over_ptap + r.psd_to_ngate


def psd_pmos_top():
    """Top of the PMOS implant: pSD.d1 below the ntap."""
    return ROW_HEIGHT - tap_half_height() - rules().psd_to_nwell_tap


def pmos_top():
    """Highest PMOS Activ edge: pSD.i inside the PMOS implant."""
    return psd_pmos_top() - rules().psd_over_pgate


def tap_strip(canvas, left, right, y_centre):
    """Tap Activ along a rail, one contact in the middle of each site."""
    r = rules()
    half_height = contact_height() / 2
    canvas.box("Activ", left, y_centre - half_height, right, y_centre + half_height)
    x = left + TAP_PITCH / 2
    while x + r.contact / 2 + r.activ_over_contact <= right + 1e-9:
        contact(canvas, x, y_centre)
        x += TAP_PITCH


def draw_row(canvas, sites):
    """Rails, taps, wells, implant and boundary of a cell of the given width in sites."""
    width = sites * SITE_WIDTH
    half_rail = RAIL_WIDTH / 2

    # Draw supply rails
    canvas.box(RAIL_LAYER, 0, VSS_CENTRE - half_rail, width, VSS_CENTRE + half_rail)
    canvas.box(RAIL_LAYER, 0, VDD_CENTRE - half_rail, width, VDD_CENTRE + half_rail)

    # Draw taps under the rails
    tap_strip(canvas, 0, width, VSS_CENTRE)
    tap_strip(canvas, 0, width, VDD_CENTRE)

    # Draw wells and implants
    canvas.box("NWell", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG,
               ROW_HEIGHT + NWELL_TOP_OVERHANG)
    ptap_implant = tap_half_height() + rules().psd_over_ptap
    canvas.box("pSD", -PSD_OVERHANG, -ptap_implant, width + PSD_OVERHANG, ptap_implant)
    canvas.box("pSD", -PSD_OVERHANG, PSD_PMOS_BOTTOM, width + PSD_OVERHANG, psd_pmos_top())

    # Draw boundary
    canvas.box("prBoundary.boundary", 0, 0, width, ROW_HEIGHT)

    # Label rails
    canvas.box(f"{RAIL_LAYER}.pin", 0, VSS_CENTRE - half_rail, width, VSS_CENTRE + half_rail)
    canvas.box(f"{RAIL_LAYER}.pin", 0, VDD_CENTRE - half_rail, width, VDD_CENTRE + half_rail)
    canvas.label(f"{RAIL_LAYER}.text", "VSS", width / 2, VSS_CENTRE)
    canvas.label(f"{RAIL_LAYER}.text", "VDD", width / 2, VDD_CENTRE)
    return width


def supply_contact(canvas, x, y, to_top):
    """Metal1 from a source contact to its rail."""
    r = rules()
    half = r.contact / 2
    if to_top:
        canvas.box("Metal1", x - half, y - half - r.metal1_endcap, x + half, ROW_HEIGHT)
    else:
        canvas.box("Metal1", x - half, 0, x + half, y + half + r.metal1_endcap)


def strap_via_reach():
    """Distance from a rail's centre line to the edge of the strap vias' Metal2 to Metal4 pads."""
    return tech.rule("V1_a") / 2 + tech.rule("Mn_c1")


def upper_metal_span():
    """Lowest and highest y that Metal2 and above may reach in a row cell."""
    clear = strap_via_reach() + tech.rule("Mn_b")
    return VSS_CENTRE + clear, VDD_CENTRE - clear


def check_rail_clearance(layout, cell):
    """Refuse a row cell whose Metal2 or higher metal reaches the strap vias on its rails."""
    if cell is None:
        raise ValueError("no cell to check against the strap vias")

    # Find the row from the boundary
    boundary = layout.find_layer(*tech.layer("prBoundary.boundary"))
    box = db.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    if box.empty():
        raise ValueError(f"{cell.name} has no boundary, so its rails are unknown")
    if box.bottom != 0 or box.top != tech.to_dbu(ROW_HEIGHT):
        raise ValueError(f"{cell.name} boundary runs from y {box.bottom * layout.dbu:.3f} to "
                         f"{box.top * layout.dbu:.3f} um, not over one row of {ROW_HEIGHT} um")

    # Compare every upper metal shape with the span between the vias
    low, high = (tech.to_dbu(value) for value in upper_metal_span())
    problems = []
    for name in UPPER_METALS:
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
            shape = polygon.bbox()
            for rail, reached in (("VSS", shape.bottom < low), ("VDD", shape.top > high)):
                if reached:
                    problems.append(f"{name} at x {shape.left * layout.dbu:.3f} to {shape.right * layout.dbu:.3f}, "
                                    f"y {shape.bottom * layout.dbu:.3f} to {shape.top * layout.dbu:.3f} um "
                                    f"reaches the strap vias on {rail}")
    if problems:
        span = f"{low * layout.dbu:.3f} to {high * layout.dbu:.3f} um"
        raise ValueError(f"{cell.name} upper metal leaves y {span}:\n  " + "\n  ".join(problems))
