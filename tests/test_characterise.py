"""Characteriser: decks, measurements and Liberty"""

import os
import re
import shutil
import stat
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import plain_mux
import pytest

from glint_celem import corners, ngspice
from glint_celem.cells import c2, c2r, c3, ckg, ckmux2
from glint_celem.characterise import CharacteriseError, cells, constraint, deck, liberty, measure, run
from glint_celem.corners import CornerError
from glint_celem.liberty import read_liberty
from glint_celem.ngspice import Deck, NgspiceError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
BUILD = ROOT / "build"


def tt():
    return corners.select(corners.read_corners(ROOT / corners.LIMITS), ["tt"])[0]


def one_input(name, netlist):
    """Description of a one-input test cell whose Y follows A."""
    data = {
        "INPUTS": ("A",),
        "OUTPUT": "Y",
        "FUNCTION": "A",
        "ARCS": ({"pin": "A", "sense": "positive_unate",
                  "rise": ({"start": {"A": 0}},), "fall": ({"start": {"A": 1}},)},),
        "LEAKAGE": (("!A", {"A": 0, "Y": 0}), ("A", {"A": 1, "Y": 1})),
    }
    return cells.describe(name, CASES / netlist, 1.0, data)


def near(value, expected, share):
    return abs(value - expected) <= share * abs(expected)


# Hand calculations through the deck writer and reader

def test_delay_line_gives_its_delay_and_the_input_slew(tmp_path):
    print("delay line: Y repeats A 50 ps later, at slew 96.6 ps and 23.4 fF")
    cell = one_input("DELAY_LINE", "delay_line.spice")
    figures, summary = run.characterise([cell], [tt()], tmp_path, slews=(0.0966,), loads=(0.0234,), report=print)
    arc = figures[0].arcs[0]
    for direction, point in (("rise", arc.rise[0][0]), ("fall", arc.fall[0][0])):
        print(f"delay line {direction}: delay {point.delay * 1e3:.4f} ps, slew {point.slew * 1e3:.4f} ps")
        assert abs(point.delay - 0.050) < 1e-4
        assert abs(point.slew - 0.0966) < 1e-4
    assert summary.operating_points == 1


def test_switch_probe_gives_capacitance_energy_and_leakage(tmp_path):
    print("switch probe: 10 fF on A, 10 fF charged from VDD on each rise of Y, 1.2 MOhm across the supply")
    cell = one_input("SWITCH_PROBE", "switch_probe.spice")
    figures, _summary = run.characterise([cell], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)
    result = figures[0]

    # Capacitance by charge over swing: 10 fF
    rise, fall = result.capacitance["A"]
    print(f"switch probe: A rise {rise * 1e3:.4f} fF, fall {fall * 1e3:.4f} fF")
    assert near(rise, 0.010, 0.01) and near(fall, 0.010, 0.01)

    # Energy: C V^2 = 10 fF * 1.44 V^2 = 14.4 fJ over a rise and a fall
    arc = result.arcs[0]
    energy = arc.rise[0][0].energy + arc.fall[0][0].energy
    print(f"switch probe: rise {arc.rise[0][0].energy * 1e3:.4f} fJ, fall {arc.fall[0][0].energy * 1e3:.4f} fJ")
    assert near(energy, 0.0144, 0.01)

    # Leakage: V^2 / R = 1.44 V^2 / 1.2 MOhm = 1.2 uW
    for when, power in result.leakage:
        print(f"switch probe: leakage {when} {power:.6g} pW")
        assert near(power, 1.2e6, 0.01)


def test_ideal_switch_probe_gives_its_energy(tmp_path):
    print("ideal switch probe: the switched capacitor with ideal switches")
    cell = one_input("IDEAL_SWITCH_PROBE", "ideal_switch_probe.spice")
    figures, _summary = run.characterise([cell], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)
    arc = figures[0].arcs[0]
    energy = arc.rise[0][0].energy + arc.fall[0][0].energy
    print(f"ideal switch probe: {energy * 1e3:.4f} fJ against 14.4 fJ")
    assert near(energy, 0.0144, 0.01)


# Runs that cannot be read

def test_failed_measure_stops(tmp_path):
    print("failed measure: an output that never rises")
    cell = one_input("STUCK_OUTPUT", "stuck_output.spice")
    with pytest.raises(NgspiceError, match=r"ngspice.log:\d+: meas tran out_\w+ when .* failed!") as caught:
        run.characterise([cell], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)
    print(f"failed measure: {caught.value}")

    # Keep the log that names the measure
    log = Path(str(caught.value).split(":")[0])
    assert log.name == ngspice.LOG and "failed" in log.read_text()


def test_nonzero_exit_stops(tmp_path):
    print("ngspice exit: models of process nokit")
    corner = corners.Corner("tt", "nokit", 1.2, 25.0, Path("lib/nokit.lib"))
    cell = one_input("DELAY_LINE", "delay_line.spice")
    with pytest.raises(NgspiceError, match="exited with 1") as caught:
        run.characterise([cell], [corner], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)
    print(f"ngspice exit: {str(caught.value).splitlines()[0]}")


def test_missing_output_stops(tmp_path):
    print("missing output: a run that exits 0 and writes nothing")
    cell = one_input("DELAY_LINE", "delay_line.spice")
    source = deck.leakage_deck(cell, tt())
    with pytest.raises(NgspiceError, match="no results file") as caught:
        ngspice.run_deck(tmp_path / "true", source, command=("true",))
    print(f"missing output: {caught.value}")


def test_missing_ngspice_stops(tmp_path):
    print("missing ngspice: a command that does not exist")
    cell = one_input("DELAY_LINE", "delay_line.spice")
    source = deck.leakage_deck(cell, tt())
    with pytest.raises(NgspiceError, match="not found"):
        ngspice.run_deck(tmp_path / "absent", source, command=(str(tmp_path / "no-ngspice"),))


