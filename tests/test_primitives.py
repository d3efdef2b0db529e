"""Primitive PCells: lone DRC, latch-up taps, parameter limits and the network"""

import itertools

import klayout.db as db
import pytest

from glint_celem import library, tech
from glint_celem.benches import pcell_sweep
from glint_celem.cells import CELLS
from glint_celem.layout import Canvas, new_layout
from glint_celem.primitives import (
    DRAWERS, FINGERS, LENGTH, POLARITIES, WIDTH, ParameterError, draw_dualrail_tree, draw_keeper,
    draw_stack,
)
from glint_celem.primitives import board as board_module
from glint_celem.primitives.board import clamp_choice, clamp_count, clamp_flag, clamp_length, number
from glint_celem.primitives.devices import contact_height
from glint_celem.primitives.dualrail_tree import NETWORKS, network
from test_library import cell_differences

# Values just past each limit and the limit that KLayout's route clamps them to
CLAMPED = [
    ("stack", "fingers", 0, 1), ("stack", "fingers", 5, 4),
    ("stack", "w", 0.145, 0.15), ("stack", "w", 2.05, 2.0),
    ("stack", "l", 0.125, 0.13), ("stack", "l", 0.505, 0.5),
    ("dualrail_tree", "w", 0.145, 0.15), ("dualrail_tree", "w", 2.05, 2.0),
    ("dualrail_tree", "l", 0.125, 0.13), ("dualrail_tree", "l", 0.505, 0.5),
    ("keeper", "wn", 0.145, 0.15), ("keeper", "wn", 2.05, 2.0),
    ("keeper", "wp", 0.145, 0.15), ("keeper", "wp", 2.05, 2.0),
    ("keeper", "ln", 0.125, 0.13), ("keeper", "ln", 0.505, 0.5),
    ("keeper", "lp", 0.125, 0.13), ("keeper", "lp", 0.505, 0.5),
]


def clamped_name(pcell, name, past, limit):
    return f"clamped_{pcell}_{name}_{'below' if past < limit else 'above'}"


# Instances of the lone sheet: name, primitive, parameters
LONE_SHEET = [
    ("default_stack", "stack", {}),
    ("default_dualrail_tree", "dualrail_tree", {}),
    ("default_keeper", "keeper", {}),
    ("nmos_tap_off", "stack", {"polarity": "n", "fingers": 1, "tap": False}),
    ("nmos_tap_on", "stack", {"polarity": "n", "fingers": 1, "tap": True}),
    ("stack_w_min", "stack", {"w": 0.15, "fingers": 3}),
    ("stack_l_max", "stack", {"l": 0.5, "connection": "parallel", "polarity": "p"}),
    ("tree_w_min", "dualrail_tree", {"function": "XOR", "w": 0.15}),
    ("tree_l_max", "dualrail_tree", {"function": "AND", "l": 0.5}),
    ("keeper_w_min", "keeper", {"mode": "gated", "wn": 0.15, "wp": 0.15}),
    ("keeper_l_max", "keeper", {"mode": "gated", "ln": 0.5, "lp": 0.5}),
    ("keeper_ln_below_lp", "keeper", {"mode": "gated", "ln": 0.13, "lp": 0.5}),
    ("keeper_lp_below_ln", "keeper", {"mode": "gated", "ln": 0.5, "lp": 0.13}),
] + [
    (clamped_name(pcell, name, past, limit), pcell, pcell_sweep.KLayoutRoute({name: past}))
    for pcell, name, past, limit in CLAMPED
]
EXPECTED_MARKS = {"nmos_tap_off": {"LU.b"}}


def report(label, markers):
    counts = pcell_sweep.rule_counts(markers)
    print(f"{label}: {len(markers)} marker(s) ({pcell_sweep.describe(counts)})")


@pytest.fixture(scope="module")
def lone_sheet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lone_sheet")
    routed = sum(1 for _, _, parameters in LONE_SHEET
                 if isinstance(parameters, pcell_sweep.KLayoutRoute))
    print(f"lone sheet: {len(LONE_SHEET)} library instances {pcell_sweep.PITCH} um apart, "
          f"{routed} of them clamped through Layout.create_cell")
    by_instance, stray = pcell_sweep.check_points(LONE_SHEET, folder, cores=1, label="lone sheet")
    for name, owned in by_instance.items():
        report(f"lone sheet {name}", owned)
    return by_instance, stray


# Deck runs

def test_lone_sheet_has_no_stray_marker(lone_sheet):
    _, stray = lone_sheet
    report("lone sheet stray", [item.marker for item in stray])
    assert stray == []


@pytest.mark.parametrize("name", [name for name, _, _ in LONE_SHEET if name not in EXPECTED_MARKS])
def test_lone_instance_is_clean(lone_sheet, name):
    by_instance, _ = lone_sheet
    assert by_instance[name] == []


