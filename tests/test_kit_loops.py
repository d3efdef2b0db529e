"""Tests of the kit-gate loops: plans, logic, Liberty sums and the bench"""

import dataclasses
import os
import types
from itertools import product
from pathlib import Path

import pytest

from glint_celem import kit_comparison as kc
from glint_celem import loop_liberty, tech
from glint_celem.benches import kit_loop
from glint_celem.benches.kit_loop import Gate, Loop
from glint_celem.cells import c2, c2r
from glint_celem.corners import Corner
from glint_celem.liberty import LibertyError, boolean, cell_group, related_pins, table_at, text
from glint_celem.netlist import PinReader, read_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_comparison"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
REFERENCE = CASES / "c3_reference.spice"
TT = Corner("tt", "tt", 1.2, 25.0, Path("lib/glint_celem_tt.lib"))
SLEW_NS, LOAD_PF = 0.0966, 0.0234
LOOP_CELLS = sorted({gate.cell for loop in kit_loop.LOOPS for gate in loop.gates})

# C3_X1 is not in this library yet, so its tests take this statetable and a stand-in module
C3_STATETABLE = {
    "inputs": "A B C",
    "node": "IQ",
    "rows": ("L L L : - : L", "H H H : - : H", "L - H : - : N", "H - L : - : N", "L H - : - : N",
             "H L - : - : N"),
}
C3_HELD = tuple((a, b, c, y) for a in (0, 1) for b in (0, 1) for c in (0, 1) for y in (0, 1)
                if (a, b, c) not in ((0, 0, 0), (1, 1, 1)) or y == a)
C3_LEAKAGE = tuple((f"A={a} B={b} C={c} Y={y}", {"A": a, "B": b, "C": c, "Y": y}) for a, b, c, y in C3_HELD)
C3_MODULE = types.SimpleNamespace(
    NAME="C3_X1", TITLE="three-input Muller C-element", OUTPUT="Y", INPUTS=("A", "B", "C"),
    STATETABLE=C3_STATETABLE, LEAKAGE=C3_LEAKAGE,
    KIT={"loop": ("sg13g2_nand3_1", "sg13g2_or3_1", "sg13g2_nand2_1", "sg13g2_nand2_1"),
         "arcs": (("A", "A=0 B=1 C=1 Y=0", "A=1 B=0 C=0 Y=1"),)},
)
C3_TRANSITIONS = (("A", {"A": 0, "B": 1, "C": 1, "Y": 0}), ("A", {"A": 1, "B": 0, "C": 0, "Y": 1}))
C2_TRANSITIONS = (("A", {"A": 0, "B": 1, "Y": 0}), ("A", {"A": 1, "B": 0, "Y": 1}))
RESET_TRANSITIONS = (("A", {"A": 0, "B": 1, "RN": 1, "Y": 0}), ("A", {"A": 1, "B": 0, "RN": 1, "Y": 1}),
                     ("RN", {"A": 1, "B": 1, "RN": 1, "Y": 1}))


def rewired(loop, name, pin, net):
    """A copy of the loop with one gate pin moved to another net."""
    gates = tuple(Gate(gate.name, gate.cell, tuple((found, net if (gate.name, found) == (name, pin) else old)
                                                   for found, old in gate.nets))
                  for gate in loop.gates)
    return Loop(loop.inputs, gates)


@pytest.fixture(scope="module")
def pins():
    return kit_loop.kit_pins(tech.stdcell_path("spice"), LOOP_CELLS)


@pytest.fixture(scope="module")
def model():
    """The kit's Liberty at tt with the logic and input capacitances of every loop cell."""
    path = kc.kit_liberty_path(TT)
    library, scale = kc.open_liberty(path, TT, LOOP_CELLS)
    return kc.KitModel(library, scale, path, loop_liberty.kit_cells(library, scale, path, LOOP_CELLS))


def levels_of(step):
    return dict(step.levels)


# ---------------------------------------------------------------- plans

def test_c2_plan_keeps_the_edge_times():
    plan = kit_loop.edge_plan(c2.STATETABLE, "Y", C2_TRANSITIONS)
    print(f"C2 plan: {plan}")
    assert plan.initial == (("a", 0), ("b", 0)) and plan.output == 0
    assert [(levels_of(step), step.output, step.edge) for step in plan.steps] == [
        ({"a": 0, "b": 1}, 0, None), ({"a": 1, "b": 1}, 1, "a"), ({"a": 1, "b": 0}, 1, None),
        ({"a": 0, "b": 0}, 0, "a")]
    assert plan.times() == (1.0, 5.0, 9.0, 13.0, 17.0)
    assert [place for place, _step, _before in plan.measured()] == [1, 3]


