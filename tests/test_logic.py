"""User-defined primitives against each cell's statetable or function"""

import re
import shutil
import subprocess
from collections import deque
from itertools import product

import pytest

from glint_celem import logic
from glint_celem.cells import CELLS
from glint_celem.views import verilog

LEVELS = "01x"


# Reference levels, reading every x both ways

def readings(levels):
    unknown = [pin for pin, level in levels.items() if level == "x"]
    for choice in product((0, 1), repeat=len(unknown)):
        yield {**{pin: int(level) for pin, level in levels.items() if level != "x"}, **dict(zip(unknown, choice))}


def agreed(values):
    values = set(values)
    return str(values.pop()) if len(values) == 1 else "x"


def function_reference(text, pins):
    evaluate = logic.function_of(text, pins)
    return lambda levels: agreed(evaluate(reading) for reading in readings(levels))


def state_reference(statetable):
    node = statetable["node"]

    def following(levels, state):
        values = []
        for reading in readings({**levels, node: state}):
            present = reading.pop(node)
            values.append(logic.next_state(statetable, reading, present))
        return agreed(values)
    return following


def edge_reference(statetable, node, reads):
    """Next level of one node of an edge-sensitive statetable, from the primitive's input vector
    before and after a step and its present level. An input of the statetable that moves to x
    reads each way at its new level; one that moves from x has stood at its new level, with no
    edge, as Liberty starts; one that stands at x reads the same both times. Another node is read
    at its new level, and every input and node that the primitive does not read is read both ways."""
    inputs = statetable["inputs"].split()
    nodes = logic.state_nodes(statetable)

    def following(before, vector, state):
        given = dict(zip(reads, vector))
        earlier = dict(zip(reads, before))
        unknown = {f"now {pin}": given.get(pin, "x") for pin in inputs}
        unknown.update({f"before {pin}": earlier[pin] for pin in inputs
                        if pin in given and earlier[pin] not in (given[pin], "x")})
        unknown.update({f"node {name}": given.get(name, "x") for name in nodes if name != node})
        unknown[f"node {node}"] = state
        values = []
        for reading in readings(unknown):
            now = {pin: reading[f"now {pin}"] for pin in inputs}
            then = {pin: reading.get(f"before {pin}", now[pin]) for pin in inputs}
            present = {name: reading[f"node {name}"] for name in nodes}
            values.append(logic.next_states(statetable, now, present, then)[node])
        return agreed(values)
    return following


# Simulation

def simulate(primitive, bench, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"
    (folder / "primitive.v").write_text(primitive)
    (folder / "bench.v").write_text(bench)
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(folder / "primitive.v"), str(folder / "bench.v")],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"CASE (\d+) STEP (\d+) ([01xz])", line.strip())
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = match.group(3)
        elif line.strip():
            raise AssertionError(f"unread simulator line {line!r}")
    return found


def bench_text(name, inputs, sequences):
    """One primitive instance for each sequence of input vectors, printing its output after each."""
    lines = ["`timescale 1ns/1ps", "module bench;"]
    for number, vectors in enumerate(sequences):
        regs = [f"{pin.lower()}_{number}" for pin in inputs]
        lines.append(f"\treg {', '.join(regs)};")
        lines.append(f"\twire out_{number};")
        lines.append(f"\t{name} dut_{number} (out_{number}, {', '.join(regs)});")
        lines.append("\tinitial begin")
        for step, vector in enumerate(vectors):
            assignments = " ".join(f"{reg} = 1'b{level};" for reg, level in zip(regs, vector))
            lines.append(f"\t\t#1 {assignments}")
            lines.append(f"\t\t#1 $display(\"CASE {number} STEP {step} %b\", out_{number});")
        lines.append("\tend")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def compare_function(name, primitive, inputs, reference, folder):
    """Mismatches of a combinational primitive over every combination of 0, 1 and x."""
    combinations = list(product(LEVELS, repeat=len(inputs)))
    found = simulate(primitive, bench_text(name, inputs, [[combination] for combination in combinations]), folder)
    mismatches = []
    for number, combination in enumerate(combinations):
        wanted = reference(dict(zip(inputs, combination)))
        got = found.get((number, 0))
        if got != wanted:
            mismatches.append(f"{' '.join(combination)}: primitive {got}, reference {wanted}")
    print(f"{name}: {len(combinations)} combinations, {len(mismatches)} mismatches")
    return mismatches


