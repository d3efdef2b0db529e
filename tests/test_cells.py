"""Cell layouts"""

import klayout.db as db
import pytest

from glint_celem import tech
from glint_celem.build import build_cell
from glint_celem.cells import CELLS
from glint_celem.cells import c2, c2r, c2r2, c3, ckmux2, row
from glint_celem.layout import Canvas, new_layout


def labels(layout, cell):
    number, datatype = tech.layer("Metal1.text")
    index = layout.layer(number, datatype)
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_sits_on_the_row(name):
    print(f"cells: {name} boundary and labels")
    layout = build_cell(name)
    cell = layout.cell(name)
    number, datatype = tech.layer("prBoundary.boundary")
    boundary = db.Region(cell.shapes(layout.layer(number, datatype))).bbox()
    width = boundary.width() * layout.dbu
    height = boundary.height() * layout.dbu
    assert height == pytest.approx(row.ROW_HEIGHT)
    assert width / row.SITE_WIDTH == pytest.approx(round(width / row.SITE_WIDTH))
    assert labels(layout, cell) == set(CELLS[name].PINS)


def test_unknown_cell_fails(capsys):
    from glint_celem.build import main
    print("cells: an unknown cell name")
    assert main(["gds", "NOCELL_X1", "--build", "build/test_unknown"]) == 1
    assert "unknown cell" in capsys.readouterr().err


def pin_box(layout, cell, name):
    """The Metal1.pin box under a pin's label."""
    text_layer = layout.layer(*tech.layer("Metal1.text"))
    pin_layer = layout.layer(*tech.layer("Metal1.pin"))
    spots = [shape.text.trans.disp for shape in cell.shapes(text_layer).each()
             if shape.is_text() and shape.text.string == name]
    assert len(spots) == 1, f"{name} has {len(spots)} labels"
    boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.box.contains(spots[0])]
    assert len(boxes) == 1, f"{name} label sits on {len(boxes)} pin boxes"
    return boxes[0]


@pytest.mark.parametrize("name, width, fits, message", [
    ("MAJORITY_N", 0.95, True, None),
    ("MAJORITY_N", 0.955, False, "do not fit between the straps"),
    ("MAJORITY_N", 0.69, True, None),
    ("MAJORITY_N", 0.685, False, "too narrow for contacts on the straps"),
    ("MAJORITY_P", 0.69, True, None),
    ("MAJORITY_P", 0.695, False, "B pads reach the PMOS majority row"),
    ("MAJORITY_P", 0.685, False, "too narrow for contacts on the straps"),
])
def test_majority_width_limits(monkeypatch, name, width, fits, message):
    monkeypatch.setattr(c2, name, width)
    print(f"cells: C2_X1 with {name} at {width} um")
    if fits:
        build_cell(c2.NAME)
    else:
        with pytest.raises(ValueError, match=message):
            build_cell(c2.NAME)


@pytest.mark.parametrize("module", [c2r, c2r2], ids=["C2R_X1", "C2R_X2"])
def test_reset_pin_offers_a_via_row(module):
    layout = build_cell(module.NAME)
    box = pin_box(layout, layout.cell(module.NAME), "RN")
    length = box.width() * layout.dbu
    print(f"cells: {module.NAME} RN pin {length:.3f} um along its Via1 row")
    assert length >= c2r.PIN_LENGTH - 1e-9


@pytest.mark.parametrize("pin_length, fits", [(1.07, True), (1.075, False)])
def test_reset_pin_length_limit(monkeypatch, pin_length, fits):
    monkeypatch.setattr(c2r, "PIN_LENGTH", pin_length)
    print(f"cells: C2R_X1 asked for a {pin_length} um RN pin")
    if fits:
        build_cell(c2r.NAME)
    else:
        with pytest.raises(ValueError, match="RN pin is shorter"):
            build_cell(c2r.NAME)


@pytest.mark.parametrize("module, sites, fits", [
    (c2r, 10, True), (c2r, 9, False), (c2r2, 11, True), (c2r2, 10, False),
])
def test_reset_cell_width_limit(monkeypatch, module, sites, fits):
    monkeypatch.setattr(module, "SITES", sites)
    print(f"cells: {module.NAME} in {sites} sites")
    if fits:
        build_cell(module.NAME)
    else:
        with pytest.raises(ValueError, match=f"more than {sites} sites"):
            build_cell(module.NAME)


