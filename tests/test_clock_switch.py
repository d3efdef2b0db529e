"""Tests of the running-clock bench"""

import math
import re
from pathlib import Path

import pytest

from glint_celem.benches import clock_switch, glitch
from glint_celem.corners import Corner
from glint_celem.folders import FolderError
from glint_celem.netlist import NetlistError
from glint_celem.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clock_switch"
IDEAL = CASES / "ideal_mux.spice"
SEQUENTIAL = CASES / "sequential_mux.spice"
HEADER = CASES / "header.spice"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
TT = Corner("tt", "tt", 1.2, 25.0, Path("lib/glint_celem_tt.lib"))

# X of the made-up multiplexers crosses half of VDD within 3 ps of S, which can fall anywhere
# between two samples of the run, so their pulses are known to one step of the run
STEP_NS = 0.00966

# The kit's mux2_1 delays the rise and the fall of X by different amounts, by a few tens of ps
MISMATCH_NS = 0.05


def made_up(cell, netlist=IDEAL):
    return glitch.Subject("ckmux2", cell, netlist)


def kit_mux():
    return glitch.subjects()[1]


def measure(subject, tmp_path, held=None, command=clock_switch.COMMAND):
    print(f"clock switch test: {subject.cell} at tt, " + (f"S held on {held}" if held else "S switching"))
    result = clock_switch.measure(TT, subject, tmp_path / subject.cell, held=held, command=command)
    best = clock_switch.narrowest(result)
    if held:
        print(f"clock switch test: {subject.cell}: narrowest {best.width_ns:.4f} ns, a {best.level} pulse")
    else:
        print(f"clock switch test: {subject.cell}: narrowest {clock_switch.describe(best)}")
    return result


def window(edge="rise", phase=0.1875, high=1.0, low=1.0, runt=0.0, level="low", lag=0.15):
    return clock_switch.Window(edge, phase, high, low, runt, level, lag)


def runt_of(values, vdd=1.0, start=None, end=None):
    """Runt of hand-written samples 1 ns apart, over all of them unless a window is given."""
    times = [float(index) for index in range(len(values))]
    start = times[0] if start is None else start
    end = times[-1] if end is None else end
    print(f"clock switch test: samples {values} at VDD {vdd}, window from {start} to {end} ns")
    return clock_switch.window_runt(times, values, vdd, start, end, "case")


# Timing

@pytest.mark.parametrize("first, second, common", [(2.0, 3.0, 6.0), (3.0, 2.0, 6.0), (2.5, 3.0, 15.0),
                                                   (2.0, 2.0, 2.0)])
def test_common_period(first, second, common):
    print(f"clock switch test: periods {first} and {second} ns")
    assert clock_switch.common_period_ns(first, second) == pytest.approx(common)


def test_phases_spread_evenly_over_the_common_period():
    phases = clock_switch.phases_ns()
    print(f"clock switch test: phases {phases}")
    assert len(phases) == 16
    assert phases[0] == pytest.approx(0.1875)
    assert phases[-1] == pytest.approx(6.0 - 0.1875)
    assert all(later - earlier == pytest.approx(0.375) for earlier, later in zip(phases, phases[1:]))


# A hand-over from A0 to A1 waits up to 2 ns for a fall of A0, then up to 3 ns for a fall of A1,
# then 1.5 ns for A1 to rise. One from A1 to A0 waits 3, 2 and 1 ns.
@pytest.mark.parametrize("edge, handover", [("rise", 6.5), ("fall", 6.0)])
def test_longest_handover(edge, handover):
    print(f"clock switch test: longest hand-over at S {edge}")
    assert clock_switch.handover_ns(edge) == pytest.approx(handover)


# Each window must hold the longest hand-over, a further period of the new clock for the second
# rising edge that the follow check reads, and a margin of at least 2 ns for the enables and X
def test_windows_reach_past_the_longest_handover():
    print(f"clock switch test: windows from {clock_switch.LEAD_NS} ns before to {clock_switch.reach_ns()} ns "
          "after each S edge")
    assert clock_switch.reach_ns() == pytest.approx(12.5)
    for edge, new_period in (("rise", 3.0), ("fall", 2.0)):
        for phase in clock_switch.phases_ns():
            start, end = clock_switch.window_ns(edge, phase)
            middle = clock_switch.edge_ns(edge, phase)
            assert end - middle >= clock_switch.handover_ns(edge) + new_period + 2.0
            assert middle - start == pytest.approx(3.0)


# A window takes in the phase that S cuts and the whole phase before it, each at most a half
# period of the slower clock long
def test_windows_open_before_the_phase_that_s_cuts():
    print(f"clock switch test: windows open {clock_switch.LEAD_NS} ns before each S edge")
    assert clock_switch.LEAD_NS >= 2 * 1.5


def test_windows_stay_apart_and_inside_the_run():
    settled = clock_switch.CLOCK_START_NS + clock_switch.SETTLE_CYCLES * 3.0
    for phase in clock_switch.phases_ns():
        rise = clock_switch.window_ns("rise", phase)
        fall = clock_switch.window_ns("fall", phase)
        print(f"clock switch test: phase {phase} ns, windows {rise} and {fall} ns")
        assert settled <= rise[0]
        assert rise[1] < fall[0]
        assert fall[1] < clock_switch.stop_ns()
    assert clock_switch.window_ns("rise", clock_switch.phases_ns()[0])[0] == pytest.approx(10.1875)
    assert clock_switch.stop_ns() == pytest.approx(49.3125 + 0.01)


