"""Verilog models with specify delays"""

import argparse
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from glint_celem import logic
from glint_celem.cells import CELLS
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.liberty import (
    LibertyError, cell_group, constraint_at, library_name, read_liberty, related_pins, table_at, text,
    units,
)

COMMAND = "python3 -m glint_celem.views.verilog"

# Grid point of every specify delay, and of the kit comparison
SLEW_NS = 0.0966
LOAD_PF = 0.0234
POINT_TEXT = f"an input slew of {SLEW_NS} ns and a load of {LOAD_PF} pF"

# Grid point of every setup and hold limit, the constraint index's nearest to SLEW_NS
CONSTRAINT_SLEW_NS = 0.0186
CONSTRAINT_TEXT = f"a constrained and a related slew of {CONSTRAINT_SLEW_NS} ns"

WRITTEN_TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall", "clear", "preset")
CHECK_TYPES = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
               "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge")}
WIDTH_TYPE = "min_pulse_width"
DELAY_PLACES = 3


def _report(message):
    print(f"verilog: {message}", flush=True)


# Models of the cells

@dataclass(frozen=True)
class Model:
    title: str
    outputs: tuple
    inputs: tuple
    primitive: str
    body: str
    paths: tuple = None      # inputs with a delay path to every output, by default every input
    checks: tuple = ()       # (pin, related, edge) with setup and hold against the related pin's posedge or negedge

    def ports(self):
        return self.outputs + self.inputs

    def path_inputs(self):
        return self.inputs if self.paths is None else self.paths


def primitive_name(cell_name, net):
    return f"glint_celem_{cell_name.lower()}_{net.lower()}"


def model(module):
    """The Verilog model of a cell module: user-defined primitives from its statetable or function."""
    name = module.NAME
    inputs = tuple(module.INPUTS)
    output = module.OUTPUT
    try:
        # Write the function of a cell without state as one primitive
        if hasattr(module, "FUNCTION"):
            evaluate = logic.function_of(module.FUNCTION, inputs)
            udp = primitive_name(name, output)
            primitive = logic.primitive_text(udp, output, inputs, logic.function_rows(evaluate, inputs), False)
            body = f"\t{udp} drive ({output}, {', '.join(inputs)});\n"

        # Hold each node of an edge-sensitive statetable in a primitive of its own
        elif logic.edge_sensitive(module.STATETABLE):
            primitive, body = edge_model(module)

        # Hold the statetable's node in a primitive, and drive the output from it where it is no plain copy
        else:
            table = module.STATETABLE
            nodes = logic.state_nodes(table)
            if len(nodes) != 1:
                raise logic.LogicError(f"a level-sensitive statetable holds {len(nodes)} nodes, and a model here "
                                       f"holds one")
            node = nodes[0]
            if tuple(table["inputs"].split()) != inputs:
                raise logic.LogicError(f"statetable inputs {table['inputs']!r} are not the inputs {' '.join(inputs)}")
            udp = primitive_name(name, node)
            primitive = logic.primitive_text(udp, node, inputs, logic.state_rows(table), True)
            if module.STATE_FUNCTION == node:
                body = f"\t{udp} storage ({output}, {', '.join(inputs)});\n"
            else:
                pins = (*inputs, node)
                evaluate = logic.function_of(module.STATE_FUNCTION, pins)
                used = logic.primitive_inputs(module.STATE_FUNCTION, pins)
                rows = logic.function_rows(evaluate, used)
                drive = primitive_name(name, output)
                primitive += "\n" + logic.primitive_text(drive, output, used, rows, False)
                body = (f"\twire {node};\n\n\t{udp} storage ({node}, {', '.join(inputs)});\n"
                        f"\t{drive} drive ({output}, {', '.join(used)});\n")
    except logic.LogicError as error:
        raise LibertyError(f"cell {name}: {error}") from None

    # Take the delay paths and checks from the arcs and constraints
    arc_pins = {arc["pin"] for arc in module.ARCS}
    paths = tuple(pin for pin in inputs if pin in arc_pins)
    checks = []
    for item in getattr(module, "CONSTRAINTS", ()):
        if item["timing_type"] not in CHECK_TYPES:
            raise LibertyError(f"cell {name}: constraint {item['timing_type']} has no specify form here")
        checks.append((item["pin"], item["related"], CHECK_TYPES[item["timing_type"]][1]))
    return Model(module.TITLE, (output,), inputs, primitive, body,
                 None if paths == inputs else paths, tuple(dict.fromkeys(checks)))


