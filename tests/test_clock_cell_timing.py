"""Second simulation of the clock cells' setups, holds and high pulses"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from glint_celem import corners, ngspice, tech
from glint_celem.liberty import LibertyError, cell_group, constraint_at, read_liberty, text, units
from glint_celem.ngspice import Deck

ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "lib" / "glint_celem_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "CKMUX2_X1.spice"
GATE_NETLIST = ROOT / "build" / "extracted" / "CKG_X1.spice"
UNDERSTATED = ROOT / "tests" / "cases" / "clock_cell_timing" / "clearing_from_clear.toml"

# Every edge is the first grid slew, 18.6 ps from 20% to 80%, on the constraint load
SLEW = 0.0186   # ns
RAMP = SLEW / 0.6
LOAD = 0.001    # pF

# The stepped bench knows nothing of the characteriser. The inputs start at A0 = A1 = 1. The
# other clock falls at CLEAR with S at the level that clears its enable. The clock under test
# falls at OWN and rises at OWN_RISE, after S turns at TURN where its own enable is to start
# clear, and with S still at the level that sets it where the enable is to start set. S then
# takes its level before the check at MOVE, and the clock falls at EDGE and rises again SHOW
# later. X shows the stored enable in that high phase.
CLEAR = 0.2      # ns
TURN = 0.4
OWN = 0.6
OWN_RISE = 1.0
MOVE = 1.2
EDGE = 2.0
SHOW = 1.5
LOOK = (0.4, 1.2)   # ns after the rise, where X is judged
STOP = EDGE + SHOW + LOOK[1] + 0.1

# The Liberty counts a capture only where the enable reaches the captured level within 1.1 times
# its delay with S held at that level, as the kit's setups count a clock-to-output push-out. A
# capture that sets the enable starts with it clear, and one that clears it starts with it set.
PUSH_OUT = 1.1

# A trial just beyond the Liberty figure must give the captured level, and one just short of it
# must not. The margin is below half of every figure here, so that a figure twice as large or half
# as large, or one of the other edge of S, fails.
MARGIN = 0.010   # ns


@dataclass(frozen=True)
class Clock:
    """Which enable a clock loads, and the S level that sets it."""
    name: str
    other: str
    enable: str
    sets: int


CLOCKS = {"A0": Clock("A0", "A1", "EN0", 0), "A1": Clock("A1", "A0", "EN1", 1)}


def typical():
    found = corners.select(corners.read_corners(ROOT / "signoff" / "glint_celem.limits.toml"), ["tt"])
    return found[0]


def pwl(name, start, moves, vdd):
    """A source from its level at time zero through (mid time in ns, level) moves."""
    points = [f"0 {start * vdd:g}"]
    level = start
    for mid, new in moves:
        points.append(f"{(mid - RAMP / 2) * 1e-9:.6g} {level * vdd:g} {(mid + RAMP / 2) * 1e-9:.6g} {new * vdd:g}")
        level = new
    return f"V{name} {name} 0 PWL({' '.join(points)})"


NAMES = ("shown_low", "shown_high", "enable_mid", "enable_before", "enable_low", "enable_high")


def bench(corner, clock, before, s_moves, clock_moves, start=0):
    """Deck that clears the other enable, leaves the clock's own enable at start, sets S to before,
    and runs the S and clock moves after it."""
    vdd = corner.vdd
    enable = f"v(Xcell.{clock.enable})"
    turned = 1 - clock.sets if start == 0 else clock.sets
    s_first = ([(TURN, turned)] if turned != clock.sets else []) + ([(MOVE, before)] if before != turned else [])
    look = f"from={(EDGE + SHOW + LOOK[0]) * 1e-9:.6g} to={(EDGE + SHOW + LOOK[1]) * 1e-9:.6g}"
    around = f"from={(EDGE - RAMP) * 1e-9:.6g} to={(EDGE + SHOW) * 1e-9:.6g}"
    crossing, reached = ("rise", f"enable_high gt {vdd / 2:g}")
    if start == 1:
        crossing, reached = ("fall", f"enable_low lt {vdd / 2:g}")
    lines = [
        "* CKMUX2_X1 stepped capture bench",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {NETLIST}",
        f".temp {corner.temp:g}",
        f"Vvdd VDD 0 {vdd:g}",
        "Vvss VSS 0 0",
        pwl(clock.other, 1, [(CLEAR, 0)], vdd),
        pwl("S", clock.sets, s_first + s_moves, vdd),
        pwl(clock.name, 1, [(OWN, 0), (OWN_RISE, 1)] + clock_moves, vdd),
        f"Cload X 0 {LOAD * 1e-12:g}",
        "Xcell A0 A1 S X VDD VSS CKMUX2_X1",
        *ngspice.control_start(),
        f"tran {RAMP * 1e-10:.6g} {STOP * 1e-9:.6g} 0 {RAMP * 1e-10:.6g}",
        f"meas tran shown_low min v(X) {look}",
        f"meas tran shown_high max v(X) {look}",
        f"meas tran enable_before find {enable} at={(EDGE - RAMP) * 1e-9:.6g}",
        f"meas tran enable_low min {enable} {around}",
        f"meas tran enable_high max {enable} {around}",
        "let enable_mid = 0",
        f"if {reached}",
        f" meas tran enable_mid when {enable}={vdd / 2:g} {crossing}=last {around}",
        "end",
        *ngspice.point_lines("bench", NAMES),
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", ("bench",), NAMES, "tran")


def shown_enable(values, vdd, what):
    """The enable that X shows over the whole look window, 0 or 1; fails where X does not settle."""
    low, high = values["shown_low"], values["shown_high"]
    if high < 0.1 * vdd:
        return 0
    if low > 0.9 * vdd:
        return 1
    raise AssertionError(f"{what}: X moves from {low:.3f} V to {high:.3f} V where it should show a held enable")


def run_bench(tmp_path, corner, clock, name, before, s_moves, clock_moves, start=0):
    values = ngspice.run_deck(tmp_path / name, bench(corner, clock, before, s_moves, clock_moves, start))["bench"]
    if abs(values["enable_before"] - start * corner.vdd) > 0.1 * corner.vdd:
        raise AssertionError(f"{name}: {clock.enable} stands at {values['enable_before']:.3f} V before the edge, "
                             f"not {'high' if start else 'low'}")
    return values


def enable_delay(tmp_path, corner, clock, start=0):
    """Delay in ns of the enable from the clock's falling edge, from start with S held at the level
    that moves it."""
    level = clock.sets if start == 0 else 1 - clock.sets
    values = run_bench(tmp_path, corner, clock, f"reference_{clock.name}_{start}", level, [],
                       [(EDGE, 0), (EDGE + SHOW, 1)], start)
    moved = values["enable_high"] > 0.9 * corner.vdd if start == 0 else values["enable_low"] < 0.1 * corner.vdd
    if not moved:
        raise AssertionError(f"{clock.enable} does not {'rise' if start == 0 else 'fall'} with S held at {level}")
    return values["enable_mid"] * 1e9 - EDGE


def captured_enable(clock, check, direction):
    """The enable level that a check's capture leaves, 1 where it sets the enable."""
    after = 1 if direction == "rise" else 0
    wanted = after if check == "setup" else 1 - after
    return 1 if wanted == clock.sets else 0


