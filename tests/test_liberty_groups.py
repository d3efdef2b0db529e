"""State-dependent groups, input energy, pulse width and leakage of the characteriser"""

import re
from dataclasses import replace
from pathlib import Path

import plain_mux
import pytest

from glint_celem import corners, ngspice, tech
from glint_celem.cells import c2, ckg, ckmux2
from glint_celem.characterise import CharacteriseError, cells, constraint, deck, liberty, measure, run

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
BUILD = ROOT / "build"


def tt():
    return corners.select(corners.read_corners(ROOT / corners.LIMITS), ["tt"])[0]


def near(value, expected, share):
    return abs(value - expected) <= share * abs(expected)


def table(delay, slew, energy=0.01, size=2):
    return tuple(tuple(measure.Point(delay, slew, energy, 0.004) for _ in range(size)) for _ in range(size))


def module_view(module, **changes):
    data = {key: getattr(module, key) for key in cells.DESCRIPTION_KEYS if hasattr(module, key)}
    data.update(changes)
    return cells.describe(module.NAME, ROOT / "cdl" / f"{module.NAME}.cdl", 20.0, data)


# Split rule

@pytest.mark.parametrize("field", ["delay", "slew"])
@pytest.mark.parametrize("other, split", [(1.0999, False), (1.1001, True), (0.9091, False), (0.9090, True)])
def test_split_rule_just_either_side_of_ten_percent(field, other, split):
    print(f"split rule: {field} 1.0 against {other}")
    base = table(1.0, 1.0)
    changed = table(other if field == "delay" else 1.0, other if field == "slew" else 1.0)
    assert measure.states_differ(base, changed) is split
    assert measure.states_differ(changed, base) is split


def test_split_rule_at_one_grid_point():
    print("split rule: one grid point of four 20% apart in transition")
    base = table(1.0, 1.0)
    rows = [list(row) for row in base]
    rows[1][0] = measure.Point(1.0, 1.2, 0.01, 0.004)
    assert measure.states_differ(base, tuple(tuple(row) for row in rows))


def test_split_rule_on_tables_of_different_size_fails():
    with pytest.raises(CharacteriseError, match="different sizes"):
        measure.states_differ(table(1.0, 1.0, size=2), table(1.0, 1.0, size=3))


# Default and state groups of an arc

def clock_states(first, second):
    """States of CKG_X1's CLK arc: one rise, and the fall with GATE high and after GATE fell, in order."""
    cell = module_view(ckg)
    arc = cell.arcs[0]
    high, fallen = arc.fall.side_states
    states = {arc.rise: [(arc.rise.side_states[0], table(0.20, 0.05))]}
    pairs = {"high": (high, first), "fallen": (fallen, second)}
    states[arc.fall] = [pairs[name] for name in ("high", "fallen")]
    return cell, arc, states


@pytest.mark.parametrize("order", ["high first", "fallen first"])
def test_default_group_keeps_the_slowest_state_by_delay_whole(order):
    print(f"groups: GATE high fall 0.10 ns with a 0.15 ns edge, GATE fallen 0.12 ns with a 0.10 ns edge, {order}")
    slow_edge = table(0.10, 0.15, 0.011)
    slow_delay = table(0.12, 0.10, 0.013)
    cell, arc, states = clock_states(slow_edge, slow_delay)
    if order == "fallen first":
        states[arc.fall].reverse()
    figures = run.arc_figures(cell, arc, states)

    # Take delay, transition and energy from the state that is slower by delay
    point = figures.fall[0][0]
    assert (point.delay, point.slew, point.energy) == (0.12, 0.10, 0.013)

    # Give each GATE level its own group, with the edges that it has
    groups = {item.when: item for item in figures.conditions}
    assert sorted(groups) == ["!GATE", "GATE"]
    assert groups["GATE"].sdf_cond == "GATE == 1'b1" and groups["!GATE"].sdf_cond == "GATE == 1'b0"
    assert groups["GATE"].fall[0][0].slew == 0.15 and groups["GATE"].rise[0][0].delay == 0.20
    assert groups["!GATE"].rise is None and groups["!GATE"].fall[0][0].delay == 0.12
    assert all(item.sense == "positive_unate" for item in figures.conditions)