# Pulses of one window, from hand-written crossings

@pytest.mark.parametrize("found, high, low", [
    ([(0.0, "rise"), (1.0, "fall"), (1.3, "rise"), (2.0, "fall"), (3.0, "rise")], 0.7, 0.3),
    ([(0.0, "rise"), (0.7, "fall"), (1.7, "rise"), (2.7, "fall"), (2.9, "rise")], 0.7, 0.2),
    ([(0.0, "fall"), (0.4, "rise"), (1.4, "fall"), (1.6, "rise"), (2.0, "fall")], 0.4, 0.2),
    ([(0.0, "fall"), (0.2, "rise"), (0.5, "fall"), (1.6, "rise"), (2.0, "fall")], 0.3, 0.2),
])
def test_narrowest_of_unequal_pulses_in_both_orders(found, high, low):
    print(f"clock switch test: crossings {found}")
    result = clock_switch.window_pulses(found, 0.0, 3.0, "case")
    assert result == pytest.approx((high, low))


@pytest.mark.parametrize("found, high, low", [([(1.0, "rise"), (1.25, "fall"), (2.0, "rise")], 0.25, 0.75),
                                              ([(1.0, "fall"), (1.25, "rise"), (2.0, "fall")], 0.75, 0.25)])
def test_one_high_and_one_low_pulse(found, high, low):
    print(f"clock switch test: crossings {found}")
    assert clock_switch.window_pulses(found, 0.0, 3.0, "case") == pytest.approx((high, low))


@pytest.mark.parametrize("found, start, end, high", [
    ([(1.0, "rise"), (1.1, "fall"), (2.0, "rise"), (3.0, "fall"), (3.5, "rise")], 1.0, 4.0, 0.1),
    ([(1.0, "rise"), (1.1, "fall"), (2.0, "rise"), (3.0, "fall"), (3.5, "rise")], 1.0001, 4.0, 1.0),
    ([(0.5, "fall"), (1.0, "rise"), (2.0, "fall"), (3.9, "rise"), (4.0, "fall")], 0.0, 4.0, 0.1),
    ([(0.5, "fall"), (1.0, "rise"), (2.0, "fall"), (3.9, "rise"), (4.0, "fall")], 0.0, 3.9999, 1.0),
])
def test_pulses_count_only_with_both_crossings_in_the_window(found, start, end, high):
    print(f"clock switch test: crossings {found}, window from {start} to {end} ns")
    assert clock_switch.window_pulses(found, start, end, "case")[0] == pytest.approx(high)


def test_window_without_crossing_fails():
    found = [(0.5, "rise"), (1.5, "fall"), (5.5, "rise")]
    print(f"clock switch test: crossings {found}, window from 2 to 5 ns")
    with pytest.raises(clock_switch.BenchError, match="does not cross half of VDD from 2 to 5 ns"):
        clock_switch.window_pulses(found, 2.0, 5.0, "case")


@pytest.mark.parametrize("found", [[(2.5, "rise")], [(2.5, "rise"), (3.5, "fall")],
                                   [(2.5, "fall"), (3.5, "rise")]])
def test_too_few_crossings_fail(found):
    print(f"clock switch test: crossings {found}")
    with pytest.raises(clock_switch.BenchError, match="too few crossings"):
        clock_switch.window_pulses(found, 2.0, 5.0, "case")


@pytest.mark.parametrize("found, message", [
    ([(1.0, "rise"), (math.nan, "fall"), (3.0, "rise")], "time nan"),
    ([(1.0, "rise"), (math.inf, "fall"), (3.0, "rise")], "time inf"),
    ([(1.0, "rise"), ("2.0", "fall"), (3.0, "rise")], "time '2.0'"),
    ([(1.0, "rise"), (None, "fall"), (3.0, "rise")], "time None"),
    ([(1.0, "rise"), (2.0, "up"), (3.0, "rise")], "sense 'up'"),
    ([(1.0, "rise"), (2.0,), (3.0, "rise")], "not a time and a sense"),
    ([(1.0, "rise"), (3.0, "fall"), (2.0, "rise"), (4.0, "fall")], "does not follow"),
    ([(1.0, "rise"), (2.0, "fall"), (2.0, "rise"), (4.0, "fall")], "does not follow"),
    ([(1.0, "rise"), (2.0, "rise"), (3.0, "fall")], "both rise"),
])
def test_garbled_crossings_fail(found, message):
    print(f"clock switch test: crossings {found}")
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        clock_switch.window_pulses(found, 0.0, 5.0, "case")


# Narrowest over the windows

@pytest.mark.parametrize("windows, width, level, index", [
    ([window(high=0.4), window(phase=0.5625, high=0.3)], 0.3, "high", 1),
    ([window(high=0.3), window(phase=0.5625, high=0.4)], 0.3, "high", 0),
    ([window(low=0.2, high=0.5), window(edge="fall", high=0.25)], 0.2, "low", 0),
    ([window(edge="fall", high=0.25), window(low=0.2, high=0.5)], 0.2, "low", 1),
    ([window(high=0.3, low=0.3), window(edge="fall", low=0.3)], 0.3, "high", 0),
])
def test_narrowest_over_windows_in_both_orders(windows, width, level, index):
    print(f"clock switch test: windows {windows}")
    best = clock_switch.narrowest(windows)
    assert (best.width_ns, best.level, best.window) == (width, level, windows[index])