def alive(pid):
    """Whether a process still runs; a zombie has ended."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def test_time_out_ends_the_process_group(tmp_path):
    print("time-out: a stand-in for ngspice whose child sleeps for a minute")
    script = tmp_path / "slow-ngspice"
    script.write_text("#!/bin/sh\nsleep 60 &\necho $! > child.pid\nwait\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    cell = one_input("DELAY_LINE", "delay_line.spice")
    source = deck.leakage_deck(cell, tt())
    with pytest.raises(NgspiceError, match="ngspice ran past 1 s") as caught:
        ngspice.run_deck(tmp_path / "slow", source, command=(str(script),), time_out=1)
    print(f"time-out: {caught.value}")

    # Require the child to end with the stand-in
    child = int((tmp_path / "slow" / "child.pid").read_text())
    deadline = time.monotonic() + 5
    while alive(child) and time.monotonic() < deadline:
        time.sleep(0.1)
    print(f"time-out: child {child} {'still runs' if alive(child) else 'ended'}")
    if alive(child):
        os.kill(child, 9)
        pytest.fail(f"child {child} outlived the time-out")


def test_garbled_line_stops():
    print("garbled results: a value line with a stray word")
    with pytest.raises(NgspiceError, match=r":5: cannot read") as caught:
        ngspice.read_results(CASES / "garbled_results.txt", ("1.86e-11 1e-15",), deck.ARC_NAMES)
    print(f"garbled results: {caught.value}")


def test_incomplete_results_stop():
    print("incomplete results: a point without its charges")
    with pytest.raises(NgspiceError, match="has no supply_charge pin_charge") as caught:
        ngspice.read_results(CASES / "incomplete_results.txt", ("1.86e-11 1e-15",), deck.ARC_NAMES)
    print(f"incomplete results: {caught.value}")


def test_missing_point_stops():
    print("missing point: the second grid point never printed")
    with pytest.raises(NgspiceError, match="point 9.66e-11 1e-15 is missing"):
        ngspice.read_results(CASES / "incomplete_results.txt", ("1.86e-11 1e-15", "9.66e-11 1e-15"),
                             deck.ARC_NAMES[:-2])


@pytest.mark.parametrize("values, message", [
    ("delay = 1e-10\ndelay = 2e-10\n", ":4: delay repeats at point bench"),
    ("delay = 1e-10s\n", ":3: delay is no number: '1e-10s'"),
    ("delay = nan\n", ":3: delay is nan"),
    ("delay = \n", r":3: cannot read 'delay = '"),
    ("slew = 1e-10\n", ":3: unexpected value slew"),
])
def test_unreadable_value_stops(tmp_path, values, message):
    print(f"results: {values.strip()!r}")
    results = tmp_path / "results.txt"
    results.write_text("deck\npoint bench\n" + values)
    with pytest.raises(NgspiceError, match=message):
        ngspice.read_results(results, ("bench",), ("delay",))


# Measurement by hand and at its limits

EDGE = cells.Edge("A", "Y", "positive_unate", "rise", ())
RISE = {"runs": 1, "step": 1e-12, "edge": 1e-9, "stop": 3e-9, "pin_mid": 1.1e-9, "out_mid": 1.2e-9,
        "out_low": 1.15e-9, "out_high": 1.25e-9, "out_start": 0.0, "out_end": 1.2,
        "supply_charge": -2e-14, "pin_charge": -5e-15}


def test_edge_point_by_hand():
    print("edge point: 24 fJ from VDD, 0.2 ns at 1 uW and 1.8 ns at 2 uW, 10 fF charged to 1.2 V")
    point = measure.edge_point(RISE, EDGE, 1.2, 0.01, 1e6, 2e6, "hand")
    print(f"edge point: {point}")
    assert point.delay == pytest.approx(0.1)
    assert point.slew == pytest.approx(0.1)
    assert point.energy == pytest.approx(0.024 - 0.0002 - 0.0036 - 0.0144)
    assert point.capacitance == pytest.approx(0.005 / 1.2)


@pytest.mark.parametrize("field, share, message", [
    ("out_end", -0.0099, None),
    ("out_end", -0.0101, "not settled"),
    ("out_start", 0.099, None),
    ("out_start", 0.101, "not at the stored"),
])
def test_output_level_limits(field, share, message):
    values = dict(RISE)
    values[field] += 1.2 * share
    print(f"output limits: {field} {share:+.2%} of VDD off its rail")
    if message is None:
        measure.edge_point(values, EDGE, 1.2, 0.01, 1e6, 1e6, field)
    else:
        with pytest.raises(CharacteriseError, match=message):
            measure.edge_point(values, EDGE, 1.2, 0.01, 1e6, 1e6, field)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_held_level_limit(share, passes):
    values = {"supply": -1e-9, "output": 1.2 * (1 - share), "input_a": -1e-11}
    print(f"held limit: output {share:.1%} of VDD under the held high")
    if passes:
        power = measure.leakage_power(values, {"A": 1, "Y": 1}, "Y", 1.2, "held")
        print(f"held limit: {power}")
        assert power.supply == pytest.approx(1200.0)
        assert power.total == pytest.approx(1212.0)
    else:
        with pytest.raises(CharacteriseError, match="not at the held level"):
            measure.leakage_power(values, {"A": 1, "Y": 1}, "Y", 1.2, "held")


def test_leakage_without_supply_power_stops():
    print("leakage: a supply that gives no current")
    with pytest.raises(CharacteriseError, match="draws no power"):
        measure.leakage_power({"supply": 0.0, "output": 0.0, "input_a": 0.0}, {"A": 0, "Y": 0}, "Y", 1.2, "zero")


def test_pin_run_gives_its_capacitance(tmp_path):
    print("pin run: 10 fF on A of the switch probe, by charge over swing")
    cell = one_input("SWITCH_PROBE", "switch_probe.spice")
    source = constraint.pin_deck(cell, "A", (), tt())
    values = ngspice.run_deck(tmp_path / "pin", source)[source.points[0]]
    rise, fall = measure.pin_capacitance(values, 1.2, "switch probe")
    print(f"pin run: A rise {rise * 1e3:.4f} fF, fall {fall * 1e3:.4f} fF")
    assert near(rise, 0.010, 0.01) and near(fall, 0.010, 0.01)


@pytest.mark.parametrize("rise_charge, fall_charge, passes", [
    (-1.2e-14, 1.2e-14, True),
    (1.2e-14, 1.2e-14, False),
    (-1.2e-14, -1.2e-14, False),
])
def test_pin_capacitance_must_be_positive(rise_charge, fall_charge, passes):
    values = {"runs": 1, "rise_charge": rise_charge, "fall_charge": fall_charge}
    print(f"pin capacitance: charges {rise_charge:g} C rising and {fall_charge:g} C falling")
    if passes:
        assert measure.pin_capacitance(values, 1.2, "probe") == pytest.approx((0.01, 0.01))
    else:
        with pytest.raises(CharacteriseError, match="which is no capacitance"):
            measure.pin_capacitance(values, 1.2, "probe")


def test_slowest_side_state_in_both_orders():
    fast = measure.Point(0.2, 0.05, 0.01, 0.004)
    slow = measure.Point(0.3, 0.04, 0.02, 0.003)
    print("slowest: delays 0.2 and 0.3 ns in both orders")
    assert measure.slowest([fast, slow]) is slow
    assert measure.slowest([slow, fast]) is slow
    twin = measure.Point(0.3, 0.06, 0.03, 0.005)
    assert measure.slowest([slow, twin]) is slow
    with pytest.raises(CharacteriseError):
        measure.slowest([])


# Corners and descriptions

def test_corners_from_limits_file():
    found = {corner.name: corner for corner in corners.read_corners(ROOT / corners.LIMITS)}
    print(f"corners: {sorted(found)}")
    assert found["tt"] == corners.Corner("tt", "tt", 1.2, 25.0, Path("lib/glint_celem_tt.lib"))
    assert (found["tt"].models, found["tt"].library) == ("mos_tt", "glint_celem_tt")
    assert (found["ss"].models, found["ss"].vdd, found["ss"].temp) == ("mos_ss", 1.08, 125.0)


def test_corner_without_vdd_stops():
    print("corners: a corner without vdd")
    with pytest.raises(CornerError, match="corner 2 has no vdd"):
        corners.read_corners(CASES / "no_vdd.limits.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\nvdd = 1.2\n", "corner 1 has no process, temp, lib"),
    ("[[corner]\n", "cannot read TOML"),
    ("corner = 5\n", "has no \\[\\[corner\\]\\]"),
    ("corner = [1]\n", "corner 1 is no table"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\nlib = [\"a.lib\"]\n",
     "corner tt has a vdd or temp that is no number"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0\ntemp = 25\nlib = [\"a.lib\"]\n", "corner tt has vdd 0"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\nlib = []\n", "needs one lib path"),
])
def test_garbled_limits_file_stops(tmp_path, text, message):
    print(f"corners: limits file {text!r}")
    garbled = tmp_path / "limits.toml"
    garbled.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners.read_corners(garbled)


def test_repeated_corner_stops(tmp_path):
    print("corners: tt twice")
    table = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\nlib = [\"a.lib\"]\n"
    repeated = tmp_path / "limits.toml"
    repeated.write_text(table + table)
    with pytest.raises(CornerError, match="corner names repeat: tt tt"):
        corners.read_corners(repeated)


def test_missing_limits_file_and_unknown_corner_stop(tmp_path):
    print("corners: a missing limits file and the corner nokit")
    with pytest.raises(CornerError, match="limits file not found"):
        corners.read_corners(tmp_path / "absent.toml")
    with pytest.raises(CornerError, match="unknown corner nokit"):
        corners.select(corners.read_corners(ROOT / corners.LIMITS), ["nokit"])


def test_description_mistakes_stop():
    print("descriptions: a pin that starts where it ends, and a leakage state without Y")
    arc = {"pin": "A", "sense": "positive_unate", "rise": ({"start": {"A": 1}},), "fall": ({"start": {"A": 1}},)}
    data = {"INPUTS": ("A",), "OUTPUT": "Y", "FUNCTION": "A", "ARCS": (arc,),
            "LEAKAGE": (("!A", {"A": 0, "Y": 0}),)}
    with pytest.raises(CharacteriseError, match="starts A at the level it switches to"):
        cells.describe("DELAY_LINE", CASES / "delay_line.spice", 1.0, data)
    arc = dict(arc, rise=({"start": {"A": 0}},))
    data = dict(data, ARCS=(arc,), LEAKAGE=(("!A", {"A": 0}),))
    with pytest.raises(CharacteriseError, match="does not give every input and Y"):
        cells.describe("DELAY_LINE", CASES / "delay_line.spice", 1.0, data)


@pytest.mark.parametrize("change, message", [
    ({"ARCS": ({"pin": "A", "sense": "positive_unate", "timing_type": "clear",
                "rise": ({"start": {"A": 0}},), "fall": ({"start": {"A": 1}},)},)},
     "clear arc from A needs fall side states, not rise and fall"),
    ({"ARCS": ({"pin": "A", "sense": "positive_unate", "timing_type": "rising_edge",
                "fall": ({"start": {"A": 1}},)},)}, "timing type 'rising_edge'"),
    ({"ARCS": ({"pin": "A", "sense": "positive_unate",
                "rise": ({"start": {"A": 1}, "steps": ({"A": 0}, {})},), "fall": ({"start": {"A": 1}},)},)},
     "a step that moves nothing"),
    ({"CONSTRAINTS": ({"pin": "A", "related": "A", "timing_type": "setup_rising", "captures": {0: 0, 1: 1}},)},
     "needs two different inputs"),
    ({"CONSTRAINTS": ({"pin": "A", "related": "B", "timing_type": "recovery_rising", "captures": {0: 0, 1: 1}},)},
     "timing type is none of"),
    ({"STATE_NETS": {"D": "IQ"}}, "state net D needs a statetable"),
    ({"PIN_STATES": {"C": {"A": 0}}}, "pin state for C, which is no input"),
])
def test_description_mistakes_of_the_new_fields_stop(change, message):
    print(f"descriptions: {message}")
    arc = {"pin": "A", "sense": "positive_unate", "rise": ({"start": {"A": 0}},), "fall": ({"start": {"A": 1}},)}
    data = {"INPUTS": ("A",), "OUTPUT": "Y", "FUNCTION": "A", "ARCS": (arc,),
            "LEAKAGE": (("!A", {"A": 0, "Y": 0}), ("A", {"A": 1, "Y": 1}))}
    data.update(change)
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        cells.describe("DELAY_LINE", CASES / "delay_line.spice", 1.0, data)


def test_steps_that_move_the_output_wait_the_tail():
    print("arc deck: CKG_X1 CLK fall after CLK rises and GATE falls")
    cell = cells.from_module(ckg, BUILD)
    edge = cell.arcs[0].fall
    state = edge.side_states[1]
    print(f"arc deck: side state {state.label()}, steps {state.steps}")
    assert state.label() == "_CLK1_GATE0"
    text = deck.arc_deck(cell, edge, state, tt(), (0.0186,), (0.3,)).text

    # Give the CLK rise, which moves GCLK, the load's tail before GATE falls, and GATE none
    assert ("VCLK CLK 0 PWL(0 0 {preamble+0*step_gap+0*load_tail} 0 {preamble+0*step_gap+0*load_tail+step_ramp} "
            "1.2 {edge} 1.2 {edge+ramp} 0)") in text
    assert ("VGATE GATE 0 PWL(0 1.2 {preamble+1*step_gap+1*load_tail} 1.2 "
            "{preamble+1*step_gap+1*load_tail+step_ramp} 0)") in text
    assert f"  let edge = {deck.number(deck.PREAMBLE_START + 2 * deck.STEP_GAP)} + 1 * load_tail" in text


def test_held_states_leak_in_their_state(tmp_path):
    print("held leakage: CKG_X1 at tt, each latch level started on its side")
    cell = cells.from_module(ckg, BUILD)
    corner = tt()
    source = deck.leakage_deck(cell, corner)
    assert ".nodeset v(Xcell_4.Q)=1.2" in source.text and ".nodeset v(Xcell_4.S)=0" in source.text
    results = ngspice.run_deck(tmp_path / "leakage", source)
    assert "gmin" not in (tmp_path / "leakage" / ngspice.LOG).read_text()
    for index, (when, state) in enumerate(cell.leakage, 1):
        levels = dict(run.pin_levels(cell, state))
        power = measure.leakage_power(results[str(index)], levels, cell.output, corner.vdd, when)
        print(f"held leakage: {when} GCLK at {results[str(index)]['output']:.3f} V, {power.total:.1f} pW")


# Three-input C-element: side states that move two inputs at once, and held states

def test_three_input_side_states_move_both_other_inputs():
    print("arc deck: C3_X1 A rising after B and C rise together")
    cell = cells.from_module(c3, BUILD)
    names = [edge.run_name(state) for edge in cell.edges() for state in edge.side_states]
    print(f"arc deck: runs {' '.join(names)}")
    assert names == ["A_rise_B1_C1", "A_fall_B0_C0", "B_rise_A1_C1", "B_fall_A0_C0",
                     "C_rise_A1_B1", "C_fall_A0_B0"]
    edge = cell.arcs[0].rise
    state = edge.side_states[0]
    assert state.steps == ((("B", 1), ("C", 1)),)
    text = deck.arc_deck(cell, edge, state, tt(), (0.0186,), (0.3,)).text
    for line in ("VA A 0 PWL(0 0 {edge} 0 {edge+ramp} 1.2)",
                 "VB B 0 PWL(0 0 {preamble+0*step_gap+0*load_tail} 0 {preamble+0*step_gap+0*load_tail+step_ramp} 1.2)",
                 "VC C 0 PWL(0 0 {preamble+0*step_gap+0*load_tail} 0 {preamble+0*step_gap+0*load_tail+step_ramp} 1.2)",
                 "  meas tran out_mid when v(Y)=0.6 rise=1 td=$&edge"):
        print(f"arc deck: {line.strip()}")
        assert line + "\n" in text


def test_three_input_held_states_keep_their_output(tmp_path):
    print("held leakage: C3_X1 at tt, X started opposite Y in each of the 14 states")
    cell = cells.from_module(c3, BUILD)
    corner = tt()
    source = deck.leakage_deck(cell, corner)
    assert ".nodeset v(Xcell_1.X)=1.2" in source.text and ".nodeset v(Xcell_2.X)=0" in source.text
    results = ngspice.run_deck(tmp_path / "leakage", source)
    for index, (when, state) in enumerate(cell.leakage, 1):
        output = results[str(index)]["output"]
        print(f"held leakage: {when} Y at {output:.3f} V")
        assert output == pytest.approx(dict(state)["Y"] * corner.vdd, abs=0.01)


# Combinational cells: a plain multiplexer's function, side states and non_unate select

def mux_data(**changes):
    return {**plain_mux.DESCRIPTION, **changes}


def mux_view(**changes):
    return cells.describe("CKMUX2_X1", ROOT / "cdl" / "CKMUX2_X1.cdl", 20.0, mux_data(**changes))


def with_arc(pin, **edges):
    """The multiplexer's arcs with one arc's fields replaced."""
    return tuple(dict(arc, **edges) if arc["pin"] == pin else arc for arc in plain_mux.ARCS)


def test_multiplexer_side_states_are_named_by_their_levels():
    cell = mux_view()
    names = [edge.run_name(state) for edge in cell.edges() for state in edge.side_states]
    print(f"multiplexer runs: {' '.join(names)}")
    assert names == ["A0_rise_A10_S0", "A0_rise_A11_S0", "A0_fall_A10_S0", "A0_fall_A11_S0",
                     "A1_rise_A00_S1", "A1_rise_A01_S1", "A1_fall_A00_S1", "A1_fall_A01_S1",
                     "S_rise_A00_A11", "S_fall_A01_A10", "S_rise_A01_A10", "S_fall_A00_A11"]
    assert [when for when, _state in cell.leakage] == [when for when, _state in plain_mux.LEAKAGE]


def test_non_unate_edge_takes_the_pin_edge_of_each_side_state():
    select = mux_view().arcs[2]
    print(f"non_unate: {select.pin} {select.sense}")
    assert [select.rise.pin_direction_of(state) for state in select.rise.side_states] == ["rise", "fall"]
    assert [select.fall.pin_direction_of(state) for state in select.fall.side_states] == ["rise", "fall"]
    with pytest.raises(CharacteriseError, match="has a pin edge for each side state"):
        select.rise.pin_direction


def test_non_unate_deck_follows_the_falling_select():
    print("arc deck: CKMUX2_X1 S falling with A0 high and A1 low, X rising")
    cell = mux_view()
    edge = cell.arcs[2].rise
    text = deck.arc_deck(cell, edge, edge.side_states[1], tt(), (0.0186,), (0.001,)).text
    assert text.startswith("* CKMUX2_X1 S fall to X rise_A01_A10, corner tt\n")
    for line in ("VA0 A0 0 1.2", "VA1 A1 0 0", "VS S 0 PWL(0 1.2 {edge} 1.2 {edge+ramp} 0)",
                 "  meas tran pin_mid when v(S)=0.6 fall=1 td=$&edge",
                 "  meas tran out_mid when v(X)=0.6 rise=1 td=$&edge"):
        print(f"arc deck: {line.strip()}")
        assert line + "\n" in text


@pytest.mark.parametrize("changes, message", [
    ({"FUNCTION": "(S&A0) | (!S&A1)"}, "A0 rise from A0=0 A1=0 S=0 takes X from 0 to 0 by the function, not a rise"),
    ({"FUNCTION": "S&A1", "ARCS": plain_mux.ARCS[:1]},
     "X does not depend on A0 by its function, but the description has an arc from A0"),
    ({"FUNCTION": "(S&A1) | (!S&A0"}, "cannot read the function '(S&A1) | (!S&A0'"),
    ({"FUNCTION": "(S&A2) | (!S&A0)"}, "names A2, which is no pin here"),
    ({"ARCS": with_arc("A0", sense="non_unate")}, "the arc from A0 is non_unate, but the function makes it positive_unate"),
    ({"ARCS": with_arc("A0", rise=({"start": {"A0": 0, "A1": 0, "S": 0}},))},
     "the rise from A0 has no side state for A1=1 S=0"),
    ({"ARCS": with_arc("A0", rise=({"start": {"A0": 0, "A1": 1, "S": 0}},
                                   {"start": {"A0": 0, "A1": 0, "S": 0}, "side": {"A1": 1}}))},
     "the rise from A0 repeats A1=1 S=0"),
    ({"ARCS": with_arc("A0", rise=({"start": {"A0": 0, "A1": 0, "S": 0}},) * 2)},
     "side states share the run name A0_rise_A10_S0"),
    ({"ARCS": with_arc("S", timing_type="clear")}, "the non_unate arc from S is clear, not combinational"),
])
def test_arcs_that_do_not_fit_the_function_stop(changes, message):
    print(f"multiplexer description: {message}")
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        mux_view(**changes)


def test_multiplexer_description_fits_its_function():
    cell = mux_view()
    print(f"multiplexer: {cell.function}, {len(cell.arcs)} arcs, {len(cell.leakage)} leakage states")
    assert cell.function == "(S&A1) | (!S&A0)" and cell.statetable is None


def replaced_leakage(index, entry):
    listed = list(plain_mux.LEAKAGE)
    if entry is None:
        del listed[index]
    else:
        listed[index] = entry
    return tuple(listed)


@pytest.mark.parametrize("leakage, message", [
    (replaced_leakage(0, ("!A0&!A1&!S", {"A0": 0, "A1": 0, "S": 0, "X": 1})),
     "leakage state !A0&!A1&!S holds X at 1, but the function gives 0"),
    (replaced_leakage(7, None), "no leakage state for the input state A0=1 A1=1 S=1"),
    (replaced_leakage(0, ("!A0&!A1", {"A0": 0, "A1": 0, "S": 0, "X": 0})),
     "leakage condition '!A0&!A1' also holds in state !A0&!A1&S"),
    (replaced_leakage(1, ("!A0&!A1", {"A0": 0, "A1": 0, "S": 1, "X": 0})),
     "leakage condition '!A0&!A1' also holds in state !A0&!A1&!S"),
    (replaced_leakage(0, ("A0&!A1&!S", {"A0": 0, "A1": 0, "S": 0, "X": 0})),
     "leakage condition 'A0&!A1&!S' does not hold in its own state"),
    (replaced_leakage(0, ("!A0&&!A1", {"A0": 0, "A1": 0, "S": 0, "X": 0})),
     "cannot read the leakage condition '!A0&&!A1'"),
    (replaced_leakage(0, ("!A0&!A1&!S&!Y", {"A0": 0, "A1": 0, "S": 0, "X": 0})), "names Y, which is no pin here"),
])
def test_leakage_that_does_not_fit_the_function_stops(leakage, message):
    print(f"multiplexer leakage: {message}")
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        mux_view(LEAKAGE=leakage)


def made_up_results(cell, jobs, delays, charges):
    """Results of every run at one grid point: delays and pin charges in seconds and coulombs by run name."""
    results = []
    for job in jobs:
        if job.kind == "leakage":
            result = {}
            for index, (_when, state) in enumerate(cell.leakage, 1):
                result[str(index)] = {"supply": -1e-10, "output": dict(state)[cell.output] * 1.2,
                                      **{deck.input_name(pin): 0.0 for pin in cell.inputs}}
            results.append(result)
            continue
        if job.kind == "pin_power":
            function = cells.expression(cell.name, cell.function, cell.inputs, "function")
            level = function(job.pin_power.side_state.levels()) * 1.2
            values = {"runs": 1, "step": 1e-12, "edge": 1e-9, "second": 2e-9, "stop": 3e-9, "first_mid": 1.1e-9,
                      "second_mid": 2.1e-9, "out_start": level, "out_low": level, "out_high": level,
                      "first_charge": -1e-15, "second_charge": -1e-15}
            results.append({point: values for point in job.deck.points})
            continue
        rising = job.edge.direction == "rise"
        delay = delays.get(job.name, 0.1e-9)
        values = {"runs": 1, "step": 1e-12, "edge": 1e-9, "stop": 3e-9, "pin_mid": 1.1e-9,
                  "out_mid": 1.1e-9 + delay, "out_low": 1.1e-9 + delay - 0.01e-9 * (1 if rising else -1),
                  "out_high": 1.1e-9 + delay + 0.01e-9 * (1 if rising else -1),
                  "out_start": 0.0 if rising else 1.2, "out_end": 1.2 if rising else 0.0,
                  "supply_charge": -2e-14, "pin_charge": charges.get(job.name, -4.8e-15)}
        results.append({job.deck.points[0]: values})
    return results


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)])
def test_non_unate_arc_keeps_the_slower_select_edge_in_both_orders(tmp_path, first, second):
    print(f"non_unate slowest: X rise by S rising {first * 1e9:.1f} ns, by S falling {second * 1e9:.1f} ns")
    cell = mux_view()
    corner = tt()
    jobs = run.plan([cell], [corner], tmp_path, slews=(0.0186,), loads=(0.001,))

    # S rising charges 5 fF with X rising and 6 fF with X falling, S falling 3 fF with X rising and
    # 4 fF with X falling; the X fall takes the X rise's delays crossed and 50 ps later
    delays = {"S_rise_A00_A11": first, "S_fall_A01_A10": second,
              "S_rise_A01_A10": second + 0.05e-9, "S_fall_A00_A11": first + 0.05e-9}
    charges = {"S_rise_A00_A11": -6e-15, "S_rise_A01_A10": -7.2e-15, "S_fall_A01_A10": 3.6e-15,
               "S_fall_A00_A11": 4.8e-15}
    figures = run.assemble(cell, corner, jobs, made_up_results(cell, jobs, delays, charges),
                           (0.0186,), (0.001,))
    select = figures.arcs[2]
    print(f"non_unate slowest: {select.pin} {select.sense} rise {select.rise[0][0].delay:.3f} ns, "
          f"fall {select.fall[0][0].delay:.3f} ns; S capacitance {figures.capacitance['S']}")
    assert select.sense == "non_unate"
    assert select.rise[0][0].delay == pytest.approx(max(first, second) * 1e9)
    assert select.fall[0][0].delay == pytest.approx((max(first, second) + 0.05e-9) * 1e9)

    # Give each level of A0 and A1 its own group, since the two S edges are 50% apart
    groups = {item.when: item for item in select.conditions}
    assert groups["!A0&A1"].rise[0][0].delay == pytest.approx(first * 1e9)
    assert groups["A0&!A1"].rise[0][0].delay == pytest.approx(second * 1e9)

    # Capacitance of each S edge from its slower side state over both X edges
    rising = 0.005 if first > second else 0.006
    falling = 0.004 if first > second else 0.003
    assert figures.capacitance["S"] == pytest.approx((rising, falling))


# Clock multiplexer: enables set by falling clock edges

def clock_mux_view(**changes):
    data = {key: getattr(ckmux2, key) for key in cells.DESCRIPTION_KEYS if hasattr(ckmux2, key)}
    data.update(changes)
    return cells.describe("CKMUX2_X1", ROOT / "cdl" / "CKMUX2_X1.cdl", 20.0, data)


def test_clock_multiplexer_side_states_set_the_enable_first():
    cell = clock_mux_view()
    names = [edge.run_name(state) for edge in cell.edges() for state in edge.side_states]
    print(f"clock multiplexer runs: {' '.join(names)}")
    assert names[:4] == ["A0_rise_A10_A00", "A0_rise_A10_A00_A11", "A0_rise_A10_A00_S1", "A0_rise_A10_A00_A11_S1"]
    assert len(names) == 16 and len(set(names)) == 16
    assert cell.nodes == ("EN0", "EN1") and cell.key_nodes == ("EN0", "EN1")
    assert cell.power_up == (("EN0", 0), ("EN1", 0))
    rise = cell.arcs[0].rise.side_states[3]
    assert cell.node_levels(rise) == {"EN0": 1, "EN1": 0}
    fall = cell.arcs[0].fall.side_states[2]
    assert cell.node_levels(fall, ((("A0", 0),),)) == {"EN0": 0, "EN1": 0}
    assert len(cell.leakage) == 24 and len(cell.state_nets) == 8


def test_clock_multiplexer_arc_deck_starts_held():
    print("arc deck: CKMUX2_X1 A0 rising with EN0 set, started held instead of stepped there")
    cell = clock_mux_view()
    edge = cell.arcs[0].rise
    text = deck.arc_deck(cell, edge, edge.side_states[0], tt(), (0.0186,), (0.001,)).text
    for line in ("* CKMUX2_X1 A0 rise to X rise_A10_A00, corner tt",
                 "VA0 A0 0 PWL(0 0 {edge} 0 {edge+ramp} 1.2)",
                 "VA1 A1 0 0",
                 "VS S 0 0",
                 ".ic v(Xcell.M0)=1.2",
                 ".ic v(Xcell.EN0)=1.2",
                 ".ic v(Xcell.EN1)=0",
                 f"  let edge = {deck.number(deck.PREAMBLE_START)} + ramp + {deck.number(deck.PREAMBLE_SETTLE)}",
                 "  meas tran held_en0 find v(Xcell.EN0) at=0",
                 "  if abs(held_en0 - 1.2) > 0.12",
                 "  meas tran held_en1 find v(Xcell.EN1) at=0"):
        print(f"arc deck: {line.strip()}")
        assert line + "\n" in text
    assert "step_gap+" not in text


def test_held_start_needs_state_nets_and_power_up():
    cell = clock_mux_view()
    state = cell.arcs[0].rise.side_states[0]
    for changes in ({"state_nets": ()}, {"power_up": ()}):
        print(f"held start: a two-node cell without {' '.join(changes)}")
        with pytest.raises(CharacteriseError, match="needs state nets and power-up levels"):
            deck.held_start(replace(cell, **changes), state, 1.2)


def test_held_start_leaves_other_cells_stepping():
    view = cells.from_module(c2r, BUILD)
    edge = next(view.edges())
    state = edge.side_states[0]
    print(f"held start: {view.name} keeps its steps{state.label()}")
    assert deck.held_start(view, state, 1.2) == (state, [], {})


def test_wrong_held_guess_stops_the_deck(tmp_path):
    print("held start: every state net guessed at the other level, so EN0 settles clear where it should be set")
    cell = cells.from_module(ckmux2, BUILD)
    wrong = replace(cell, state_nets=tuple((net, lambda state, level=level: 1 - level(state))
                                           for net, level in cell.state_nets))
    edge = wrong.arcs[0].rise
    source = deck.arc_deck(wrong, edge, edge.side_states[0], tt(), (0.0186,), (0.001,))
    with pytest.raises(NgspiceError) as caught:
        ngspice.run_deck(tmp_path / "wrong", source)
    print(f"held start: {str(caught.value).splitlines()[0]}")

    # X stays low, so its measure fails first, and the log also holds the start check
    assert "error: EN0 did not start at 1" in (tmp_path / "wrong" / ngspice.LOG).read_text()


def test_clock_multiplexer_leakage_starts_every_flip_flop_net():
    cell = clock_mux_view()
    text = deck.leakage_deck(cell, tt()).text
    index = [when for when, _state in cell.leakage].index("!A0&A1&!S&!EN0&EN1") + 1
    lines = [line for line in text.splitlines() if line.startswith(f".nodeset v(Xcell_{index}.")]
    print(f"leakage: state {index} starts {lines}")
    # A1 is high, so the master M1 holds the next value, S & !EN0, and the slave keeps EN1
    assert lines == [f".nodeset v(Xcell_{index}.{net})={level}" for net, level in (
        ("M0", "0"), ("MB0", "1.2"), ("SL0", "1.2"), ("EN0", "0"),
        ("M1", "0"), ("MB1", "1.2"), ("SL1", "0"), ("EN1", "1.2"))]


@pytest.mark.parametrize("changes, message", [
    ({"ARCS": ({"pin": "A0", "sense": "positive_unate", "rise": ({"start": {"A0": 0, "A1": 0, "S": 0}},),
                "fall": ckmux2.ARCS[0]["fall"]},)},
     "A0 rise from A0=0 A1=0 S=0 takes X from 0 to x by the statetable, not a rise"),
    ({"ARCS": ({"pin": "A0", "sense": "positive_unate", "rise": ckmux2.ARCS[0]["rise"],
                "fall": ({"start": {"A0": 1, "A1": 1, "S": 1}, "steps": ({"A0": 0}, {"A1": 0}, {"A0": 1})},)},)},
     "A0 fall from A0=1 A1=1 S=1 then A0=0, A1=0, A0=1 takes X from 0 to 0 by the statetable, not a fall"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], captures={0: 0, 1: 1}),)},
     "S captured at 0 shows X at 1 by the statetable, not 0"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], steps=({"A1": 0}, {"A0": 0})),)},
     "its side state leaves A0 at 0, not at the level that its fall leaves"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], levels={"A1": 0}),)}, "gives both levels and a start"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], edge="fall"),)}, "has unknown keys edge"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], shows="X"),)}, "shows X, which is no node of the statetable"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], shows="EN1"),)},
     "S captured at 0 leaves EN1 at 0 at the related edge by the statetable, not 1"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], shows=["EN0"]),)}, "shows must name one state node"),
    ({"CONSTRAINTS": ({k: v for k, v in ckmux2.CONSTRAINTS[0].items() if k != "start"},)}, "has steps but no start"),
    ({"CONSTRAINTS": ({k: v for k, v in ckmux2.CONSTRAINTS[0].items() if k not in ("start", "steps")},)},
     "has states of its captured levels but no start"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], states={2: ckmux2.HELD_EN0}),)},
     "states must map levels of S, 0 or 1, to side states"),
    ({"CONSTRAINTS": (dict(ckmux2.CONSTRAINTS[0], states={1: ckmux2.SET_EN0}),)},
     "its state for S at 1 leaves A0 at 0, not at the level that its fall leaves"),
    ({"PULSE_WIDTHS": (dict(ckmux2.PULSE_WIDTHS[0], after=0),)},
     "holds X at 0 during the pulse and 1 after it by the statetable, not 0 and 0"),
    ({"PULSE_WIDTHS": (dict(ckmux2.PULSE_WIDTHS[0], then=({},)),)}, "a move after the pulse that moves nothing"),
    ({"PIN_POWER": (dict(ckmux2.PIN_POWER[0], when="EN0&!EN1&!S"), *ckmux2.PIN_POWER[1:])},
     "pin power of A0 when EN0&!EN1&!S does not hold in its own state"),
    ({"PIN_POWER": ({"pin": "A0", "when": "EN0&!EN1", **ckmux2.SET_EN0}, *ckmux2.PIN_POWER[1:])},
     "pin power of A0 when EN0&!EN1 takes X through 0 1 0 by the statetable"),
    ({"LEAKAGE": ckmux2.LEAKAGE[1:]}, "no leakage state for the reached state A0=0 A1=0 S=0 EN0=0 EN1=0"),
    ({"LEAKAGE": (*ckmux2.LEAKAGE, ("A0&A1&S&EN0&EN1", {"A0": 1, "A1": 1, "S": 1, "EN0": 1, "EN1": 1, "X": 1}))},
     "leakage state A0=1 A1=1 S=1 EN0=1 EN1=1 is never reached from power-up"),
    ({"LEAKAGE": (("!A0&!A1&!S&!EN0&!EN1", {"A0": 0, "A1": 0, "S": 0, "EN0": 0, "EN1": 0, "X": 1}),
                  *ckmux2.LEAKAGE[1:])}, "holds X at 1, but the state function gives 0"),
    ({"LEAKAGE": (("!A0&!A1&!S", {"A0": 0, "A1": 0, "S": 0, "X": 0}), *ckmux2.LEAKAGE[1:])},
     "does not give every input and X and EN0 EN1"),
    ({"POWER_UP": {"EN0": 0}}, "power-up levels must give every node, EN0 EN1"),
    ({"POWER_UP": {"EN0": 0, "EN1": 2}}, "gives EN1 the level 2, not 0 or 1"),
    ({"POWER_UP": None}, "an edge-sensitive statetable needs POWER_UP levels of its nodes"),
    ({"STATE_NETS": {"SL0": "!EN0 &"}}, "cannot read the level of state net SL0"),
    ({"STATE_NETS": {"SB": "!S"}}, "state net SB carries '!S', which reads no state node"),
    ({"STATE_NETS": {"Q0": "EN0"}}, "has no net Q0, a state net"),
])
def test_clock_multiplexer_descriptions_that_do_not_fit_stop(changes, message):
    print(f"clock multiplexer description: {message}")
    if changes.get("POWER_UP", 0) is None:
        data = {key: getattr(ckmux2, key) for key in cells.DESCRIPTION_KEYS
                if hasattr(ckmux2, key) and key != "POWER_UP"}
        with pytest.raises(CharacteriseError, match=re.escape(message)):
            cells.describe("CKMUX2_X1", ROOT / "cdl" / "CKMUX2_X1.cdl", 20.0, data)
        return
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        clock_mux_view(**changes)


def test_run_names_and_folders_stay_apart(tmp_path):
    cell = clock_mux_view()
    jobs = run.plan([cell], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), constraint_slews=(0.0186,))
    names = sorted(job.name for job in jobs if job.kind == "constraint")
    print(f"constraint runs: {names}")
    assert names[:2] == ["S_hold_falling_A0_fall", "S_hold_falling_A0_rise"] and len(names) == 8
    twin = cells.CellView(**{**cell.__dict__, "constraints": cell.constraints[:1] * 2})
    with pytest.raises(CharacteriseError, match="runs share the folder .*S_setup_falling_A0_rise"):
        run.plan([twin], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), constraint_slews=(0.0186,))


def test_constraint_shown_by_the_enable_at_the_clock_edge():
    print("constraint deck: CKMUX2_X1 setup of a falling S against the falling A0, judged on EN0")
    cell = clock_mux_view()
    item = cell.constraints[0]
    assert (item.timing_type, item.related, item.related_direction, item.shows) == ("setup_falling", "A0", "fall", "EN0")
    text = constraint.constraint_deck(cell, item, "fall", tt(), (0.0186,), (0.0186,)).text
    for line in (".param related_mid=1.155e-10 skew=0 before=1.2 after=0",
                 "VA0 A0 0 PWL(0 {vdd} {related_mid-related_ramp/2} {vdd} {related_mid+related_ramp/2} 0)",
                 "VA1 A1 0 0",
                 "VS S 0 PWL(0 {before} {related_mid-skew-ramp/2} {before} {related_mid-skew+ramp/2} {after})",
                 ".ic v(Xcell.EN0)=0",
                 ".ic v(Xcell.EN1)=0",
                 "meas tran held_en0 find v(Xcell.EN0) at=0",
                 "meas tran out_mid when v(Xcell.EN0)=0.6 rise=1 td=1e-10",
                 "let reference = out_mid - related_mid",
                 "let window = related_mid + 1.1 * reference",
                 "meas tran extreme min v(Xcell.EN0) from=$&window to=$&close"):
        print(f"constraint deck: {line}")
        assert line + "\n" in text
    assert "show_mid" not in text and "preamble" not in text

    # Park the held pin's flat edge a second past the reference run, before the edge for a setup
    assert "alterparam skew = -1\n" in text
    hold = constraint.constraint_deck(cell, cell.constraints[1], "fall", tt(), (0.0186,), (0.0186,)).text
    assert "alterparam skew = 1\n" in hold

    # Clear a set EN0 within 1.1 times its fall delay with S high when S rises in time
    text = constraint.constraint_deck(cell, item, "rise", tt(), (0.0186,), (0.0186,)).text
    for line in (".ic v(Xcell.EN0)=1.2",
                 ".ic v(Xcell.M0)={vdd-before}",
                 "alterparam before = 1.2",
                 "meas tran out_mid when v(Xcell.EN0)=0.6 fall=1 td=1e-10",
                 "let window = related_mid + 1.1 * reference",
                 "meas tran extreme max v(Xcell.EN0) from=$&window to=$&close",
                 "let pass = extreme lt 0.6"):
        print(f"constraint deck: {line}")
        assert line + "\n" in text


def test_constraint_shown_by_the_output_waits_for_the_next_rise():
    print("constraint deck: the same setup judged on X, which shows EN0 once A0 rises again")
    cell = clock_mux_view(CONSTRAINTS=(dict(ckmux2.CONSTRAINTS[0], shows=None),))
    text = constraint.constraint_deck(cell, cell.constraints[0], "fall", tt(), (0.0186,), (0.0186,)).text
    for line in ("VA0 A0 0 PWL(0 {vdd} {related_mid-related_ramp/2} {vdd} {related_mid+related_ramp/2} 0 "
                 "{show_mid-related_ramp/2} 0 {show_mid+related_ramp/2} {vdd})",
                 "let show_mid = related_mid + 1.031e-09",
                 "meas tran out_mid when v(X)=0.6 rise=1 td=$&show_start",
                 "let reference = out_mid - show_mid",
                 "let window = show_mid + 1.1 * reference"):
        print(f"constraint deck: {line}")
        assert line + "\n" in text


@pytest.mark.parametrize("case", ["power-up", "own state"])
def test_enable_that_starts_set_cannot_show_a_capture(case):
    print(f"constraint deck: a setup that sets EN0, with EN0 already set by the {case}")
    if case == "power-up":
        cell = replace(clock_mux_view(), power_up=(("EN0", 1), ("EN1", 0)))
    else:
        held = {0: ckmux2.HELD_EN0, 1: ckmux2.HELD_EN0}
        cell = clock_mux_view(CONSTRAINTS=(dict(ckmux2.CONSTRAINTS[0], states=held),))
    message = "S fall against A0 starts EN0 at 1, not 0, so its capture would not move it"
    with pytest.raises(CharacteriseError, match=message):
        constraint.constraint_deck(cell, cell.constraints[0], "fall", tt(), (0.0186,), (0.0186,))


@pytest.mark.parametrize("index, direction", [(0, "rise"), (1, "fall"), (2, "fall"), (3, "rise")])
def test_clearing_check_without_a_state_of_its_own_stops(index, direction):
    print("constraint deck: a capture that clears the enable, started with the enable already clear")
    bare = tuple({key: value for key, value in item.items() if key != "states"} for item in ckmux2.CONSTRAINTS)
    cell = clock_mux_view(CONSTRAINTS=bare)
    item = cell.constraints[index]
    message = f"starts {item.shows} at 0, not 1, so its capture would not move it"
    with pytest.raises(CharacteriseError, match=message):
        constraint.constraint_deck(cell, item, direction, tt(), (0.0186,), (0.0186,))


def test_pulse_deck_moves_the_clock_again_after_a_high_pulse():
    print("pulse deck: CKMUX2_X1 high pulse of A0 that sets EN0, shown once A0 rises again")
    cell = clock_mux_view()
    item = cell.pulse_widths[0]
    assert item.pulse == "high" and item.then == ((("A0", 1),),)
    text = constraint.pulse_deck(cell, item, tt(), (0.0186,)).text
    for line in ("VA0 A0 0 PWL(0 0 {pulse_start} 0 {pulse_turn} "
                 "{pulse_top} {pulse_back} {pulse_top} {pulse_end} 0 {pulse_end+1*gap} 0 {pulse_end+1*gap+ramp} 1.2)",
                 ".param pulse_start=4e-10 pulse_turn=4.31e-10 pulse_back=1.431e-09 pulse_end=1.462e-09 pulse_top=1.2",
                 "let reach_end = ending + 8.51e-10", "let close = ending + 1.882e-09",
                 "meas tran swing min v(X) from=4e-10 to=$&reach_end"):
        print(f"pulse deck: {line}")
        assert line + "\n" in text


def test_clock_multiplexer_runs_at_the_fastest_grid_point(tmp_path):
    print("clock multiplexer: every arc, input energy and leakage state at tt, slew 18.6 ps and 1 fF")
    cell = cells.CellView(**{**cells.from_module(ckmux2, BUILD).__dict__, "constraints": (), "pulse_widths": ()})
    figures, summary = run.characterise([cell], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)
    result = figures[0]
    assert summary.transients >= 16 and summary.operating_points == 1
    for arc in result.arcs:
        for direction, rows in (("rise", arc.rise), ("fall", arc.fall)):
            point = rows[0][0]
            print(f"clock multiplexer: {arc.pin} to X {direction} {point.delay * 1e3:.1f} ps, "
                  f"slew {point.slew * 1e3:.1f} ps, {point.energy * 1e3:.2f} fJ")
            assert point.delay > 0 and point.slew > 0 and point.energy > 0
    for pin, (rise, fall) in result.capacitance.items():
        print(f"clock multiplexer: {pin} {rise * 1e3:.3f} fF rising, {fall * 1e3:.3f} fF falling")
        assert 0.001 < rise < 0.02 and 0.001 < fall < 0.02
    for item in result.pin_powers:
        print(f"clock multiplexer: {item.pin} when {item.when} rise {item.rise[0] * 1e3:.2f} fJ, "
              f"fall {item.fall[0] * 1e3:.2f} fJ")
        assert item.rise[0] + item.fall[0] > 0
    assert len(result.leakage) == 24 and all(power > 0 for _when, power in result.leakage)


# Constraint search: the bisection on a made-up boundary

SEARCH_CONTROL = ("* Made-up bisection for the characteriser tests: a trial passes on one side of a boundary.",
                  "R1 a 0 1k", "V1 a 0 1")


def made_up_search(tmp_path, name, boundary, good, bad, steps=constraint.SEARCH_STEPS):
    """Values of a bisection whose trial passes where mid lies on good's side of boundary."""
    way = "ge" if good > bad else "le"
    trial = [f"let pass = mid {way} {boundary}", "set passed = \"$&pass\"", "let runs = runs + 1"]
    lines = [*SEARCH_CONTROL, *ngspice.control_start(), "op", "setplot const",
             "let runs = 0", "let step = 0", "let reference = 0",
             *constraint.search_lines(trial, good, bad, steps),
             *ngspice.point_lines("search", constraint.SEARCH_NAMES), ".endc", ".end"]
    source = Deck("\n".join(lines) + "\n", ("search",), constraint.SEARCH_NAMES, "tran")
    return ngspice.run_deck(tmp_path / name, source)["search"]