def at_corners(cell, *arcs):
    """Figures of one cell with one arc at each named corner, tt first."""
    named = [corners.Corner(name, name, 1.2, 25.0, Path(f"{name}.lib")) for name in ("tt", "ss")]
    return [run.CellFigures(cell, corner, (), (arc,), {}, (), ()) for corner, arc in zip(named, arcs)]


def test_states_within_ten_percent_share_one_group():
    print("groups: the two CLK falls 5% apart keep the default group alone")
    cell, arc, states = clock_states(table(0.100, 0.100), table(0.105, 0.104))
    figures = run.arc_figures(cell, arc, states)
    assert figures.fall[0][0].delay == 0.105
    assert not run.groups_differ(figures)
    settled = run.settle_groups(at_corners(cell, figures, figures))
    assert [item.arcs[0].conditions for item in settled] == [(), ()]


@pytest.mark.parametrize("differing", ["tt", "ss"])
def test_groups_that_differ_at_one_corner_stand_at_both(differing):
    print(f"groups: the two CLK falls 20% apart at {differing} only, 5% apart at the other corner")
    cell, arc, apart = clock_states(table(0.100, 0.100), table(0.120, 0.100))
    close = run.arc_figures(cell, arc, clock_states(table(0.100, 0.100), table(0.105, 0.104))[2])
    apart = run.arc_figures(cell, arc, apart)
    order = (apart, close) if differing == "tt" else (close, apart)
    settled = run.settle_groups(at_corners(cell, *order))
    for item, figures in zip(settled, order):
        print(f"  {item.corner.name}: {' '.join(group.when for group in item.arcs[0].conditions)}")
        assert [group.when for group in item.arcs[0].conditions] == ["GATE", "!GATE"]
        assert item.arcs[0].conditions == figures.conditions


def test_corners_with_different_groups_stop():
    print("groups: a corner whose arc lacks a group cannot be settled against the other")
    cell, arc, states = clock_states(table(0.100, 0.100), table(0.120, 0.100))
    whole = run.arc_figures(cell, arc, states)
    cut = replace(whole, conditions=whole.conditions[:1])
    with pytest.raises(CharacteriseError, match="different arcs or groups"):
        run.settle_groups(at_corners(cell, whole, cut))


def test_select_groups_take_the_sense_of_their_state():
    print("groups: a plain multiplexer's S with A0 low and A1 high rising, with A0 high and A1 low falling")
    cell = module_view(plain_mux)
    arc = next(item for item in cell.arcs if item.pin == "S")
    states = {}
    for edge in arc.edges():
        states[edge] = []
        for state in edge.side_states:
            delay = 0.14 if state.levels()["A0"] == 0 else 0.09
            states[edge].append((state, table(delay, 0.05)))
    figures = run.arc_figures(cell, arc, states)
    groups = {item.when: item for item in figures.conditions}
    assert groups["!A0&A1"].sense == "positive_unate" and groups["A0&!A1"].sense == "negative_unate"
    assert groups["!A0&A1"].sdf_cond == "A0 == 1'b0 && A1 == 1'b1"
    assert figures.sense == "non_unate" and figures.rise[0][0].delay == 0.14


# Descriptions of input energy and pulse width