def test_narrowest_of_no_window_fails():
    with pytest.raises(clock_switch.BenchError, match="no window"):
        clock_switch.narrowest([])


# Runts of one window, from hand-written samples

@pytest.mark.parametrize("values, runt, level", [
    ([1.0, 0.4, 0.0, 0.0, 0.35, 0.1, 0.0, 0.0, 0.6, 1.0], 0.35, "low"),
    ([0.0, 0.6, 1.0, 1.0, 0.7, 0.95, 1.0, 1.0, 0.4, 0.0], 0.3, "high"),
    ([0.0, 1.2, 0.84, 1.2, 1.2, 0.0], 0.3, "high"),
])
def test_runt_below_half_of_vdd(values, runt, level):
    assert runt_of(values, vdd=max(values)) == (pytest.approx(runt), level)


@pytest.mark.parametrize("values, runt, level", [
    ([0.0, 0.3, 0.0, 0.6, 1.0, 0.8, 1.0, 0.4, 0.0], 0.3, "low"),
    ([1.0, 0.8, 1.0, 0.4, 0.0, 0.3, 0.0, 0.6, 1.0], 0.3, "low"),
    ([0.0, 0.2, 0.0, 0.6, 1.0, 0.7, 1.0, 0.4, 0.0], 0.3, "high"),
    ([1.0, 0.7, 1.0, 0.4, 0.0, 0.2, 0.0, 0.6, 1.0], 0.3, "high"),
    ([0.0, 0.2, 0.0, 0.35, 0.0, 1.0], 0.35, "low"),
    ([0.0, 0.35, 0.0, 0.2, 0.0, 1.0], 0.35, "low"),
])
def test_largest_of_unequal_runts_in_both_orders(values, runt, level):
    assert runt_of(values) == (pytest.approx(runt), level)


# A runt stands on two feet, and its height is taken from the higher one
@pytest.mark.parametrize("values", [[0.0, 0.4, 0.15, 0.15, 1.0, 1.0], [1.0, 1.0, 0.15, 0.15, 0.4, 0.0, 0.0]])
def test_runt_height_from_the_higher_foot(values):
    assert runt_of(values) == (pytest.approx(0.25), "low")


@pytest.mark.parametrize("values", [
    [0.0, 0.0, 0.2, 0.7, 0.95, 1.0, 1.0, 0.97, 0.6, 0.08, 0.01, 0.0],
    [1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0],
])
def test_clean_waveform_has_no_runt(values):
    assert runt_of(values)[0] == 0.0


@pytest.mark.parametrize("values", [
    [1.0, 1.0, 0.5, -0.05, 0.0, 0.0, 0.6, 1.0],
    [0.0, 0.0, -0.02, 0.3, 0.7, 1.0, 1.0, 0.4, 0.0],
    [0.0, 0.0, 0.3, 0.3, 0.6, 1.0, 1.0, 1.08, 1.0],
    [1.0, 1.0, 0.45, 0.12, 0.08, 0.04, 0.0, 0.0, 0.9],
])
def test_edge_is_no_runt(values):
    assert runt_of(values)[0] == 0.0


# Only samples inside the window count. Cut at 9 ns, the window ends on a rise that has not yet
# crossed half of VDD; a sample later, X turns back from 0.45 and the rise becomes a runt.
@pytest.mark.parametrize("end, runt", [(9.0, 0.0), (10.0, 0.45)])
def test_runt_counts_only_inside_the_window(end, runt):
    values = [0.0, 1.0, 0.45, 0.2, 0.0, 0.0, 0.9, 1.0, 0.0, 0.45, 0.0]
    assert runt_of(values, start=2.0, end=end)[0] == pytest.approx(runt)


# A runt has no least height, so one as high as the band of a settled rail counts in full
@pytest.mark.parametrize("peak", [0.1, 0.1001])
def test_runt_at_the_edge_of_the_settled_band(peak):
    assert runt_of([0.0, 0.0, peak, 0.0, 0.0, 1.0, 1.0]) == (pytest.approx(peak), "low")


# A swing that reaches half of VDD is a pulse, which the narrowest pulse counts
@pytest.mark.parametrize("peak, runt", [(0.5, 0.0), (0.4999, 0.4999)])
def test_runt_stops_short_of_half_of_vdd(peak, runt):
    assert runt_of([0.0, 0.0, peak, 0.0, 0.0, 1.0, 1.0])[0] == pytest.approx(runt)


@pytest.mark.parametrize("low, high", [(0.1, 0.9), (0.0, 0.9), (0.1, 1.0)])
def test_rails_settled_at_the_edge_of_the_band(low, high):
    assert runt_of([0.5, low, 0.5, high, 0.5])[0] == 0.0


@pytest.mark.parametrize("values, rail", [
    ([0.5, 0.1001, 0.5, 0.9, 0.5], "low"),
    ([0.5, 0.1, 0.5, 0.8999, 0.5], "high"),
    ([0.0, 0.0, 0.0, 0.0], "high"),
    ([0.6, 0.6, 0.6, 0.6], "low"),
])
def test_window_that_does_not_settle_fails(values, rail):
    with pytest.raises(clock_switch.BenchError, match=f"within 0.1 of VDD of the {rail} rail"):
        runt_of(values)