def state_paths(inputs, following):
    """For each present state and input combination, a path of one-input steps from power-up that
    reaches the state with the combination one step away, and then takes that step."""
    start = ("x", tuple("x" for _ in inputs))
    parents = {start: None}
    queue = deque([start])
    while queue:
        state, vector = queue.popleft()
        for position, level in product(range(len(inputs)), LEVELS):
            if vector[position] == level:
                continue
            moved = vector[:position] + (level,) + vector[position + 1:]
            node = (following(dict(zip(inputs, moved)), state), moved)
            if node not in parents:
                parents[node] = (state, vector)
                queue.append(node)
    paths = {}
    unreached = []
    for state, target in product(LEVELS, product(LEVELS, repeat=len(inputs))):
        before = [node for node in parents if node[0] == state
                  and sum(a != b for a, b in zip(node[1], target)) == 1]
        if not before:
            unreached.append((state, target))
            continue
        node = min(before)
        path = []
        while node is not None and node != start:
            path.append(node[1])
            node = parents[node]
        paths[(state, target)] = [*reversed(path), target]
    return paths, unreached


def compare_state(name, primitive, inputs, following, folder):
    """Mismatches of a sequential primitive at every step of the paths to each state and combination."""
    paths, unreached = state_paths(inputs, following)
    keys = sorted(paths)
    found = simulate(primitive, bench_text(name, inputs, [paths[key] for key in keys]), folder)
    mismatches = []
    for number, key in enumerate(keys):
        state = "x"
        for step, vector in enumerate(paths[key]):
            state = following(dict(zip(inputs, vector)), state)
            got = found.get((number, step))
            if got != state:
                mismatches.append(f"path to {key} step {step} {' '.join(vector)}: primitive {got}, reference {state}")
    print(f"{name}: {len(keys)} states with a combination, {sum(map(len, paths.values()))} steps, "
          f"{len(unreached)} unreached, {len(mismatches)} mismatches")
    return mismatches, unreached


def edge_paths(inputs, following, initial):
    """Every step that one-input moves reach from power-up, where the inputs are x and the node
    holds its initial level, each as the path of input vectors that ends with that step."""
    start = (initial, tuple("x" for _ in inputs))
    parents = {start: None}
    queue = deque([start])
    steps = []
    while queue:
        state, vector = queue.popleft()
        for position, level in product(range(len(inputs)), LEVELS):
            if vector[position] == level:
                continue
            moved = vector[:position] + (level,) + vector[position + 1:]
            node = (following(vector, moved, state), moved)
            steps.append(((state, vector), moved))
            if node not in parents:
                parents[node] = (state, vector)
                queue.append(node)
    paths = []
    for node, moved in steps:
        path = []
        while node is not None and node != start:
            path.append(node[1])
            node = parents[node]
        paths.append([*reversed(path), moved])
    return paths


def compare_edge_state(name, primitive, inputs, following, initial, folder):
    """Mismatches of an edge-sensitive primitive at every step of the paths to each reached step."""
    paths = edge_paths(inputs, following, initial)
    found = simulate(primitive, bench_text(name, inputs, paths), folder)
    mismatches = []
    for number, path in enumerate(paths):
        state, vector = initial, tuple("x" for _ in inputs)
        for step, moved in enumerate(path):
            state, vector = following(vector, moved, state), moved
            got = found.get((number, step))
            if got != state:
                mismatches.append(f"path {number} step {step} {' '.join(moved)}: primitive {got}, reference {state}")
    print(f"{name}: {len(paths)} steps reached from power-up at {initial}, {sum(map(len, paths))} steps run, "
          f"{len(mismatches)} mismatches")
    return mismatches


def model_steps(module, vectors, folder):
    """Levels of the output and of each node of a cell's model, without its specify block, after
    each input vector in turn, the inputs being x until the first."""
    model = verilog.model(module)
    nodes = logic.state_nodes(module.STATETABLE)
    watched = (*model.outputs, *nodes)
    regs = [pin.lower() for pin in model.inputs]
    lines = ["`timescale 1ns/1ps", model.primitive.rstrip("\n"), "",
             f"module {module.NAME} ({', '.join(model.ports())});",
             f"\toutput {', '.join(model.outputs)};", f"\tinput {', '.join(model.inputs)};",
             model.body.rstrip("\n"), "endmodule", "", "module bench;",
             f"\treg {', '.join(regs)};", f"\twire {', '.join(name.lower() for name in model.outputs)};",
             f"\t{module.NAME} dut ({', '.join(f'.{pin}({pin.lower()})' for pin in model.ports())});",
             "\tinitial begin"]
    levels = " ".join("%b" for _ in watched)
    probes = ", ".join(f"dut.{name}" for name in watched)
    for step, vector in enumerate(vectors):
        lines.append("\t\t#1 " + " ".join(f"{pin.lower()} = 1'b{vector[pin]};" for pin in model.inputs))
        lines.append(f'\t\t#1 $display("STEP {step} {levels}", {probes});')
    lines += ["\tend", "endmodule"]
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"
    (folder / "model.v").write_text("\n".join(lines) + "\n")
    compiled = folder / "model.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(folder / "model.v")],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=120)
    found = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 2 + len(watched) or fields[:2] != ["STEP", str(len(found))]:
            raise AssertionError(f"unread simulator line {line!r}")
        found.append(dict(zip(watched, fields[2:])))
        print(f"{module.NAME} step {len(found) - 1} {vectors[len(found) - 1]}: {found[-1]}")
    assert len(found) == len(vectors), result.stdout
    return found


