"""Tests of the select glitch bench"""

import re
from pathlib import Path

import pytest

from glint_celem.benches import glitch
from glint_celem.corners import Corner
from glint_celem.netlist import NetlistError
from glint_celem.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "glitch"
KNOWN = CASES / "known_glitch.spice"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
TT = Corner("tt", "tt", 1.2, 25.0, Path("lib/glint_celem_tt.lib"))
SS = Corner("ss", "ss", 1.08, 125.0, Path("lib/glint_celem_ss.lib"))


def known(cell):
    return glitch.Subject("known", cell, KNOWN)


def measure(cell, corner, tmp_path, command=glitch.COMMAND):
    print(f"glitch test: {cell} at {corner.name}")
    result = glitch.measure(corner, known(cell), tmp_path / cell, command=command)
    print(f"glitch test: {cell} at {corner.name}: dip {result.high_dip_frac:.4f}, "
          f"bump {result.low_bump_frac:.4f}, edges {result.edges}")
    return result


# Known pulses, measured against their set heights

@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
@pytest.mark.parametrize("cell", ["GLITCH_RISE", "GLITCH_FALL"])
def test_known_pulse_height_within_one_percent(cell, corner, tmp_path):
    result = measure(cell, corner, tmp_path)
    assert result.high_dip_frac == pytest.approx(0.20, rel=0.01)
    assert result.low_bump_frac == pytest.approx(0.12, rel=0.01)


@pytest.mark.parametrize("cell, rise_larger", [("GLITCH_RISE", True), ("GLITCH_FALL", False)])
def test_each_edge_keeps_its_own_height(cell, rise_larger, tmp_path):
    edges = measure(cell, TT, tmp_path).edges
    larger, smaller = ("rise", "fall") if rise_larger else ("fall", "rise")
    assert edges[f"high_{larger}_dip"] == pytest.approx(0.20, rel=0.01)
    assert edges[f"high_{smaller}_dip"] == pytest.approx(0.08, rel=0.01)
    assert edges[f"low_{larger}_bump"] == pytest.approx(0.12, rel=0.01)
    assert edges[f"low_{smaller}_bump"] == pytest.approx(0.04, rel=0.01)


@pytest.mark.parametrize("cell", ["GLITCH_OVERSHOOT_RISE", "GLITCH_OVERSHOOT_FALL"])
def test_overshoot_past_the_rail_is_no_glitch(cell, tmp_path):
    result = measure(cell, TT, tmp_path)
    assert result.high_dip_frac == pytest.approx(0.10, rel=0.01)
    assert result.low_bump_frac == pytest.approx(0.06, rel=0.01)


# Largest excursion

@pytest.mark.parametrize("minima, dip", [((1.0, 1.1), 1 / 6), ((1.1, 1.0), 1 / 6), ((1.3, 1.14), 0.05),
                                         ((1.14, 1.3), 0.05), ((1.25, 1.3), 0.0)])
def test_largest_dip_in_both_orders(minima, dip):
    print(f"glitch test: minima {minima} at 1.2 V")
    assert glitch.largest_dip(minima, 1.2) == pytest.approx(dip)


@pytest.mark.parametrize("maxima, bump", [((0.12, 0.06), 0.1), ((0.06, 0.12), 0.1), ((-0.3, 0.024), 0.02),
                                          ((0.024, -0.3), 0.02), ((-0.01, -0.02), 0.0)])
def test_largest_bump_in_both_orders(maxima, bump):
    print(f"glitch test: maxima {maxima} at 1.2 V")
    assert glitch.largest_bump(maxima, 1.2) == pytest.approx(bump)


@pytest.mark.parametrize("name, value, fits", [("high_before", 1.081, True), ("high_before", 1.079, False),
                                               ("low_end", 0.119, True), ("low_end", 0.121, False)])
def test_held_level_limit(name, value, fits):
    values = dict(high_before=1.2, low_before=0.0, high_end=1.2, low_end=0.0, high_rise_min=1.2,
                  high_fall_min=1.2, low_rise_max=0.0, low_fall_max=0.0)
    values[name] = value
    print(f"glitch test: {name} at {value} V")
    if fits:
        glitch.glitches(values, 1.2, "case")
    else:
        with pytest.raises(glitch.BenchError, match=name):
            glitch.glitches(values, 1.2, "case")


# Runs that cannot give a figure

def test_missing_output_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no results file"):
        measure("GLITCH_RISE", TT, tmp_path, command=("true",))


@pytest.mark.parametrize("case, message", [("garbled_results.txt", "cannot read 'low_rise_max"),
                                           ("truncated_results.txt", "has no")])
def test_garbled_output_fails(case, message, tmp_path):
    command = ("sh", "-c", f"cp '{CASES / case}' results.txt")
    with pytest.raises(NgspiceError, match=message):
        measure("GLITCH_RISE", TT, tmp_path, command=command)


def test_error_in_the_log_fails(tmp_path):
    command = ("sh", "-c", "echo 'Error: no such vector x_high'")
    with pytest.raises(NgspiceError, match="no such vector"):
        measure("GLITCH_RISE", TT, tmp_path, command=command)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(NgspiceError, match="not found"):
        measure("GLITCH_RISE", TT, tmp_path, command=("no-such-ngspice", "-b"))


def test_output_that_never_rises_fails(tmp_path):
    with pytest.raises(glitch.BenchError, match="high_before"):
        measure("STUCK_LOW", TT, tmp_path)


def test_subject_without_select_fails(tmp_path):
    with pytest.raises(glitch.BenchError, match="has ports A0 A1 X VDD VSS"):
        measure("NO_SELECT", TT, tmp_path)


def test_missing_netlist_fails(tmp_path):
    subject = glitch.Subject("missing", "CKMUX2_X1", tmp_path / "none.spice")
    print(f"glitch test: {subject.netlist}")
    with pytest.raises(NetlistError, match="not found"):
        glitch.measure(TT, subject, tmp_path / "run")


# Command line

def test_command_prints_both_cells(tmp_path, capsys):
    print("glitch test: the command on GLITCH_RISE beside the kit's mux2_1 at tt")
    code = glitch.main(["--netlist", str(KNOWN), "--cell", "GLITCH_RISE", "--limits", str(LIMITS),
                        "--corner", "tt", "--work", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(lines["ckmux2_tt_high_dip_frac"]) == pytest.approx(0.20, rel=0.01)
    assert float(lines["ckmux2_tt_low_bump_frac"]) == pytest.approx(0.12, rel=0.01)
    assert set(lines) == {"ckmux2_tt_high_dip_frac", "ckmux2_tt_low_bump_frac",
                          "mux2_1_tt_high_dip_frac", "mux2_1_tt_low_bump_frac"}


@pytest.mark.parametrize("args, message", [
    (["--corner", "nocorner"], "unknown corner"),
    (["--limits", str(CASES / "no_corner.limits.toml")], "no \\[\\[corner\\]\\]"),
])
def test_command_without_corners_fails(args, message, tmp_path, capsys):
    code = glitch.main(["--netlist", str(KNOWN), "--cell", "GLITCH_RISE", "--limits", str(LIMITS),
                        "--work", str(tmp_path), *args])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert re.search(message, err)