def test_reset_plan_clears_and_returns_to_the_start():
    plan = kit_loop.edge_plan(c2r.STATETABLE, "Y", RESET_TRANSITIONS)
    steps = [(levels_of(step), step.output, step.edge) for step in plan.steps]
    print(f"reset plan: {steps}")
    assert steps[4:] == [({"a": 1, "b": 1, "rn": 1}, 1, None), ({"a": 1, "b": 1, "rn": 0}, 0, "rn"),
                         ({"a": 0, "b": 0, "rn": 0}, 0, None)]
    assert plan.initial == (("a", 0), ("b", 0), ("rn", 0))
    assert [(step.edge, before[1], step.output) for _place, step, before in plan.measured()] == \
        [("a", 0, 1), ("a", 1, 0), ("rn", 1, 0)]


def test_c3_plan_moves_two_inputs_at_once():
    plan = kit_loop.edge_plan(C3_STATETABLE, "Y", C3_TRANSITIONS)
    print(f"C3 plan: {[levels_of(step) for step in plan.steps]}")
    assert levels_of(plan.steps[0]) == {"a": 0, "b": 1, "c": 1} and len(plan.steps) == 4


def test_plan_goes_through_the_forcing_state_where_it_must():
    # After A rises with B high, A falling alone would leave Y high, so the plan clears Y with both
    # inputs low before it raises B again
    plan = kit_loop.edge_plan(c2.STATETABLE, "Y", (("A", {"A": 0, "B": 1, "Y": 0}),
                                                    ("A", {"A": 0, "B": 1, "Y": 0})))
    steps = [(levels_of(step), step.output, step.edge) for step in plan.steps]
    print(f"plan through the forcing state: {steps}")
    assert steps == [({"a": 0, "b": 1}, 0, None), ({"a": 1, "b": 1}, 1, "a"), ({"a": 0, "b": 0}, 0, None),
                     ({"a": 0, "b": 1}, 0, None), ({"a": 1, "b": 1}, 1, "a"), ({"a": 0, "b": 0}, 0, None)]


@pytest.mark.parametrize("transitions, message", [
    ((("A", {"A": 0, "B": 0, "Y": 1}),), "Y=1 does not hold at A=0 B=0"),
    ((("A", {"A": 0, "B": 0, "Y": 0}),), "Y holds when A switches from A=0 B=0 Y=0"),
    ((("A", {"A": 0, "Y": 0}),), "the levels A=0 Y=0 are not those of A B and Y"),
    ((("A", {"A": 0, "B": 1, "C": 1, "Y": 0}),), "not those of A B and Y"),
    ((("RN", {"A": 0, "B": 1, "Y": 0}),), "RN is not an input of the statetable"),
    ((), "the plan has no edge"),
])
def test_plan_that_does_not_fit_fails(transitions, message):
    print(f"plan of {transitions}")
    with pytest.raises(kit_loop.BenchError, match=message):
        kit_loop.edge_plan(c2.STATETABLE, "Y", transitions)


def test_move_that_races_fails():
    # A falling first clears Y and B rising first sets it, so the step has two outcomes
    with pytest.raises(kit_loop.BenchError, match="ends with IQ at either level"):
        kit_loop.move(c2.STATETABLE, {"A": 1, "B": 0}, {"A": 0, "B": 1}, 1)
    assert kit_loop.move(c2.STATETABLE, {"A": 0, "B": 0}, {"A": 1, "B": 1}, 0) == 1


def test_level_that_does_not_force_fails():
    holding = dict(c2.STATETABLE, rows=("L L : - : L", "H H : - : N", "L H : - : N", "H L : - : N"))
    assert kit_loop.forcing(holding, 0) == {"A": 0, "B": 0}
    with pytest.raises(kit_loop.BenchError, match="A=1 B=1 does not force IQ to 1"):
        kit_loop.forcing(holding, 1)


def test_statetable_gap_fails():
    gap = dict(c2.STATETABLE, rows=("L L : - : L", "H H : - : H", "L H : - : N"))
    with pytest.raises(kit_loop.BenchError, match="statetable gives 0 next states for A=1 B=0"):
        kit_loop.settle(gap, {"A": 1, "B": 0}, 0)


@pytest.mark.parametrize("statetable, count, steps", [
    (c2.STATETABLE, 6, 29), (c2r.STATETABLE, 10, 100), (C3_STATETABLE, 14, 152)])
def test_function_plan_switches_each_input_from_every_held_state(statetable, count, steps):
    inputs = statetable["inputs"].split()
    held = {(combination, level) for combination in product((0, 1), repeat=len(inputs)) for level in (0, 1)
            if kit_loop.settle(statetable, dict(zip(inputs, combination)), level) == level}
    plan = kit_loop.function_plan(statetable)

    # Follow the plan one input at a time, with the statetable's level after each step
    levels, output = tuple(level for _net, level in plan.initial), plan.output
    switched = set()
    for step in plan.steps:
        following = tuple(level for _net, level in step.levels)
        changed = [place for place in range(len(inputs)) if following[place] != levels[place]]
        assert len(changed) == 1, step
        assert step.output == kit_loop.settle(statetable, dict(zip(inputs, following)), output)
        switched.add(((levels, output), inputs[changed[0]]))
        levels, output = following, step.output
    print(f"{statetable['inputs']}: {len(held)} held states, {len(plan.steps)} steps")
    assert len(held) == count and len(plan.steps) == steps
    assert {(state, pin) for state in held for pin in inputs} <= switched