@pytest.mark.parametrize("boundary, good, bad", [
    (0.3, 1.0, 0.0),
    (0.3, 0.0, 1.0),
    (0.7, 1.0, 0.0),
    (-0.7, 0.0, -1.0),
])
def test_bisection_finds_an_off_centre_boundary(tmp_path, boundary, good, bad):
    values = made_up_search(tmp_path, "search", boundary, good, bad)
    found = constraint.search_result(values, good, bad)
    width = abs(good - bad) / 2 ** constraint.SEARCH_STEPS
    print(f"bisection: boundary {boundary}, passing end {good}, found {found:.9f} in {values['runs']:g} trials")
    assert values["runs"] == constraint.SEARCH_STEPS + 2
    if good > bad:
        assert boundary <= found <= boundary + width
    else:
        assert boundary - width <= found <= boundary


@pytest.mark.parametrize("boundary, message", [(1.5, "the trial at 1 fails"), (-0.5, "the trial at 0 passes")])
def test_boundary_outside_the_window_fails(tmp_path, boundary, message):
    values = made_up_search(tmp_path, "outside", boundary, 1.0, 0.0)
    print(f"bisection: boundary {boundary} outside 0 to 1, {values['steps']:g} steps run")
    assert values["steps"] == 0
    with pytest.raises(CharacteriseError, match=message + ", so the boundary lies outside the window"):
        constraint.search_result(values, 1.0, 0.0)


