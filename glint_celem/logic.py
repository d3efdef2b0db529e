"""Cell logic and its user-defined primitives"""

from itertools import product

from glint_celem.liberty import boolean

LEVELS = "01x"
STATE_LEVELS = {"L": 0, "H": 1}


class LogicError(ValueError):
    pass


# Statetables

def statetable_rows(statetable):
    """The rows of a statetable as (input tokens, state token, next token) with L, H and -."""
    inputs = statetable["inputs"].split()
    rows = []
    for row in statetable["rows"]:
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise LogicError(f"statetable row {row!r} does not give {len(inputs)} inputs, a state and a next state")
        tokens, (state,), (following,) = fields
        if any(token not in "LH-" for token in tokens) or state not in "LH-" or following not in "LHN":
            raise LogicError(f"statetable row {row!r} holds a value other than L, H, - and N")
        rows.append((tuple(tokens), state, following))
    return inputs, rows


def next_state(statetable, levels, state):
    """Next level of the statetable's node for input levels of 0 or 1 and a present state of 0 or 1."""
    inputs, rows = statetable_rows(statetable)
    found = set()
    for tokens, present, following in rows:
        if all(token == "-" or STATE_LEVELS[token] == levels[pin] for pin, token in zip(inputs, tokens)) \
                and (present == "-" or STATE_LEVELS[present] == state):
            found.add(state if following == "N" else STATE_LEVELS[following])
    if len(found) != 1:
        given = " ".join(f"{pin}={levels[pin]}" for pin in inputs)
        raise LogicError(f"statetable gives {len(found)} next states for {given} with {statetable['node']}={state}")
    return found.pop()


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
    node = statetable["node"]
    found = set()
    for resolved in resolutions({**levels, node: state}):
        present = resolved.pop(node)
        found.add(next_state(statetable, resolved, present))
    return str(found.pop()) if len(found) == 1 else "x"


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


# Primitive text

def primitive_text(name, output, inputs, rows, sequential):
    guard = f"{name.upper()}_UDP"
    header = " ".join(inputs) + (f" : {output} : {output}+" if sequential else f" : {output}")
    lines = [
        f"`ifndef {guard}",
        f"`define {guard}",
        f"primitive {name} ({output}, {', '.join(inputs)});",
        f"\toutput {output};",
        *([f"\treg {output};"] if sequential else []),
        f"\tinput {', '.join(inputs)};",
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