# ---------------------------------------------------------------- loop logic from the kit's Liberty

@pytest.mark.parametrize("loop, statetable", [
    (kit_loop.C2_LOOP, c2.STATETABLE), (kit_loop.RESET_LOOP, c2r.STATETABLE), (kit_loop.C3_LOOP, C3_STATETABLE)])
def test_loops_follow_their_statetables(model, loop, statetable):
    loop_liberty.check_pins(loop, model.cells, model.path)
    count = loop_liberty.check_function(loop, model.cells, statetable)
    print(f"{' '.join(loop.cells)}: {count} states")
    assert count == 2 * 2 ** len(loop.inputs)


@pytest.mark.parametrize("loop, statetable, message", [
    (rewired(kit_loop.C2_LOOP, "o21ai", "B1", "a"), c2.STATETABLE,
     "the loop gives y=0 at A=0 B=1 with y=1 before, the statetable 1"),
    (rewired(kit_loop.RESET_LOOP, "a21oi", "B1", "rn"), c2r.STATETABLE,
     "the loop gives y=1 at A=0 B=1 RN=0 with y=1 before, the statetable 0"),
    (rewired(kit_loop.C3_LOOP, "nand_any", "B", "a"), C3_STATETABLE,
     "the loop gives y=0 at A=0 B=0 C=1 with y=1 before, the statetable 1"),
    (rewired(kit_loop.C3_LOOP, "nand3", "C", "b"), C3_STATETABLE,
     "the loop gives y=1 at A=1 B=1 C=0 with y=0 before, the statetable 0"),
])
def test_miswired_loops_fail(model, loop, statetable, message):
    print(f"miswired {' '.join(loop.cells)}: expecting {message}")
    with pytest.raises(loop_liberty.LoopError, match=message):
        loop_liberty.check_function(loop, model.cells, statetable)


def test_statetable_of_other_inputs_fails(model):
    with pytest.raises(loop_liberty.LoopError, match="the statetable reads A B RN, the loop A B"):
        loop_liberty.check_function(kit_loop.C2_LOOP, model.cells, c2r.STATETABLE)


def test_loop_that_rings_fails(model):
    ring = Loop(("A",), (Gate("nand_ring", kit_loop.NAND2, (("A", "a"), ("B", "y"), ("Y", "y"))),))
    with pytest.raises(loop_liberty.LoopError, match="the loop does not settle at a=1 with y=0"):
        loop_liberty.settle(ring, model.cells, {"a": 1}, 0)


def test_gate_on_pins_its_cell_lacks_fails(model):
    wrong = Loop(("A", "B"), (Gate("nand_y", kit_loop.NAND2, (("A", "a"), ("C", "b"), ("Y", "y"))),))
    with pytest.raises(loop_liberty.LoopError, match="gives sg13g2_nand2_1 the pins A B Y, the loop connects A C Y"):
        loop_liberty.check_pins(wrong, model.cells, model.path)


def test_kit_cell_without_a_function_fails():
    library, scale = kc.open_liberty(CASES / "gates_tt.lib", TT, ["CASE_NO_FUNCTION"])
    with pytest.raises(LibertyError, match="cell CASE_NO_FUNCTION has no single output pin with a function"):
        loop_liberty.kit_cells(library, scale, CASES / "gates_tt.lib", ["CASE_NO_FUNCTION"])


@pytest.mark.parametrize("cell", sorted(kc.LOOP_TEXT))
def test_page_functions_are_the_kit_cells(model, cell):
    # Each function on the page, read as a Liberty expression, must give the kit cell's output. The
    # cells that are not in this library yet take the loop that their KIT will name.
    loops = {"C3_X1": kit_loop.C3_LOOP, "C2R_X2": kit_loop.RESET_LOOP}
    loops.update({item.cell: item.loop for item in kc.LOOPED})
    loop = loops[cell]
    looped = types.SimpleNamespace(loop=loop, output="Y")
    for gate in loop.gates:
        written = kc.LOOP_TEXT[cell]["functions"][gate.name]
        left, right = (part.strip() for part in written.split("="))
        evaluate, names = boolean(right)
        kit = model.cells[gate.cell]
        assert left == kc.net_name(looped, gate.output[1])
        shown = {pin: kc.net_name(looped, net) for pin, net in gate.inputs}
        assert names == set(shown.values()), written
        for number in range(2 ** len(shown)):
            levels = {pin: number >> place & 1 for place, pin in enumerate(shown)}
            assert evaluate({shown[pin]: level for pin, level in levels.items()}) == kit.evaluate(levels), written
        print(f"{cell} {gate.name}: {written} matches {gate.cell}")


# ---------------------------------------------------------------- sums over Liberty by hand

