"""Technology access"""

import json

import pytest

from glint_celem import tech
from glint_celem.layout import Canvas, new_layout


def test_rule_reads_the_kit():
    print("tech: Cnt_a and Act_b from the kit")
    assert tech.rule("Cnt_a") == pytest.approx(0.16)
    assert tech.rule("Act_b") == pytest.approx(0.21)


def test_missing_rule_names_its_key():
    print("tech: a missing rule key stops with its name")
    with pytest.raises(tech.KitError, match="Cnt_nothing"):
        tech.rule("Cnt_nothing")


def test_unknown_kit_fails():
    print("tech: kit nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.rule("Cnt_a", kit="nokit")


def test_garbled_tech_file_fails(tmp_path, monkeypatch):
    print("tech: a technology file cut short")
    path = tmp_path / "sg13g2_tech.json"
    path.write_text('{"techParams": {"Cnt_a": 0.16,')
    monkeypatch.setattr(tech, "tech_json_path", lambda kit=tech.KIT_NAME: path)
    with pytest.raises(tech.KitError, match="cannot read"):
        tech.rule("Cnt_a")


def test_tech_file_without_parameters_fails(tmp_path, monkeypatch):
    print("tech: a technology file without techParams")
    path = tmp_path / "sg13g2_tech.json"
    path.write_text(json.dumps({"Layers": {}}))
    monkeypatch.setattr(tech, "tech_json_path", lambda kit=tech.KIT_NAME: path)
    with pytest.raises(tech.KitError, match="no techParams"):
        tech.rule("Cnt_a")


def test_layer_names():
    print("tech: layer numbers from the kit's layer table")
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("Activ") == (1, 0)
    with pytest.raises(tech.KitError, match="Metal1.nothing"):
        tech.layer("Metal1.nothing")


def test_off_grid_edge_is_refused():
    print("layout: an edge 1 nm off the 5 nm grid")
    layout = new_layout()
    canvas = Canvas(layout, layout.create_cell("probe"))
    canvas.box("Metal1", 0.0, 0.0, 0.16, 0.5)
    with pytest.raises(ValueError, match="off the"):
        canvas.box("Metal1", 0.0, 0.0, 0.161, 0.5)


def test_garbled_layer_table_fails(tmp_path, monkeypatch):
    print("tech: a layer table cut short")
    path = tmp_path / "sg13g2.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing</name>")
    monkeypatch.setattr(tech, "layer_properties_path", lambda kit=tech.KIT_NAME: path)
    with pytest.raises(tech.KitError, match="cannot read"):
        tech.layer("Metal1")