@pytest.mark.parametrize("change, message", [
    ({"steps": 11}, "ran 11 steps, not 12"),
    ({"good": 0.5}, "apart, not"),
    ({"good": 1.5}, "left the window"),
    ({"good_passes": 0.5}, "the trial at 1 fails"),
])
def test_bisection_result_that_does_not_add_up_fails(change, message):
    values = {"good": 0.30029296875, "bad": 0.2900390625 + 0.009765625, "good_passes": 1, "bad_passes": 0,
              "steps": 12}
    values["bad"] = values["good"] - 1 / 4096
    values.update(change)
    print(f"bisection result: {change}")
    with pytest.raises(CharacteriseError, match=message):
        constraint.search_result(values, 1.0, 0.0)


def test_missing_or_garbled_search_result_fails(tmp_path):
    print("bisection result: no steps printed, and a garbled line")
    with pytest.raises(CharacteriseError, match="the results have no steps"):
        constraint.search_result({"good": 0.3, "bad": 0.29, "good_passes": 1, "bad_passes": 0}, 1.0, 0.0)
    garbled = tmp_path / "results.txt"
    garbled.write_text("deck\npoint search\ngood = 3.0e-01 bad\n")
    with pytest.raises(NgspiceError, match="cannot read"):
        ngspice.read_results(garbled, ("search",), constraint.SEARCH_NAMES)