def test_lone_nmos_without_tap_fails_latch_up(lone_sheet):
    by_instance, _ = lone_sheet
    rules = {marker.rule for marker in by_instance["nmos_tap_off"]}
    print(f"nmos_tap_off marks {sorted(rules)}")
    assert rules == EXPECTED_MARKS["nmos_tap_off"]


def test_lone_nmos_with_tap_passes_latch_up(lone_sheet):
    by_instance, _ = lone_sheet
    assert "LU.b" not in {marker.rule for marker in by_instance["nmos_tap_on"]}


def test_register_gives_the_primitives_and_cells():
    registered = library.register()
    found = db.Library.library_by_name(library.LIBRARY_NAME)
    assert found is not None and library.register() is registered
    names = set(found.layout().pcell_names())
    print(f"library {library.LIBRARY_NAME}: {sorted(names)}")
    assert names == {"stack", "dualrail_tree", "keeper"} | set(CELLS)


# Parameter limits

def draw(drawer, **parameters):
    layout = new_layout()
    cell = layout.create_cell("probe")
    drawer(Canvas(layout, cell), **parameters)
    return cell.dbbox()


PAST_LIMITS = [(DRAWERS[pcell], name, past) for pcell, name, past, _ in CLAMPED] + [
    (draw_stack, "polarity", "x"), (draw_stack, "connection", "ring"),
    (draw_dualrail_tree, "function", "NAND"), (draw_keeper, "mode", "latch"),
]


@pytest.mark.parametrize("function,name,value", PAST_LIMITS)
def test_value_past_a_limit_is_refused(function, name, value):
    with pytest.raises(ParameterError, match=name) as caught:
        draw(function, **{name: value})
    print(f"{function.__name__} {name}={value!r}: {caught.value}")


GARBLED = [
    (draw_stack, "w", 0.151), (draw_stack, "w", "wide"), (draw_stack, "fingers", 2.0),
    (draw_stack, "fingers", True), (draw_stack, "tap", "yes"), (draw_stack, "l", None),
    (draw_dualrail_tree, "discharge", 1), (draw_keeper, "ln", 0.1325),
]


@pytest.mark.parametrize("function,name,value", GARBLED)
def test_garbled_value_is_refused(function, name, value):
    with pytest.raises(ParameterError, match=name) as caught:
        draw(function, **{name: value})
    print(f"{function.__name__} {name}={value!r}: {caught.value}")


AT_LIMITS = [
    (draw_stack, {"fingers": 1}), (draw_stack, {"fingers": 4}),
    (draw_stack, {"w": 0.15}), (draw_stack, {"w": 2.0}),
    (draw_stack, {"l": 0.13}), (draw_stack, {"l": 0.5}),
    (draw_stack, {"shared_ends": True, "fingers": 1, "w": 0.15}),
    (draw_dualrail_tree, {"w": 0.15}), (draw_dualrail_tree, {"w": 2.0}),
    (draw_dualrail_tree, {"l": 0.13}), (draw_dualrail_tree, {"l": 0.5}),
    (draw_keeper, {"wn": 0.15, "wp": 2.0}), (draw_keeper, {"wn": 2.0, "wp": 0.15}),
    (draw_keeper, {"ln": 0.13, "lp": 0.5}), (draw_keeper, {"ln": 0.5, "lp": 0.13}),
]


@pytest.mark.parametrize("function,parameters", AT_LIMITS)
def test_value_at_a_limit_draws(function, parameters):
    box = draw(function, **parameters)
    print(f"{function.__name__} {parameters}: {box.width():.3f} x {box.height():.3f} um")
    assert not box.empty()


def test_library_refusal_is_reported_by_the_sheet(tmp_path):
    with pytest.raises(ParameterError, match="fingers"):
        pcell_sweep.place_sheet([("bad", "stack", {"fingers": 5})], tmp_path / "bad.gds")
    for parameters in ({}, pcell_sweep.KLayoutRoute()):
        with pytest.raises(ValueError, match="unknown primitive"):
            pcell_sweep.place_sheet([("bad", "nokit_cell", parameters)], tmp_path / "bad.gds")
    print("sheet: out-of-range and unknown primitives refused")


# Clamping on KLayout's route

@pytest.mark.parametrize("pcell,name,past,limit", CLAMPED)
def test_value_past_a_limit_draws_the_limit_through_klayout(pcell, name, past, limit):
    layout = new_layout()
    placed = pcell_sweep.place_point(layout, pcell, pcell_sweep.KLayoutRoute({name: past}))
    reference = library.create_cell(layout, pcell, {name: limit})
    found = cell_differences(placed, reference)
    print(f"{pcell} {name}={past} through Layout.create_cell: box {placed.dbbox()}, "
          f"against {name}={limit}: {found or 'same shapes'}")
    assert placed.dbbox().area() > 0
    assert found == {}


