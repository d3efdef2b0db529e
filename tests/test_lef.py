"""Tests of the Magic LEF writer"""

import re
import shutil

import klayout.db as db
import pytest

from glint_celem import tech
from glint_celem.cells import row
from glint_celem.views import lef

CELL = "SMALL"
DIRECTIONS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}


def draw_cell(path, name=CELL, pins=("A", "Y", "VDD", "VSS")):
    """Write a row cell with two rails and pins A and Y, with Metal1.pin under the given pins only."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(*tech.layer("Metal1"))
    pin = layout.layer(*tech.layer("Metal1.pin"))
    text = layout.layer(*tech.layer("Metal1.text"))
    outline = layout.layer(*tech.layer("prBoundary.boundary"))
    shapes = {
        "VDD": (0, 3560, 1440, 4000),
        "VSS": (0, -220, 1440, 220),
        "A": (310, 1520, 625, 1850),
        "Y": (855, 610, 1085, 3175),
    }

    # Draw the pins
    for pin_name, box in shapes.items():
        cell.shapes(metal).insert(db.Box(*box))
        if pin_name in pins:
            cell.shapes(pin).insert(db.Box(*box))

    # Label the pins
    labels = {"A": (470, 1680), "Y": (970, 1690), "VDD": (720, 3780), "VSS": (720, 0)}
    for label, (x, y) in labels.items():
        cell.shapes(text).insert(db.Text(label, db.Trans(x, y)))

    # Mark the cell size
    cell.shapes(outline).insert(db.Box(0, 0, 1440, 3780))
    layout.write(str(path))
    return path


def pin_arguments():
    arguments = []
    for name, direction in DIRECTIONS.items():
        arguments += ["--pin", f"{name}={direction}"]
    return arguments


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    gds = draw_cell(folder / "small.gds")
    print("step: writing the abstract of the small cell")
    out = lef.write_lef(gds, CELL, folder / "lef" / f"{CELL}.lef", DIRECTIONS, work_dir=folder / "work")
    return {"gds": gds, "folder": folder, "text": out.read_text()}


# Small cell

def test_small_cell_abstract(small):
    print("step: checking the generator line and the macro name")
    lines = small["text"].splitlines()
    assert lines[0] == lef.GENERATOR_LINE.format(cell=CELL)
    assert f"MACRO {CELL}" in lines


def test_rebuild_is_byte_identical(small, tmp_path):
    print("step: rebuilding the small cell")
    again = lef.write_lef(small["gds"], CELL, tmp_path / "again.lef", DIRECTIONS, work_dir=tmp_path / "work")
    assert again.read_bytes() == small["text"].encode()


def test_default_run_folder_is_beside_the_output(small, tmp_path):
    print("step: writing with the default run folder")
    out = lef.write_lef(small["gds"], CELL, tmp_path / "lef" / f"{CELL}.lef", DIRECTIONS)
    assert (tmp_path / "lef" / "work" / CELL / "lef.tcl").is_file()
    assert (tmp_path / "lef" / "work" / CELL / "magic.log").is_file()
    assert out.read_text() == small["text"]


def test_script_names_the_row_site(small):
    facts = lef.inspect_cell(small["gds"], CELL, DIRECTIONS)
    script = lef.magic_script(small["gds"], facts, f"{CELL}.lef")
    assert f"property LEFsite {row.SITE_NAME}\n" in script


def test_command_line(small, tmp_path, capsys):
    print("step: writing through the command line")
    out = tmp_path / f"{CELL}.lef"
    arguments = ["--gds", str(small["gds"]), "--cell", CELL, "--out", str(out), "--work", str(tmp_path / "work")]
    assert lef.main(arguments + pin_arguments()) == 0
    assert out.read_text() == small["text"]
    assert "lef: wrote" in capsys.readouterr().out


def test_command_line_without_pins_fails(small, tmp_path):
    with pytest.raises(SystemExit) as stop:
        lef.main(["--gds", str(small["gds"]), "--cell", CELL, "--out", str(tmp_path / "x.lef")])
    assert stop.value.code == 2


def test_command_line_reports_an_error(tmp_path, capsys):
    arguments = ["--gds", str(tmp_path / "none.gds"), "--cell", CELL, "--out", str(tmp_path / "x.lef")]
    assert lef.main(arguments + pin_arguments()) == 1
    assert "GDS not found" in capsys.readouterr().err
    assert not (tmp_path / "x.lef").exists()


def test_finish_text_drops_magic_comments():
    text = "# Magic 8.3 on some date\nVERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\nEND LIBRARY\n\n"
    assert lef.finish_text(text, "X") == \
        "# Abstract of X written by glint_celem.views.lef from Magic lef write\nVERSION 5.7 ;\nEND LIBRARY\n"


# Bad inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="GDS not found"):
        lef.write_lef(tmp_path / "none.gds", CELL, tmp_path / "x.lef", DIRECTIONS)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.write_lef(tmp_path / "bad.gds", CELL, tmp_path / "x.lef", DIRECTIONS)


def test_missing_cell_fails(small, tmp_path):
    with pytest.raises(lef.LefError, match="cell OTHER not found"):
        lef.write_lef(small["gds"], "OTHER", tmp_path / "x.lef", DIRECTIONS)


def test_missing_magic_fails(small, tmp_path):
    with pytest.raises(lef.LefError, match="cannot run Magic"):
        lef.write_lef(small["gds"], CELL, tmp_path / "x.lef", DIRECTIONS, magic=tmp_path / "nomagic")
    assert not (tmp_path / "x.lef").exists()


def test_magic_exit_code_fails(small, tmp_path):
    with pytest.raises(lef.LefError, match="exited with code 1"):
        lef.write_lef(small["gds"], CELL, tmp_path / "x.lef", DIRECTIONS, magic=shutil.which("false"))
    assert not (tmp_path / "x.lef").exists()


def test_magic_without_lef_fails(small, tmp_path):
    with pytest.raises(lef.LefError, match="wrote no LEF"):
        lef.write_lef(small["gds"], CELL, tmp_path / "x.lef", DIRECTIONS, magic=shutil.which("true"))
    assert not (tmp_path / "x.lef").exists()


def test_magic_script_failure_fails(tmp_path):
    script = tmp_path / "probe.tcl"
    script.write_text(f'puts "{lef.ERROR_MARK} probe failure"\nquit -noprompt\n')
    with pytest.raises(lef.LefError, match="probe failure"):
        lef.run_magic(script, tmp_path)


def test_magic_time_out_fails(tmp_path):
    script = tmp_path / "wait.tcl"
    script.write_text("after 5000\nquit -noprompt\n")
    with pytest.raises(lef.LefError, match="did not finish"):
        lef.run_magic(script, tmp_path, timeout=1)


def test_missing_label_fails(small, tmp_path):
    directions = dict(DIRECTIONS, B="input")
    with pytest.raises(lef.LefError, match="pin B has no Metal1.text label"):
        lef.write_lef(small["gds"], CELL, tmp_path / "x.lef", directions)


def test_label_off_pin_shape_fails(tmp_path):
    print("step: writing a cell whose label A has no Metal1.pin under it")
    gds = draw_cell(tmp_path / "c.gds", pins=("Y", "VDD", "VSS"))
    with pytest.raises(lef.LefError, match="label A did not become a port"):
        lef.write_lef(gds, CELL, tmp_path / "x.lef", DIRECTIONS, work_dir=tmp_path / "work")
    assert not (tmp_path / "x.lef").exists()


@pytest.mark.parametrize("directions, message", [
    (dict(DIRECTIONS, A="sideways"), "pin A has direction 'sideways'"),
    ({name: value for name, value in DIRECTIONS.items() if name != "VSS"}, "rail pin VSS"),
    (dict(DIRECTIONS, **{"A[0]": "input"}), "not a plain identifier"),
])
def test_bad_directions_fail(small, directions, message):
    with pytest.raises(lef.LefError, match=re.escape(message)):
        lef.inspect_cell(small["gds"], CELL, directions)


def test_upper_case_directions_pass(small):
    facts = lef.inspect_cell(small["gds"], CELL, {name: value.upper() for name, value in DIRECTIONS.items()})
    assert facts.directions == DIRECTIONS


def test_path_with_braces_fails(small, tmp_path):
    folder = tmp_path / "a{b"
    folder.mkdir()
    gds = shutil.copy(small["gds"], folder / "small.gds")
    with pytest.raises(lef.LefError, match="cannot quote"):
        lef.write_lef(gds, CELL, tmp_path / "x.lef", DIRECTIONS)


def test_cell_name_with_space_fails(small, tmp_path):
    with pytest.raises(lef.LefError, match="not a plain identifier"):
        lef.write_lef(small["gds"], "SMALL X", tmp_path / "x.lef", DIRECTIONS)


def test_missing_kit_fails(small, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    arguments = ["--gds", str(small["gds"]), "--cell", CELL, "--out", str(tmp_path / "x.lef")]
    assert lef.main(arguments + pin_arguments()) == 1
    assert "kit file not found" in capsys.readouterr().err


# Via1 cuts as obstructions

CUT_CASE = """MACRO CELL_X1
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.400 0.300 ;
    END
  END A
{obs}END CELL_X1
END LIBRARY"""
OBS = "  OBS\n      LAYER Metal1 ;\n        RECT 0.500 0.500 0.700 0.700 ;\n  END\n"


def test_cuts_join_an_existing_obstruction():
    text = lef.add_cut_obstructions(CUT_CASE.format(obs=OBS), "CELL_X1", [(0.2, 0.1, 0.39, 0.29)])
    print(text)
    assert "        RECT 0.500 0.500 0.700 0.700 ;\n      LAYER Via1 ;\n        RECT 0.200 0.100 0.390 0.290 ;\n  END\nEND CELL_X1" in text
    assert text.count("  OBS") == 1


def test_cuts_open_an_obstruction_where_there_is_none():
    text = lef.add_cut_obstructions(CUT_CASE.format(obs=""), "CELL_X1", [(0.5, 0.5, 0.69, 0.69), (1.0, 0.5, 1.19, 0.69)])
    print(text)
    assert "  END A\n  OBS\n      LAYER Via1 ;\n        RECT 0.500 0.500 0.690 0.690 ;\n" \
           "        RECT 1.000 0.500 1.190 0.690 ;\n  END\nEND CELL_X1" in text


def test_no_cut_leaves_the_text():
    text = CUT_CASE.format(obs=OBS)
    assert lef.add_cut_obstructions(text, "CELL_X1", []) == text


def test_cuts_without_the_macro_end_fail():
    with pytest.raises(lef.LefError, match="has no line 'END CELL_X2'"):
        lef.add_cut_obstructions(CUT_CASE.format(obs=OBS), "CELL_X2", [(0.2, 0.1, 0.39, 0.29)])


def test_second_cut_layer_follows_the_first():
    text = lef.add_cut_obstructions(CUT_CASE.format(obs=""), "CELL_X1", [(0.5, 0.5, 0.69, 0.69)])
    text = lef.add_cut_obstructions(text, "CELL_X1", [(1.0, 1.2, 1.19, 1.39)], "Via2")
    print(text)
    assert "      LAYER Via1 ;\n        RECT 0.500 0.500 0.690 0.690 ;\n" \
           "      LAYER Via2 ;\n        RECT 1.000 1.200 1.190 1.390 ;\n  END\nEND CELL_X1" in text
    assert text.count("  OBS") == 1
