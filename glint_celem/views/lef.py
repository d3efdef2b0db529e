"""LEF abstracts of row cells with Magic"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glint_celem import tech
from glint_celem.cells import row

LABEL_LAYER = "Metal1.text"
DIRECTIONS = ("input", "output", "inout")
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
MAGIC_TIMEOUT = 120.0
DONE_MARK = "glint-lef: done"
ERROR_MARK = "glint-lef: error"
GENERATOR_LINE = "# Abstract of {cell} written by glint_celem.views.lef from Magic lef write"


class LefError(RuntimeError):
    pass


@dataclass
class CellFacts:
    name: str
    directions: dict
    power: str
    ground: str


def _report(message):
    print(f"lef: {message}", flush=True)


def _fail(problems, what):
    if problems:
        raise LefError(f"{what}:\n  " + "\n  ".join(problems))


def _pin_use(name, power, ground):
    if name == power:
        return "POWER"
    if name == ground:
        return "GROUND"
    return "SIGNAL"


def _normalise_directions(directions, power, ground):
    problems = []
    result = {}
    for name, direction in dict(directions).items():
        if not NAME_PATTERN.match(str(name)):
            problems.append(f"pin name {name!r} is not a plain identifier")
            continue
        value = str(direction).lower()
        if value not in DIRECTIONS:
            problems.append(f"pin {name} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        result[name] = value
    for rail in (power, ground):
        if rail not in result:
            problems.append(f"no direction given for rail pin {rail}")
    _fail(problems, "pin directions")
    return result


def inspect_cell(gds_path, cell, directions, power="VDD", ground="VSS"):
    """Find the cell in the GDS and a label for each listed pin."""
    gds_path = Path(gds_path)
    directions = _normalise_directions(directions, power, ground)
    if not NAME_PATTERN.match(str(cell)):
        raise LefError(f"cell name {cell!r} is not a plain identifier")
    if not gds_path.is_file():
        raise LefError(f"GDS not found: {gds_path}")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds_path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"cell {cell} not found in {gds_path}")

    # Report every pin without a label here, since Magic's port commands stop at the first one.
    labels = set()
    text_index = layout.find_layer(*tech.layer(LABEL_LAYER))
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    problems = [f"pin {name} has no {LABEL_LAYER} label in {cell}" for name in directions if name not in labels]
    _fail(problems, f"{cell} in {gds_path}")

    return CellFacts(name=cell, directions=directions, power=power, ground=ground)


def _tcl_word(text):
    text = str(text)
    if any(character in text for character in "{}\\\n"):
        raise LefError(f"cannot quote {text!r} for Tcl")
    return "{" + text + "}"


def magic_script(gds_path, facts, lef_name):
    """Tcl script that reads the GDS and writes the abstract."""
    cell = facts.name
    lines = [
        f"# Magic script for the abstract of {cell}, written by glint_celem.views.lef",
        "proc fail {message} {",
        f'    puts "{ERROR_MARK} $message"',
        "    quit -noprompt",
        "}",
        "",
        "# Read the layout",
        "drc off",
        f"gds read {_tcl_word(Path(gds_path).resolve())}",
        f'if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{fail "no cell {cell} in the GDS"}}',
        f"load {cell}",
        "select top cell",
        "",
        "# Set pin class, use and order",
    ]

    # Only check that each label is a port. The kit's GDS input style already turns a Metal1.text
    # label over Metal1.pin into a port, and "port NAME make" hangs in batch mode on Magic 8.3.
    for index, (name, direction) in enumerate(facts.directions.items(), start=1):
        use = _pin_use(name, facts.power, facts.ground).lower()
        lines += [
            f'if {{[port {name} exists] != 1}} {{fail "label {name} did not become a port"}}',
            f"port {name} class {direction}",
            f"port {name} use {use}",
            f"port {name} index {index}",
        ]
        if use != "signal":
            lines.append(f"port {name} shape abutment")

    # Write plain "lef write -nomaster". It gives each pin its whole connected Metal1, as in the
    # kit's LEF, and puts all other Metal1 into OBS. "-hide" would cover the cell with a blanket
    # OBS, "-pinonly" would cut signal pins down to their Metal1.pin shapes and turn the rest of
    # the net into OBS, and "-toplayer" changes nothing in Metal1-only cells. "-nomaster" keeps
    # GatPoly, a MASTERSLICE layer, out of the input pins.
    lines += [
        "",
        "# Set macro properties",
        "property LEFclass CORE",
        'property LEFsymmetry "X Y"',
        f"property LEFsite {row.SITE_NAME}",
        "",
        "# Write the abstract",
        "select top cell",
        f"lef write {_tcl_word(lef_name)} -nomaster",
        f'puts "{DONE_MARK}"',
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def run_magic(script_path, work_dir, magic="magic", timeout=MAGIC_TIMEOUT):
    """Run Magic in batch on the script and return its output."""
    rcfile = tech.kit_path("libs.tech", "magic", f"{tech.KIT_NAME}.magicrc")
    command = [str(magic), "-dnull", "-noconsole", "-rcfile", str(rcfile), Path(script_path).name]
    log_path = Path(work_dir) / "magic.log"
    try:
        result = subprocess.run(command, cwd=work_dir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout,
                                env=dict(os.environ))
    except OSError as error:
        raise LefError(f"cannot run Magic ({magic}): {error}") from None
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log_path.write_text(output)
        raise LefError(f"Magic did not finish within {timeout:g} s, log in {log_path}") from None
    log_path.write_text(result.stdout)
    tail = "\n    ".join(result.stdout.strip().splitlines()[-8:])
    if result.returncode != 0:
        raise LefError(f"Magic exited with code {result.returncode}, log in {log_path}:\n    {tail}")
    for line in result.stdout.splitlines():
        if line.startswith(ERROR_MARK):
            raise LefError(f"Magic script failed: {line[len(ERROR_MARK):].strip()} (log in {log_path})")
    return result.stdout


def finish_text(text, cell):
    """Drop Magic's comment and NOWIREEXTENSIONATPIN lines and add the generator line."""
    kept = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("#") or stripped.startswith("NOWIREEXTENSIONATPIN"):
            continue
        kept.append(line.rstrip())
    while kept and not kept[-1]:
        kept.pop()
    return "\n".join([GENERATOR_LINE.format(cell=cell), *kept]) + "\n"


