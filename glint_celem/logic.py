"""Cell logic and its user-defined primitives"""

from itertools import product

from glint_celem.liberty import boolean

LEVELS = "01x"
STATE_LEVELS = {"L": 0, "H": 1}

# Statetable entries: levels and don't-care for every column, edges for the inputs alone,
# and N for a node that keeps its level
INPUT_TOKENS = ("L", "H", "-", "R", "F", "~R", "~F")
STATE_TOKENS = ("L", "H", "-")
NEXT_TOKENS = ("L", "H", "N")
EDGE_TOKENS = ("R", "F", "~R", "~F")

# Edges of a primitive's input, each from one level to another
EDGES = ("01", "0x", "10", "1x", "x0", "x1")
EDGE_MARKS = {frozenset(EDGES): "*", frozenset(("01", "0x", "x1")): "p", frozenset(("10", "1x", "x0")): "n"}

# Most evaluations that a table may take to settle after an input event
SETTLE_LIMIT = 8


class LogicError(ValueError):
    pass


# Statetables

def statetable_rows(statetable):
    """Inputs, nodes and rows of a statetable, each row as (input tokens, state tokens, next tokens)."""
    inputs = statetable["inputs"].split()
    nodes = statetable["node"].split()
    rows = []
    for row in statetable["rows"]:
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[1]) != len(nodes) \
                or len(fields[2]) != len(nodes):
            raise LogicError(f"statetable row {row!r} does not give {len(inputs)} inputs, "
                             f"{len(nodes)} present and {len(nodes)} next states")
        tokens, present, following = fields
        if any(token not in INPUT_TOKENS for token in tokens) or any(token not in STATE_TOKENS for token in present) \
                or any(token not in NEXT_TOKENS for token in following):
            raise LogicError(f"statetable row {row!r} holds a value other than L, H, -, N and the input edges "
                             f"{', '.join(EDGE_TOKENS)}")
        rows.append((tuple(tokens), tuple(present), tuple(following)))
    return inputs, nodes, rows


def state_nodes(statetable):
    """The statetable's internal nodes, in order."""
    return tuple(statetable["node"].split())


def edge_sensitive(statetable):
    """Whether a row of the statetable reads an input edge."""
    _inputs, _nodes, rows = statetable_rows(statetable)
    return any(token in EDGE_TOKENS for tokens, _present, _following in rows for token in tokens)


def token_holds(token, before, now):
    """Whether an input entry holds for an input that moves from before to now, each 0 or 1."""
    rising, falling = (before, now) == (0, 1), (before, now) == (1, 0)
    return {"-": True, "L": now == 0, "H": now == 1, "R": rising, "F": falling,
            "~R": not rising, "~F": not falling}[token]


def shown_levels(levels, before):
    return " ".join(f"{pin}={before[pin]}>{level}" if before[pin] != level else f"{pin}={level}"
                    for pin, level in levels.items())


def next_states(statetable, levels, states, before=None):
    """Next level of every node, as a dict, for input levels of 0 or 1, the levels that they
    moved from (by default the same, with no edge), and present node levels of 0 or 1."""
    inputs, nodes, rows = statetable_rows(statetable)
    before = levels if before is None else before
    found = set()
    for tokens, present, following in rows:
        if all(token_holds(token, before[pin], levels[pin]) for pin, token in zip(inputs, tokens)) \
                and all(token == "-" or STATE_LEVELS[token] == states[node] for node, token in zip(nodes, present)):
            found.add(tuple(states[node] if token == "N" else STATE_LEVELS[token]
                            for node, token in zip(nodes, following)))
    if len(found) != 1:
        given = shown_levels({pin: levels[pin] for pin in inputs}, before)
        held = " ".join(f"{node}={states[node]}" for node in nodes)
        raise LogicError(f"statetable gives {len(found)} next states for {given} with {held}")
    return dict(zip(nodes, found.pop()))


def next_state(statetable, levels, state):
    """Next level of the statetable's one node for input levels of 0 or 1 and a present state of 0 or 1."""
    nodes = state_nodes(statetable)
    if len(nodes) != 1:
        raise LogicError(f"statetable holds {len(nodes)} nodes, {' '.join(nodes)}, not one")
    return next_states(statetable, levels, {nodes[0]: state})[nodes[0]]


def function_of(text, pins, what="function"):
    """Evaluator of a Liberty function, or another boolean expression named by what, over the
    given pins, taking a dict of 0 or 1."""
    try:
        evaluate, names = boolean(text)
    except ValueError as error:
        raise LogicError(f"cannot read the {what} {text!r}: {error}") from None
    unknown = sorted(name for name in names if name not in pins)
    if unknown:
        raise LogicError(f"the {what} {text!r} names {' '.join(unknown)}, which is no pin here")
    return evaluate


# Unknown levels