@pytest.mark.parametrize("times, values, vdd, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0, "3 times and 2 values"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 1.0, "sample 1 holds nan"),
    ([0.0, 1.0, 2.0], [0.0, None, 1.0], 1.0, "sample 1 holds None"),
    ([0.0, 1.0, 2.0], [0.0, "0.5", 1.0], 1.0, "sample 1 holds '0.5'"),
    ([0.0, 1.0, 2.0], [0.0, True, 1.0], 1.0, "sample 1 holds True"),
    ([0.0, math.inf, 2.0], [0.0, 0.5, 1.0], 1.0, "sample 1 holds inf"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 1.0, "sample 2 at 1 ns goes back"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.0, "VDD of 0.0"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], math.nan, "VDD of nan"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], None, "VDD of None"),
    ([3.0, 4.0, 5.0], [0.0, 0.5, 1.0], 1.0, "no sample of X from 0 to 2 ns"),
    ([], [], 1.0, "no sample of X"),
])
def test_garbled_samples_fail(times, values, vdd, message):
    print(f"clock switch test: times {times}, values {values}, VDD {vdd}")
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        clock_switch.window_runt(times, values, vdd, 0.0, 2.0, "case")


# Largest runt over the windows

@pytest.mark.parametrize("windows, index", [
    ([window(runt=0.2), window(phase=0.5625, runt=0.3, level="high")], 1),
    ([window(runt=0.3, level="high"), window(phase=0.5625, runt=0.2)], 0),
    ([window(edge="fall", runt=0.05), window(runt=0.04)], 0),
    ([window(runt=0.04), window(edge="fall", runt=0.05)], 1),
    ([window(runt=0.3), window(edge="fall", runt=0.3, level="high")], 0),
])
def test_largest_runt_over_windows_in_both_orders(windows, index):
    print(f"clock switch test: windows {windows}")
    assert clock_switch.largest_runt(windows) == windows[index]


def test_largest_runt_of_no_window_fails():
    print("clock switch test: largest runt of no window")
    with pytest.raises(clock_switch.BenchError, match="no window"):
        clock_switch.largest_runt([])


# X following a clock, from hand-written crossings

def clock_crossings(period, lag=0.0, start=1.0, stop=28.0, shift=0.0):
    """Crossings of a clock of period that rises first at start + shift, each lag later."""
    found = []
    moment = start + shift
    while moment < stop:
        found += [(moment + lag, "rise"), (moment + period / 2 + lag, "fall")]
        moment += period
    return found


def follows(found, clock="A1", start=10.0, end=26.0):
    print(f"clock switch test: {clock} from {start} to {end} ns, last crossings {found[-4:]}")
    return clock_switch.check_follows(found, clock, start, end, "case")


@pytest.mark.parametrize("clock, period, lag", [("A1", 3.0, 0.0), ("A1", 3.0, 0.2), ("A0", 2.0, 0.3),
                                                ("A1", 3.0, -0.1)])
def test_x_that_follows_the_clock(clock, period, lag):
    assert follows(clock_crossings(period, lag), clock) == pytest.approx(lag)


# X passes A0 until 16 ns and A1 from 19 ns, so only the last two rising edges follow A1
@pytest.mark.parametrize("found, lag", [
    ([item for item in clock_crossings(2.0, 0.1) if item[0] < 16.5]
     + [item for item in clock_crossings(3.0, 0.1) if item[0] > 18.0], 0.1),
    ([(11.0, "rise"), (11.1, "fall"), (22.0, "rise"), (23.5, "fall"), (25.0, "rise"), (25.8, "fall")], 0.0),
])
def test_only_the_last_two_rising_edges_count(found, lag):
    assert follows(found) == pytest.approx(lag)


@pytest.mark.parametrize("found, message", [
    ([], "rises 0 times"),
    ([(12.0, "fall")], "rises 0 times"),
    ([(10.5, "rise"), (13.0, "fall")], "rises 1 times"),
    ([(8.0, "rise"), (9.0, "fall"), (25.0, "rise")], "rises 1 times from 10 to 26 ns"),
])
def test_stuck_x_does_not_follow(found, message):
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        follows(found)


@pytest.mark.parametrize("clock, other_period, message", [
    ("A1", 2.0, "lie 2.0000 ns apart, and A1 has a period of 3 ns"),
    ("A0", 3.0, "lie 3.0000 ns apart, and A0 has a period of 2 ns"),
])
def test_x_on_the_other_clock_does_not_follow(clock, other_period, message):
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        follows(clock_crossings(other_period, 0.1), clock)


# X on the inverted clock keeps its period but rises a half period away from its rising edges,
# as far from the edge before as from the one after
@pytest.mark.parametrize("clock, period, message", [("A1", 3.0, r"lies [+-]1\.5000 ns"),
                                                    ("A0", 2.0, r"lies [+-]1\.0000 ns")])
def test_x_on_the_inverted_clock_does_not_follow(clock, period, message):
    with pytest.raises(clock_switch.BenchError, match=message):
        follows(clock_crossings(period, shift=period / 2), clock)


@pytest.mark.parametrize("lag", [0.4999, 0.5, -0.4999])
def test_lag_just_inside_the_tolerance(lag):
    assert follows(clock_crossings(3.0, lag)) == pytest.approx(lag)


@pytest.mark.parametrize("lag, message", [(0.5001, "lies +0.5001 ns"), (-0.5001, "lies -0.5001 ns")])
def test_lag_just_past_the_tolerance_fails(lag, message):
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        follows(clock_crossings(3.0, lag))