@pytest.mark.parametrize("name, width, fits, message", [
    ("RESET_N", 0.96, True, None),
    ("RESET_N", 0.965, False, "foot comes too close to the NWell"),
    ("MAJORITY_N", 0.69, True, None),
    ("MAJORITY_N", 0.695, False, "majority NMOS comes too close to the A pads"),
    ("MAJORITY_P", 0.93, True, None),
    ("MAJORITY_P", 0.935, False, "PMOS row comes too close to the pads on the B track"),
    ("RESET_P", 0.93, True, None),
    ("RESET_P", 0.935, False, "PMOS row comes too close to the pads on the B track"),
])
def test_reset_device_width_limits(monkeypatch, name, width, fits, message):
    monkeypatch.setattr(c2r, name, width)
    print(f"cells: C2R_X1 and C2R_X2 with {name} at {width} um")
    for module in (c2r, c2r2):
        if fits:
            build_cell(module.NAME)
        else:
            with pytest.raises(ValueError, match=message):
                build_cell(module.NAME)


@pytest.mark.parametrize("fingers", [0, 3])
def test_reset_cell_refuses_other_output_fingers(monkeypatch, fingers):
    monkeypatch.setattr(c2r2, "OUTPUT_FINGERS", fingers)
    print(f"cells: C2R_X2 with {fingers} output fingers")
    with pytest.raises(ValueError, match=f"not {fingers}"):
        build_cell(c2r2.NAME)


@pytest.mark.parametrize("heights", [(0.9, 0.6), (0.6, 0.9)])
def test_reset_activ_steps_beside_the_taller_gate(heights):
    print(f"cells: Activ under two gates of {heights[0]} and {heights[1]} um")
    layout = new_layout()
    cell = layout.create_cell("STEP")
    canvas = Canvas(layout, cell)
    c2r.row_activ(canvas, [1.0, 2.0], list(heights), 0.5, 2.5, 0.0, upward=True)
    boxes = sorted((shape.box for shape in cell.shapes(canvas.layers["Activ"]).each()), key=lambda box: box.left)
    reach = c2r.LENGTH / 2 + tech.rule("Act_c")
    step = 1.0 + reach if heights[0] > heights[1] else 2.0 - reach
    assert [round(box.height() * layout.dbu, 3) for box in boxes] == list(heights)
    assert boxes[0].right * layout.dbu == pytest.approx(step)
    assert boxes[1].left * layout.dbu == pytest.approx(step)


def test_reset_activ_step_under_a_gate_fails():
    print("cells: two gates of unequal height too close for a step between them")
    layout = new_layout()
    canvas = Canvas(layout, layout.create_cell("STEP"))
    with pytest.raises(ValueError, match="lies under a gate"):
        c2r.row_activ(canvas, [1.0, 1.3], [0.9, 0.6], 0.5, 2.0, 0.0, upward=True)


def test_double_output_cell_describes_the_same_logic():
    print("cells: C2R_X2 against C2R_X1, all but its name, sites and output fingers")
    names = ("TITLE", "SUMMARY", "PINS", "INPUTS", "OUTPUT", "STATETABLE", "STATE_FUNCTION", "STATE_NETS",
             "ARCS", "PIN_POWER", "LEAKAGE", "KIT")
    for name in names:
        assert getattr(c2r2, name) == getattr(c2r, name), name
    assert (c2r.OUTPUT_FINGERS, c2r2.OUTPUT_FINGERS) == (1, 2)


def test_three_input_pins_offer_a_via_row():
    layout = build_cell(c3.NAME)
    for name in ("A", "B", "C"):
        box = pin_box(layout, layout.cell(c3.NAME), name)
        length = box.width() * layout.dbu
        print(f"cells: C3_X1 {name} pin {length:.3f} um along its Via1 row")
        assert length >= c3.PIN_LENGTH - 1e-9


@pytest.mark.parametrize("sites, fits", [(9, True), (8, False)])
def test_three_input_cell_width_limit(monkeypatch, sites, fits):
    monkeypatch.setattr(c3, "SITES", sites)
    print(f"cells: C3_X1 in {sites} sites")
    if fits:
        build_cell(c3.NAME)
    else:
        with pytest.raises(ValueError, match="more than 8 sites"):
            build_cell(c3.NAME)