def captures(tmp_path, corner, clock, check, after, offset, reference, start=0):
    """Whether the clock's falling edge captures the level that the check wants when S moves from
    1 - after to after, offset ns before the edge for a setup and after it for a hold, with the
    clock's enable at start before the edge."""
    before = 1 - after
    mid = EDGE - offset if check == "setup" else EDGE + offset
    name = f"{check}_{clock.name}_{after}_from_{start}_{offset * 1e3:.1f}ps"
    values = run_bench(tmp_path, corner, clock, name, before, [(mid, after)], [(EDGE, 0), (EDGE + SHOW, 1)], start)
    shown = shown_enable(values, corner.vdd, name)
    level = captured_enable(clock, check, "rise" if after else "fall")
    if level == start:
        extreme = values["enable_low"] if level else values["enable_high"]
        held = shown == level and (extreme > corner.vdd / 2 if level else extreme < corner.vdd / 2)
        told = f"{clock.enable} reaches {extreme:.3f} V"
    else:
        delay = values["enable_mid"] * 1e9 - EDGE
        extreme = values["enable_high"] if level else values["enable_low"]
        crossed = extreme > corner.vdd / 2 if level else extreme < corner.vdd / 2
        held = shown == level and crossed and delay <= PUSH_OUT * reference
        told = (f"{clock.enable} {'rises' if level else 'falls'} {delay * 1e3:.1f} ps after the edge" if crossed
                else f"{clock.enable} stays {'low' if level else 'high'}")
    print(f"bench: S to {after} {offset * 1e3:.1f} ps {'before' if check == 'setup' else 'after'} "
          f"{clock.name} falls with {clock.enable} {'set' if start else 'clear'}, {told}, "
          f"X shows it {'set' if shown else 'clear'}, {'captured' if held else 'missed'}")
    return held