def test_path_through_two_case_inverters_by_hand():
    library, scale = kc.open_liberty(CASES / "gates_tt.lib", TT, ["CASE_INV"])
    cells = loop_liberty.kit_cells(library, scale, CASES / "gates_tt.lib", ["CASE_INV"])
    chain = Loop(("A",), (Gate("first", "CASE_INV", (("A", "a"), ("Y", "mid"))),
                          Gate("second", "CASE_INV", (("A", "mid"), ("Y", "y")))))
    found = loop_liberty.propagate(chain, cells, library, scale, CASES / "gates_tt.lib", {"a": 0, "y": 0}, "a",
                                   SLEW_NS, LOAD_PF, 1.2)

    # mid falls at slew 0.0966 (the second row) and a load of 0.002 pF, the share 0.001 / 0.0224 of
    # the way from 0.001 to 0.0234 pF; y rises at mid's slew, the share s of the way from 0.0186 ns
    share = 0.001 / 0.0224
    mid_delay = 0.035 + 0.1 * share
    mid_slew = 0.032 + 0.1 * share
    s = (mid_slew - 0.0186) / 0.078
    y_delay = 0.12 + 0.02 * s
    supply = (0.0035 + 0.001 * share) * 1000 + (0.002 + 0.002 * s) * 1000 + 0.0234 * 1.2 ** 2 * 1000
    print(f"by hand: mid {mid_delay:.6f} ns, y {mid_delay + y_delay:.6f} ns, supply {supply:.4f} fJ")
    assert [(switch.net, switch.edge) for switch in found.switches] == [("a", "rise"), ("mid", "fall"), ("y", "rise")]
    assert found.switches[1].time_ns == pytest.approx(mid_delay, rel=1e-9)
    assert found.output().time_ns == pytest.approx(mid_delay + y_delay, rel=1e-9)
    assert found.supply_fj == pytest.approx(supply, rel=1e-9)
    assert loop_liberty.leakage_pw(chain, cells, scale, CASES / "gates_tt.lib", {"a": 0}, 0) == 30.0


def test_path_where_y_holds_has_no_output(model):
    found = kc.loop_liberty.propagate(kit_loop.C2_LOOP, model.cells, model.library, model.scale, model.path,
                                      {"a": 0, "b": 0, "y": 0}, "a", SLEW_NS, LOAD_PF, 1.2)
    with pytest.raises(loop_liberty.LoopError, match="y switches 0 times after a rises"):
        found.output()


def test_loop_that_does_not_hold_its_state_fails_a_path(model):
    with pytest.raises(loop_liberty.LoopError, match="does not hold y=1 at a=0 b=0"):
        loop_liberty.propagate(kit_loop.C2_LOOP, model.cells, model.library, model.scale, model.path,
                               {"a": 0, "b": 0, "y": 1}, "a", SLEW_NS, LOAD_PF, 1.2)


def kit_entry(model, cell, output, related, table_name, slew, load, when=None):
    """One table entry of a kit cell, from the timing or internal_power group of that when."""
    group = cell_group(model.library, cell, model.path)
    pin = [item for item in group.get_groups("pin") if text(item.args[0]) == output][0]
    kind = "internal_power" if table_name.endswith("power") else "timing"
    groups = [item for item in pin.get_groups(kind) if related in related_pins(item)
              and (text(item["when"]) if "when" in item else None) == when]
    assert len(groups) == 1
    return table_at(model.library, groups[0].get_groups(table_name)[0], model.scale, model.path, cell, slew, load,
                    between=True)


def test_reset_clear_is_the_inverter_then_the_a21oi(model):
    # RN falls: inv_1 raises reset into a21oi_1 B1, then a21oi_1 pulls Y low with n1 and n2 low,
    # so its B1 group for !A1 & !A2 applies, and Y carries the bench load and o21ai_1's B1
    b1 = model.cells[kit_loop.A21OI].capacitance_pf["B1"]
    feedback = model.cells[kit_loop.O21AI].capacitance_pf["B1"]
    inverter = kit_entry(model, kit_loop.INV, "Y", "A", "cell_rise", SLEW_NS, b1)
    slew = kit_entry(model, kit_loop.INV, "Y", "A", "rise_transition", SLEW_NS, b1)
    clear = kit_entry(model, kit_loop.A21OI, "Y", "B1", "cell_fall", slew, LOAD_PF + feedback, "(!A1 * !A2)")
    default = kit_entry(model, kit_loop.A21OI, "Y", "B1", "cell_fall", slew, LOAD_PF + feedback)
    found = loop_liberty.propagate(kit_loop.RESET_LOOP, model.cells, model.library, model.scale, model.path,
                                   {"a": 1, "b": 1, "rn": 1, "y": 1}, "rn", SLEW_NS, LOAD_PF, 1.2)
    print(f"inv_1 {inverter:.4f} ns at {b1 * 1000:.2f} fF, a21oi_1 B1 {clear:.4f} ns (default group "
          f"{default:.4f} ns), path {found.output().time_ns:.4f} ns")
    assert clear != pytest.approx(default, rel=1e-3)
    assert found.output().time_ns == pytest.approx(inverter + clear, rel=1e-9)
    assert [switch.net for switch in found.switches] == ["rn", "reset", "y", "n2"]