@pytest.mark.parametrize("name, width, fits, message", [
    ("STACK_N", 0.78, True, None),
    ("STACK_N", 0.785, False, "lower A bridge comes too close to the B pad"),
    ("STACK_P", 0.98, True, None),
    ("STACK_P", 0.985, False, "upper A bridge comes too close to the stack PMOS"),
    ("HOLD_N", 0.69, True, None),
    ("HOLD_N", 0.695, False, "A pad comes too close to the hold NMOS"),
    ("HOLD_P", 0.765, True, None),
    ("HOLD_P", 0.77, False, "Y pad comes too close to the hold PMOS"),
])
def test_three_input_device_width_limits(monkeypatch, name, width, fits, message):
    monkeypatch.setattr(c3, name, width)
    print(f"cells: C3_X1 with {name} at {width} um")
    if fits:
        build_cell(c3.NAME)
    else:
        with pytest.raises(ValueError, match=message):
            build_cell(c3.NAME)


@pytest.mark.parametrize("stack, fits", [(0.30, True), (0.295, False)])
def test_three_input_hold_branch_not_wider_than_stack(monkeypatch, stack, fits):
    monkeypatch.setattr(c3, "STACK_N", stack)
    print(f"cells: C3_X1 with a {stack} um NMOS stack beside the {c3.HOLD_N} um hold branch")
    if fits:
        build_cell(c3.NAME)
    else:
        with pytest.raises(ValueError, match="NMOS hold branch is wider than its neighbours"):
            build_cell(c3.NAME)


def test_mux_pins_offer_a_via_row():
    layout = build_cell(ckmux2.NAME)
    for name in ("A0", "A1", "S"):
        box = pin_box(layout, layout.cell(ckmux2.NAME), name)
        length = box.width() * layout.dbu
        print(f"cells: CKMUX2_X1 {name} pin {length:.3f} um along its Via1 row")
        assert length >= ckmux2.PIN_LENGTH - 1e-9


@pytest.mark.parametrize("pin_length, fits", [(1.02, True), (1.025, False)])
def test_mux_pin_length_limit(monkeypatch, pin_length, fits):
    monkeypatch.setattr(ckmux2, "PIN_LENGTH", pin_length)
    print(f"cells: CKMUX2_X1 asked for {pin_length} um input pins")
    if fits:
        build_cell(ckmux2.NAME)
    else:
        with pytest.raises(ValueError, match="A0 pin is shorter"):
            build_cell(ckmux2.NAME)


@pytest.mark.parametrize("sites, fits", [(47, True), (46, False)])
def test_mux_cell_width_limit(monkeypatch, sites, fits):
    monkeypatch.setattr(ckmux2, "SITES", sites)
    print(f"cells: CKMUX2_X1 in {sites} sites")
    if fits:
        build_cell(ckmux2.NAME)
    else:
        with pytest.raises(ValueError, match="more than 46 sites"):
            build_cell(ckmux2.NAME)


@pytest.mark.parametrize("name, width, fits, message", [
    ("NAND_N", 0.96, True, None),
    ("NAND_N", 0.965, False, "NW.d"),
    ("OUTPUT_N", 0.965, False, "NW.d"),
    ("FLOP_N", 0.32, True, None),
    ("FLOP_N", 0.325, False, "flip-flop NMOS Activ comes within Cnt.e"),
    ("SELECT_N", 0.71, True, None),
    ("SELECT_N", 0.715, False, "select NMOS Activ comes within Cnt.e"),
    ("FLOP_N", 0.295, False, "FLOP_N is too narrow for a contact"),
    ("NOR_P", 0.50, True, None),
    ("NOR_P", 0.505, False, "flip-flop PMOS Activ comes within Cnt.e"),
    ("FLOP_P", 0.505, False, "flip-flop PMOS Activ comes within Cnt.e"),
    ("FLOP_P", 0.295, False, "FLOP_P is too narrow for a contact"),
    ("NAND_CLOCK_P", 0.89, True, None),
    ("NAND_CLOCK_P", 0.895, False, "NAND PMOS Activ comes within Cnt.e"),
    ("OUTPUT_P", 0.895, False, "NAND PMOS Activ comes within Cnt.e"),
    ("NAND_ENABLE_P", 0.895, False, "NAND PMOS Activ comes within Cnt.e"),
    ("OUTPUT_P", 1.245, False, "NW.c"),
])
def test_mux_row_width_limits(monkeypatch, name, width, fits, message):
    monkeypatch.setattr(ckmux2, name, width)
    print(f"cells: CKMUX2_X1 with {name} at {width} um")
    if fits:
        build_cell(ckmux2.NAME)
    else:
        with pytest.raises(ValueError, match=message):
            build_cell(ckmux2.NAME)