def primitives(module):
    """The model's primitive text, and (primitive name, its inputs, reference, kind, initial level) of
    each of its primitives, kind being function, level or edge."""
    model = verilog.model(module)
    inputs = tuple(module.INPUTS)
    found = []
    if hasattr(module, "FUNCTION"):
        found.append((verilog.primitive_name(module.NAME, module.OUTPUT), inputs,
                      function_reference(module.FUNCTION, inputs), "function", None))
    elif logic.edge_sensitive(module.STATETABLE):
        nodes = logic.state_nodes(module.STATETABLE)
        for node in nodes:
            reads = logic.node_reads(module.STATETABLE, node)
            found.append((verilog.primitive_name(module.NAME, node), reads,
                          edge_reference(module.STATETABLE, node, reads), "edge", str(module.POWER_UP[node])))
        pins = (*inputs, *nodes)
        used = logic.primitive_inputs(module.STATE_FUNCTION, pins)
        found.append((verilog.primitive_name(module.NAME, module.OUTPUT), used,
                      function_reference(module.STATE_FUNCTION, pins), "function", None))
    else:
        node = module.STATETABLE["node"]
        found.append((verilog.primitive_name(module.NAME, node), inputs, state_reference(module.STATETABLE),
                      "level", None))
        if module.STATE_FUNCTION != node:
            pins = (*inputs, node)
            used = logic.primitive_inputs(module.STATE_FUNCTION, pins)
            found.append((verilog.primitive_name(module.NAME, module.OUTPUT), used,
                          function_reference(module.STATE_FUNCTION, pins), "function", None))
    return model.primitive, found


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_primitives_follow_the_statetable_or_function(cell, tmp_path):
    text, found = primitives(CELLS[cell])
    for name, inputs, reference, kind, initial in found:
        folder = tmp_path / name
        folder.mkdir()
        print(f"{cell}: simulating {name} ({' '.join(inputs)}) in iverilog")
        if kind == "edge":
            mismatches = compare_edge_state(name, text, inputs, reference, initial, folder)
        elif kind == "level":
            # Leave out the pairs that no input sequence reaches, such as a stored 1 beside a
            # combination one step from a reset
            mismatches, unreached = compare_state(name, text, inputs, reference, folder)
            for state, target in unreached:
                print(f"{name}: no sequence leaves {state} stored one step from {' '.join(target)}")
        else:
            mismatches = compare_function(name, text, inputs, reference, folder)
        assert mismatches == []


def test_changed_state_row_is_found(tmp_path):
    module = CELLS["C2_X1"]
    text, found = primitives(module)
    name, inputs, reference, _kind, _initial = found[0]
    changed = text.replace("\t\t0 0 : ? : 0;", "\t\t0 0 : ? : 1;")
    assert changed != text
    print("C2_X1 with the row 0 0 storing a 1")
    mismatches, _ = compare_state(name, changed, inputs, reference, tmp_path)
    assert mismatches


def test_dropped_unknown_row_is_found(tmp_path):
    module = CELLS["CKMUX2_X1"]
    text, found = primitives(module)
    name, inputs, reference, _kind, _initial = found[-1]
    changed = text.replace("\t\t1 ? 1 x : 1;\n", "")
    assert changed != text
    print("CKMUX2_X1 without the row that keeps X high while A0 and EN0 are high and EN1 is unknown")
    mismatches = compare_function(name, changed, inputs, reference, tmp_path)
    assert mismatches == ["1 0 1 x: primitive x, reference 1", "1 1 1 x: primitive x, reference 1",
                          "1 x 1 x: primitive x, reference 1"]