def test_empty_drawing_through_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(library, "produce", lambda declaration, function: None)

    # Use a set no other test places, since the library keeps the empty variant for the run
    parameters = pcell_sweep.KLayoutRoute({"fingers": 3, "w": 1.85, "l": 0.455, "tap": False})
    with pytest.raises(pcell_sweep.SweepError, match="KLayout drew nothing for stack") as caught:
        pcell_sweep.place_sheet([("empty", "stack", parameters)], tmp_path / "empty.gds")
    print(f"sheet with the drawing skipped: {caught.value}")


NAN = float("nan")
INF = float("inf")

# Clamper, value, limits, default and the value drawn
CLAMPS = [
    (clamp_count, 0, FINGERS, 2, 1), (clamp_count, 5, FINGERS, 2, 4),
    (clamp_count, 1, FINGERS, 2, 1), (clamp_count, 4, FINGERS, 2, 4),
    (clamp_count, 3.0, FINGERS, 2, 3), (clamp_count, 2.5, FINGERS, 2, 3),
    (clamp_count, 2.49, FINGERS, 2, 2), (clamp_count, -INF, FINGERS, 2, 1),
    (clamp_count, INF, FINGERS, 2, 4), (clamp_count, NAN, FINGERS, 2, 2),
    (clamp_count, "3", FINGERS, 2, 2), (clamp_count, True, FINGERS, 2, 2),
    (clamp_count, None, FINGERS, 2, 2),
    (clamp_length, 0.145, WIDTH, 0.5, 0.15), (clamp_length, 2.05, WIDTH, 0.5, 2.0),
    (clamp_length, 0.125, LENGTH, 0.13, 0.13), (clamp_length, 0.505, LENGTH, 0.13, 0.5),
    (clamp_length, 0.151, WIDTH, 0.5, 0.15), (clamp_length, 0.154, WIDTH, 0.5, 0.155),
    (clamp_length, 1, WIDTH, 0.5, 1.0), (clamp_length, -INF, WIDTH, 0.5, 0.15),
    (clamp_length, INF, WIDTH, 0.5, 2.0), (clamp_length, NAN, WIDTH, 0.5, 0.5),
    (clamp_length, "wide", WIDTH, 0.5, 0.5), (clamp_length, False, WIDTH, 0.5, 0.5),
    (clamp_choice, "p", POLARITIES, "n", "p"), (clamp_choice, "x", POLARITIES, "n", "n"),
    (clamp_choice, "P", POLARITIES, "n", "n"), (clamp_choice, None, POLARITIES, "n", "n"),
    (clamp_choice, NAN, POLARITIES, "n", "n"),
]


@pytest.mark.parametrize("clamp,value,limits,default,drawn", CLAMPS)
def test_clamp_gives_the_drawn_value(clamp, value, limits, default, drawn):
    found = clamp(value, limits, default)
    print(f"{clamp.__name__}({value!r}, {limits}, default {default!r}) = {found!r}")
    assert found == drawn and type(found) is type(drawn)


@pytest.mark.parametrize("value,drawn", [
    (True, True), (False, False), (1, True), (0, False), (1.0, True),
    (2, "default"), (-1, "default"), ("yes", "default"), (None, "default"), (NAN, "default"),
])
def test_clamp_flag_gives_the_drawn_value(value, drawn):
    for default in (False, True):
        found = clamp_flag(value, default)
        print(f"clamp_flag({value!r}, default {default}) = {found!r}")
        assert found is (default if drawn == "default" else drawn)


@pytest.mark.parametrize("value,found", [
    (3, 3.0), (0.5, 0.5), (INF, INF), (-INF, -INF),
    (NAN, None), ("1", None), (None, None), (True, None), ([1], None),
])
def test_number_takes_numbers_only(value, found):
    print(f"number({value!r}) = {number(value)!r}")
    assert number(value) == found


# Drawing details

def test_narrow_device_gets_dogbone_contacts():
    for w in (0.15, 0.2):
        layout = new_layout()
        cell = layout.create_cell("probe")
        board = draw_stack(Canvas(layout, cell), w=w, fingers=1, tap=False)
        activ = [shape.box for shape in board.select("Activ")]
        heights = sorted({round(box[3] - box[1], 3) for box in activ})
        print(f"W={w}: Activ heights {heights}")
        assert heights == [w, contact_height()]