# Via cuts

CUT_LAYERS = ("Via1", "Via2")

def cut_boxes(gds_path, cell, layer="Via1"):
    """Bounding boxes of the cell's cuts on one layer, in um, sorted."""
    layout = db.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell):
        raise LefError(f"{gds_path} has no cell {cell}")
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*tech.layer(layer))))
    region.merge()
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()))


def add_cut_obstructions(text, cell, boxes, layer="Via1"):
    """The LEF text with the cuts added to its OBS, which it gains where it has none.

    Magic writes the metal of a cell but not its via cuts. A router that lands a via on a pin
    beside a cut it cannot see breaks the cut rules, so each cut becomes an obstruction."""
    if not boxes:
        return text
    rows = [f"      LAYER {layer} ;", *(f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;"
                                        for left, bottom, right, top in boxes)]
    lines = text.split("\n")
    end = f"END {cell}"
    if end not in lines:
        raise LefError(f"the LEF of {cell} has no line {end!r}")
    close = lines.index(end)
    if "  OBS" in lines[:close]:
        obs_end = lines.index("  END", lines.index("  OBS"))
        lines[obs_end:obs_end] = rows
    else:
        lines[close:close] = ["  OBS", *rows, "  END"]
    return "\n".join(lines)


def write_lef(gds_path, cell, out_path, directions, work_dir=None, magic="magic",
              power="VDD", ground="VSS", timeout=MAGIC_TIMEOUT, report=_report):
    """Write the LEF abstract of one row cell and return its path."""
    out_path = Path(out_path)
    work_dir = Path(work_dir) if work_dir else out_path.parent / "work" / str(cell)

    # Find the cell and its labels
    report(f"reading {gds_path}, cell {cell}")
    facts = inspect_cell(gds_path, cell, directions, power, ground)
    report(f"{len(facts.directions)} pins labelled")

    # Prepare the run folder
    work_dir.mkdir(parents=True, exist_ok=True)
    lef_name = f"{cell}.lef"
    raw_path = work_dir / lef_name
    if raw_path.exists():
        raw_path.unlink()
    script_path = work_dir / "lef.tcl"
    script_path.write_text(magic_script(gds_path, facts, lef_name))

    # Run Magic
    report(f"running Magic in {work_dir}")
    output = run_magic(script_path, work_dir, magic, timeout)
    if not raw_path.is_file() or raw_path.stat().st_size == 0:
        raise LefError(f"Magic wrote no LEF for {cell} (log in {work_dir / 'magic.log'})")
    if DONE_MARK not in output:
        raise LefError(f"Magic stopped before finishing {cell} (log in {work_dir / 'magic.log'})")

    # Write the abstract with the cuts as obstructions
    text = finish_text(raw_path.read_text(), cell)
    for layer in CUT_LAYERS:
        text = add_cut_obstructions(text, cell, cut_boxes(gds_path, cell, layer), layer)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    report(f"wrote {out_path}")
    return out_path


def _pin_argument(text):
    name, separator, direction = text.partition("=")
    if not separator or not name or not direction:
        raise argparse.ArgumentTypeError(f"expected NAME=DIRECTION, got {text!r}")
    return name, direction


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a row cell with Magic.")
    parser.add_argument("--gds", required=True, help="GDS file that holds the cell")
    parser.add_argument("--cell", required=True, help="cell name")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--pin", action="append", type=_pin_argument, default=[], metavar="NAME=DIRECTION",
                        help="pin direction (input, output or inout), once per pin")
    parser.add_argument("--power", default="VDD", help="power pin name (USE POWER)")
    parser.add_argument("--ground", default="VSS", help="ground pin name (USE GROUND)")
    parser.add_argument("--work", help="run folder, by default work/CELL beside the output")
    parser.add_argument("--magic", default="magic", help="Magic executable")
    parser.add_argument("--timeout", type=float, default=MAGIC_TIMEOUT, help="Magic time limit in s")
    args = parser.parse_args(argv)
    if not args.pin:
        parser.error("give each pin's direction with --pin NAME=DIRECTION")
    directions = {}
    for name, direction in args.pin:
        if name in directions:
            parser.error(f"pin {name} is given twice")
        directions[name] = direction
    try:
        write_lef(args.gds, args.cell, args.out, directions, work_dir=args.work, magic=args.magic,
                  power=args.power, ground=args.ground, timeout=args.timeout)
    except (LefError, tech.KitError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