def resolutions(levels):
    """Every way of reading each x of a dict of levels as 0 or 1."""
    unknown = [pin for pin, level in levels.items() if level == "x"]
    for choice in product((0, 1), repeat=len(unknown)):
        resolved = {pin: int(level) for pin, level in levels.items() if level != "x"}
        resolved.update(zip(unknown, choice))
        yield resolved


def function_outcome(evaluate, levels):
    """The function's level where every reading of the x inputs agrees, else x."""
    found = {evaluate(resolved) for resolved in resolutions(levels)}
    return str(found.pop()) if len(found) == 1 else "x"


def state_outcome(statetable, levels, state):
    """The node's next level where every reading of the x inputs and state agrees, else x."""
    node = state_nodes(statetable)[0]
    return event_outcome(statetable, levels, {node: state})[node]


def event_outcome(statetable, levels, states, before=None):
    """Every node's next level, as a dict, where every reading of the x levels agrees, else x.

    levels, before and states may hold 0, 1 or x. An input that stands at x before and after
    reads the same both times, and one that moves to or from x reads either way at either end."""
    inputs, nodes, _rows = statetable_rows(statetable)
    before = levels if before is None else before
    unknown = {f"now {pin}": levels[pin] for pin in inputs}
    unknown.update({f"before {pin}": before[pin] for pin in inputs if before[pin] != levels[pin]})
    unknown.update({f"node {node}": states[node] for node in nodes})
    found = {node: set() for node in nodes}
    for resolved in resolutions(unknown):
        now = {pin: resolved[f"now {pin}"] for pin in inputs}
        then = {pin: resolved.get(f"before {pin}", now[pin]) for pin in inputs}
        following = next_states(statetable, now, {node: resolved[f"node {node}"] for node in nodes}, then)
        for node, level in following.items():
            found[node].add(level)
    return {node: str(values.pop()) if len(values) == 1 else "x" for node, values in found.items()}


def apply_event(statetable, before, levels, states):
    """Node levels, 0, 1 or x, once the inputs have moved from before to levels and the nodes settled."""
    states = event_outcome(statetable, levels, states, before)
    for _ in range(SETTLE_LIMIT):
        following = event_outcome(statetable, levels, states)
        if following == states:
            return states
        states = following
    raise LogicError(f"statetable does not settle at {shown_levels(levels, levels)}")


def walk(statetable, start, moves=(), states=None):
    """Input levels and node levels after the inputs stand at start from time zero and then take
    each move, a dict of new levels, in turn. The nodes begin unknown unless states gives them."""
    nodes = state_nodes(statetable)
    states = apply_event(statetable, start, start, states or {node: "x" for node in nodes})
    levels = dict(start)
    for move in moves:
        following = {**levels, **move}
        states = apply_event(statetable, levels, following, states)
        levels = following
    return levels, states


# Table rows

def merge_rows(rows, width):
    """Join rows that differ in one field of the first width fields into ? (0, 1 and x) or b (0 and 1)."""
    rows = list(rows)
    changed = True
    while changed:
        changed = False
        for position in range(width):
            groups = {}
            for row in rows:
                key = row[:position] + ("*",) + row[position + 1:]
                groups.setdefault(key, []).append(row)
            merged = []
            for key, members in groups.items():
                values = {row[position] for row in members}
                if values == set(LEVELS):
                    merged.append(key[:position] + ("?",) + key[position + 1:])
                    changed = True
                elif values == {"0", "1"} and len(members) == 2:
                    merged.append(key[:position] + ("b",) + key[position + 1:])
                    changed = True
                else:
                    merged.extend(members)
            rows = merged
    return sorted(rows, key=lambda row: (sum(field == "x" for field in row), row))


def function_rows(evaluate, inputs):
    """Rows (inputs..., output) of a combinational primitive, one wherever the output is known."""
    rows = []
    for combination in product(LEVELS, repeat=len(inputs)):
        outcome = function_outcome(evaluate, dict(zip(inputs, combination)))
        if outcome != "x":
            rows.append((*combination, outcome))
    return merge_rows(rows, len(inputs))


def state_rows(statetable):
    """Rows (inputs..., state, next) of a sequential primitive, one wherever the next state is known.

    A row takes ? for the state where the next level does not depend on it, and - where
    the node holds whatever its level."""
    inputs = statetable["inputs"].split()
    rows = []
    for combination in product(LEVELS, repeat=len(inputs)):
        levels = dict(zip(inputs, combination))
        either = state_outcome(statetable, levels, "x")
        if either != "x":
            rows.append((*combination, "?", either))
            continue
        held = [state_outcome(statetable, levels, state) for state in "01"]
        if held == ["0", "1"]:
            rows.append((*combination, "?", "-"))
            continue
        for state, outcome in zip("01", held):
            if outcome != "x":
                rows.append((*combination, state, "-" if outcome == state else outcome))
    return merge_rows(rows, len(inputs) + 1)