def test_changed_edge_row_is_found(tmp_path):
    module = CELLS["CKMUX2_X1"]
    text, found = primitives(module)
    name, inputs, reference, kind, initial = found[0]
    assert (name, inputs, kind) == ("glint_celem_ckmux2_x1_en0", ("A0", "S", "EN1"), "edge")
    changed = text.replace("\t\t(10) 0 0 : ? : 1;", "\t\t(10) 0 0 : ? : 0;", 1)
    assert changed != text
    print("CKMUX2_X1 with EN0 cleared, not set, when A0 falls with S and EN1 low")
    mismatches = compare_edge_state(name, changed, inputs, reference, initial, tmp_path)
    assert mismatches


def test_edge_primitives_read_their_clock_select_and_other_enable():
    module = CELLS["CKMUX2_X1"]
    reads = {node: logic.node_reads(module.STATETABLE, node) for node in ("EN0", "EN1")}
    print(f"CKMUX2_X1 primitives read {reads}")
    assert reads == {"EN0": ("A0", "S", "EN1"), "EN1": ("A1", "S", "EN0")}
    assert "\tinitial EN0 = 1'b0;\n" in primitives(module)[0]


@pytest.mark.parametrize("levels, before, states, wanted", [
    ({"A0": 0, "A1": 0, "S": 0}, {"A0": 1, "A1": 0, "S": 0}, {"EN0": 0, "EN1": 0}, {"EN0": 1, "EN1": 0}),
    ({"A0": 0, "A1": 0, "S": 0}, {"A0": 1, "A1": 0, "S": 0}, {"EN0": 0, "EN1": 1}, {"EN0": 0, "EN1": 1}),
    ({"A0": 0, "A1": 0, "S": 1}, {"A0": 1, "A1": 1, "S": 1}, {"EN0": 1, "EN1": 0}, {"EN0": 0, "EN1": 0}),
    ({"A0": 0, "A1": 0, "S": 1}, {"A0": 1, "A1": 1, "S": 1}, {"EN0": 0, "EN1": 0}, {"EN0": 0, "EN1": 1}),
    ({"A0": 1, "A1": 1, "S": 1}, {"A0": 0, "A1": 1, "S": 1}, {"EN0": 1, "EN1": 0}, {"EN0": 1, "EN1": 0}),
    ({"A0": 1, "A1": 0, "S": 1}, None, {"EN0": 1, "EN1": 0}, {"EN0": 1, "EN1": 0}),
])
def test_falling_clocks_move_the_enables(levels, before, states, wanted):
    module = CELLS["CKMUX2_X1"]
    print(f"CKMUX2_X1 inputs {before} to {levels} with {states}: wanted {wanted}")
    assert logic.next_states(module.STATETABLE, levels, states, before) == wanted


# Start from unknown inputs

def test_edge_rows_hold_on_a_move_from_unknown():
    table = CELLS["CKMUX2_X1"].STATETABLE
    rows = logic.edge_rows(table, "EN0")
    print("CKMUX2_X1 EN0 rows:", *rows, sep="\n  ")
    assert rows == [
        ("(10)", "0", "0", "?", "1"), ("(10)", "1", "0", "?", "0"), ("(10)", "?", "1", "?", "0"),
        ("(1x)", "0", "0", "1", "-"), ("(1x)", "1", "0", "0", "-"), ("(1x)", "?", "1", "0", "-"),
        ("(x0)", "?", "?", "?", "-"),
        ("?", "*", "?", "?", "-"), ("?", "?", "*", "?", "-"), ("p", "?", "?", "?", "-"),
        ("(10)", "1", "x", "?", "0"), ("(1x)", "1", "x", "0", "-"),
    ]
    assert ("(x0)", "?", "?", "?", "-") in logic.edge_rows(table, "EN1")


def test_start_from_unknown_inputs_keeps_the_power_up_enables(tmp_path):
    # The steps after which sign-off found X unknown where Liberty's function gives a level
    module = CELLS["CKMUX2_X1"]
    found = model_steps(module, [{"A0": 0, "A1": 0, "S": 0}, {"A0": 1, "A1": 0, "S": 0}], tmp_path)
    assert found == [{"X": "0", "EN0": "0", "EN1": "0"}] * 2


def test_real_falling_edge_after_the_start_still_captures(tmp_path):
    # Rise A0 from x, which holds EN0 low, then fall and rise it once with S and EN1 low
    module = CELLS["CKMUX2_X1"]
    found = model_steps(module, [{"A0": 1, "A1": 0, "S": 0}, {"A0": 0, "A1": 0, "S": 0},
                                 {"A0": 1, "A1": 0, "S": 0}], tmp_path)
    assert found == [{"X": "0", "EN0": "0", "EN1": "0"}, {"X": "0", "EN0": "1", "EN1": "0"},
                     {"X": "1", "EN0": "1", "EN1": "0"}]