def test_shared_ends_are_uncontacted_and_abuttable():
    layout = new_layout()
    cell = layout.create_cell("probe")
    board = draw_stack(Canvas(layout, cell), fingers=2, shared_ends=True, tap=False)
    activ = board.select("Activ")[0].box
    gates = board.select("GatPoly", kind="gate")
    print(f"shared ends: Activ {activ}, gates at {[shape.box[0] for shape in gates]}")
    assert round(gates[0].box[0] - activ[0], 3) == tech.rule("Act_c")
    assert round(activ[2] - gates[-1].box[2], 3) == tech.rule("Act_c")
    assert not board.select("Cont", kind="diffusion")


def test_crossing_nets_are_refused():
    columns = [board_module.Diffusion(x, None, [], 0, 1) for x in (0.0, 1.0, 2.0, 3.0)]
    first = board_module.Route("first", [columns[0], columns[2]])
    second = board_module.Route("second", [columns[1], columns[3]])
    with pytest.raises(ValueError, match="crossing"):
        board_module.assign_tracks([first, second])
    print("tracks: crossing nets refused")


@pytest.mark.parametrize("order", ("outer first", "inner first"))
def test_nested_nets_take_inner_track_first(order):
    columns = [board_module.Diffusion(x, None, [], 0, 1) for x in (0.0, 1.0, 2.0, 3.0)]
    outer = board_module.Route("outer", [columns[0], columns[3]])
    inner = board_module.Route("inner", [columns[1], columns[2]])
    routes = [outer, inner] if order == "outer first" else [inner, outer]
    tracks = {route.net: route.track for route in board_module.assign_tracks(routes)}
    print(f"nested routes, {order}: {tracks}")
    assert tracks == {"inner": 0, "outer": 1}


def test_pad_without_room_is_refused():
    layout = new_layout()
    cell = layout.create_cell("probe")
    board = draw_stack(Canvas(layout, cell), fingers=1, tap=False)
    strip_top = max(shape.box[3] for shape in board.select("Activ"))
    with pytest.raises(ValueError, match="no room"):
        board_module.find_pad(board, "other", [0.0], "up", strip_top, reach=0.05)
    print("pad search: refused when the reach is too short")


def test_box_distance_in_both_orders():
    near = (0.0, 0.0, 1.0, 1.0)
    far = (1.3, 1.4, 2.0, 2.0)
    assert board_module.box_distance(near, far) == pytest.approx(0.5)
    assert board_module.box_distance(far, near) == pytest.approx(0.5)
    assert board_module.box_distance(near, (0.5, 0.5, 3.0, 3.0)) == 0.0


# Network function

def conducting(devices, inputs):
    """Groups of nets joined by the devices whose gates are high."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for gate, first, second in devices:
        if first is None or second is None:
            continue
        find(first)
        find(second)
        if inputs[gate]:
            parent[find(first)] = find(second)
    return find


def inner_nets(devices):
    nets = {net for _, first, second in devices for net in (first, second)}
    return nets - {"X", "XB", "Z", None}


def chain_devices(function, discharge):
    """Devices with uncontacted nodes named after their place in the strip."""
    named = []
    for strip, (nets, gates) in enumerate(NETWORKS[(function, discharge)]):
        labels = [net if net is not None else f"node{strip}_{index}" for index, net in enumerate(nets)]
        named += [(gate, labels[index], labels[index + 1]) for index, gate in enumerate(gates)]
    return named


def floating(devices, inputs):
    find = conducting(devices, inputs)
    anchors = {find("Z"), find("X"), find("XB")}
    return sorted(net for net in inner_nets(devices) if find(net) not in anchors)


@pytest.mark.parametrize("function,discharge",
                         list(itertools.product(("AND", "XOR"), (False, True))))
def test_network_discharges_the_right_output(function, discharge):
    devices = chain_devices(function, discharge)
    assert len(network(function, discharge)) == len(devices)
    for a, b in itertools.product((0, 1), repeat=2):
        inputs = {"A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b}
        find = conducting(devices, inputs)
        value = (a & b) if function == "AND" else (a ^ b)
        print(f"{function} tree={discharge} A={a} B={b}: X low {find('X') == find('Z')}, "
              f"XB low {find('XB') == find('Z')}")
        assert (find("X") == find("Z")) == bool(value)
        assert (find("XB") == find("Z")) == (not value)


@pytest.mark.parametrize("function", ("AND", "XOR"))
def test_discharge_tree_leaves_no_inner_node_floating(function):
    with_tree = chain_devices(function, True)
    plain = chain_devices(function, False)
    left_floating = []
    for a, b in itertools.product((0, 1), repeat=2):
        inputs = {"A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b}
        assert floating(with_tree, inputs) == []
        left_floating += floating(plain, inputs)
    print(f"{function}: plain network leaves {sorted(set(left_floating))} floating, the tree none")
    assert left_floating
