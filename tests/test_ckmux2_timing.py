"""Second simulation of CKMUX2_X1's setup, hold and pulse width"""

from dataclasses import dataclass
from pathlib import Path

import pytest

from glint_celem import corners, ngspice, tech
from glint_celem.liberty import LibertyError, cell_group, constraint_at, read_liberty, text, units
from glint_celem.ngspice import Deck

ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "lib" / "glint_celem_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "CKMUX2_X1.spice"

# Every edge is the first grid slew, 18.6 ps from 20% to 80%, on the constraint load
SLEW = 0.0186   # ns
RAMP = SLEW / 0.6
LOAD = 0.001    # pF

# The stepped bench knows nothing of the characteriser. The inputs start at A0 = A1 = 1, the
# other clock falls to clear its enable with S at the level that clears it, S then takes its level
# before the searched edge, and the clock under test falls at EDGE and rises again SHOW later. X
# shows the stored enable in that high phase.
CLEAR = 0.2      # ns
MOVE = 0.6
EDGE = 2.0
SHOW = 1.5
LOOK = (0.4, 1.2)   # ns after the rise, where X is judged
STOP = EDGE + SHOW + LOOK[1] + 0.1

# A trial just beyond the Liberty figure must give the captured level, and one just short of it
# the other level. The margin is below half of every figure here, so that a figure twice as large
# or half as large, or one of the other edge of S, fails.
MARGIN = 0.010   # ns


@dataclass(frozen=True)
class Clock:
    """Which enable a clock loads, and the S level that sets it."""
    name: str
    other: str
    sets: int


CLOCKS = {"A0": Clock("A0", "A1", 0), "A1": Clock("A1", "A0", 1)}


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


def bench(corner, clock, before, s_moves, clock_moves):
    """Deck that clears the other enable, sets S to before, and runs the clock and S moves."""
    vdd = corner.vdd
    s_start = clock.sets
    lines = [
        "* CKMUX2_X1 stepped capture bench",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {NETLIST}",
        f".temp {corner.temp:g}",
        f"Vvdd VDD 0 {vdd:g}",
        "Vvss VSS 0 0",
        pwl(clock.other, 1, [(CLEAR, 0)], vdd),
        pwl("S", s_start, ([(MOVE, before)] if before != s_start else []) + s_moves, vdd),
        pwl(clock.name, 1, clock_moves, vdd),
        f"Cload X 0 {LOAD * 1e-12:g}",
        "Xcell A0 A1 S X VDD VSS CKMUX2_X1",
        *ngspice.control_start(),
        f"tran {RAMP * 1e-10:.6g} {STOP * 1e-9:.6g} 0 {RAMP * 1e-10:.6g}",
        f"meas tran shown_low min v(X) from={(EDGE + SHOW + LOOK[0]) * 1e-9:.6g} to={(EDGE + SHOW + LOOK[1]) * 1e-9:.6g}",
        f"meas tran shown_high max v(X) from={(EDGE + SHOW + LOOK[0]) * 1e-9:.6g} to={(EDGE + SHOW + LOOK[1]) * 1e-9:.6g}",
        *ngspice.point_lines("bench", ("shown_low", "shown_high")),
        ".endc",
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", ("bench",), ("shown_low", "shown_high"), "tran")


def shown_enable(values, vdd, what):
    """The enable that X shows over the whole look window, 0 or 1; fails where X does not settle."""
    low, high = values["shown_low"], values["shown_high"]
    if high < 0.1 * vdd:
        return 0
    if low > 0.9 * vdd:
        return 1
    raise AssertionError(f"{what}: X moves from {low:.3f} V to {high:.3f} V where it should show a held enable")


def stored_level(tmp_path, corner, clock, check, after, offset):
    """The S level that the clock's falling edge stores when S moves from 1 - after to after,
    offset ns before the edge for a setup and after it for a hold."""
    before = 1 - after
    mid = EDGE - offset if check == "setup" else EDGE + offset
    deck = bench(corner, clock, before, [(mid, after)], [(EDGE, 0), (EDGE + SHOW, 1)])
    name = f"{check}_{clock.name}_{after}_{offset * 1e3:.1f}ps"
    values = ngspice.run_deck(tmp_path / name, deck)["bench"]
    enable = shown_enable(values, corner.vdd, name)
    level = clock.sets if enable else 1 - clock.sets
    print(f"bench: S to {after} {offset * 1e3:.1f} ps {'before' if check == 'setup' else 'after'} "
          f"{clock.name} falls, X shows the enable {'set' if enable else 'clear'}, S stored at {level}")
    return level


def liberty_figure(timing_type, related, table_name, path=LIBRARY):
    """A figure of CKMUX2_X1 in ns at the first grid slew, against related or of A0 alone."""
    library = read_liberty(path, ["CKMUX2_X1"])
    scale = units(library, path)
    cell = cell_group(library, "CKMUX2_X1", path)
    pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == ("S" if related else "A0")]
    where = f"CKMUX2_X1 {timing_type}"
    for group in pins[0].get_groups("timing"):
        if text(group["timing_type"]) != timing_type:
            continue
        if related and text(group["related_pin"]) != related:
            continue
        table = group.get_groups(table_name)[0]
        return constraint_at(library, table, scale, path, where, SLEW, SLEW if related else None)
    raise AssertionError(f"{path}: CKMUX2_X1 has no {timing_type} {table_name} against {related}")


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
def test_stepped_bench_stores_s_at_the_liberty_figure(tmp_path, corner, related, check, direction):
    clock = CLOCKS[related]
    figure = liberty_figure(f"{check}_falling", related, f"{direction}_constraint")
    after = 1 if direction == "rise" else 0
    wanted = after if check == "setup" else 1 - after
    print(f"liberty: {check} of S {direction} against {related} fall is {figure * 1e3:.1f} ps at tt")

    # Store the wanted level just beyond the figure and the other level just short of it
    assert stored_level(tmp_path, corner, clock, check, after, figure + MARGIN) == wanted
    assert stored_level(tmp_path, corner, clock, check, after, figure - MARGIN) == 1 - wanted


# Narrowest high pulse of A0

def test_a0_high_pulse_at_the_liberty_figure_sets_the_enable(tmp_path, corner):
    clock = CLOCKS["A0"]
    figure = liberty_figure("min_pulse_width", None, "rise_constraint")
    print(f"liberty: narrowest high pulse of A0 is {figure * 1e3:.1f} ps at tt")

    # Clear EN0 with S high at a first fall, then pulse A0 high with S low, which loads a set enable
    def shown(width):
        start = EDGE - 1.0
        moves = [(MOVE + 0.1, 0), (start, 1), (start + width, 0), (EDGE + SHOW, 1)]
        deck = bench(corner, clock, 1, [(MOVE + 0.25, 0)], moves)
        name = f"pulse_{width * 1e3:.1f}ps"
        enable = shown_enable(ngspice.run_deck(tmp_path / name, deck)["bench"], corner.vdd, name)
        print(f"bench: A0 high pulse of {width * 1e3:.1f} ps leaves EN0 {'set' if enable else 'clear'}")
        return enable

    assert shown(figure + MARGIN) == 1
    assert shown(figure / 2) == 0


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