def edge_model(module):
    """Primitives and body of a cell whose statetable reads edges: one sequential primitive for
    each node, from the inputs and other nodes that it reads and starting at its power-up level,
    and a combinational one that drives the output from the inputs and nodes."""
    name = module.NAME
    inputs = tuple(module.INPUTS)
    table = module.STATETABLE
    nodes = logic.state_nodes(table)
    if tuple(table["inputs"].split()) != inputs:
        raise logic.LogicError(f"statetable inputs {table['inputs']!r} are not the inputs {' '.join(inputs)}")
    power_up = getattr(module, "POWER_UP", None)
    if power_up is None or set(power_up) != set(nodes) or any(level not in (0, 1) for level in power_up.values()):
        raise logic.LogicError(f"an edge-sensitive statetable needs a power-up level of 0 or 1 for each node, "
                               f"{' '.join(nodes)}")

    # Store each node, then drive the output
    texts = []
    lines = [f"\twire {', '.join(nodes)};", ""]
    for node in nodes:
        reads = logic.node_reads(table, node)
        udp = primitive_name(name, node)
        texts.append(logic.primitive_text(udp, node, reads, logic.edge_rows(table, node), True, power_up[node]))
        lines.append(f"\t{udp} storage_{node.lower()} ({node}, {', '.join(reads)});")
    pins = (*inputs, *nodes)
    evaluate = logic.function_of(module.STATE_FUNCTION, pins)
    used = logic.primitive_inputs(module.STATE_FUNCTION, pins)
    drive = primitive_name(name, module.OUTPUT)
    texts.append(logic.primitive_text(drive, module.OUTPUT, used, logic.function_rows(evaluate, used), False))
    lines.append(f"\t{drive} drive ({module.OUTPUT}, {', '.join(used)});")
    return "\n".join(texts), "\n".join(lines) + "\n"


# Specify paths

POLARITIES = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}


@dataclass(frozen=True)
class SpecifyPath:
    source: str
    target: str
    sense: str
    rise_ns: float
    fall_ns: float

    def line(self):
        return (f"\t\t({self.source} {POLARITIES[self.sense]}=> {self.target}) = "
                f"({self.rise_ns:.{DELAY_PLACES}f}, {self.fall_ns:.{DELAY_PLACES}f});")


def specify_paths(library, cell_name, model, path):
    """One path from each input to each output, in port order."""
    cell = cell_group(library, cell_name, path)
    scale = units(library, path)

    # Compare the pins with the model's ports
    pins = {}
    for pin in cell.get_groups("pin"):
        direction = text(pin["direction"]) if "direction" in pin else ""
        if direction != "internal":
            pins[text(pin.args[0])] = (pin, direction)
    if set(pins) != set(model.ports()):
        raise LibertyError(f"{path}: cell {cell_name} has pins {', '.join(sorted(pins))}; "
                           f"its Verilog model has {', '.join(model.ports())}")
    for name in model.outputs:
        if pins[name][1] != "output":
            raise LibertyError(f"{path}: pin {cell_name}/{name} is {pins[name][1] or 'without direction'}, "
                               f"not output")

    # Gather the worst entry of each arc
    paths = []
    for output in model.outputs:
        pin = pins[output][0]
        delays = {}
        senses = {}
        for timing in pin.get_groups("timing"):
            where = f"cell {cell_name} pin {output} timing"
            kind = text(timing["timing_type"]) if "timing_type" in timing else "combinational"
            if kind not in WRITTEN_TIMING_TYPES:
                raise LibertyError(f"{path}: {where}: timing_type {kind} has no specify form here")
            sources = related_pins(timing)
            if not sources:
                raise LibertyError(f"{path}: {where} has no related_pin")
            for source in sources:
                if source not in model.inputs:
                    raise LibertyError(f"{path}: {where}: related_pin {source} is not an input")
                sense = text(timing["timing_sense"]) if "timing_sense" in timing else "non_unate"
                if sense not in POLARITIES:
                    raise LibertyError(f"{path}: {where}: timing_sense {sense} is not a unateness")
                entry = delays.setdefault(source, {"cell_rise": None, "cell_fall": None})
                senses.setdefault(source, set()).add(sense)
                for table_name in entry:
                    for table in timing.get_groups(table_name):
                        value = table_at(library, table, scale, path, f"{where} from {source}",
                                         SLEW_NS, LOAD_PF)
                        if entry[table_name] is None or value > entry[table_name]:
                            entry[table_name] = value
        for source in delays:
            if source not in model.path_inputs():
                raise LibertyError(f"{path}: cell {cell_name} has an arc from {source} to {output}, "
                                   f"which its Verilog model has no path for")
        for source in model.path_inputs():
            if source not in delays:
                raise LibertyError(f"{path}: cell {cell_name} has no timing arc from {source} to {output}")
            entry = delays[source]
            for table_name, value in entry.items():
                if value is None:
                    raise LibertyError(f"{path}: cell {cell_name} arc {source} to {output} "
                                       f"has no {table_name} table")
            # Write a path whose groups disagree on the sense as non-unate
            sense = senses[source].pop() if len(senses[source]) == 1 else "non_unate"
            paths.append(SpecifyPath(source, output, sense, entry["cell_rise"], entry["cell_fall"]))
    return paths


