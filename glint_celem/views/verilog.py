"""Verilog models with specify delays"""

import argparse
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from glint_celem.cells import CELLS
from glint_celem.liberty import (
    LibertyError, cell_group, library_name, read_liberty, related_pins, table_at, text, units,
)

COMMAND = "python3 -m glint_celem.views.verilog"

# Grid point of every specify delay, and of the kit comparison
SLEW_NS = 0.0966
LOAD_PF = 0.0234
POINT_TEXT = f"an input slew of {SLEW_NS} ns and a load of {LOAD_PF} pF"

WRITTEN_TIMING_TYPES = ("combinational",)
DELAY_PLACES = 3


def _report(message):
    print(f"verilog: {message}", flush=True)


# Models of the cells

C2_PRIMITIVE = """\
`ifndef GLINT_CELEM_C2_UDP
`define GLINT_CELEM_C2_UDP
primitive glint_celem_c2 (Y, A, B);
	output Y;
	reg Y;
	input A, B;

	table
	//	A B : Y : Y+
		0 0 : ? : 0;
		1 1 : ? : 1;
		0 1 : ? : -;
		1 0 : ? : -;
		x 0 : 0 : -;
		0 x : 0 : -;
		x 1 : 1 : -;
		1 x : 1 : -;
	endtable
endprimitive
`endif
"""


@dataclass(frozen=True)
class Model:
    title: str
    outputs: tuple
    inputs: tuple
    primitive: str
    body: str

    def ports(self):
        return self.outputs + self.inputs


MODELS = {
    "C2_X1": Model(
        title="Muller C-element",
        outputs=("Y",),
        inputs=("A", "B"),
        primitive=C2_PRIMITIVE,
        body="\tglint_celem_c2 celem (Y, A, B);\n",
    ),
}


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
                                         SLEW_NS, LOAD_PF) * scale.time_ns
                        if entry[table_name] is None or value > entry[table_name]:
                            entry[table_name] = value
        for source in model.inputs:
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


# Model text

def model_text(cell_name, model, paths, lib_name):
    note = textwrap.wrap(f"Written by glint_celem.views.verilog from the Liberty library "
                         f"{lib_name}. Each specify delay is the cell_rise and cell_fall "
                         f"entry at {POINT_TEXT}.", 76)
    lines = [
        f"// {cell_name} {model.title}",
        *[f"// {line}" for line in note],
        "",
        "`timescale 1ns/10ps",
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
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def build_models(lib_path, cells):
    """Every named cell's model text, read from one Liberty file."""
    missing = [name for name in cells if name not in MODELS]
    if missing:
        raise LibertyError(f"no Verilog model for {', '.join(missing)} in glint_celem.views.verilog")
    _report(f"reading {lib_path}")
    library = read_liberty(lib_path, cells)
    texts = {}
    for name in cells:
        paths = specify_paths(library, name, MODELS[name], lib_path)
        for path in paths:
            _report(f"{name}: {path.source} to {path.target} rise {path.rise_ns:.{DELAY_PLACES}f} ns, "
                    f"fall {path.fall_ns:.{DELAY_PLACES}f} ns")
        texts[name] = model_text(name, MODELS[name], paths, library_name(library))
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
    parser.add_argument("cells", nargs="*", help="cells to write, by default every cell")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    args = parser.parse_args(argv)
    cells = args.cells or sorted(CELLS)
    try:
        write_models(args.lib, args.out, cells)
    except LibertyError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