@pytest.mark.parametrize("entry, message", [
    ({"pin": "A0", "start": {"A0": 0, "A1": 0, "S": 1}}, "has no when condition"),
    ({"pin": "A0", "when": "A1 &", "start": {"A0": 0, "A1": 0, "S": 1}}, "cannot read the pin power condition"),
    ({"pin": "A0", "when": "!A0&S", "start": {"A0": 0, "A1": 0, "S": 1}}, "names A0 itself"),
    ({"pin": "A0", "when": "Q&S", "start": {"A0": 0, "A1": 0, "S": 1}}, "names Q, which is no pin here"),
    ({"pin": "A0", "when": "!S", "start": {"A0": 0, "A1": 0, "S": 1}}, "does not hold in its own state"),
    ({"pin": "A0", "when": "!A1&!S", "start": {"A0": 0, "A1": 0, "S": 0}}, "moves X by the function"),
    ({"pin": "A0", "when": "S", "start": {"A0": 0, "S": 1}}, "does not start every input"),
    ({"pin": "A0", "when": "S", "begin": {"A0": 0, "A1": 0, "S": 1}}, "unknown keys begin"),
    ({"pin": "C", "when": "S", "start": {"A0": 0, "A1": 0, "S": 1}}, "pin power of C, which is no input"),
])
def test_garbled_pin_power_stops(entry, message):
    print(f"descriptions: pin power {entry}")
    others = tuple(item for item in plain_mux.PIN_POWER if item["pin"] != "A0")
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        module_view(plain_mux, PIN_POWER=(entry, *others))


def test_overlapping_pin_power_conditions_stop():
    print("descriptions: A0 energy when S and when A1&S")
    entries = ({"pin": "A0", "when": "S", "start": {"A0": 0, "A1": 0, "S": 1}},
               {"pin": "A0", "when": "A1&S", "start": {"A0": 0, "A1": 1, "S": 1}})
    others = tuple(item for item in plain_mux.PIN_POWER if item["pin"] != "A0")
    with pytest.raises(CharacteriseError, match="both hold at"):
        module_view(plain_mux, PIN_POWER=(*entries, *others))


def test_pin_without_energy_stops():
    print("descriptions: S without an energy state")
    with pytest.raises(CharacteriseError, match="no pin power state for S"):
        module_view(plain_mux, PIN_POWER=tuple(item for item in plain_mux.PIN_POWER if item["pin"] != "S"))


@pytest.mark.parametrize("entry, message", [
    ({"pin": "CLK", "start": {"CLK": 0, "GATE": 1}, "after": 0}, "during the pulse as None"),
    ({"pin": "CLK", "start": {"CLK": 0, "GATE": 1}, "during": 2, "after": 0}, "as 2, not 0 or 1"),
    ({"pin": "CLK", "during": 1, "after": 0}, "has no start levels"),
    ({"pin": "CLK", "start": {"CLK": 0, "GATE": 1}, "during": 1, "after": 0, "width": 1}, "unknown keys width"),
    ({"pin": "GCLK", "start": {"CLK": 0, "GATE": 1}, "during": 1, "after": 0}, "pulse width of GCLK"),
])
def test_garbled_pulse_width_stops(entry, message):
    print(f"descriptions: pulse width {entry}")
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        module_view(ckg, PULSE_WIDTHS=(entry,))


def test_library_cells_give_every_input_its_energy():
    for name, module in cells.library_cells().items():
        view = module_view(module)
        print(f"descriptions: {name} energy states {[item.run_name for item in view.pin_powers]}")
        assert {item.pin for item in view.pin_powers} == set(view.inputs)


# Liberty text

def written(module, conditions=False, pulses=False, powers=False):
    view = module_view(module)
    rows = table(0.1, 0.05, size=7)
    arcs = []
    for arc in view.arcs:
        groups = ()
        if conditions:
            groups = (run.ConditionFigures("GATE", "GATE == 1'b1", "positive_unate", rows, rows),
                      run.ConditionFigures("!GATE", "GATE == 1'b0", "positive_unate", None, rows))
        arcs.append(run.ArcFigures(arc.pin, arc.sense, rows if arc.rise else None, rows if arc.fall else None,
                                   arc.timing_type, groups))
    constraints = tuple(run.ConstraintFigures(item.pin, item.related, item.timing_type, ((0.1,) * 4,) * 4,
                                              ((0.1,) * 4,) * 4) for item in view.constraints)
    pin_powers = tuple(run.PinPowerFigures(item.pin, item.when, (0.001,) * 7, (0.002,) * 7)
                       for item in view.pin_powers) if powers else ()
    pulse_widths = (run.PulseWidthFigures("CLK", (0.09, 0.3, 0.4, 0.6), (0.11, 0.4, 0.6, 0.8)),) if pulses else ()
    figures = run.CellFigures(view, tt(), tuple((when, 100.0) for when, _state in view.leakage), tuple(arcs),
                              {pin: (0.004, 0.005) for pin in view.inputs}, deck.SLEWS, deck.LOADS, constraints,
                              pin_powers, pulse_widths)
    return liberty.library_text(tt(), [figures])