# Timing checks

@dataclass(frozen=True)
class TimingCheck:
    pin: str
    related: str
    edge: str      # posedge or negedge of the related pin
    setup_ns: float
    hold_ns: float

    def line(self):
        return (f"\t\t$setuphold({self.edge} {self.related}, {self.pin}, {self.setup_ns:.{DELAY_PLACES}f}, "
                f"{self.hold_ns:.{DELAY_PLACES}f});")


def timing_checks(library, cell_name, model, path):
    """Setup and hold of each checked pin against each related pin and edge: the larger of its rise
    and fall constraints at the named point."""
    cell = cell_group(library, cell_name, path)
    scale = units(library, path)
    checks = []
    for pin_name in dict.fromkeys(pin for pin, _related, _edge in model.checks):
        pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == pin_name]
        if len(pins) != 1:
            raise LibertyError(f"{path}: cell {cell_name} has no pin {pin_name}")
        wanted = [(related, edge) for pin, related, edge in model.checks if pin == pin_name]
        limits = {key: {"setup": None, "hold": None} for key in wanted}
        for timing in pins[0].get_groups("timing"):
            kind = text(timing["timing_type"]) if "timing_type" in timing else "combinational"
            if kind == WIDTH_TYPE:
                continue
            if kind not in CHECK_TYPES:
                raise LibertyError(f"{path}: cell {cell_name} pin {pin_name}: timing_type {kind} has no "
                                   f"specify form here")
            check, edge = CHECK_TYPES[kind]
            related = related_pins(timing)
            if len(related) != 1 or related[0] not in {item for item, _edge in wanted}:
                raise LibertyError(f"{path}: cell {cell_name} pin {pin_name}: {kind} is not against "
                                   f"{' or '.join(dict.fromkeys(item for item, _edge in wanted))}")
            if (related[0], edge) not in limits:
                raise LibertyError(f"{path}: cell {cell_name} pin {pin_name}: {kind} checks the {edge} of "
                                   f"{related[0]}, which its Verilog model does not check")
            for table_name in ("rise_constraint", "fall_constraint"):
                tables = timing.get_groups(table_name)
                if len(tables) != 1:
                    raise LibertyError(f"{path}: cell {cell_name} pin {pin_name} {kind} has no {table_name}")
                value = constraint_at(library, tables[0], scale, path, f"cell {cell_name} pin {pin_name} {kind}",
                                      CONSTRAINT_SLEW_NS, CONSTRAINT_SLEW_NS)
                found = limits[(related[0], edge)]
                if found[check] is None or value > found[check]:
                    found[check] = value
        for (related, edge), found in limits.items():
            for check, value in found.items():
                if value is None:
                    raise LibertyError(f"{path}: cell {cell_name} pin {pin_name} has no {check} against "
                                       f"{related}")
            checks.append(TimingCheck(pin_name, related, edge, found["setup"], found["hold"]))
    return checks


# Pulse width checks

@dataclass(frozen=True)
class PulseWidth:
    pin: str
    high_ns: float
    low_ns: float

    def lines(self):
        return [f"\t\t$width(posedge {self.pin}, {self.high_ns:.{DELAY_PLACES}f});",
                f"\t\t$width(negedge {self.pin}, {self.low_ns:.{DELAY_PLACES}f});"]


def pulse_widths(library, cell_name, model, path):
    """Least high and low pulse of each input with a min_pulse_width group, in port order.

    rise_constraint bounds the high pulse and fall_constraint the low one. Where a pin has more
    than one such group, each limit is the largest of the groups' entries."""
    cell = cell_group(library, cell_name, path)
    scale = units(library, path)
    checked = {pin for pin, _related, _edge in model.checks}
    widths = []
    for pin_name in model.inputs:
        pins = [group for group in cell.get_groups("pin") if text(group.args[0]) == pin_name]
        if len(pins) != 1:
            raise LibertyError(f"{path}: cell {cell_name} has no single pin {pin_name}")
        where = f"cell {cell_name} pin {pin_name}"
        limits = {"rise_constraint": None, "fall_constraint": None}

        # Read every pulse width group of the pin
        for timing in pins[0].get_groups("timing"):
            kind = text(timing["timing_type"]) if "timing_type" in timing else "combinational"
            if kind != WIDTH_TYPE and pin_name in checked:
                continue
            if kind != WIDTH_TYPE:
                raise LibertyError(f"{path}: {where}: timing_type {kind} has no specify form here")
            if related_pins(timing) not in ([], [pin_name]):
                raise LibertyError(f"{path}: {where} {kind} is against {' '.join(related_pins(timing))}, "
                                   f"not against the pin itself")
            for table_name in limits:
                tables = timing.get_groups(table_name)
                if len(tables) != 1:
                    raise LibertyError(f"{path}: {where} {kind} has {len(tables)} {table_name} tables, not one")
                value = constraint_at(library, tables[0], scale, path, f"{where} {kind}",
                                      CONSTRAINT_SLEW_NS, None)
                if value <= 0:
                    raise LibertyError(f"{path}: {where} {kind} {table_name} is {value:g} ns, "
                                       f"not a positive width")
                if limits[table_name] is None or value > limits[table_name]:
                    limits[table_name] = value
        if limits["rise_constraint"] is not None:
            widths.append(PulseWidth(pin_name, limits["rise_constraint"], limits["fall_constraint"]))
    return widths