@pytest.mark.parametrize("last, passes", [(25.4999, True), (25.5001, False), (24.5001, True), (24.4999, False)])
def test_period_at_the_edge_of_the_tolerance(last, passes):
    found = [(22.0, "rise"), (23.5, "fall"), (last, "rise"), (25.9, "fall")]
    if passes:
        assert follows(found) == pytest.approx(max(0.0, last - 25.0))
    else:
        with pytest.raises(clock_switch.BenchError, match="ns apart, and A1 has a period of 3 ns"):
            follows(found)


@pytest.mark.parametrize("earlier, later", [(22.1, 25.2), (22.2, 25.1)])
def test_larger_lag_of_the_last_two_edges_in_both_orders(earlier, later):
    found = [(earlier, "rise"), (23.5, "fall"), (later, "rise"), (25.9, "fall")]
    assert follows(found) == pytest.approx(0.2)


# Only edges inside the window count
def test_follow_check_reads_only_the_window():
    found = clock_crossings(3.0, 0.1) + [(27.3, "rise"), (27.4, "fall")]
    assert follows(found, end=26.0) == pytest.approx(0.1)
    message = "rising edges at 25.1000 and 27.3000 ns lie 2.2000 ns apart"
    with pytest.raises(clock_switch.BenchError, match=message):
        follows(found, end=28.0)


@pytest.mark.parametrize("found, clock, message", [
    ([(22.0, "rise"), (math.nan, "fall"), (25.0, "rise")], "A1", "time nan"),
    ([(22.0, "rise"), (22.0, "fall"), (25.0, "rise")], "A1", "does not follow"),
    ([(22.0, "rise"), (23.5, "rise")], "A1", "both rise"),
    ([(22.0, "rise"), (23.5, "fall"), (25.0, "rise")], "A2", "not 'A2'"),
])
def test_garbled_follow_check_fails(found, clock, message):
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        follows(found, clock)


@pytest.mark.parametrize("clock, moment, rise", [("A1", 0.0, 1.0), ("A1", 2.4, 1.0), ("A1", 2.6, 4.0),
                                                 ("A0", 24.2, 25.0), ("A0", 23.8, 23.0)])
def test_nearest_rise(clock, moment, rise):
    print(f"clock switch test: rise of {clock} nearest {moment} ns")
    assert clock_switch.nearest_rise_ns(clock, moment) == pytest.approx(rise)


@pytest.mark.parametrize("windows, index", [
    ([window(lag=0.2), window(phase=0.5625, lag=0.3)], 1),
    ([window(lag=0.3), window(phase=0.5625, lag=0.2)], 0),
    ([window(lag=0.25), window(edge="fall", lag=0.25)], 0),
])
def test_largest_lag_over_windows_in_both_orders(windows, index):
    print(f"clock switch test: windows {windows}")
    assert clock_switch.largest_lag(windows) == windows[index]


def test_largest_lag_of_no_window_fails():
    with pytest.raises(clock_switch.BenchError, match="no window"):
        clock_switch.largest_lag([])


# Crossings of a sampled waveform

def test_crossings_interpolate_between_samples():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.3, 0.9, 0.6, 0.2, 0.6]
    print(f"clock switch test: samples {list(zip(times, values))} across 0.6 V")
    found = clock_switch.crossings(times, values, 0.6)
    assert [sense for _, sense in found] == ["rise", "fall", "rise"]
    assert [moment for moment, _ in found] == pytest.approx([1.5, 3.0, 5.0])


def test_waveform_reads_in_ns():
    print(f"clock switch test: {CASES / 'waveform.txt'}")
    times, columns = clock_switch.read_waveform(CASES / "waveform.txt", ("x0", "x1"), 4)
    assert times == pytest.approx([0.0, 1.0, 2.0, 3.0])
    assert columns == {"x0": [0.0, 1.2, 0.0, 1.2], "x1": [1.2, 1.2, 0.0, 0.0]}


@pytest.mark.parametrize("case, samples, message", [
    ("waveform.txt", 5, "4 rows, ngspice counted 5 samples"),
    ("waveform.txt", 3, "4 rows, ngspice counted 3 samples"),
    ("waveform_garbled.txt", 4, ":3: cannot read"),
    ("waveform_nan.txt", 4, ":5: a value is not finite"),
    ("waveform_short_row.txt", 4, ":4: 2 values, the header names 3"),
    ("waveform_time_back.txt", 4, ":4: time goes back"),
    ("waveform_other_header.txt", 4, "the header is not time v(x0) v(x1)"),
    ("no_waveform.txt", 4, "ngspice wrote no waveform"),
])
def test_waveform_that_cannot_be_read_fails(case, samples, message):
    print(f"clock switch test: {case} with {samples} samples")
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        clock_switch.read_waveform(CASES / case, ("x0", "x1"), samples)


# Deck

def test_deck_runs_two_clocks_and_an_instance_for_each_phase():
    print("clock switch test: deck of the kit's mux2_1 at tt")
    deck = clock_switch.clock_switch_deck(TT, kit_mux()).text
    print(deck)
    lines = deck.splitlines()

    # Check clocks of 1 ns and 1.5 ns between 50% points, ramps of 0.0966 / 0.6 ns
    assert "Va0 a0 0 PULSE(0 1.2 0.9195n 0.161n 0.161n 0.839n 2n)" in lines
    assert "Va1 a1 0 PULSE(0 1.2 0.9195n 0.161n 0.161n 1.339n 3n)" in lines

    # Check the S of phase 5, rising at 15.0625 ns and falling at 33.0625 ns
    assert "Vs5 s5 0 PWL(0 0 14.982n 0 15.143n 1.2 32.982n 1.2 33.143n 0)" in lines
    assert "X5 x5 a0 a1 s5 vdd 0 sg13g2_mux2_1" in lines
    assert "Cload5 x5 0 0.0234p" in lines
    assert sum(line.startswith("Cload") for line in lines) == 16
    assert sum(line.startswith("X") for line in lines) == 16
    assert "set num_threads=1" in lines
    assert "tran 9.66e-13 49.3225e-9 0 9.66e-12" in lines
    assert f"wrdata waveform.txt {' '.join(f'v(x{index})' for index in range(16))}" in lines