def test_liberty_writes_state_groups_beside_the_default():
    print("liberty: CKG_X1 CLK arc with GATE and !GATE groups")
    text = written(ckg, conditions=True)
    output = text[text.index("    pin (GCLK) {"):text.index("    pin (CLK) {")]
    assert output.count("      timing () {") == 3 and output.count("      internal_power () {") == 3
    state = output[output.index("        sdf_cond : \"GATE == 1'b0\";"):]
    state = state[:state.index("\n      }\n")]
    assert '        when : "!GATE";' in state and "cell_fall" in state and "cell_rise" not in state
    assert "        timing_sense : positive_unate;\n        timing_type : combinational;\n        when" in output
    assert '        related_pin : "CLK";\n        when : "GATE";\n        rise_power' in output


def test_liberty_writes_input_energy_pulse_width_and_dont_use():
    print("liberty: CKG_X1 input energy and CLK pulse width, CKMUX2_X1 dont_use")
    text = written(ckg, pulses=True, powers=True)
    clock = text[text.index("    pin (CLK) {"):text.index("    pin (GATE) {")]
    assert "        timing_type : min_pulse_width;\n        rise_constraint (PULSE_WIDTH_4) {" in clock
    assert '          values ("0.09, 0.3, 0.4, 0.6");' in clock and '          values ("0.11, 0.4, 0.6, 0.8");' in clock
    assert '        when : "!GATE";\n        rise_power (PIN_POWER_7x1) {' in clock
    assert "  power_lut_template (PIN_POWER_7x1) {\n    variable_1 : input_transition_time;\n" in text
    assert "  lu_table_template (PULSE_WIDTH_4) {\n    variable_1 : constrained_pin_transition;\n" in text
    gate = text[text.index("    pin (GATE) {"):]
    assert gate.count("      internal_power () {") == 3
    assert "dont_use" not in text
    assert "    dont_use : true;\n" in written(ckmux2)
    assert "less the load's C*VDD^2" in text and "each input held high" in text


# Hand calculations through ngspice

def still_probe(when="!Y", name="STILL_PROBE"):
    data = {"INPUTS": ("A",), "OUTPUT": "Y", "ARCS": (), "PIN_STATES": {"A": {}},
            "LEAKAGE": (("!A", {"A": 0, "Y": 0}), ("A", {"A": 1, "Y": 0})),
            "PIN_POWER": ({"pin": "A", "when": when, "start": {"A": 0}},)}
    return cells.describe(name, CASES / "still_probe.spice", 1.0, data)


def check_still_probe(name, folder):
    figures, _summary = run.characterise([still_probe(name=name)], [tt()], folder, slews=(0.0186, 0.3294),
                                         loads=(0.001,), report=print)
    power = figures[0].pin_powers[0]
    for slew, rise, fall in zip((0.0186, 0.3294), power.rise, power.fall):
        print(f"input energy: slew {slew} ns, rise {rise * 1e3:.4f} fJ, fall {fall * 1e3:.4f} fJ against 14.4 and 0")
        assert near(rise, 0.0144, 0.01)
        assert abs(fall) < 0.01 * 0.0144


def test_input_energy_of_the_slow_still_probe(tmp_path):
    print("input energy: 10 fF charged from VDD through 0.25 mS while A is high, Y held low")
    check_still_probe("STILL_PROBE_SLOW", tmp_path)