# Constraint search on CKG_X1 and CKMUX2_X1 at tt, checked by fresh trials on either side

def searched_constraints(folder, module, workers):
    """Found constraint of each edge of each constrained pin at the fastest grid point, and whether
    trials one search step beyond and inside it capture, by timing type, related pin and edge."""
    cell = cells.from_module(module, BUILD)
    corner = tt()
    slew = constraint.CONSTRAINT_SLEWS[0]
    timeline = constraint.Timeline.at(slew, slew)
    cases = [(item, direction) for item in cell.constraints for direction in ("rise", "fall")]

    def search(case):
        item, direction = case
        name = f"{item.timing_type}_{item.related}_{direction}"
        source = constraint.constraint_deck(cell, item, direction, corner, (slew,), (slew,))
        values = ngspice.run_deck(folder / name, source)[source.points[0]]
        found, step = constraint.constraint_point(values, timeline, name)
        offset = max(step, 0.001)
        trials = constraint.constraint_deck(cell, item, direction, corner, (slew,), (slew,),
                                            skews=((found + offset) * 1e-9, (found - offset) * 1e-9))
        checked = ngspice.run_deck(folder / f"{name}_trials", trials)
        outside, inside = (checked[point]["passes"] for point in trials.points)
        print(f"{cell.name} {name}: found {found * 1e3:.2f} ps, step {step * 1e3:.3f} ps; "
              f"{offset * 1e3:.2f} ps beyond {'captures' if outside else 'fails'}, "
              f"{offset * 1e3:.2f} ps inside {'captures' if inside else 'fails'}")
        return (item.timing_type, item.related, direction), (found, outside, inside)

    start = time.monotonic()
    with ThreadPoolExecutor(workers) as pool:
        found = dict(pool.map(search, cases))
    print(f"{cell.name} searches: {len(cases)} searches and their trials in {time.monotonic() - start:.1f} s")
    return found


