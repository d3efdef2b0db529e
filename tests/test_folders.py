"""Commands on folders that are read-only or missing"""

import os
import stat
from pathlib import Path

import pytest

from glint_celem import build, folders, kit_comparison
from glint_celem.benches import glitch, pcell_sweep
from glint_celem.characterise.__main__ import main as characterise_main
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
ROOT_USER = os.geteuid() == 0


@pytest.fixture
def lock():
    """Make a folder that a command writes into unwritable, and undo it afterwards.

    Root writes through any mode bits, so as root the folder becomes a regular file
    instead of a folder under a parent without write permission.
    """
    locked = []

    def make(folder):
        folder = Path(folder)
        folder.parent.mkdir(parents=True, exist_ok=True)
        if ROOT_USER:
            folder.write_text("a file where a folder belongs\n")
            print(f"folders: {folder} is a regular file, since root writes past chmod")
        else:
            folder.parent.chmod(stat.S_IRUSR | stat.S_IXUSR)
            locked.append(folder.parent)
            print(f"folders: {folder.parent} is read-only")
        return folder

    yield make
    for parent in locked:
        parent.chmod(stat.S_IRWXU)


def one_line(capsys, folder):
    """The command's only line on stderr, which must name the folder."""
    captured = capsys.readouterr()
    print(f"folders: stderr {captured.err.strip()!r}")
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1
    assert str(folder) in lines[0]
    assert "Traceback" not in captured.err + captured.out
    return lines[0]


# Shared checks

def test_input_folder_that_exists_passes(tmp_path):
    print(f"folders: {tmp_path} as an input folder")
    assert input_folder(tmp_path) == tmp_path


def test_missing_input_folder_fails(tmp_path):
    print("folders: a missing input folder")
    with pytest.raises(FolderError, match=f"folder {tmp_path / 'extracted'} not found"):
        input_folder(tmp_path / "extracted")


def test_input_file_in_place_of_a_folder_fails(tmp_path):
    print("folders: a file where an input folder belongs")
    (tmp_path / "extracted").write_text("")
    with pytest.raises(FolderError, match="is a file, not a folder"):
        input_folder(tmp_path / "extracted")


def test_output_folder_is_checked_without_being_made(tmp_path):
    target = tmp_path / "build" / "lib"
    print(f"folders: {target} under a writable folder")
    assert output_folder(target) == target
    assert not (tmp_path / "build").exists()


def test_output_folder_under_a_file_fails(tmp_path):
    print("folders: an output folder whose parent is a regular file")
    (tmp_path / "build").write_text("")
    with pytest.raises(FolderError, match=f"cannot make folder {tmp_path / 'build' / 'lib'}: .* is a file"):
        output_folder(tmp_path / "build" / "lib")


def test_output_folder_without_write_permission_fails(tmp_path, monkeypatch):
    print("folders: os.access denies writing, as it does to a user other than root on a read-only folder")
    monkeypatch.setattr(folders.os, "access", lambda path, mode: False)
    with pytest.raises(FolderError, match=f"folder {tmp_path} is not writable"):
        output_folder(tmp_path)
    with pytest.raises(FolderError, match=f"cannot make folder {tmp_path / 'lib'}: folder {tmp_path} is not writable"):
        output_folder(tmp_path / "lib")


# Layout and abstract writer

def test_gds_into_a_read_only_folder(tmp_path, lock, capsys):
    target = lock(tmp_path / "build" / "gds")
    assert build.main(["gds", "C2_X1", "--build", str(tmp_path / "build")]) == 1
    one_line(capsys, target)


def test_lef_into_a_read_only_folder(tmp_path, lock, capsys):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    target = lock(tmp_path / "build" / "lef")
    assert build.main(["lef", "C2_X1", "--build", str(tmp_path / "build")]) == 1
    one_line(capsys, target)


def test_lef_without_the_gds_folder(tmp_path, capsys):
    print("folders: LEF from a build folder without gds")
    assert build.main(["lef", "C2_X1", "--build", str(tmp_path / "build")]) == 1
    assert "not found" in one_line(capsys, tmp_path / "build" / "gds")