@pytest.mark.parametrize("held, level", [("A0", "0"), ("A1", "1.2")])
def test_deck_holds_s(held, level):
    print(f"clock switch test: deck with S held on {held}")
    deck = clock_switch.clock_switch_deck(TT, kit_mux(), held=held).text
    assert f"Vs0 s0 0 DC {level}" in deck.splitlines()
    assert "PWL" not in deck


def test_deck_refuses_another_held_clock():
    with pytest.raises(clock_switch.BenchError, match="not 'A2'"):
        clock_switch.clock_switch_deck(TT, kit_mux(), held="A2")


def test_deck_includes_the_header_and_the_netlist():
    print(f"clock switch test: deck of CKMUX2_X1 from {SEQUENTIAL} under {HEADER}")
    subject = glitch.Subject("ckmux2", "CKMUX2_X1", SEQUENTIAL)
    lines = clock_switch.clock_switch_deck(TT, subject, header=HEADER).text.splitlines()
    assert lines[1:3] == [f".include {HEADER.resolve()}", f".include {SEQUENTIAL.resolve()}"]
    assert not any(line.startswith((".lib", ".temp")) for line in lines)
    assert "X0 a0 a1 s0 x0 vdd 0 CKMUX2_X1" in lines


def test_deck_without_a_header_brings_its_own_models():
    lines = clock_switch.clock_switch_deck(TT, kit_mux()).text.splitlines()
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert ".temp 25" in lines


# Made-up multiplexers against a hand calculation

# Both clocks rise together at the start of the common period. At 2 ns into it, A0 rises and A1 is
# low until 3 ns, so an S rise 2.0625 ns into the period leaves X a high pulse of 62.5 ps. At 3.9375 ns
# A1 is high until 4.5 ns and A0 low until 4 ns, so an S fall there leaves a low pulse of 62.5 ps. The
# 20 ps that S lags in SWITCH_LATE lengthens the first and shortens the second; the 20 ps that the
# clocks lag in SWITCH_EARLY does the opposite. No other phase comes within 150 ps.
@pytest.mark.parametrize("cell, level, edge, phase, other", [("SWITCH_LATE", "low", "fall", 3.9375, "high"),
                                                             ("SWITCH_EARLY", "high", "rise", 2.0625, "low")])
def test_narrowest_pulse_of_made_up_multiplexers(cell, level, edge, phase, other, tmp_path):
    result = measure(made_up(cell), tmp_path)
    best = clock_switch.narrowest(result)
    assert best.width_ns == pytest.approx(0.0425, abs=STEP_NS)
    assert (best.level, best.window.edge, best.window.phase_ns) == (level, edge, phase)
    assert min(getattr(window, f"{other}_ns") for window in result) == pytest.approx(0.0825, abs=STEP_NS)


# RUNT_ON_A0 swings X up to 30% of VDD from the low rail, or down to 80% of VDD from the high rail,
# at each S edge while X follows A0. Its runt is therefore 0.3 of VDD in a low stretch where A0 is low
# at the S edge and 0.2 of VDD in a high stretch where A0 is high. A0 is high in the first half of
# each 2 ns period, and every S edge lies a whole number of 2 ns periods plus its phase after the
# clocks start, so A0 is low at the S edges of the phases below and high at the others. The run
# takes 0.03 ns edges, which keep every clock edge 15 ps or more from the swing.
A0_LOW_PHASES = (1.3125, 1.6875, 3.1875, 3.5625, 3.9375, 5.0625, 5.4375, 5.8125)
RUNT_SLEW_NS = 0.03


def test_runts_of_a_made_up_multiplexer(tmp_path):
    subject = made_up("RUNT_ON_A0")
    print(f"clock switch test: {subject.cell} at tt with {RUNT_SLEW_NS} ns edges")
    result = clock_switch.measure(TT, subject, tmp_path / subject.cell, slew_ns=RUNT_SLEW_NS)
    assert len(result) == 32
    for item in result:
        low = item.phase_ns in A0_LOW_PHASES
        print(f"clock switch test: S {item.edge} at {item.phase_ns} ns, runt {item.runt_frac:.4f} in a "
              f"{item.runt_level} stretch, A0 {'low' if low else 'high'}")
        assert (item.runt_frac, item.runt_level) == ((pytest.approx(0.3, abs=1e-3), "low") if low else
                                                     (pytest.approx(0.2, abs=1e-3), "high"))
    largest = clock_switch.largest_runt(result)
    print(f"clock switch test: largest runt {clock_switch.describe_runt(largest)}")
    assert largest.runt_frac == pytest.approx(0.3, abs=1e-3)
    assert largest.runt_level == "low"
    assert largest.phase_ns in A0_LOW_PHASES


