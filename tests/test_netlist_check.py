"""Netlists cut short stop each command before its first deck"""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from glint_celem import kit_comparison, tech
from glint_celem.benches import glitch, kit_loop
from glint_celem.build import write_gds
from glint_celem.characterise import cells, run
from glint_celem.characterise.__main__ import main as characterise_main
from glint_celem.corners import read_corners, select
from glint_celem.netlist import NetlistError, PinReader, check_subcircuits, read_netlist, read_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
WHOLE = CASES / "c2_whole.spice"
CUT = CASES / "c2_cut.spice"


def deck_runner(calls):
    """A stand-in for ngspice that records each deck and stops its run."""
    def run_deck(folder, deck, *args, **kwargs):
        print(f"netlist check: stand-in deck runner called for {folder}")
        calls.append(folder)
        raise glitch.NgspiceError(f"{folder}: stand-in deck runner reached")
    return run_deck


def error_lines(capsys):
    err = capsys.readouterr().err
    print(f"netlist check: stderr {err.strip()!r}")
    return err.strip().splitlines()


# Pairing of whole netlists

@pytest.mark.parametrize("case", ["c2_whole.spice", "nested_whole.spice"])
def test_whole_netlist_passes(case):
    print(f"netlist check: {case} pairs every .SUBCKT with its .ENDS")
    check_subcircuits(CASES / case)


def test_whole_netlist_reads_its_ports():
    print("netlist check: C2_X1 ports through klayout.db after the check")
    assert read_pins(WHOLE, ["C2_X1"], PinReader())["C2_X1"] == ("A", "B", "Y", "VDD", "VSS")


def test_kit_netlists_pass():
    for kind in ("spice", "cdl"):
        path = tech.stdcell_path(kind)
        print(f"netlist check: the kit's {path.name}")
        check_subcircuits(path)


# Netlists cut short or garbled

def test_klayout_reads_the_cut_netlist_without_complaint():
    print("netlist check: klayout.db reads c2_cut.spice as a whole C2_X1")
    netlist = db.Netlist()
    netlist.read(str(CUT), db.NetlistSpiceReader(PinReader()))
    assert netlist.circuit_by_name("C2_X1") is not None


def test_cut_netlist_fails_naming_the_file():
    print("netlist check: c2_cut.spice stops without its .ENDS")
    with pytest.raises(NetlistError, match=r"c2_cut\.spice: \.SUBCKT C2_X1 on line 3 has no \.ENDS"):
        check_subcircuits(CUT)
    with pytest.raises(NetlistError, match=r"c2_cut\.spice: \.SUBCKT C2_X1"):
        read_netlist(CUT)


@pytest.mark.parametrize("case, message", [
    ("nested_one_short.spice", r": \.SUBCKT BUF on line 2 has no \.ENDS"),
    ("one_ends_too_many.spice", r":6: \.ENDS without a \.SUBCKT before it"),
    ("continued_ends.spice", r": \.SUBCKT INV on line 2 has no \.ENDS"),
    ("end_before_ends.spice", r": \.SUBCKT INV on line 2 has no \.ENDS"),
    ("ends_first.spice", r":2: \.ENDS without a \.SUBCKT before it"),
    ("wrong_name.spice", r":5: \.ENDS BUF closes \.SUBCKT INV"),
    ("no_name.spice", r":2: \.SUBCKT without a name"),
])
def test_unpaired_netlist_fails(case, message):
    print(f"netlist check: {case} fails with {message!r}")
    with pytest.raises(NetlistError, match=rf"{case.replace('.', '[.]')}{message}"):
        check_subcircuits(CASES / case)


def test_garbled_netlist_fails():
    print("netlist check: garbled.spice pairs nothing and klayout.db stops on it")
    check_subcircuits(CASES / "garbled.spice")
    with pytest.raises(NetlistError, match=r"garbled\.spice: cannot read netlist"):
        read_netlist(CASES / "garbled.spice")


def test_missing_netlist_fails(tmp_path):
    print("netlist check: a netlist that is not there")
    with pytest.raises(NetlistError, match=r"none\.spice: netlist not found"):
        check_subcircuits(tmp_path / "none.spice")


# Characteriser