def liberty_figure(timing_type, related, table_name, path=LIBRARY, name="CKMUX2_X1", pin=None):
    """A figure of a cell in ns at the first grid slew, of S against related or of the pin alone."""
    library = read_liberty(path, [name])
    scale = units(library, path)
    cell = cell_group(library, name, path)
    pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == (pin or ("S" if related else "A0"))]
    where = f"{name} {timing_type}"
    for group in pins[0].get_groups("timing"):
        if text(group["timing_type"]) != timing_type:
            continue
        if related and text(group["related_pin"]) != related:
            continue
        table = group.get_groups(table_name)[0]
        return constraint_at(library, table, scale, path, where, SLEW, SLEW if related else None)
    raise AssertionError(f"{path}: {name} has no {timing_type} {table_name} against {related}")


@pytest.fixture(scope="module")
def corner():
    if not NETLIST.is_file():
        raise AssertionError(f"{NETLIST} is missing; run signoff extract signoff/glint_celem.toml first")
    tech.pdk_root()
    return typical()


# Setup and hold of S against each clock

@pytest.mark.parametrize("related", ["A0", "A1"])
@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_stepped_bench_captures_s_at_the_liberty_figure(tmp_path, corner, related, check, direction):
    clock = CLOCKS[related]
    figure = liberty_figure(f"{check}_falling", related, f"{direction}_constraint")
    after = 1 if direction == "rise" else 0
    start = 1 - captured_enable(clock, check, direction)
    reference = enable_delay(tmp_path, corner, clock, start)
    print(f"liberty: {check} of S {direction} against {related} fall is {figure * 1e3:.1f} ps at tt; "
          f"{clock.enable} {'falls' if start else 'rises'} {reference * 1e3:.1f} ps after the edge with S held")

    # Capture just beyond the figure and miss just short of it, starting where the capture moves the enable
    assert captures(tmp_path, corner, clock, check, after, figure + MARGIN, reference, start)
    assert not captures(tmp_path, corner, clock, check, after, figure - MARGIN, reference, start)


CLEARING = [("A0", "setup", "rise"), ("A0", "hold", "fall"), ("A1", "setup", "fall"), ("A1", "hold", "rise")]


@pytest.mark.parametrize("related, check, direction", CLEARING)
def test_clearing_figure_also_holds_with_the_enable_already_clear(tmp_path, corner, related, check, direction):
    clock = CLOCKS[related]
    assert captured_enable(clock, check, direction) == 0
    figure = liberty_figure(f"{check}_falling", related, f"{direction}_constraint")
    print(f"liberty: {check} of S {direction} against {related} fall is {figure * 1e3:.1f} ps at tt, "
          f"tried with {clock.enable} clear before the edge")

    # Keep the enable clear with S just beyond the figure, so that the figure covers both states
    assert captures(tmp_path, corner, clock, check, 1 if direction == "rise" else 0, figure + MARGIN, 0.0, 0)


@pytest.mark.parametrize("related, check, direction", CLEARING)
def test_clearing_figure_taken_from_a_clear_enable_is_caught(tmp_path, corner, related, check, direction):
    clock = CLOCKS[related]
    figure = tomllib.loads(UNDERSTATED.read_text())[related][check][direction]
    reference = enable_delay(tmp_path, corner, clock, 1)
    print(f"case: {check} of S {direction} against {related} fall of {figure * 1e3:.1f} ps, found with "
          f"{clock.enable} already clear")

    # Leave the set enable standing with S just beyond the understated figure
    assert not captures(tmp_path, corner, clock, check, 1 if direction == "rise" else 0, figure + MARGIN,
                        reference, 1)


# Narrowest high pulse of each clock