# Model text

def model_text(cell_name, model, paths, lib_name, checks=(), widths=()):
    limits = (f" Each setup and hold limit is the larger of the rise_constraint and "
              f"fall_constraint entries at {CONSTRAINT_TEXT}." if checks else "")
    pulses = (f" Each pulse width limit is the min_pulse_width rise_constraint entry for a high "
              f"pulse and fall_constraint entry for a low pulse at a constrained slew of "
              f"{CONSTRAINT_SLEW_NS} ns." if widths else "")
    note = textwrap.wrap(f"Written by glint_celem.views.verilog from the Liberty library "
                         f"{lib_name}. Each specify delay is the cell_rise and cell_fall "
                         f"entry at {POINT_TEXT}.{limits}{pulses}", 76)
    lines = [
        f"// {cell_name} {model.title}",
        *[f"// {line}" for line in note],
        "",
        "`timescale 1ns/1ps",
        "",
        model.primitive.rstrip("\n"),
        "",
        "`celldefine",
        f"module {cell_name} ({', '.join(model.ports())});",
        "",
        f"\toutput {', '.join(model.outputs)};",
        f"\tinput {', '.join(model.inputs)};",
        "",
        model.body.rstrip("\n"),
        "",
        "\tspecify",
        *[path.line() for path in paths],
        *[check.line() for check in checks],
        *[line for width in widths for line in width.lines()],
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def liberty_cells(lib_path):
    """Names of the library's cells that a Liberty file holds, sorted."""
    library = read_liberty(lib_path)
    names = sorted(text(group.args[0]) for group in library.get_groups("cell"))
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise LibertyError(f"{lib_path}: {', '.join(unknown)} is no cell of the library")
    if not names:
        raise LibertyError(f"{lib_path}: the library holds no cell")
    return names


def build_models(lib_path, cells):
    """Every named cell's model text, read from one Liberty file."""
    missing = [name for name in cells if name not in CELLS]
    if missing:
        raise LibertyError(f"no cell module for {', '.join(missing)} in glint_celem.cells")
    models = {name: model(CELLS[name]) for name in cells}
    _report(f"reading {lib_path}")
    library = read_liberty(lib_path, cells)
    texts = {}
    for name in cells:
        paths = specify_paths(library, name, models[name], lib_path)
        for path in paths:
            _report(f"{name}: {path.source} to {path.target} rise {path.rise_ns:.{DELAY_PLACES}f} ns, "
                    f"fall {path.fall_ns:.{DELAY_PLACES}f} ns")
        checks = timing_checks(library, name, models[name], lib_path)
        for check in checks:
            _report(f"{name}: {check.pin} against {check.edge} {check.related} setup "
                    f"{check.setup_ns:.{DELAY_PLACES}f} ns, hold {check.hold_ns:.{DELAY_PLACES}f} ns")
        widths = pulse_widths(library, name, models[name], lib_path)
        for width in widths:
            _report(f"{name}: {width.pin} least high pulse {width.high_ns:.{DELAY_PLACES}f} ns, "
                    f"low pulse {width.low_ns:.{DELAY_PLACES}f} ns")
        texts[name] = model_text(name, models[name], paths, library_name(library), checks, widths)
    return texts


def write_models(lib_path, out, cells):
    texts = build_models(lib_path, cells)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, body in texts.items():
        target = out / f"{name}.v"
        target.write_text(body)
        _report(f"wrote {target}")
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write each cell's Verilog model with specify delays from a Liberty file.")
    parser.add_argument("cells", nargs="*", help="cells to write, by default every cell of the Liberty file")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    args = parser.parse_args(argv)
    try:
        input_folder(Path(args.lib).parent)
        output_folder(args.out)
        cells = args.cells or liberty_cells(args.lib)
        write_models(args.lib, args.out, cells)
    except (FolderError, LibertyError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
