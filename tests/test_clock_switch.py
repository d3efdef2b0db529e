"""Tests of the running-clock bench"""

import math
import re
from pathlib import Path

import pytest

from glint_celem.benches import clock_switch, glitch
from glint_celem.corners import Corner
from glint_celem.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clock_switch"
IDEAL = CASES / "ideal_mux.spice"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
TT = Corner("tt", "tt", 1.2, 25.0, Path("lib/glint_celem_tt.lib"))

# X of the made-up multiplexers crosses half of VDD within 3 ps of S, which can fall anywhere
# between two samples of the run, so their pulses are known to one step of the run
STEP_NS = 0.00966

# The kit's mux2_1 delays the rise and the fall of X by different amounts, by a few tens of ps
MISMATCH_NS = 0.05


def made_up(cell):
    return glitch.Subject("ckmux2", cell, IDEAL)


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


def window(edge="rise", phase=0.1875, high=1.0, low=1.0, runt=0.0, level="low"):
    return clock_switch.Window(edge, phase, high, low, runt, level)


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


def test_windows_stay_apart_and_inside_the_run():
    last_rise = clock_switch.edge_ns("rise", clock_switch.phases_ns()[-1])
    first_fall = clock_switch.edge_ns("fall", clock_switch.phases_ns()[0])
    print(f"clock switch test: last S rise {last_rise} ns, first S fall {first_fall} ns")
    assert last_rise + clock_switch.WINDOW_NS < first_fall - clock_switch.WINDOW_NS
    assert clock_switch.edge_ns("rise", 0.0) - clock_switch.WINDOW_NS > clock_switch.CLOCK_START_NS
    assert clock_switch.stop_ns() > clock_switch.edge_ns("fall", 5.8125) + clock_switch.WINDOW_NS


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

    # Check the S of phase 5, rising at 9.0625 ns and falling at 21.0625 ns
    assert "Vs5 s5 0 PWL(0 0 8.982n 0 9.143n 1.2 20.982n 1.2 21.143n 0)" in lines
    assert "X5 x5 a0 a1 s5 vdd 0 sg13g2_mux2_1" in lines
    assert "Cload5 x5 0 0.0234p" in lines
    assert sum(line.startswith("Cload") for line in lines) == 16
    assert sum(line.startswith("X") for line in lines) == 16
    assert "set num_threads=1" in lines
    assert "tran 9.66e-13 27.8225e-9 0 9.66e-12" in lines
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
                                       "narrowest_phase_ns", "largest_runt_frac", "largest_runt_phase_ns")}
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
])
def test_command_that_cannot_run_fails(args, message, tmp_path, capsys):
    code = clock_switch.main(["--netlist", str(IDEAL), "--cell", "SWITCH_LATE", "--limits", str(LIMITS),
                              "--work", str(tmp_path), *args])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert re.search(message, err)