def node_reads(statetable, node):
    """The inputs and other nodes, in table order, whose levels or edges can change the node's next level."""
    inputs, nodes, _rows = statetable_rows(statetable)
    moves = list(product((0, 1), repeat=2))
    names = (*inputs, *nodes)
    outcomes = {}
    for values in product(*([moves] * len(inputs) + [(0, 1)] * len(nodes))):
        before = {pin: value[0] for pin, value in zip(inputs, values)}
        levels = {pin: value[1] for pin, value in zip(inputs, values)}
        states = dict(zip(nodes, values[len(inputs):]))
        outcomes[values] = next_states(statetable, levels, states, before)[node]
    reads = []
    for position, name in enumerate(names):
        if name == node:
            continue
        groups = {}
        for values, outcome in outcomes.items():
            groups.setdefault(values[:position] + values[position + 1:], set()).add(outcome)
        if any(len(found) > 1 for found in groups.values()):
            reads.append(name)
    return tuple(reads)


def merge_edges(rows, width):
    """Join rows that differ only in the edge of one of the first width fields into *, p or n."""
    rows = list(rows)
    for position in range(width):
        groups = {}
        for row in rows:
            groups.setdefault(row[:position] + ("*",) + row[position + 1:], []).append(row)
        merged = []
        for key, members in groups.items():
            edges = {row[position].strip("()") for row in members if row[position].startswith("(")}
            for marked, mark in EDGE_MARKS.items():
                if marked <= edges:
                    merged.append(key[:position] + (mark,) + key[position + 1:])
                    edges -= marked
            merged.extend(row for row in members if row[position].strip("()") in edges
                          or not row[position].startswith("("))
        rows = merged
    return sorted(rows, key=lambda row: (sum(field == "x" for field in row), row))


def edge_rows(statetable, node):
    """Rows (reads..., state, next) of one node's edge-sensitive primitive, one for each edge of
    each input that node_reads names, wherever the next level is known. An edge of another node
    is a change of its level while the inputs stand still.

    An input that moves from x, as (x0) or (x1), reads as having stood at its new level, with no
    edge. Liberty starts a statetable so, from the power-up levels, and the node keeps its
    initial level while the inputs take their first levels at time zero. Later in a run this is
    optimistic only where the x hides a whole pulse: a move into x that may be the active edge
    has already made the node x, but a falling-edge clock that goes 0, x, 0 (or a rising-edge
    one that goes 1, x, 1) holds the node."""
    inputs, nodes, _rows = statetable_rows(statetable)
    if node not in nodes:
        raise LogicError(f"statetable holds the nodes {' '.join(nodes)}, not {node}")
    reads = node_reads(statetable, node)
    rows = []
    for name in reads:
        others = [item for item in reads if item != name]
        for edge, combination in product(EDGES, product(LEVELS, repeat=len(others))):
            fixed = dict(zip(others, combination))

            def outcome(present):
                levels = {pin: fixed.get(pin, "x") for pin in inputs}
                before = dict(levels)
                states = {other: fixed.get(other, "x") for other in nodes}
                states[node] = present
                # Read a move from x as no edge at the new level
                if name in inputs:
                    before[name], levels[name] = edge[1] if edge[0] == "x" else edge[0], edge[1]
                else:
                    states[name] = edge[1]
                return event_outcome(statetable, levels, states, before)[node]

            fields = tuple(f"({edge})" if item == name else fixed[item] for item in reads)
            either = outcome("x")
            if either != "x":
                rows.append((*fields, "?", either))
                continue
            held = [outcome(state) for state in "01"]
            if held == ["0", "1"]:
                rows.append((*fields, "?", "-"))
                continue
            for state, found in zip("01", held):
                if found != "x":
                    rows.append((*fields, state, "-" if found == state else found))
    return merge_edges(merge_rows(rows, len(reads) + 1), len(reads))


# Primitive text

def primitive_text(name, output, inputs, rows, sequential, initial=None):
    guard = f"{name.upper()}_UDP"
    header = " ".join(inputs) + (f" : {output} : {output}+" if sequential else f" : {output}")
    lines = [
        f"`ifndef {guard}",
        f"`define {guard}",
        f"primitive {name} ({output}, {', '.join(inputs)});",
        f"\toutput {output};",
        *([f"\treg {output};"] if sequential else []),
        f"\tinput {', '.join(inputs)};",
        *([f"\tinitial {output} = 1'b{initial};"] if initial is not None else []),
        "",
        "\ttable",
        f"\t//\t{header}",
    ]
    for row in rows:
        fields = " ".join(row[:len(inputs)])
        rest = row[len(inputs):]
        lines.append(f"\t\t{fields} : {' : '.join(rest)};")
    lines += ["\tendtable", "endprimitive", "`endif"]
    return "\n".join(lines) + "\n"


def primitive_inputs(text, pins):
    """The pins that a Liberty function reads, in the order of pins."""
    _evaluate, names = boolean(text)
    return tuple(pin for pin in pins if pin in names)