@pytest.mark.parametrize("delay, own, opposite, sign", [
    (0.2708, 0.2711, 0.2875, 1),    # the reset loop's A rise, nearer its own sum
    (0.2970, 0.2711, 0.2875, -1),   # its fall read as the rise, nearer the opposite sum
    (0.20, 0.30, 0.10, 0),          # halfway between
])
def test_swap_margin_each_way(delay, own, opposite, sign):
    margin = kc.swap_margin(delay, own, opposite)
    print(f"{delay} between {own} and {opposite}: margin {margin:+.4f}")
    assert (margin > 1e-12) - (margin < -1e-12) == sign


# ---------------------------------------------------------------- the comparison on stand-in benches

def stand_in_benches(factors):
    """A run_benches that gives the Liberty sums back as bench figures, times a factor where named."""
    def run_benches(corner, work, spice, pins, runs, workers=None):
        path = kc.kit_liberty_path(corner)
        library, scale = kc.open_liberty(path, corner, LOOP_CELLS)
        model = kc.KitModel(library, scale, path, loop_liberty.kit_cells(library, scale, path, LOOP_CELLS))
        load_energy = LOAD_PF * corner.vdd ** 2 * 1000.0
        results = {}
        for run in runs:
            name = run.looped.cell
            edges = []
            for transition in run.looped.transitions():
                found = kc.liberty_path(run.looped, model, corner, kc.loop_nets(run.looped, transition.levels()),
                                        transition.pin)
                delay = found.output().time_ns * factors.get((name, transition.pin, found.output().edge), 1.0)
                edges.append(kit_loop.Edge(transition.pin.lower(), transition.edge, found.output().edge, delay,
                                           found.supply_fj))
            if factors.get((name, "swap")):
                edges[0], edges[1] = (dataclasses.replace(edges[0], delay_ns=edges[1].delay_ns),
                                      dataclasses.replace(edges[1], delay_ns=edges[0].delay_ns))
            summed = loop_liberty.plan_supply_fj(run.looped.loop, model.cells, library, scale, path, run.plan,
                                                 SLEW_NS, LOAD_PF, corner.vdd)
            levels = [run.plan.output, *(step.output for step in run.plan.steps)]
            rises = sum(1 for first, second in zip(levels, levels[1:]) if second > first)
            whole = (summed - rises * load_energy) * factors.get((name, "energy"), 1.0)
            results[f"{name}_loop_function"] = len(run.function.steps)
            results[f"{name}_loop_edges"] = kit_loop.Edges(tuple(edges), whole + rises * load_energy)
            results[f"{name}_loop_leakage"] = [
                loop_liberty.leakage_pw(run.looped.loop, model.cells, scale, path, dict(state.levels), state.output)
                * factors.get((name, "leakage"), 1.0) for state in run.states]
        nand2 = kc.nand2_delays(library, scale, path)
        results["nand2_edges"] = kit_loop.Edges((kit_loop.Edge("a", "rise", "fall", nand2.fall_ns, 0.0),
                                                 kit_loop.Edge("a", "fall", "rise", nand2.rise_ns, 0.0)), 0.0)
        results["capacitor_edges"] = kit_loop.Edges((kit_loop.Edge("a", "rise", "rise", 0.1, load_energy),
                                                     kit_loop.Edge("a", "fall", "fall", 0.1, 0.0)), load_energy)
        results["resistor_leakage"] = [corner.vdd ** 2 / kit_loop.RESISTOR_OHMS * 1e12]
        return results
    return run_benches


def compare_reset(monkeypatch, tmp_path, factors):
    monkeypatch.setattr(kc, "run_benches", stand_in_benches(factors))
    return kc.compare(LIMITS, tmp_path, ["tt"], {"tt": ROOT / "lib" / "glint_celem_tt.lib"}, ["C2R_X1"])


def test_reset_comparison_on_stand_in_benches(monkeypatch, tmp_path):
    comparison = compare_reset(monkeypatch, tmp_path, {})
    result = comparison.loops[0]
    print(f"C2R_X1 against its loop: {result.ours} and {result.kit}")
    assert result.kit.area_um2 == pytest.approx(7.2576 + 9.072 + 9.072 + 5.4432)
    rn = result.kit.arcs[1]
    assert rn.rise_ns is None and rn.fall_ns == pytest.approx(result.checks[2].reference)
    assert result.ours.arcs[1].rise_ns is None and result.ours.arcs[1].fall_ns == pytest.approx(0.152362)
    assert all(check.ok and check.difference == pytest.approx(0.0, abs=1e-9) for check in result.checks)
    page = kc.build_page(comparison)
    assert "| RN to Y fall delay (ns) | 0.1524 |" in page and "RN to Y rise delay" not in page
    assert "| C2R_X1 and the kit loop | RN to Y | RN falls | Y falls | A=1, B=1, RN=1, Y=1 |" in page


