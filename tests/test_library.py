"""Row cells and primitives placed through the glint_celem library"""

import inspect
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from glint_celem import build, library
from glint_celem.cells import CELLS
from glint_celem.layout import Canvas, new_layout
from glint_celem.primitives import DRAWERS, LIMITS, ParameterError

CELL = "C2_X1"
ROOT = Path(__file__).resolve().parent.parent
NAN = float("nan")


def place_through_library(path, name, offset=0):
    """Write a GDS whose top cell holds one library instance of name, offset in dbu."""
    layout = new_layout()
    top = layout.create_cell("placed")
    cell = library.create_cell(layout, name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset, 0)))
    layout.write(str(path))


def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    return layout, tops[0]


def cell_shapes(cell):
    """Flat polygons and labels of a cell, by layer and datatype."""
    layout = cell.layout()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # Copy the shapes, since a region built on the iterator reads the layout lazily
        region = db.Region()
        region.insert(cell.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y)
                       for text in db.Texts(cell.begin_shapes_rec(index)).each())
        shapes[(info.layer, info.datatype)] = (region, texts)
    return shapes


def layer_shapes(path):
    """Flat polygons and labels of the top cell of a GDS, by layer and datatype."""
    _, top = top_cell(path)
    return cell_shapes(top)


def differences(first, second):
    """Layers on which two GDS files differ, by XOR of their shapes and by their labels."""
    return compare(layer_shapes(first), layer_shapes(second))


def cell_differences(first, second):
    """Layers on which two cells differ, by XOR of their flat shapes and by their labels."""
    found, _ = compare(cell_shapes(first), cell_shapes(second))
    return found


def compare(left, right):
    """Differences by layer of two shape sets, a layer missing on one side counting as empty."""
    found = {}
    for layer in sorted(set(left) | set(right)):
        first = left.get(layer, (db.Region(), []))
        second = right.get(layer, (db.Region(), []))
        xor = first[0] ^ second[0]
        if not xor.is_empty():
            found[layer] = f"XOR area {xor.area()} dbu2"
        elif first[1] != second[1]:
            found[layer] = "labels differ"
    return found, sorted(left)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_from_library_matches_make_gds(tmp_path, name):
    print(f"{name}: writing the make gds view in {tmp_path / 'gds'}")
    build.write_gds([name], tmp_path / "gds")
    place_through_library(tmp_path / "placed.gds", name)
    found, layers = differences(tmp_path / "placed.gds", tmp_path / "gds" / f"{name}.gds")
    print(f"{name}: compared {len(layers)} layers {layers}, differences {found}")
    assert found == {}

    # Check that no layer was compared empty
    for layer, (region, texts) in layer_shapes(tmp_path / "placed.gds").items():
        print(f"{name} layer {layer}: {region.count()} polygons, {len(texts)} labels")
        assert region.count() or texts


def test_comparison_sees_a_five_nm_shift(tmp_path):
    build.write_gds([CELL], tmp_path / "gds")
    place_through_library(tmp_path / "shifted.gds", CELL, offset=5)
    found, _ = differences(tmp_path / "shifted.gds", tmp_path / "gds" / f"{CELL}.gds")
    print(f"{CELL} moved by 5 nm: {found}")
    assert found


# Refusals of library.create_cell

@pytest.mark.parametrize("name, parameters, message", [
    ("NOCELL_X1", None, "has no PCell 'NOCELL_X1'"),
    ("nokit_stack", {"fingers": 2}, "has no PCell 'nokit_stack'"),
    (CELL, {"fingers": 2}, "takes no parameters"),
    ("stack", {"W": 1.0}, "stack has no parameter 'W', only polarity, connection, fingers"),
    ("keeper", {"wn": 2.05}, r"wn must lie in 0.15 to 2.0 um, got 2.05 um; "
                             r"wn takes a length from 0.15 to 2 um on the 0.005 um grid"),
    ("stack", {"fingers": 0}, r"fingers must lie in 1 to 4.*takes a whole number from 1 to 4"),
    ("stack", {"fingers": 2.0},
     r"fingers must be a whole number.*takes a whole number from 1 to 4"),
    ("stack", {"w": 0.151}, r"off the 0.005 um grid; w takes a length from 0.15 to 2 um"),
    ("dualrail_tree", {"l": NAN}, r"l must lie in 0.13 to 0.5 um, got nan"),
    ("dualrail_tree", {"function": "NAND"}, r"function takes one of 'AND', 'XOR'"),
    ("keeper", {"tap": "yes"}, r"tap must be True or False.*tap takes True or False"),
])
def test_unknown_name_or_bad_value_fails(name, parameters, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message) as caught:
        library.create_cell(layout, name, parameters)
    print(f"{name} {parameters}: {caught.value}")
    assert layout.cells() == 0