def test_output_that_never_moves_fails(tmp_path):
    with pytest.raises(clock_switch.BenchError, match="x0 at S rise: X does not cross half of VDD"):
        measure(made_up("STUCK_LOW"), tmp_path)


# NEVER_SWITCHES passes A0 on whole, with clean pulses of 1 ns, and must fail all the same
@pytest.mark.parametrize("cell, message", [
    ("NEVER_SWITCHES", "x0 at S rise: X does not follow A1, its last two rising edges at 23.0000 and 25.0000 ns "
                       "lie 2.0000 ns apart"),
    ("WRONG_CLOCK", "x0 at S rise: X does not follow A1, its last two rising edges at 23.0000 and 25.0000 ns"),
])
def test_output_on_the_wrong_clock_fails(cell, message, tmp_path):
    with pytest.raises(clock_switch.BenchError, match=re.escape(message)):
        measure(made_up(cell), tmp_path)


# A sequential hand-over joins phases and cuts none, so the narrowest pulse is the faster clock's
# phase of 1 ns and X shows no runt. SLOW_ENABLE takes the longest hand-over of the two.
@pytest.mark.parametrize("cell, lag", [("SEQUENTIAL_MUX", 0.0), ("SLOW_ENABLE", 0.0)])
def test_sequential_handover_passes(cell, lag, tmp_path):
    result = measure(made_up(cell, SEQUENTIAL), tmp_path)
    assert len(result) == 32
    assert clock_switch.narrowest(result).width_ns == pytest.approx(1.0, abs=STEP_NS)
    assert clock_switch.largest_runt(result).runt_frac == pytest.approx(0.0, abs=1e-3)
    assert clock_switch.largest_lag(result).lag_ns == pytest.approx(lag, abs=STEP_NS)


# The kit's mux2_1 against a hand calculation

# With S held, X repeats the selected clock, whose 50% points lie a half period apart. Every pulse
# then equals that half period, give or take the difference between X's rise and fall delay.
@pytest.mark.parametrize("held, half_period", [("A0", 1.0), ("A1", 1.5)])
def test_kit_mux_with_s_held_repeats_the_clock(held, half_period, tmp_path):
    result = measure(kit_mux(), tmp_path, held=held)
    best = clock_switch.narrowest(result)
    assert best.width_ns == pytest.approx(half_period, abs=MISMATCH_NS)
    for item in result:
        assert item.high_ns == pytest.approx(half_period, abs=MISMATCH_NS)
        assert item.low_ns == pytest.approx(half_period, abs=MISMATCH_NS)


# Runs that cannot give a figure

def test_missing_output_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no results file"):
        measure(made_up("SWITCH_LATE"), tmp_path, command=("true",))


def test_results_without_waveform_fail(tmp_path):
    command = ("sh", "-c", f"cp '{CASES / 'results_four_samples.txt'}' results.txt")
    with pytest.raises(clock_switch.BenchError, match="ngspice wrote no waveform"):
        measure(made_up("SWITCH_LATE"), tmp_path, command=command)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(NgspiceError, match="not found"):
        measure(made_up("SWITCH_LATE"), tmp_path, command=("no-such-ngspice", "-b"))


# Command line

def test_command_prints_both_cells(tmp_path, capsys):
    print("clock switch test: the command on SWITCH_LATE beside the kit's mux2_1 at tt")
    code = clock_switch.main(["--netlist", str(IDEAL), "--cell", "SWITCH_LATE", "--limits", str(LIMITS),
                              "--corner", "tt", "--work", str(tmp_path), "-j", "2"])
    captured = capsys.readouterr()
    print(captured.err + captured.out)
    assert code == 0
    figures = (line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    lines = {name: float(value) for name, value in figures}
    assert set(lines) == {f"{subject}_tt_{name}" for subject in ("ckmux2", "mux2_1")
                          for name in ("narrowest_high_ns", "narrowest_low_ns", "narrowest_pulse_ns",
                                       "narrowest_phase_ns", "largest_runt_frac", "largest_runt_phase_ns",
                                       "largest_lag_ns")}
    assert lines["ckmux2_tt_narrowest_pulse_ns"] == pytest.approx(0.0425, abs=STEP_NS)
    assert lines["ckmux2_tt_narrowest_low_ns"] == pytest.approx(0.0425, abs=STEP_NS)
    assert lines["ckmux2_tt_narrowest_high_ns"] == pytest.approx(0.0825, abs=STEP_NS)
    assert lines["ckmux2_tt_narrowest_phase_ns"] == 3.9375

    # Check the runt of SWITCH_LATE by hand. At the S rise 0.9375 ns into the common period, the
    # late S reaches 49% of VDD 36.4 ps into the fall of A0, whose 0.161 ns ramp has then taken
    # 0.226 of VDD off X, and X turns back to A1, which is high. The sharp bottom can fall between
    # two samples, which read short by up to one step of the ramp, 0.06 of VDD.
    assert lines["ckmux2_tt_largest_runt_phase_ns"] == 0.9375
    assert 0.226 - 0.06 <= lines["ckmux2_tt_largest_runt_frac"] <= 0.2261

    # Check that the kit's cell, which does not sequence the switch, leaves a runt
    assert lines["mux2_1_tt_narrowest_pulse_ns"] < 0.5
    assert lines["mux2_1_tt_largest_runt_frac"] > 0.1
    assert lines["mux2_1_tt_largest_runt_phase_ns"] in clock_switch.phases_ns()


@pytest.mark.parametrize("args, message", [
    (["--corner", "nocorner"], "unknown corner"),
    (["-j", "0"], "-j takes a count of one or more"),
    (["--signoff"], "--signoff takes its corner, netlist and folder from signoff, not from --netlist --cell "
                    "--limits --work"),
])
def test_command_that_cannot_run_fails(args, message, tmp_path, capsys):
    code = clock_switch.main(["--netlist", str(IDEAL), "--cell", "SWITCH_LATE", "--limits", str(LIMITS),
                              "--work", str(tmp_path), *args])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert re.search(message, err)


# Sign-off mode

def signoff_environment(folder, netlist=SEQUENTIAL, **changes):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(HEADER),
                   "SIGNOFF_NETLIST": str(netlist)}
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