@pytest.mark.parametrize("factors, message", [
    # Twice the RN delay lies nearer the sum of RN's rise than of its fall
    ({("C2R_X1", "RN", "fall"): 2.0}, "lies nearer the Liberty sum of Y's opposite edge than that of its own"),
    ({("C2R_X1", "A", "rise"): 0.5}, r"tt C2R_X1 A to Y rise delay -50.00%"),
    ({("C2R_X1", "RN", "fall"): 1.101}, r"tt C2R_X1 RN to Y fall delay \+10.10% \(limit 10%\)"),
    ({("C2R_X1", "RN", "fall"): 0.899}, r"tt C2R_X1 RN to Y fall delay -10.10% \(limit 10%\)"),
    # The A rise and fall sums lie within 7% of each other, so a tenth off the fall reads as a swap
    ({("C2R_X1", "A", "fall"): 0.899}, "lies nearer the Liberty sum of Y's opposite edge than that of its own"),
    ({("C2R_X1", "energy"): 1.301}, r"whole-cell energy of the whole run \+30.10% \(limit 30%\)"),
    ({("C2R_X1", "leakage"): 0.699}, r"leakage, mean over the ten held states -30.10% \(limit 30%\)"),
    ({("C2R_X1", "energy"): 2.0}, r"tt C2R_X1 whole-cell energy of the whole run \+100.00%"),
    ({("C2R_X1", "energy"): 0.5}, r"tt C2R_X1 whole-cell energy of the whole run -50.00%"),
    ({("C2R_X1", "leakage"): 2.0}, r"tt C2R_X1 leakage, mean over the ten held states \+100.00%"),
    ({("C2R_X1", "leakage"): 0.5}, r"tt C2R_X1 leakage, mean over the ten held states -50.00%"),
    ({("C2R_X1", "swap"): True}, "lies nearer the Liberty sum of Y's opposite edge than that of its own"),
])
def test_factor_of_two_or_a_swapped_edge_stops_the_comparison(monkeypatch, tmp_path, factors, message):
    print(f"stand-in bench with {factors}")
    with pytest.raises(kc.ComparisonError, match=message):
        compare_reset(monkeypatch, tmp_path, factors)


@pytest.mark.parametrize("factors", [
    {("C2R_X1", "RN", "fall"): 1.099}, {("C2R_X1", "RN", "fall"): 0.901}, {("C2R_X1", "A", "fall"): 1.05},
    {("C2R_X1", "energy"): 1.299}, {("C2R_X1", "leakage"): 0.701}])
def test_check_just_inside_each_limit_passes(monkeypatch, tmp_path, factors):
    print(f"stand-in bench with {factors}")
    result = compare_reset(monkeypatch, tmp_path, factors).loops[0]
    assert all(check.ok for check in result.checks)


def test_one_edge_arc_energy_and_rows():
    library, scale = kc.open_liberty(ROOT / "lib" / "glint_celem_tt.lib", TT, ["C2R_X1"])
    arc = kc.Arc("RN", None, "A=1 B=1 RN=1 Y=1")
    energy = kc.arc_energy(library, scale, ROOT / "lib" / "glint_celem_tt.lib", "C2R_X1", "Y", arc)
    fall = kc.transition_energy(library, scale, ROOT / "lib" / "glint_celem_tt.lib", "C2R_X1", "Y",
                                kc.Transition("RN", "A=1 B=1 RN=1 Y=1"))
    print(f"RN fall {energy:.3f} fJ")
    assert arc.edges == ("fall",) and energy == pytest.approx(fall.total_fj)
    with pytest.raises(kc.ComparisonError, match="does not hold Y at 1 before its fall"):
        kc.arc_energy(library, scale, ROOT / "lib" / "glint_celem_tt.lib", "C2R_X1", "Y",
                      kc.Arc("RN", None, "A=1 B=1 RN=1 Y=0"))
    reset = next(looped for looped in kc.LOOPED if looped.cell == "C2R_X1")
    ours = kc.CellFigures(1.0, (kc.ArcFigures("A", 0.2, 0.2, 10.0), kc.ArcFigures("RN", None, 0.3, 12.0)), 1.0, ())
    kit = kc.CellFigures(2.0, (kc.ArcFigures("A", 0.2, 0.4, 20.0), kc.ArcFigures("RN", None, 0.1, 16.0)), 2.0, ())
    rows = {row[0]: row[1:] for row in kc.pair_rows(reset, ours, kit)}
    assert list(rows)[4:] == ["RN to Y fall delay (ns)", "RN to Y whole-cell energy of the output's fall (fJ)",
                              "leakage (pW)"]
    assert rows["RN to Y fall delay (ns)"] == ("0.3000", "0.1000", "3.00")
    assert rows["RN to Y whole-cell energy of the output's fall (fJ)"] == ("12.00", "16.00", "0.75")