# Characteriser

def characteriser_build(tmp_path):
    folder = tmp_path / "build"
    for name in ("extracted", "gds"):
        (folder / name).mkdir(parents=True)
    return folder


def characterise(folder):
    return characterise_main(["--cell", "C2_X1", "--corner", "tt", "--build", str(folder),
                              "--out", str(folder / "lib")])


def test_characterise_into_a_read_only_folder(tmp_path, lock, capsys):
    folder = characteriser_build(tmp_path)
    target = lock(folder / "lib")
    assert characterise(folder) == 1
    one_line(capsys, target)


def test_characterise_without_the_extracted_folder(tmp_path, capsys):
    folder = characteriser_build(tmp_path)
    (folder / "extracted").rmdir()
    print("folders: characterise before signoff extract")
    assert characterise(folder) == 1
    assert "not found" in one_line(capsys, folder / "extracted")


# Verilog view

def test_verilog_into_a_read_only_folder(tmp_path, lock, capsys):
    target = lock(tmp_path / "build" / "verilog")
    assert verilog.main(["--lib", str(CASES / "verilog" / "c2.lib"), "--out", str(target)]) == 1
    one_line(capsys, target)


def test_verilog_without_the_liberty_folder(tmp_path, capsys):
    print("folders: Verilog before the Liberty files are written")
    missing = tmp_path / "build" / "lib"
    assert verilog.main(["--lib", str(missing / "glint_celem_tt.lib"), "--out", str(tmp_path / "verilog")]) == 1
    assert "not found" in one_line(capsys, missing)


# Kit comparison

def compare(tmp_path, *arguments):
    return kit_comparison.main(["--limits", str(LIMITS), "--corner", "tt", "--cell", "C2_X1", *arguments])


def test_kit_comparison_page_into_a_read_only_folder(tmp_path, lock, capsys):
    target = lock(tmp_path / "doc")
    assert compare(tmp_path, "--out", str(target / "kit_comparison.md"), "--work", str(tmp_path / "work")) == 1
    one_line(capsys, target)


def test_kit_comparison_runs_into_a_read_only_folder(tmp_path, lock, capsys):
    target = lock(tmp_path / "build" / "kit_comparison")
    assert compare(tmp_path, "--out", str(tmp_path / "page.md"), "--work", str(target)) == 1
    one_line(capsys, target)
    assert not (tmp_path / "page.md").exists()


def test_kit_comparison_without_the_liberty_folder(tmp_path, capsys):
    print("folders: kit comparison on a Liberty file in a missing folder")
    missing = tmp_path / "build" / "lib"
    assert compare(tmp_path, "--out", str(tmp_path / "page.md"), "--work", str(tmp_path / "work"),
                   "--lib", f"tt={missing / 'glint_celem_tt.lib'}") == 1
    assert "not found" in one_line(capsys, missing)


# Glitch bench

def test_glitch_runs_into_a_read_only_folder(tmp_path, lock, capsys):
    target = lock(tmp_path / "build" / "glitch")
    assert glitch.main(["--netlist", str(CASES / "glitch" / "known_glitch.spice"), "--cell", "GLITCH_RISE",
                        "--limits", str(LIMITS), "--corner", "tt", "--work", str(target)]) == 1
    one_line(capsys, target)


def test_glitch_without_the_extracted_folder(tmp_path, capsys):
    print("folders: glitch bench before signoff extract")
    missing = tmp_path / "build" / "extracted"
    assert glitch.main(["--netlist", str(missing / "CKMUX2_X1.spice"), "--limits", str(LIMITS), "--corner", "tt",
                        "--work", str(tmp_path / "glitch")]) == 1
    assert "not found" in one_line(capsys, missing)


# Primitive sweep, which reads no build folder

def test_pcell_sweep_into_a_read_only_folder(tmp_path, lock, capsys):
    target = lock(tmp_path / "build" / "pcell_sweep")
    assert pcell_sweep.main(["--run-dir", str(target), "--cores", "1"]) == 1
    one_line(capsys, target)