@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_clock_high_pulse_at_the_liberty_figure_sets_the_enable(tmp_path, corner, pin):
    clock = CLOCKS[pin]
    figure = liberty_figure("min_pulse_width", None, "rise_constraint", pin=pin)
    print(f"liberty: narrowest high pulse of {pin} is {figure * 1e3:.1f} ps at tt")

    # Lower the clock again before S takes the level that sets its enable, then pulse it high
    def shown(width):
        start = EDGE - 0.5
        moves = [(MOVE - 0.1, 0), (start, 1), (start + width, 0), (EDGE + SHOW, 1)]
        name = f"pulse_{pin}_{width * 1e3:.1f}ps"
        values = ngspice.run_deck(tmp_path / name, bench(corner, clock, clock.sets, [], moves))["bench"]
        enable = shown_enable(values, corner.vdd, name)
        print(f"bench: {pin} high pulse of {width * 1e3:.1f} ps leaves {clock.enable} {'set' if enable else 'clear'}")
        return enable

    assert shown(figure + MARGIN) == 1
    assert shown(figure / 2) == 0


# Narrowest high pulse of CKG_X1's CLK

def gate_pulse(tmp_path, corner, width):
    """GCLK's highest level during a CLK high pulse of width ns with GATE high, and its level 1 ns
    after the pulse, in V."""
    vdd = corner.vdd
    start = 1.0
    lines = [
        "* CKG_X1 high pulse bench",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {GATE_NETLIST}",
        f".temp {corner.temp:g}",
        f"Vvdd VDD 0 {vdd:g}",
        "Vvss VSS 0 0",
        f"VGATE GATE 0 {vdd:g}",
        pwl("CLK", 0, [(start, 1), (start + width, 0)], vdd),
        f"Cload GCLK 0 {LOAD * 1e-12:g}",
        "Xcell CLK GATE GCLK VDD VSS CKG_X1",
        *ngspice.control_start(),
        f"tran {RAMP * 1e-10:.6g} {(start + width + 1.1) * 1e-9:.6g} 0 {RAMP * 1e-10:.6g}",
        f"meas tran during max v(GCLK) from={start * 1e-9:.6g} to={(start + width + 1.0) * 1e-9:.6g}",
        f"meas tran after find v(GCLK) at={(start + width + 1.0) * 1e-9:.6g}",
        *ngspice.point_lines("bench", ("during", "after")),
        ".endc",
        ".end",
    ]
    deck = Deck("\n".join(lines) + "\n", ("bench",), ("during", "after"), "tran")
    values = ngspice.run_deck(tmp_path / f"gate_pulse_{width * 1e3:.1f}ps", deck)["bench"]
    print(f"bench: CLK high pulse of {width * 1e3:.1f} ps, GCLK reaches {values['during']:.3f} V "
          f"and ends at {values['after']:.3f} V")
    return values["during"], values["after"]


def test_clk_high_pulse_at_the_liberty_figure_reaches_the_rail(tmp_path, corner):
    if not GATE_NETLIST.is_file():
        raise AssertionError(f"{GATE_NETLIST} is missing; run signoff extract signoff/glint_celem.toml first")
    figure = liberty_figure("min_pulse_width", None, "rise_constraint", name="CKG_X1", pin="CLK")
    print(f"liberty: narrowest high pulse of CKG_X1's CLK is {figure * 1e3:.1f} ps at tt")

    # Reach within 10% of VDD just beyond the figure and fall short of it at half the figure
    during, after = gate_pulse(tmp_path, corner, figure + MARGIN)
    assert during > 0.9 * corner.vdd and after < 0.1 * corner.vdd
    during, _after = gate_pulse(tmp_path, corner, figure / 2)
    assert during < 0.9 * corner.vdd


# Inputs that must stop the bench

def test_missing_library_stops(tmp_path):
    print("liberty: a library that is not there")
    with pytest.raises(LibertyError, match="Liberty file not found"):
        liberty_figure("setup_falling", "A0", "rise_constraint", tmp_path / "absent.lib")


def test_library_without_the_figure_stops(tmp_path):
    print("liberty: a library whose S has no setup against A1")
    text_of = LIBRARY.read_text().replace('related_pin : "A1"', 'related_pin : "A0"')
    copy = tmp_path / "no_a1.lib"
    copy.write_text(text_of)
    with pytest.raises(AssertionError, match="has no setup_falling rise_constraint against A1"):
        liberty_figure("setup_falling", "A1", "rise_constraint", copy)


def test_unsettled_output_stops():
    print("bench: X halfway in the look window")
    with pytest.raises(AssertionError, match="X moves from 0.500 V to 0.700 V"):
        shown_enable({"shown_low": 0.5, "shown_high": 0.7}, 1.2, "made-up")