@pytest.mark.xfail(strict=True, reason="listed miss: an inner node with a 10 ps time constant puts the energy "
                   "1.1% over C V^2 at the fastest slew, whose step is 1.86 ps; the 0.25 mS probe is within 0.1%")
def test_input_energy_of_the_fast_still_probe(tmp_path):
    print("input energy: 10 fF charged from VDD through 1 mS while A is high, Y held low")
    check_still_probe("STILL_PROBE", tmp_path)


def test_input_energy_in_a_state_its_condition_misses_stops(tmp_path):
    print("input energy: the condition Y while Y is held low")
    with pytest.raises(CharacteriseError, match="does not hold in the state run"):
        run.characterise([still_probe("Y")], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)


def test_input_energy_where_the_output_moves_stops(tmp_path):
    print("input energy: the switch probe, whose Y follows A")
    data = {"INPUTS": ("A",), "OUTPUT": "Y", "ARCS": (), "PIN_STATES": {"A": {}},
            "LEAKAGE": (("!A", {"A": 0, "Y": 0}), ("A", {"A": 1, "Y": 1})),
            "PIN_POWER": ({"pin": "A", "when": "!Y", "start": {"A": 0}},)}
    cell = cells.describe("SWITCH_PROBE", CASES / "switch_probe.spice", 1.0, data)
    with pytest.raises(CharacteriseError, match="does not keep it still"):
        run.characterise([cell], [tt()], tmp_path, slews=(0.0186,), loads=(0.001,), report=print)


def test_input_energy_takes_the_leakage_of_the_state_that_the_second_edge_leaves():
    print("input energy: 1 uW before the first edge, 2 uW between the edges, 3 uW after a second edge that "
          "moves a node, each over 1 ns")
    values = {"edge": 1e-9, "first_mid": 1.5e-9, "second": 2e-9, "second_mid": 2.5e-9, "stop": 3e-9,
              "first_charge": -1e-14, "second_charge": -2e-14}
    first, second = measure.pin_power_point(values, 1.2, 1e6, 2e6, "hand", 3e6)
    assert first == pytest.approx(0.012 - 0.0005 - 0.001)
    assert second == pytest.approx(0.024 - 0.001 - 0.0015)
    assert measure.pin_power_point(values, 1.2, 1e6, 2e6, "hand") == \
        pytest.approx((first, 0.024 - 0.001 - 0.0005))


def test_output_that_moves_is_not_still():
    values = {"out_start": 0.0, "out_low": 0.0, "out_high": 0.121}
    with pytest.raises(CharacteriseError, match="does not keep it still"):
        measure.still_level(values, 1.2, "probe")
    assert measure.still_level(dict(values, out_high=0.119), 1.2, "probe") == 0


def rc_filter():
    data = {"INPUTS": ("A",), "OUTPUT": "Y", "ARCS": (), "PIN_STATES": {"A": {}},
            "LEAKAGE": (("!A", {"A": 0, "Y": 0}), ("A", {"A": 1, "Y": 1})),
            "PULSE_WIDTHS": ({"pin": "A", "start": {"A": 0}, "during": 1, "after": 0},)}
    return cells.describe("RC_FILTER", CASES / "rc_filter.spice", 1.0, data)


def test_pulse_width_of_a_low_pass(tmp_path):
    print("pulse width: 100 ps low pass at slew 18.6 ps, against 244.6 ps by hand")
    cell = rc_filter()
    source = constraint.pulse_deck(cell, cell.pulse_widths[0], tt(), (0.0186,))
    values = ngspice.run_deck(tmp_path / "search", source)[source.points[0]]
    width, resolution = constraint.pulse_point(values, 0.0186, "low pass")
    print(f"pulse width: {width * 1e3:.2f} ps, bisection step {resolution * 1e3:.3f} ps")
    assert near(width, 0.2446, 0.005)

    # Run one trial 1% wider and one 30% narrower
    trials = constraint.pulse_deck(cell, cell.pulse_widths[0], tt(), (0.0186,),
                                   widths=(width * 1.01e-9, width * 0.7e-9))
    results = ngspice.run_deck(tmp_path / "trials", trials)
    passes = [results[point]["passes"] for point in trials.points]
    print(f"pulse width: trials pass {passes}")
    assert passes == [1, 0]