def test_variant_without_shapes_fails(monkeypatch):
    monkeypatch.setattr(library, "produce", lambda declaration, function: None)
    layout = new_layout()
    print("stack with the drawing inside KLayout skipped")

    # Use a set no other test places, since the library keeps the empty variant for the run
    parameters = {"fingers": 1, "w": 1.95, "l": 0.455, "tap": False}
    with pytest.raises(ValueError, match="drew nothing for stack") as caught:
        library.create_cell(layout, "stack", parameters)
    print(f"stack {parameters}: {caught.value}")


def test_declarations_follow_the_drawing_functions():
    for name, function in DRAWERS.items():
        arguments = [key for key in inspect.signature(function).parameters if key != "canvas"]
        declared = [key for key, _, _ in library.PARAMETERS[name]]
        ranged = sorted(key for key, kind, _ in library.PARAMETERS[name] if kind != "flag")
        print(f"{name}: declares {declared}, ranges for {ranged}")
        assert declared == arguments
        assert ranged == sorted(LIMITS[name])


# Clamping on KLayout's route

def place_in_order(path, placements):
    """Place each (primitive, parameters) through Layout.create_cell and write copies of them.

    Each placed cell goes to the GDS as a plain cell placed_0 onwards, so that
    reading it back shows the shapes drawn here rather than a variant drawn
    anew by the reader.
    """
    library.register()
    layout = new_layout()
    copies = new_layout()
    for index, (pcell, parameters) in enumerate(placements):
        cell = layout.create_cell(pcell, library.LIBRARY_NAME, parameters)
        copies.create_cell(f"placed_{index}").copy_tree(cell)
        print(f"fresh process: placed_{index} {pcell} {parameters}: box {cell.dbbox()}", flush=True)
    copies.write(str(path))


def place_in_fresh_process(path, placements):
    """Run place_in_order in a new Python.

    KLayout keeps each variant in the library for the rest of a process, so
    only a fresh process shows what a first placement draws. Returns the
    layout read back, its placed cells and the error lines that KLayout
    printed while drawing.
    """
    paths = [str(ROOT)] + [part for part in [os.environ.get("PYTHONPATH")] if part]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(paths))
    command = [sys.executable, __file__, str(path), json.dumps(placements)]
    print(f"fresh process: placing {len(placements)} variants in order")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=600)
    print(result.stdout, end="")
    print(result.stderr, end="")
    assert result.returncode == 0, f"placing exited with status {result.returncode}"
    errors = [line for line in result.stderr.splitlines() if line.startswith("ERROR")]
    layout = db.Layout()
    layout.read(str(path))
    return layout, [layout.cell(f"placed_{index}") for index in range(len(placements))], errors


def drawn_directly(pcell, parameters):
    """The variant drawn by the drawing function itself, outside KLayout's PCell machinery.

    Returns the layout too, since a cell without its layout is soon destroyed.
    """
    layout = new_layout()
    cell = layout.create_cell("drawn")
    canvas = Canvas(layout, cell)
    DRAWERS[pcell](canvas, **parameters)
    canvas.merge()
    return layout, cell


def test_float_fingers_first_leaves_the_defaults_drawn(tmp_path):
    placements = [("stack", {"fingers": 2.0}), ("stack", {}), ("stack", {"fingers": 2}),
                  ("stack", {"w": 0.5})]
    layout, cells, errors = place_in_fresh_process(tmp_path / "order.gds", placements)
    drawn_layout, reference = drawn_directly("stack", {})
    assert errors == []
    for (pcell, parameters), cell in zip(placements, cells):
        found = cell_differences(cell, reference)
        print(f"{pcell} {parameters}: box {cell.dbbox()}, against the default drawing: "
              f"{found or 'same shapes'}")
        assert cell.dbbox().area() > 0
        assert found == {}