def test_held_real_falling_edge_is_found(tmp_path):
    module = CELLS["CKMUX2_X1"]
    text, found = primitives(module)
    name, inputs, reference, _kind, initial = found[0]
    changed = text.replace("\t\t(10) 0 0 : ? : 1;", "\t\t(10) 0 0 : ? : -;", 1)
    assert changed != text
    print("CKMUX2_X1 with EN0 held, as on a move from x, when A0 falls from 1 with S and EN1 low")
    mismatches = compare_edge_state(name, changed, inputs, reference, initial, tmp_path)
    assert mismatches


def test_unknown_falling_edge_gives_an_unknown_enable():
    module = CELLS["CKMUX2_X1"]
    levels = {"A0": 0, "A1": 0, "S": 0}
    found = logic.event_outcome(module.STATETABLE, levels, {"EN0": "0", "EN1": "0"}, {**levels, "A0": "x"})
    print(f"CKMUX2_X1 A0 from x to 0 with S and EN1 low: {found}")
    assert found == {"EN0": "x", "EN1": "0"}
    assert logic.event_outcome(module.STATETABLE, {**levels, "S": 1}, {"EN0": "0", "EN1": "0"},
                               {**levels, "S": 1, "A0": "x"}) == {"EN0": "0", "EN1": "0"}


# Table rows

def test_statetable_with_two_next_states_fails():
    table = {"inputs": "A B", "node": "IQ", "rows": ("L - : - : L", "- L : - : H", "H H : - : N")}
    with pytest.raises(logic.LogicError, match="2 next states"):
        logic.next_state(table, {"A": 0, "B": 0}, 0)


def test_statetable_without_a_row_fails():
    table = {"inputs": "A B", "node": "IQ", "rows": ("L L : - : L",)}
    with pytest.raises(logic.LogicError, match="0 next states"):
        logic.state_rows(table)


@pytest.mark.parametrize("row", ["L : - : L", "L L : - : Q", "L L : - - : L", "L L - L", "L ~H : - : L",
                                 "L L : F : L", "L L : - : R"])
def test_garbled_statetable_row_fails(row):
    table = {"inputs": "A B", "node": "IQ", "rows": (row,)}
    with pytest.raises(logic.LogicError, match="statetable row"):
        logic.statetable_rows(table)


def test_edge_statetable_with_a_missing_row_fails():
    table = dict(CELLS["CKMUX2_X1"].STATETABLE)
    table["rows"] = tuple(row for row in table["rows"] if row != "F F H : H - : L L")
    with pytest.raises(logic.LogicError, match=r"0 next states for A0=1>0 A1=1>0 S=1 with EN0=1 EN1=0"):
        logic.next_states(table, {"A0": 0, "A1": 0, "S": 1}, {"EN0": 1, "EN1": 0}, {"A0": 1, "A1": 1, "S": 1})


def test_edge_statetable_without_a_row_for_no_edge_fails():
    table = dict(CELLS["CKMUX2_X1"].STATETABLE)
    table["rows"] = tuple(row for row in table["rows"] if row != "~F ~F - : - - : N N")
    with pytest.raises(logic.LogicError, match="0 next states"):
        logic.edge_rows(table, "EN0")


def test_edge_rows_of_an_unknown_node_fail():
    with pytest.raises(logic.LogicError, match="holds the nodes EN0 EN1, not EN2"):
        logic.edge_rows(CELLS["CKMUX2_X1"].STATETABLE, "EN2")


def test_one_node_reader_refuses_two_nodes():
    with pytest.raises(logic.LogicError, match="holds 2 nodes, EN0 EN1, not one"):
        logic.next_state(CELLS["CKMUX2_X1"].STATETABLE, {"A0": 0, "A1": 0, "S": 0}, 0)


def test_function_naming_another_pin_fails():
    with pytest.raises(logic.LogicError, match="names C"):
        logic.function_of("A & C", ("A", "B"))


def test_rows_merge_into_any_and_both_levels():
    rows = [("0", "0", "1"), ("0", "1", "1"), ("0", "x", "1"), ("1", "0", "0"), ("1", "1", "0")]
    assert logic.merge_rows(rows, 2) == [("0", "?", "1"), ("1", "b", "0")]