def test_signoff_setting(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_SEED"]
    print(f"clock switch test: setting from {environment}")
    setting = clock_switch.signoff_setting(environment)
    corner = setting.corner
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt", "tt", 1.2, 25.0)
    assert (setting.folder, setting.header, setting.netlist) == (tmp_path, HEADER, SEQUENTIAL)


@pytest.mark.parametrize("name", clock_switch.SIGNOFF_VARIABLES)
@pytest.mark.parametrize("value, state", [(None, "is not set"), ("", "is empty"), ("  ", "is empty")])
def test_signoff_setting_without_a_variable_fails(name, value, state, tmp_path):
    print(f"clock switch test: {name} {state}")
    with pytest.raises(clock_switch.BenchError, match=f"^{name} {state}; signoff sets it"):
        clock_switch.signoff_setting(signoff_environment(tmp_path, **{name: value}))


@pytest.mark.parametrize("changes, error, message", [
    ({"SIGNOFF_VDD": "1.2V"}, clock_switch.BenchError, "SIGNOFF_VDD is '1.2V', not a number"),
    ({"SIGNOFF_VDD": "0"}, clock_switch.BenchError, "SIGNOFF_VDD is 0, not a supply above 0 V"),
    ({"SIGNOFF_VDD": "-1.2"}, clock_switch.BenchError, "SIGNOFF_VDD is -1.2, not a supply above 0 V"),
    ({"SIGNOFF_TEMP": "nan"}, clock_switch.BenchError, "SIGNOFF_TEMP is 'nan', not a number"),
    ({"SIGNOFF_TEMP": "hot"}, clock_switch.BenchError, "SIGNOFF_TEMP is 'hot', not a number"),
    ({"SIGNOFF_HEADER": "no_header.spice"}, clock_switch.BenchError,
     "SIGNOFF_HEADER no_header.spice: file not found"),
    ({"SIGNOFF_DIR": "no_folder"}, FolderError, "folder no_folder not found"),
    ({"SIGNOFF_NETLIST": "no_cells.spice"}, NetlistError, "no_cells.spice: netlist not found"),
    ({"SIGNOFF_NETLIST": str(IDEAL)}, NetlistError, "no .SUBCKT CKMUX2_X1"),
])
def test_signoff_setting_that_cannot_run_fails(changes, error, message, tmp_path):
    print(f"clock switch test: setting with {changes}")
    with pytest.raises(error, match=re.escape(message)):
        clock_switch.signoff_setting(signoff_environment(tmp_path, **changes))


def test_signoff_mode_prints_bare_figures(tmp_path, capsys, monkeypatch):
    with capsys.disabled():
        print("clock switch test: --signoff on the made-up CKMUX2_X1 at tt")
    (tmp_path / "header.spice").write_text("left in place\n")
    for name, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    code = clock_switch.main(["--signoff"])
    captured = capsys.readouterr()
    print(captured.err + captured.out)
    assert code == 0
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert list(lines) == ["narrowest_high_ns", "narrowest_low_ns", "narrowest_pulse_ns", "narrowest_phase_ns",
                           "largest_runt_frac", "largest_runt_phase_ns", "largest_lag_ns"]
    assert float(lines["narrowest_pulse_ns"]) == pytest.approx(1.0, abs=STEP_NS)
    assert float(lines["largest_runt_frac"]) == pytest.approx(0.0, abs=1e-3)

    # Check that the run kept to a folder of its own, on one thread
    assert (tmp_path / "header.spice").read_text() == "left in place\n"
    deck = (tmp_path / "clock_switch" / "deck.sp").read_text().splitlines()
    assert f".include {HEADER.resolve()}" in deck
    assert "set num_threads=1" in deck
    assert sum(line.startswith("X") for line in deck) == 16


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_signoff_mode_without_a_variable_fails_in_one_line(name, tmp_path, capsys, monkeypatch):
    with capsys.disabled():
        print(f"clock switch test: --signoff without {name}")
    for variable, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(variable, value)
    monkeypatch.delenv(name)
    code = clock_switch.main(["--signoff"])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert captured.out == ""
    assert captured.err == f"clock_switch: error: {name} is not set; signoff sets it when it runs the bench\n"


def test_signoff_mode_on_a_netlist_without_the_cell_fails(tmp_path, capsys, monkeypatch):
    for variable, value in signoff_environment(tmp_path, netlist=IDEAL).items():
        monkeypatch.setenv(variable, value)
    code = clock_switch.main(["--signoff"])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert err.count("\n") == 1
    assert "no .SUBCKT CKMUX2_X1" in err


def test_signoff_mode_takes_no_other_option(tmp_path, capsys):
    code = clock_switch.main(["--signoff", "--corner", "tt"])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "not from --corner" in err