def test_kit_loop_energy_takes_the_load_off_rises_only():
    reset = next(looped for looped in kc.LOOPED if looped.cell == "C2R_X1")
    edges = kit_loop.Edges((kit_loop.Edge("a", "rise", "rise", 0.27, 50.0),
                            kit_loop.Edge("a", "fall", "fall", 0.30, 20.0),
                            kit_loop.Edge("rn", "fall", "fall", 0.14, 16.0)), 0.0)
    figures = kc.kit_loop_figures(reset, TT, 30.0, edges, [100.0, 300.0])
    load_energy = LOAD_PF * 1.2 ** 2 * 1000
    assert figures.arcs[0] == kc.ArcFigures("A", 0.27, 0.30, pytest.approx((50.0 - load_energy + 20.0) / 2))
    assert figures.arcs[1] == kc.ArcFigures("RN", None, 0.14, pytest.approx(16.0))
    assert figures.leakage_pw == 200.0


def test_bench_edges_out_of_order_fail():
    reset = next(looped for looped in kc.LOOPED if looped.cell == "C2R_X1")
    edges = kit_loop.Edges((kit_loop.Edge("a", "fall", "fall", 0.30, 20.0),
                            kit_loop.Edge("a", "rise", "rise", 0.27, 50.0),
                            kit_loop.Edge("rn", "fall", "fall", 0.14, 16.0)), 0.0)
    with pytest.raises(kc.ComparisonError, match="the bench measured a fall with Y fall, the arc wants A rise"):
        kc.kit_loop_figures(reset, TT, 30.0, edges, [1.0])
    with pytest.raises(kc.ComparisonError, match="the bench measured 2 edges, the arcs have 3"):
        kc.kit_loop_figures(reset, TT, 30.0, kit_loop.Edges(edges.edges[:2], 0.0), [1.0])


@pytest.mark.parametrize("kit, message", [
    ({"loop": C3_MODULE.KIT["loop"], "arcs": (("A", None, None),)}, "needs a rising or a falling edge"),
    ({"loop": C3_MODULE.KIT["loop"], "arcs": ()}, "needs a rising or a falling edge"),
    ({"loop": ("sg13g2_nand3_1", "sg13g2_or3_1", "sg13g2_nand2_1"), "arcs": C3_MODULE.KIT["arcs"]},
     "the bench has no loop of sg13g2_nand3_1, sg13g2_or3_1, sg13g2_nand2_1 for the inputs A B C"),
])
def test_kit_entry_that_does_not_fit_fails(kit, message):
    module = types.SimpleNamespace(**{**vars(C3_MODULE), "KIT": kit})
    with pytest.raises(kc.ComparisonError, match=message):
        kc.looped_of(module)


def test_leakage_state_without_every_pin_fails():
    with pytest.raises(kit_loop.BenchError, match="the leakage state A=0 gives A=0 Y=0, not a level of each of A B"):
        kit_loop.held_states(("A", "B"), "Y", (("A=0", {"A": 0, "Y": 0}),))
    with pytest.raises(kit_loop.BenchError, match="not a level of each"):
        kit_loop.held_states(("A", "B"), "Y", (("odd", {"A": 0, "B": 2, "Y": 0}),))


def test_looped_cell_without_page_text_fails(monkeypatch, tmp_path):
    c3 = kc.looped_of(C3_MODULE)
    monkeypatch.setattr(kc, "LOOPED", (c3,))
    monkeypatch.setattr(kc, "CELLS", ("C3_X1",))
    monkeypatch.setattr(kc, "LOOP_TEXT", {})
    with pytest.raises(kc.ComparisonError, match="the page has no text on the kit loop of C3_X1"):
        kc.compare(LIMITS, tmp_path, ["tt"], {"tt": CASES / "c3_tt.lib"}, ["C3_X1"])


# ---------------------------------------------------------------- the bench on the C3 loop and a reference

def reference_subject():
    order = read_pins(REFERENCE, ["c3_reference"], PinReader())
    nets = {"Y": "y", "A": "a", "B": "b", "C": "c", "VDD": "vdd", "VSS": "vss"}
    return kit_loop.Subject("C3 reference", (kit_loop.instance("reference", "c3_reference", order, nets),),
                            ("a", "b", "c"))


def test_c3_loop_and_reference_hold_and_switch(tmp_path, pins):
    plan = kit_loop.function_plan(C3_STATETABLE)
    loop = kit_loop.loop_subject(kit_loop.C3_LOOP, pins)
    print(f"C3 loop and reference through {len(plan.steps)} steps")
    assert kit_loop.check_function(TT, loop, plan, SLEW_NS, LOAD_PF, tmp_path / "loop",
                                   tech.stdcell_path("spice")) == 152
    assert kit_loop.check_function(TT, reference_subject(), plan, SLEW_NS, LOAD_PF, tmp_path / "reference",
                                   REFERENCE) == 152


