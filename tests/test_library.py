"""Row cells placed through the glint_celem library"""

import klayout.db as db
import pytest

from glint_celem import build, library
from glint_celem.cells import CELLS
from glint_celem.layout import new_layout

CELL = "C2_X1"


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


def layer_shapes(path):
    """Flat polygons and labels of the top cell of a GDS, by layer and datatype."""
    layout, top = top_cell(path)
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # Copy the shapes, since a region built on the iterator reads the layout lazily
        region = db.Region()
        region.insert(top.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y)
                       for text in db.Texts(top.begin_shapes_rec(index)).each())
        shapes[(info.layer, info.datatype)] = (region, texts)
    return shapes


def differences(first, second):
    """Layers on which two GDS files differ, by XOR of their shapes and by their labels."""
    left, right = layer_shapes(first), layer_shapes(second)
    found = {}
    for layer in sorted(set(left) | set(right)):
        if layer not in left or layer not in right:
            found[layer] = "only in one file"
            continue
        xor = left[layer][0] ^ right[layer][0]
        if not xor.is_empty():
            found[layer] = f"XOR area {xor.area()} dbu2"
        elif left[layer][1] != right[layer][1]:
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


@pytest.mark.parametrize("name, parameters, message", [
    ("NOCELL_X1", None, "has no PCell 'NOCELL_X1'"),
    (CELL, {"fingers": 2}, "takes no parameters"),
])
def test_unknown_cell_or_parameter_fails(name, parameters, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message) as caught:
        library.create_cell(layout, name, parameters)
    print(f"{name} {parameters}: {caught.value}")


def test_variant_without_shapes_fails(monkeypatch):
    monkeypatch.setitem(library.DRAWERS, "stack", lambda canvas, **parameters: None)
    layout = new_layout()
    print("stack fingers=5 with the outside drawing skipped: KLayout prints the refusal")
    with pytest.raises(ValueError, match="drew nothing for stack") as caught:
        library.create_cell(layout, "stack", {"fingers": 5})
    print(f"stack fingers=5: {caught.value}")
