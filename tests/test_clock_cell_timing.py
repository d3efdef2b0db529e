"""Second simulation of the clock cells' setups, holds and high pulses"""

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

# Every edge is the first grid slew, 18.6 ps from 20% to 80%, on the constraint load
SLEW = 0.0186   # ns
RAMP = SLEW / 0.6
LOAD = 0.001    # pF

# The stepped bench knows nothing of the characteriser. The inputs start at A0 = A1 = 1. The
# other clock falls at CLEAR with S at the level that clears its enable, S turns, and the clock
# under test falls at OWN to clear its own enable and rises at OWN_RISE. S then takes its level
# before the check at MOVE, and the clock falls at EDGE and rises again SHOW later. X shows the
# stored enable in that high phase.
CLEAR = 0.2      # ns
TURN = 0.4
OWN = 0.6
OWN_RISE = 1.0
MOVE = 1.2
EDGE = 2.0
SHOW = 1.5
LOOK = (0.4, 1.2)   # ns after the rise, where X is judged
STOP = EDGE + SHOW + LOOK[1] + 0.1

# The Liberty counts a capture of a set enable only where the enable rises within 1.1 times its
# delay with S held at the level that sets it, and a capture of a clear enable where the enable
# stays below half of VDD from the edge on, as the kit's setups count a clock-to-output push-out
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


NAMES = ("shown_low", "shown_high", "enable_mid", "enable_low", "enable_high")


def bench(corner, clock, before, s_moves, clock_moves):
    """Deck that clears both enables, sets S to before, and runs the S and clock moves after it."""
    vdd = corner.vdd
    enable = f"v(Xcell.{clock.enable})"
    s_first = [(TURN, 1 - clock.sets)] + ([(MOVE, before)] if before != 1 - clock.sets else [])
    look = f"from={(EDGE + SHOW + LOOK[0]) * 1e-9:.6g} to={(EDGE + SHOW + LOOK[1]) * 1e-9:.6g}"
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
        f"meas tran enable_low min {enable} from={(EDGE - RAMP) * 1e-9:.6g} to={(EDGE + SHOW) * 1e-9:.6g}",
        f"meas tran enable_high max {enable} from={(EDGE - RAMP) * 1e-9:.6g} to={(EDGE + SHOW) * 1e-9:.6g}",
        "let enable_mid = 0",
        f"if enable_high gt {vdd / 2:g}",
        f" meas tran enable_mid when {enable}={vdd / 2:g} rise=last from={(EDGE - RAMP) * 1e-9:.6g} "
        f"to={(EDGE + SHOW) * 1e-9:.6g}",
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


def run_bench(tmp_path, corner, clock, name, before, s_moves, clock_moves):
    values = ngspice.run_deck(tmp_path / name, bench(corner, clock, before, s_moves, clock_moves))["bench"]
    if values["enable_low"] > 0.1 * corner.vdd:
        raise AssertionError(f"{name}: {clock.enable} stands at {values['enable_low']:.3f} V before the edge, not low")
    return values


def enable_delay(tmp_path, corner, clock):
    """Delay in ns of the enable from the clock's falling edge with S held at the level that sets it."""
    values = run_bench(tmp_path, corner, clock, f"reference_{clock.name}", clock.sets, [],
                       [(EDGE, 0), (EDGE + SHOW, 1)])
    if values["enable_high"] < 0.9 * corner.vdd:
        raise AssertionError(f"{clock.enable} does not rise with S held at {clock.sets}")
    return values["enable_mid"] * 1e9 - EDGE


def captures(tmp_path, corner, clock, check, after, offset, reference):
    """Whether the clock's falling edge captures the level that the check wants when S moves from
    1 - after to after, offset ns before the edge for a setup and after it for a hold."""
    before = 1 - after
    wanted = after if check == "setup" else before
    mid = EDGE - offset if check == "setup" else EDGE + offset
    name = f"{check}_{clock.name}_{after}_{offset * 1e3:.1f}ps"
    values = run_bench(tmp_path, corner, clock, name, before, [(mid, after)], [(EDGE, 0), (EDGE + SHOW, 1)])
    shown = shown_enable(values, corner.vdd, name)
    if wanted == clock.sets:
        delay = values["enable_mid"] * 1e9 - EDGE
        held = shown == 1 and values["enable_high"] > corner.vdd / 2 and delay <= PUSH_OUT * reference
        told = f"{clock.enable} rises {delay * 1e3:.1f} ps after the edge"
    else:
        held = shown == 0 and values["enable_high"] < corner.vdd / 2
        told = f"{clock.enable} reaches {values['enable_high']:.3f} V"
    print(f"bench: S to {after} {offset * 1e3:.1f} ps {'before' if check == 'setup' else 'after'} "
          f"{clock.name} falls, {told}, X shows it {'set' if shown else 'clear'}, "
          f"{'captured' if held else 'missed'}")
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
    reference = enable_delay(tmp_path, corner, clock)
    print(f"liberty: {check} of S {direction} against {related} fall is {figure * 1e3:.1f} ps at tt; "
          f"{clock.enable} rises {reference * 1e3:.1f} ps after the edge with S held")

    # Capture just beyond the figure and miss just short of it
    assert captures(tmp_path, corner, clock, check, after, figure + MARGIN, reference)
    assert not captures(tmp_path, corner, clock, check, after, figure - MARGIN, reference)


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