# Bad sets for Layout.create_cell and the legal set each is drawn as
BAD_SETS = [
    ("stack", {"fingers": 0}, {"fingers": 1}),
    ("stack", {"fingers": -2}, {"fingers": 1}),
    ("stack", {"fingers": 1000000}, {"fingers": 4}),
    ("stack", {"fingers": 2.5}, {"fingers": 3}),
    ("stack", {"fingers": 3.0}, {"fingers": 3}),
    ("stack", {"fingers": NAN}, {}),
    ("stack", {"fingers": "two"}, {}),
    ("stack", {"w": 0.0}, {"w": 0.15}),
    ("stack", {"w": -0.5}, {"w": 0.15}),
    ("stack", {"w": 1e6}, {"w": 2.0}),
    ("stack", {"w": 0.737}, {"w": 0.735}),
    ("stack", {"w": NAN}, {}),
    ("stack", {"w": "wide"}, {}),
    ("stack", {"l": 0}, {"l": 0.13}),
    ("stack", {"l": -0.13}, {"l": 0.13}),
    ("stack", {"l": 50.0}, {"l": 0.5}),
    ("stack", {"l": 0.2013}, {"l": 0.2}),
    ("stack", {"l": "short"}, {}),
    ("stack", {"polarity": "x"}, {}),
    ("stack", {"connection": "ring"}, {}),
    ("stack", {"tap": "yes"}, {}),
    ("stack", {"shared_ends": None}, {}),
    ("stack", {"polarity": "p", "fingers": 0, "w": 9.0, "l": -1.0},
     {"polarity": "p", "fingers": 1, "w": 2.0, "l": 0.13}),
    ("dualrail_tree", {"w": 0}, {"w": 0.15}),
    ("dualrail_tree", {"l": -1.0}, {"l": 0.13}),
    ("dualrail_tree", {"l": 1e9}, {"l": 0.5}),
    ("dualrail_tree", {"w": 0.3013}, {"w": 0.3}),
    ("dualrail_tree", {"l": NAN}, {}),
    ("dualrail_tree", {"w": "wide"}, {}),
    ("dualrail_tree", {"function": "NAND"}, {}),
    ("dualrail_tree", {"discharge": "no"}, {}),
    ("dualrail_tree", {"function": "XOR", "w": 0.0, "l": 7.0},
     {"function": "XOR", "w": 0.15, "l": 0.5}),
    ("keeper", {"wn": 0}, {"wn": 0.15}),
    ("keeper", {"wp": -0.2}, {"wp": 0.15}),
    ("keeper", {"ln": 1000.0}, {"ln": 0.5}),
    ("keeper", {"lp": 0.1337}, {"lp": 0.135}),
    ("keeper", {"wn": NAN}, {}),
    ("keeper", {"wp": "narrow"}, {}),
    ("keeper", {"mode": "latch"}, {}),
    ("keeper", {"mode": "gated", "wn": 2.5, "wp": 0.1, "ln": 0.6, "lp": 0.12},
     {"mode": "gated", "wn": 2.0, "wp": 0.15, "ln": 0.5, "lp": 0.13}),
]


@pytest.fixture(scope="module")
def bad_sets(tmp_path_factory):
    """The bad sets placed first in a fresh process, then the legal sets they stand for."""
    path = tmp_path_factory.mktemp("bad_sets") / "bad_sets.gds"
    placements = [(pcell, bad) for pcell, bad, _ in BAD_SETS]
    placements += [(pcell, legal) for pcell, _, legal in BAD_SETS]
    layout, cells, errors = place_in_fresh_process(path, placements)
    return layout, cells[:len(BAD_SETS)], cells[len(BAD_SETS):], errors


@pytest.mark.parametrize("index", range(len(BAD_SETS)),
                         ids=[f"{pcell}-{bad}" for pcell, bad, _ in BAD_SETS])
def test_bad_set_draws_its_clamped_values(bad_sets, index):
    pcell, bad, legal = BAD_SETS[index]
    library.check_parameters(pcell, legal)
    _, placed, references, _ = bad_sets
    found = cell_differences(placed[index], references[index])
    print(f"{pcell} {bad}: box {placed[index].dbbox()}, against {legal}: {found or 'same shapes'}")
    assert placed[index].dbbox().area() > 0
    assert found == {}


def test_bad_sets_raise_no_drawing_error(bad_sets):
    _, _, _, errors = bad_sets
    print(f"bad sets: KLayout printed {len(errors)} drawing error(s)")
    assert errors == []


if __name__ == "__main__":
    place_in_order(sys.argv[1], json.loads(sys.argv[2]))