@pytest.mark.parametrize("loop, statetable, message", [
    (rewired(kit_loop.C3_LOOP, "nand_any", "B", "a"), C3_STATETABLE,
     r"Y of the kit loop is .* V after step \d+ of 152"),
    (rewired(kit_loop.RESET_LOOP, "a21oi", "B1", "rn"), c2r.STATETABLE,
     r"Y of the kit loop is .* V after step \d+ of 100"),
])
def test_miswired_loop_fails_in_the_bench(tmp_path, pins, loop, statetable, message):
    print(f"miswired {' '.join(loop.cells)} in the bench")
    with pytest.raises(kit_loop.BenchError, match=message):
        kit_loop.check_function(TT, kit_loop.loop_subject(loop, pins), kit_loop.function_plan(statetable),
                                SLEW_NS, LOAD_PF, tmp_path / "run", tech.stdcell_path("spice"))


def test_c3_loop_edges_and_leakage_against_the_kit_liberty(tmp_path, pins, model):
    looped = kc.looped_of(C3_MODULE)
    run = kc.loop_run(looped, pins, model)
    edges = kit_loop.measure_edges(TT, run.subject, run.plan, SLEW_NS, LOAD_PF, tmp_path / "edges",
                                   tech.stdcell_path("spice"))
    leakages = kit_loop.measure_leakage(TT, run.subject, run.states, tmp_path / "leakage", tech.stdcell_path("spice"))
    checks, margin = kc.liberty_checks(TT, run, model, edges, leakages)
    for check in checks:
        print(f"C3 loop {check.item}: bench {check.bench:.4f}, Liberty {check.reference:.4f}, "
              f"{check.difference * 100:+.2f}%")
        assert check.ok
    assert margin > 0
    assert len(leakages) == 14


def test_c3_reference_edges_and_leakage(tmp_path):
    plan = kit_loop.edge_plan(C3_STATETABLE, "Y", C3_TRANSITIONS)
    edges = kit_loop.measure_edges(TT, reference_subject(), plan, SLEW_NS, LOAD_PF, tmp_path / "edges", REFERENCE)
    states = kit_loop.held_states(("A", "B", "C"), "Y", C3_LEAKAGE)
    powers = kit_loop.measure_leakage(TT, reference_subject(), states, tmp_path / "leakage", REFERENCE)
    load_energy = LOAD_PF * 1.2 ** 2 * 1000
    print(f"C3 reference: {edges}, leakage {max(abs(power) for power in powers):.3g} pW at most")

    # Switches of ideal conductances draw the load's CV² on the rise and nothing on the fall
    assert [(edge.pin, edge.output_edge) for edge in edges.edges] == [("a", "rise"), ("a", "fall")]
    assert all(0 < edge.delay_ns < 0.2 for edge in edges.edges)
    assert edges.edges[0].supply_fj == pytest.approx(load_energy, rel=0.01)
    assert edges.edges[1].supply_fj == pytest.approx(0.0, abs=0.01 * load_energy)
    assert max(abs(power) for power in powers) < 1.0


def test_comparison_of_a_c3_stand_in(monkeypatch, tmp_path):
    # The C3 loop runs in the real bench, against a case Liberty of a stand-in C3_X1
    c3 = kc.looped_of(C3_MODULE)
    monkeypatch.setattr(kc, "LOOPED", (c3,))
    monkeypatch.setattr(kc, "CELLS", ("C3_X1",))
    print("comparing a stand-in C3_X1 with the C3 loop at tt")
    comparison = kc.compare(LIMITS, tmp_path, ["tt"], {"tt": CASES / "c3_tt.lib"}, ["C3_X1"], workers=2)
    result = comparison.loops[0]
    assert result.kit.area_um2 == pytest.approx(9.072 + 12.7008 + 7.2576 + 7.2576)
    assert result.ours == kc.CellFigures(18.144, (kc.ArcFigures("A", pytest.approx(0.1), pytest.approx(0.2),
                                                                pytest.approx(5.0)),), 150.0, ())
    page = kc.build_page(comparison)
    print(page)
    assert "## C3_X1 and the kit loop" in page
    assert "| or3 | sg13g2_or3_1 | A = A, B = B, C = C, X = any | any = A \\| B \\| C |" in page
    assert "| nand_any | sg13g2_nand2_1 | A = any, B = Y, Y = n2 | n2 = !(any & Y) |" in page
    assert "sum of the `area` of nand3_1, or3_1, nand2_1 and nand2_1" in page
    assert "the mean over the fourteen held states" in page
    assert "It measures the rise of Y on the rising edge of A with B and C high, and the fall of Y on the " \
           "falling edge of A with B and C low." in page
    assert "| area (um2) | 18.1440 | 36.2880 | 0.50 |" in page
    for name in ("C3_X1_loop_function", "C3_X1_loop_edges", "C3_X1_loop_leakage"):
        assert (tmp_path / "tt" / name / "ngspice.log").is_file()
    assert os.path.isdir(tmp_path / "tt" / "nand2_edges")