@pytest.mark.parametrize("line, shift, fits, message", [
    ("low", -0.635, True, None),
    ("low", -0.64, False, "leave the span between the contact rows"),
    ("high", 0.815, True, None),
    ("high", 0.82, False, "leave the span between the contact rows"),
    ("high", -0.37, True, None),
    ("high", -0.375, False, "closer than M3.b to each other"),
])
def test_mux_enable_lines_stay_between_the_contact_rows(monkeypatch, line, shift, fits, message):
    real = ckmux2.tracks
    print(f"cells: CKMUX2_X1 with its {line} enable line moved {shift} um")

    def moved():
        found = real()
        lines = {"low_line": found.low_line, "high_line": found.high_line}
        lines[f"{line}_line"] = round(lines[f"{line}_line"] + shift, 6)
        return ckmux2.Tracks(found.low, found.high, found.channel, **lines)

    monkeypatch.setattr(ckmux2, "tracks", moved)
    if fits:
        build_cell(ckmux2.NAME)
    else:
        with pytest.raises(ValueError, match=message):
            build_cell(ckmux2.NAME)


# Upper metal clear of the strap vias

def row_cell(shapes=(), sites=4, boundary=True):
    """A bare row of the given sites with extra boxes, each a layer name and four edges in um."""
    layout = new_layout()
    cell = layout.create_cell("RAILS_X1")
    canvas = Canvas(layout, cell)
    row.draw_row(canvas, sites)
    if not boundary:
        cell.shapes(canvas.layers["prBoundary.boundary"]).clear()
    for name, *edges in shapes:
        canvas.box(name, *edges)
    canvas.merge()
    return layout, cell


def test_strap_via_span():
    low, high = row.upper_metal_span()
    print(f"cells: upper metal may run from y {low:.3f} to {high:.3f} um")
    assert low == pytest.approx(0.355)
    assert high == pytest.approx(row.ROW_HEIGHT - 0.355)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_keeps_upper_metal_off_the_strap_vias(name):
    print(f"cells: {name} upper metal against the strap vias")
    layout = build_cell(name)
    row.check_rail_clearance(layout, layout.cell(name))


@pytest.mark.parametrize("layer, bottom, top, rail", [
    ("Metal2", 0.355, 0.555, None),
    ("Metal2", 0.35, 0.55, "VSS"),
    ("Metal2", 3.225, 3.425, None),
    ("Metal2", 3.23, 3.43, "VDD"),
    ("Metal3", 0.35, 0.55, "VSS"),
    ("Metal3", 3.23, 3.43, "VDD"),
    ("Metal2", 3.46, 3.66, "VDD"),
])
def test_upper_metal_limits(layer, bottom, top, rail):
    print(f"cells: {layer} from y {bottom} to {top} um in a bare row")
    layout, cell = row_cell([(layer, 0.48, bottom, 1.44, top)])
    if rail is None:
        row.check_rail_clearance(layout, cell)
    else:
        with pytest.raises(ValueError, match=f"{layer} at x 0.480 to 1.440, .* reaches the strap vias on {rail}"):
            row.check_rail_clearance(layout, cell)


def test_upper_metal_check_without_boundary_fails():
    print("cells: a row cell without its boundary")
    layout, cell = row_cell(boundary=False)
    with pytest.raises(ValueError, match="has no boundary"):
        row.check_rail_clearance(layout, cell)


def test_upper_metal_check_on_a_short_boundary_fails():
    print("cells: a row cell whose boundary is not one row high")
    layout, cell = row_cell([("prBoundary.boundary", 0, 0, 1.92, 3.0)], boundary=False)
    with pytest.raises(ValueError, match="not over one row"):
        row.check_rail_clearance(layout, cell)


def test_upper_metal_check_without_cell_fails():
    print("cells: no cell to check")
    with pytest.raises(ValueError, match="no cell"):
        row.check_rail_clearance(new_layout(), None)


def test_build_refuses_upper_metal_on_the_rails(monkeypatch):
    print("cells: CKMUX2_X1 with a Metal2 line under its VDD rail")
    real = ckmux2.draw

    def planted(canvas):
        width = real(canvas)
        canvas.box("Metal2", 7.0, 3.46, 20.915, 3.66)
        return width

    monkeypatch.setattr(ckmux2, "draw", planted)
    with pytest.raises(ValueError, match="Metal2 at x 7.000 to 20.915, y 3.460 to 3.660 um reaches the strap vias on VDD"):
        build_cell(ckmux2.NAME)
