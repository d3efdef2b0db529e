"""Transient step rule, warm searches and the run log"""

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from glint_celem import corners, ngspice, step_rule
from glint_celem.cells import c2, ckg
from glint_celem.characterise import CharacteriseError, cells, constraint, deck, measure
from glint_celem.ngspice import Deck, NgspiceError

ROOT = Path(__file__).parents[1]
BUILD = ROOT / "build"
STUB = ("* Stand-in for a search: a trial passes on one side of a boundary.", "R1 a 0 1k", "V1 a 0 1")


def tt():
    return corners.select(corners.read_corners(ROOT / corners.LIMITS), ["tt"])[0]


# Windows of breakpoints

def test_window_points_lie_a_tenth_of_an_edge_apart():
    for span, points in ((step_rule.RAMP_SPAN, step_rule.RAMP_POINTS), (step_rule.OUTPUT_SPAN, step_rule.OUTPUT_POINTS)):
        lines = step_rule.grid_control("case_grid", "1e-9", "20e-12", span)
        spacing = next(line for line in lines if line.startswith("let case_grid_spacing"))
        share = span / (points - 1)
        print(f"window over {span:.3g} edges: {points} breakpoints, {share:.4f} of an edge apart: {spacing}")
        assert points == step_rule.window_points(span) and share <= step_rule.STEP_SHARE * (1 + 1e-9)
        assert spacing == f"let case_grid_spacing = {step_rule.number(span)} * (20e-12) / {points - 1}"