@pytest.fixture(scope="module")
def ckg_searches(tmp_path_factory):
    return searched_constraints(tmp_path_factory.mktemp("ckg"), ckg, 4)


@pytest.fixture(scope="module")
def mux_searches(tmp_path_factory):
    return searched_constraints(tmp_path_factory.mktemp("ckmux2"), ckmux2, 3)


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_found_constraint_captures_just_beyond_and_not_just_inside(ckg_searches, timing_type, direction):
    found, outside, inside = ckg_searches[(timing_type, "CLK", direction)]
    print(f"{timing_type} {direction}: {found * 1e3:.2f} ps")
    assert outside == 1, "GATE one step beyond the found value must be captured"
    assert inside == 0, "GATE one step inside the found value must not be captured"


@pytest.mark.parametrize("timing_type", ["setup_falling", "hold_falling"])
@pytest.mark.parametrize("related", ["A0", "A1"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_select_captures_just_beyond_and_not_just_inside(mux_searches, timing_type, related, direction):
    found, outside, inside = mux_searches[(timing_type, related, direction)]
    print(f"{timing_type} of S {direction} against {related}: {found * 1e3:.2f} ps")
    assert outside == 1, "S one step beyond the found value must be captured"
    assert inside == 0, "S one step inside the found value must not be captured"


@pytest.mark.parametrize("index", [0, 3])
def test_clock_pulse_moves_the_enable_just_beyond_and_not_just_inside(tmp_path, index):
    cell = cells.from_module(ckmux2, BUILD)
    item = cell.pulse_widths[index]
    slew = constraint.CONSTRAINT_SLEWS[0]
    print(f"pulse width: {item.run_name} at tt, {slew} ns")
    source = constraint.pulse_deck(cell, item, tt(), (slew,))
    width, resolution = constraint.pulse_point(ngspice.run_deck(tmp_path / "search", source)[source.points[0]],
                                               slew, item.run_name)
    offset = max(resolution, 0.001)
    trials = constraint.pulse_deck(cell, item, tt(), (slew,), widths=((width + offset) * 1e-9, (width - offset) * 1e-9))
    results = ngspice.run_deck(tmp_path / "trials", trials)
    passes = [results[point]["passes"] for point in trials.points]
    print(f"pulse width: {width * 1e3:.2f} ps, step {resolution * 1e3:.3f} ps; {offset * 1e3:.2f} ps wider and "
          f"narrower pass {passes}")
    assert passes == [1, 0]


# Liberty text

def c2_figures():
    """Figures of C2_X1 at tt with made-up table values, on the port order of its schematic."""
    data = {key: getattr(c2, key) for key in ("INPUTS", "OUTPUT", "ARCS", "LEAKAGE", "STATETABLE",
                                              "STATE_FUNCTION")}
    cell = cells.describe("C2_X1", ROOT / "cdl" / "C2_X1.cdl", 14.5152, data)
    rows = tuple(tuple(measure.Point(0.1 + 0.01 * i + 0.001 * j, 0.05 + 0.01 * j, 0.007, 0.004)
                       for j in range(7)) for i in range(7))
    arcs = tuple(run.ArcFigures(arc.pin, arc.sense, rows, rows) for arc in cell.arcs)
    leakage = tuple((when, 100.0 + index) for index, (when, _state) in enumerate(cell.leakage))
    return run.CellFigures(cell, tt(), leakage, arcs, {"A": (0.0041, 0.0042), "B": (0.0039, 0.0040)},
                           deck.SLEWS, deck.LOADS)


def test_liberty_writes_the_statetable_as_the_kit():
    print("liberty: C2_X1 statetable, state_function, area and limits")
    figures = c2_figures()
    text = liberty.library_text(figures.corner, [figures])
    assert text == liberty.library_text(figures.corner, [figures])
    assert "Written by python3 -m glint_celem.characterise" in text.splitlines()[1]
    assert ('    statetable ("A B", "IQ") {\n'
            '      table : "L L : - : L ,\\\n'
            '               H H : - : H ,\\\n'
            '               L H : - : N ,\\\n'
            '               H L : - : N ";\n'
            '    }\n') in text
    assert '      state_function : "IQ";\n' in text
    assert not re.search(r"^\s*function\s*:", text, re.MULTILINE)
    assert "    area : 14.5152;\n" in text
    assert "      max_capacitance : 0.3;\n" in text
    assert "    cell_leakage_power : 102.5;\n" in text
    assert text.count("timing () {") == 2 and text.count("internal_power () {") == 2
    assert "      capacitance : 0.00415;\n" in text


def test_liberty_needs_a_function():
    print("liberty: a cell with neither function nor state_function")
    figures = c2_figures()
    bare = run.CellFigures(cells.CellView(**{**figures.cell.__dict__, "state_function": None}), figures.corner,
                           figures.leakage, figures.arcs, figures.capacitance, figures.slews, figures.loads)
    with pytest.raises(CharacteriseError, match="give either a function"):
        liberty.library_text(bare.corner, [bare])


def module_figures(module, constraint_rows=None):
    """Figures of a cell at tt with made-up tables, on the port order of its schematic."""
    data = {key: getattr(module, key) for key in cells.DESCRIPTION_KEYS if hasattr(module, key)}
    cell = cells.describe(module.NAME, ROOT / "cdl" / f"{module.NAME}.cdl", 20.0, data)
    rows = tuple(tuple(measure.Point(0.1 + 0.01 * i, 0.05 + 0.01 * j, 0.007, 0.004) for j in range(7))
                 for i in range(7))
    arcs = tuple(run.ArcFigures(arc.pin, arc.sense, rows if arc.rise else None, rows if arc.fall else None,
                                arc.timing_type) for arc in cell.arcs)
    table = constraint_rows or tuple(tuple(0.1 + 0.01 * i - 0.001 * j for j in range(4)) for i in range(4))
    constraints = tuple(run.ConstraintFigures(item.pin, item.related, item.timing_type, table, table)
                        for item in cell.constraints)
    leakage = tuple((when, 100.0) for when, _state in cell.leakage)
    capacitance = {pin: (0.004, 0.005) for pin in cell.inputs}
    return run.CellFigures(cell, tt(), leakage, arcs, capacitance, deck.SLEWS, deck.LOADS, constraints)


def test_liberty_writes_the_clear_arc_with_its_fall_alone():
    print("liberty: C2R_X1 statetable on A B RN and the clear arc from RN")
    text = liberty.library_text(tt(), [module_figures(c2r)])
    assert 'statetable ("A B RN", "IQ") {\n      table : "- - L : - : L ,\\\n' in text
    clear = text[text.index('related_pin : "RN";'):]
    clear = clear[:clear.index("\n      }\n")]
    assert "timing_type : clear;" in clear and "timing_sense : positive_unate;" in clear
    assert "cell_fall" in clear and "fall_transition" in clear
    assert "cell_rise" not in clear and "rise_transition" not in clear
    assert "CONSTRAINT_4x4" not in text


def test_liberty_writes_the_three_input_statetable():
    print("liberty: C3_X1 statetable on A B C, fourteen leakage states and three arcs")
    text = liberty.library_text(tt(), [module_figures(c3)])
    assert ('    statetable ("A B C", "IQ") {\n'
            '      table : "L L L : - : L ,\\\n'
            '               H H H : - : H ,\\\n'
            '               L L H : - : N ,\\\n') in text
    assert '      state_function : "IQ";\n' in text
    assert text.count("      when : ") == 14
    assert '      when : "A&!B&C&Y";\n' in text
    for pin in ("A", "B", "C"):
        assert f'        related_pin : "{pin}";\n' in text
    assert text.count("timing () {") == 3 and text.count("internal_power () {") == 3


def test_liberty_writes_the_clock_gate():
    print("liberty: CKG_X1 clock gating attributes, setup and hold")
    text = liberty.library_text(tt(), [module_figures(ckg)])
    for line in ('    clock_gating_integrated_cell : "latch_posedge";', "      clock_gate_out_pin : true;",
                 '      state_function : "CLK & IQ";', "      clock : true;", "      clock_gate_clock_pin : true;",
                 "      clock_gate_enable_pin : true;", "        timing_type : setup_rising;",
                 "        timing_type : hold_rising;", "  lu_table_template (CONSTRAINT_4x4) {",
                 "    variable_1 : constrained_pin_transition;", '    index_2 ("0.0186, 0.51636, 1.263, 2.5074");',
                 '            "0.1, 0.099, 0.098, 0.097", \\'):
        print(f"liberty: {line.strip()}")
        assert line + "\n" in text
    assert text.count("rise_constraint (CONSTRAINT_4x4)") == 2
    assert text.count("fall_constraint (CONSTRAINT_4x4)") == 2
    gate = text[text.index("    pin (GATE) {"):]
    assert 'related_pin : "CLK";' in gate


def test_liberty_writes_the_multiplexer_function_and_non_unate_select():
    print("liberty: a plain multiplexer's function, eight leakage states and the non_unate arc from S")
    text = liberty.library_text(tt(), [module_figures(plain_mux)])
    assert '      function : "(S&A1) | (!S&A0)";\n' in text
    assert "statetable" not in text and "state_function" not in text and "internal_node" not in text
    assert text.count("      when : ") == 8
    select = text[text.index('        related_pin : "S";'):]
    select = select[:select.index("\n      }\n")]
    assert "timing_sense : non_unate;" in select and "timing_type : combinational;" in select
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert f"{table} (TIMING_DELAY_7x7ds1)" in select
    assert text.count("internal_power () {") == 3


def clock_mux_library(corner):
    """Liberty text of CKMUX2_X1 at a corner with made-up tables, its input energy and pulse widths."""
    figures = module_figures(ckmux2)
    pin_powers = tuple(run.PinPowerFigures(item.pin, item.when, (0.001,) * 7, (0.002,) * 7)
                       for item in figures.cell.pin_powers)
    pulses = tuple(run.PulseWidthFigures(pin, (0.22, 0.4, 0.8, 1.5), (0.09, 0.3, 0.7, 1.4)) for pin in ("A0", "A1"))
    figures = run.CellFigures(figures.cell, corner, figures.leakage, figures.arcs, figures.capacitance,
                              figures.slews, figures.loads, figures.constraints, pin_powers, pulses)
    return liberty.library_text(corner, [figures])


def test_liberty_writes_the_clock_multiplexer_with_two_nodes_and_falling_checks():
    print("liberty: CKMUX2_X1 statetable on A0 A1 S with EN0 and EN1, and S checked against both falling clocks")
    text = clock_mux_library(tt())
    assert ('    statetable ("A0 A1 S", "EN0 EN1") {\n'
            '      table : "F ~F L : - L : H N ,\\\n'
            '               F ~F L : - H : L N ,\\\n') in text
    assert '               ~F ~F - : - - : N N ";\n' in text
    for node in ("EN0", "EN1"):
        assert f'    pin ({node}) {{\n      direction : "internal";\n      internal_node : "{node}";\n    }}\n' in text
    assert '      state_function : "(A0&EN0)|(A1&EN1)";\n' in text
    assert text.count("      when : ") == 24 + 10 and '      when : "!A0&A1&S&!EN0&EN1";\n' in text
    for pin in ("A0", "A1"):
        block = text[text.index(f"    pin ({pin}) {{"):]
        block = block[:block.index("\n    }\n")]
        assert "      clock : true;\n" in block and "timing_type : min_pulse_width;" in block
    select = text[text.index("    pin (S) {"):]
    assert "clock : true" not in select
    for related in ("A0", "A1"):
        for kind in ("setup_falling", "hold_falling"):
            assert f'        related_pin : "{related}";\n        timing_type : {kind};\n' in select
    assert select.count("      timing () {") == 4
    assert '        when : "EN0&!EN1";\n' in text and "    dont_use : true;\n" in text
    assert "timing_sense : non_unate" not in text and 'related_pin : "S";' not in text[:text.index("    pin (A0) {")]


def test_static_timing_reads_the_clock_multiplexer_without_a_warning(tmp_path):
    assert shutil.which("sta"), "sta not found on PATH"
    paths = {}
    for corner in corners.read_corners(ROOT / corners.LIMITS):
        paths[corner.name] = tmp_path / corner.lib.name
        paths[corner.name].write_text(clock_mux_library(corner))
    script = tmp_path / "read.tcl"
    script.write_text("define_corners " + " ".join(paths) + "\n"
                      + "".join(f"read_liberty -corner {name} {path}\n" for name, path in paths.items())
                      + "report_lib_cell glint_celem_tt/CKMUX2_X1\nexit\n")
    print(f"sta: reading {' '.join(str(path) for path in paths.values())}")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    assert "Warning" not in result.stdout + result.stderr and "Error" not in result.stdout + result.stderr
    assert "A0 -> X" in result.stdout and "setup" in result.stdout and "width" in result.stdout


def test_committed_libraries_hold_every_described_cell():
    for corner in corners.read_corners(ROOT / corners.LIMITS):
        library = read_liberty(ROOT / corner.lib)
        found = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
        print(f"committed {corner.lib}: cells {' '.join(found)}")
        assert found == list(cells.library_cells())


def test_committed_libraries_name_their_generator():
    for corner in corners.read_corners(ROOT / corners.LIMITS):
        head = (ROOT / corner.lib).read_text().splitlines()[:3]
        print(f"committed {corner.lib}: {head[1].strip()}")
        assert f"--corner {corner.name}" in head[1]
        assert "python3 -m glint_celem.characterise" in head[1]