def test_pulse_wider_than_the_window_fails():
    values = {"good": 1e-9, "bad": 0.9e-9, "good_passes": 0, "bad_passes": 0, "steps": 12}
    with pytest.raises(CharacteriseError, match="boundary lies outside the window"):
        constraint.pulse_point(values, 0.0186, "pulse")


def test_leakage_counts_the_power_that_a_high_input_feeds(tmp_path):
    print("leakage: 1.2 MOhm across the supply and 1.2 MOhm from A to VSS")
    arc = {"pin": "A", "sense": "positive_unate", "rise": ({"start": {"A": 0}},), "fall": ({"start": {"A": 1}},)}
    data = {"INPUTS": ("A",), "OUTPUT": "Y", "FUNCTION": "A", "ARCS": (arc,),
            "LEAKAGE": (("!A", {"A": 0, "Y": 0}), ("A", {"A": 1, "Y": 1}))}
    cell = cells.describe("GATE_PROBE", CASES / "gate_probe.spice", 1.0, data)
    results = ngspice.run_deck(tmp_path / "leakage", deck.leakage_deck(cell, tt()))
    for index, (when, state) in enumerate(cell.leakage, 1):
        power = measure.leakage_power(results[str(index)], dict(state), "Y", 1.2, when)
        expected = 1.2e6 * (1 + dict(state)["A"])
        print(f"leakage: {when} total {power.total:.6g} pW, VDD {power.supply:.6g} pW, by hand {expected:.6g} pW")
        assert near(power.total, expected, 0.001) and near(power.supply, 1.2e6, 0.001)


def test_leakage_of_one_state_against_an_operating_point_by_hand(tmp_path):
    print("leakage: C2_X1 with A and B high at tt, against a plain operating point")
    cell = module_view(c2)
    cell = cells.CellView(**{**cell.__dict__, "netlist": BUILD / "extracted" / "C2_X1.spice"})
    index = [when for when, _state in cell.leakage].index("A&B") + 1
    results = ngspice.run_deck(tmp_path / "leakage", deck.leakage_deck(cell, tt()))
    found = measure.leakage_power(results[str(index)], {"A": 1, "B": 1, "Y": 1}, "Y", 1.2, "A&B")

    # Solve the one state by itself and add V times I of every source
    folder = tmp_path / "by_hand"
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join([
        "* C2_X1 with A and B high",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {cell.netlist.resolve()}",
        ".temp 25",
        "Vdd VDD 0 1.2", "Vss VSS 0 0", "Va A 0 1.2", "Vb B 0 1.2",
        f"X1 {' '.join(cell.ports)} C2_X1",
        ".control", "set num_threads=1", "op",
        "print i(Vdd) i(Va) i(Vb) v(Y)", ".endc", ".end", ""]))
    (folder / ".spiceinit").write_text(tech.kit_path("libs.tech", "ngspice", ".spiceinit").read_text())
    import subprocess
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice.environment(),
                            capture_output=True, text=True, timeout=300).stdout
    currents = {name: float(value) for name, value in re.findall(r"^i\((\w+)\) = (\S+)$", output, re.MULTILINE)}
    assert set(currents) == {"vdd", "va", "vb"}, output[-2000:]
    total = -1.2 * sum(currents.values()) * 1e12
    supply = -1.2 * currents["vdd"] * 1e12
    print(f"leakage: characteriser {found.total:.2f} pW, by hand {total:.2f} pW, of which VDD {supply:.2f} pW")
    assert near(found.total, total, 0.001)
    assert total > supply