def two_edge_deck(first, second):
    """RC deck with two input edges, each (start, slew) in seconds, and a window over each."""
    lines = ["* two edges, each with its window", step_rule.grid_parameters(("one_grid", "two_grid"))]
    for name, (start, slew) in (("one", first), ("two", second)):
        ramp = slew / 0.6
        lines += [f"V{name} in_{name} 0 PWL(0 0 {start:.6g} 0 {start + ramp:.6g} 1)",
                  f"R{name} in_{name} out_{name} 1k", f"C{name} out_{name} 0 10f",
                  step_rule.grid_source(f"{name}_grid", step_rule.RAMP_POINTS)]
    lines += ngspice.control_start()
    for name, (start, slew) in (("one", first), ("two", second)):
        lines += step_rule.grid_control(f"{name}_grid", f"{start:.6g}", f"{slew:.6g}", step_rule.RAMP_SPAN)
    stop = max(first[0], second[0]) + 2e-9
    lines += ["reset", step_rule.tran(f"{stop:.6g}"), "let largest = 0"]

    # Print the longest step inside each window and outside both
    for name, (start, slew) in (("one", first), ("two", second)):
        end = start + slew / 0.6
        lines += [f"let {name}_step = 0", "let index = 1", "while index < length(time)",
                  " let gap = time[index] - time[index - 1]",
                  f" if time[index - 1] >= {start:.6g} and time[index] <= {end:.6g} and gap > {name}_step",
                  f"  let {name}_step = gap", " end", " let index = index + 1", "end"]
    lines += ["let index = 1", "while index < length(time)", " let gap = time[index] - time[index - 1]",
              " if gap > largest", "  let largest = gap", " end", " let index = index + 1", "end",
              *ngspice.point_lines("steps", ("one_step", "two_step", "largest")), ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", ("steps",), ("one_step", "two_step", "largest"), "tran")


@pytest.mark.parametrize("order", ["fast edge first", "slow edge first"])
def test_each_edge_keeps_its_own_window_in_either_order(tmp_path, order):
    fast, slow = (0.5e-9, 18.6e-12), (0.9e-9, 0.3294e-9)
    first, second = (fast, slow) if order == "fast edge first" else ((slow[0] - 0.45e-9, slow[1]), (fast[0] + 0.6e-9, fast[1]))
    print(f"windows: {order}, edges at {first[0] * 1e9:.3g} and {second[0] * 1e9:.3g} ns")
    values = ngspice.run_deck(tmp_path / "run", two_edge_deck(first, second))["steps"]
    for name, (_start, slew) in (("one", first), ("two", second)):
        longest = values[f"{name}_step"]
        allowed = min(step_rule.STEP_SHARE * slew, step_rule.MAX_STEP)
        print(f"windows: edge of {slew * 1e12:.1f} ps, longest step in its ramp {longest * 1e12:.2f} ps, "
              f"allowed {allowed * 1e12:.2f} ps")
        assert 0 < longest <= allowed * 1.001
    print(f"windows: longest step of the run {values['largest'] * 1e12:.2f} ps")
    assert values["largest"] <= step_rule.MAX_STEP * 1.001


# The rule against a 1 ps run

@pytest.mark.parametrize("slew, load", [(0.0186, 0.001), (2.5074, 0.3)])
def test_arc_within_half_a_percent_of_one_picosecond(tmp_path, slew, load):
    print(f"step rule: C2_X1 A rise at {slew} ns and {load} pF, tt, against a 1 ps step")
    cell = cells.from_module(c2, BUILD)
    edge = cell.arcs[0].rise
    corner = tt()

    def one(step):
        name = "rule" if step is None else "fixed"
        source = deck.arc_deck(cell, edge, edge.side_states[0], corner, (slew,), (load,), step)
        values = ngspice.run_deck(tmp_path / name, source)[source.points[0]]
        return values, measure.edge_point(values, edge, corner.vdd, load, 0.0, 0.0, name)

    start = time.monotonic()
    with ThreadPoolExecutor(2) as pool:
        (values, rule), (_fixed_values, fixed) = pool.map(one, (None, 1e-12))
    print(f"step rule: {values['runs']:g} runs, finest window {values['step'] * 1e12:.3g} ps, "
          f"{time.monotonic() - start:.1f} s")
    for name in ("delay", "slew"):
        ruled, reference = getattr(rule, name), getattr(fixed, name)
        print(f"step rule: {name} {ruled * 1e3:.3f} ps against {reference * 1e3:.3f} ps at 1 ps, "
              f"{(ruled / reference - 1) * 100:+.3f}%")
        assert abs(ruled / reference - 1) <= 0.005


def constraint_against_one_picosecond(folder, item, direction, pin_slew, related_slew):
    cell = cells.from_module(ckg, BUILD)
    corner = tt()
    timeline = constraint.Timeline.at(pin_slew, related_slew)

    def one(step):
        name = "rule" if step is None else "fixed"
        source = constraint.constraint_deck(cell, item, direction, corner, (pin_slew,), (related_slew,), step=step)
        values = ngspice.run_deck(folder / name, source)[source.points[0]]
        return constraint.constraint_point(values, timeline, name)

    with ThreadPoolExecutor(2) as pool:
        (rule, resolution), (fixed, _resolution) = pool.map(one, (None, 1e-12))
    print(f"step rule: {item.timing_type} {direction} at {pin_slew} by {related_slew} ns: {rule * 1e3:.2f} ps "
          f"against {fixed * 1e3:.2f} ps at 1 ps, resolution {resolution * 1e3:.2f} ps")
    return abs(rule - fixed) <= resolution


MISS = ("listed miss: a trial's capture near the boundary changes with the step itself, so the search at "
        "the rule's step lands more than one resolution from the 1 ps run; the 0.5 ps and 1 ps runs also "
        "differ by up to one resolution")


@pytest.mark.parametrize("check, direction, pin_slew, related_slew", [
    pytest.param(0, "rise", 0.0186, 0.0186, marks=pytest.mark.xfail(strict=True, reason=MISS)),
    pytest.param(0, "rise", 2.5074, 2.5074, marks=pytest.mark.xfail(strict=True, reason=MISS)),
    pytest.param(1, "fall", 0.0186, 0.0186),
    pytest.param(1, "fall", 2.5074, 2.5074),
])
def test_constraint_within_its_resolution_of_one_picosecond(tmp_path, check, direction, pin_slew, related_slew):
    item = cells.from_module(ckg, BUILD).constraints[check]
    assert constraint_against_one_picosecond(tmp_path, item, direction, pin_slew, related_slew)


# Warm searches

def stub_search(folder, name, boundary, good, bad, guess=None):
    """Values of a cold search, or of a warm one from guess, whose trial passes on good's side of boundary."""
    way = "ge" if good > bad else "le"
    trial = [f"let pass = mid {way} {boundary}", "set passed = \"$&pass\"", "setplot const", "let runs = runs + 1"]
    resolution = abs(good - bad) / 2 ** constraint.SEARCH_STEPS
    search = (constraint.search_lines(trial, good, bad) if guess is None
              else constraint.warm_search_lines(trial, good, bad, f"{guess}", resolution))
    lines = [*STUB, *ngspice.control_start(), "op", "setplot const", "let runs = 0", "let step = 0",
             "let reference = 0", *search, *ngspice.point_lines("search", constraint.SEARCH_NAMES), ".endc", ".end"]
    source = Deck("\n".join(lines) + "\n", ("search",), constraint.SEARCH_NAMES, "tran")
    return ngspice.run_deck(folder / name, source)["search"], resolution


@pytest.mark.parametrize("boundary, good, bad, guess", [
    (0.3, 1.0, 0.0, 0.9),      # far on the passing side, beyond the first bracket
    (0.3, 1.0, 0.0, 0.05),     # far on the failing side
    (0.3, 0.0, 1.0, 0.9),      # the window turned round
    (0.3, 1.0, 0.0, 0.301),    # within the first bracket
])
def test_warm_search_finds_what_a_cold_one_does(tmp_path, boundary, good, bad, guess):
    cold, resolution = stub_search(tmp_path, "cold", boundary, good, bad)
    warm, _resolution = stub_search(tmp_path, "warm", boundary, good, bad, guess)
    cold_found = constraint.search_result(cold, good, bad)
    warm_found = constraint.warm_result(warm, good, bad, resolution)
    print(f"warm search: boundary {boundary}, guess {guess}: cold {cold_found:.7f} in {cold['runs']:g} trials, "
          f"warm {warm_found:.7f} in {warm['runs']:g} trials")
    assert abs(warm_found - cold_found) <= resolution
    assert abs(warm_found - boundary) <= resolution


@pytest.mark.parametrize("boundary, message", [(1.5, "no trial passes"), (-0.5, "no trial fails")])
def test_warm_search_beyond_the_window_fails(tmp_path, boundary, message):
    values, resolution = stub_search(tmp_path, "outside", boundary, 1.0, 0.0, 0.5)
    print(f"warm search: boundary {boundary} outside 0 to 1")
    with pytest.raises(CharacteriseError, match=message):
        constraint.warm_result(values, 1.0, 0.0, resolution)


@pytest.mark.parametrize("change, message", [
    ({"bad": 0.29}, "apart, not within"),
    ({"good": 1.5}, "left the window"),
    ({"good": 0.2999, "bad": 0.3001}, "crossed"),
])
def test_warm_result_that_does_not_add_up_fails(change, message):
    values = {"good": 0.30005, "bad": 0.29995, "good_passes": 1, "bad_passes": 0, "steps": 4}
    values.update(change)
    print(f"warm result: {change}")
    with pytest.raises(CharacteriseError, match=message):
        constraint.warm_result(values, 1.0, 0.0, 1 / 4096)


# The run log

def test_unnamed_warning_stops(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * case\nWarning : voltage source vclk has non-increasing PWL time points.\n")
    print("run log: a PWL warning")
    with pytest.raises(NgspiceError, match="non-increasing PWL"):
        ngspice.check_log(log)
    log.write_text("Circuit: * case\nNote: Starting dynamic gmin stepping\n")
    ngspice.check_log(log)


# Worker counts

def test_worker_count_below_one_stops(capsys):
    from glint_celem import kit_comparison
    from glint_celem.benches import glitch
    from glint_celem.characterise.__main__ import main as characterise_main
    for name, main in (("characterise", characterise_main), ("kit comparison", kit_comparison.main),
                       ("glitch", glitch.main)):
        arguments = ["-j", "0"] + (["--out", "/nonexistent/page.md"] if name == "kit comparison" else [])
        print(f"worker count: {name} with -j 0")
        assert main(arguments) == 1
        assert "-j takes a count of one or more, not 0" in capsys.readouterr().err


# Runs that end short

def short_run_deck(stop, lines):
    """RC deck that runs to stop and then takes the control lines."""
    text = ["* RC run that ends where its tran line says", "V1 a 0 PWL(0 0 1n 1)", "R1 a b 1k", "C1 b 0 10f",
            *ngspice.control_start(), "let close = 2e-9", "let step = 1e-11", step_rule.tran(f"{stop:.6g}", 1e-11),
            *lines, "let last = time[length(time) - 1]", *ngspice.point_lines("run", ("last",)), ".endc", ".end"]
    return Deck("\n".join(text) + "\n", ("run",), ("last",), "tran")


@pytest.mark.parametrize("least, stops", [("1.99e-9", False), ("2.01e-9", True)])
def test_run_short_of_its_least_time_stops(tmp_path, least, stops):
    print(f"reach: a run to 2 ns against a least time of {least} s")
    source = short_run_deck(2e-9, step_rule.reached(least))
    if not stops:
        assert ngspice.run_deck(tmp_path / "whole", source)["run"]["last"] == pytest.approx(2e-9)
        return
    with pytest.raises(NgspiceError, match="error: the run ended at 2E-09 s, short of its stop"):
        ngspice.run_deck(tmp_path / "short", source)


def test_short_trial_runs_again_to_its_close(tmp_path):
    print("retry: a trial that ends at 1 ns runs again to its close at 2 ns with a 3% shorter step")
    source = short_run_deck(1e-9, constraint.retry_lines("$&step"))
    values = ngspice.run_deck(tmp_path / "retry", source)["run"]
    print(f"retry: the second run ends at {values['last']:.4g} s")
    assert values["last"] == pytest.approx(2e-9)
    assert " let retry_step = step * 0.97" in source.text