def test_characterise_stops_before_the_first_deck(monkeypatch):
    print("netlist check: run.characterise on a cell whose netlist is cut")
    cell = cells.describe("C2_X1", WHOLE, 1.0, {
        "INPUTS": ("A", "B"), "OUTPUT": "Y",
        "ARCS": ({"pin": "A", "sense": "positive_unate",
                  "rise": ({"start": {"A": 0, "B": 1}},), "fall": ({"start": {"A": 1, "B": 0}},)},),
        "LEAKAGE": (("!A&!B", {"A": 0, "B": 0, "Y": 0}),),
    })
    cut = cells.CellView(**{**cell.__dict__, "netlist": CUT})
    calls = []
    monkeypatch.setattr(run, "run_deck", deck_runner(calls))
    corner = select(read_corners(LIMITS), ["tt"])[0]
    with pytest.raises(NetlistError, match=r"c2_cut\.spice: \.SUBCKT C2_X1"):
        run.characterise([cell, cut], [corner], Path("unused"), workers=1, report=print)
    assert calls == []


def characteriser_build(tmp_path, netlist):
    """A build folder with the layout of C2_X1 and the given netlist as its extraction."""
    build = tmp_path / "build"
    write_gds(["C2_X1"], build / "gds")
    (build / "extracted").mkdir()
    shutil.copy(netlist, build / "extracted" / "C2_X1.spice")
    print(f"netlist check: {build} with {netlist.name} as C2_X1.spice")
    return build


def characterise_c2(build, tmp_path):
    return characterise_main(["--cell", "C2_X1", "--corner", "tt", "--build", str(build),
                              "--out", str(tmp_path / "lib"), "-j", "1"])


def test_characteriser_command_stops_on_a_cut_netlist(tmp_path, monkeypatch, capsys):
    build = characteriser_build(tmp_path, CUT)
    calls = []
    monkeypatch.setattr(run, "run_deck", deck_runner(calls))
    assert characterise_c2(build, tmp_path) == 1
    lines = error_lines(capsys)
    assert len(lines) == 1
    assert str(build / "extracted" / "C2_X1.spice") in lines[0] and "has no .ENDS" in lines[0]
    assert calls == []
    assert not (tmp_path / "lib").exists()


def test_characteriser_command_passes_a_whole_netlist_to_its_decks(tmp_path, monkeypatch, capsys):
    build = characteriser_build(tmp_path, WHOLE)
    calls = []
    monkeypatch.setattr(run, "run_deck", deck_runner(calls))
    assert characterise_c2(build, tmp_path) == 1
    lines = error_lines(capsys)
    assert len(calls) >= 1
    assert "stand-in deck runner reached" in lines[-1]


# Glitch bench and kit comparison

def test_glitch_command_stops_on_a_cut_netlist(tmp_path, monkeypatch, capsys):
    print("netlist check: glitch bench on c2_cut.spice")
    calls = []
    monkeypatch.setattr(glitch, "run_deck", deck_runner(calls))
    code = glitch.main(["--netlist", str(CUT), "--cell", "C2_X1", "--limits", str(LIMITS), "--corner", "tt",
                        "--work", str(tmp_path / "glitch")])
    lines = error_lines(capsys)
    assert code == 1
    assert lines == [f"glitch: error: {CUT}: .SUBCKT C2_X1 on line 3 has no .ENDS, as in a netlist cut short"]
    assert calls == []


def test_kit_comparison_stops_on_a_cut_kit_netlist(tmp_path, monkeypatch, capsys):
    print("netlist check: kit comparison with c2_cut.spice in place of the kit's SPICE file")
    kit_file = tech.stdcell_path
    monkeypatch.setattr(tech, "stdcell_path", lambda kind, **options: CUT if kind == "spice" else kit_file(kind,
                                                                                                        **options))
    calls = []
    monkeypatch.setattr(kit_loop, "run_deck", deck_runner(calls))
    code = kit_comparison.main(["--out", str(tmp_path / "page.md"), "--work", str(tmp_path / "work"),
                                "--limits", str(LIMITS), "--corner", "tt", "--cell", "C2_X1",
                                "--lib", f"tt={ROOT / 'tests' / 'cases' / 'kit_comparison' / 'c2_tt.lib'}"])
    lines = error_lines(capsys)
    assert code == 1
    assert lines[-1] == f"kit_comparison: error: {CUT}: .SUBCKT C2_X1 on line 3 has no .ENDS, " \
                        "as in a netlist cut short"
    assert calls == []
    assert not (tmp_path / "page.md").exists()
