# Checks of the routed block

import argparse
import csv
import sys
from pathlib import Path

# Metal2 tracks step by 0.42 um and sites by 0.48 um, so a cell meets seven
# track offsets before the pattern repeats at 3.36 um.
TRACK_OFFSETS = 7
COLUMNS = ["instance", "cell", "row", "site", "x_um", "track_phase_um"]
TRACK_LAYER = "Metal2"

# The kit's power ring needs a core of at least 100 um on each side.
MIN_CORE_UM = 100.0


class CheckError(Exception):
    """An input that the checks cannot read"""


# Offset tables

def read_offsets(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    numbered = [
        (number, line)
        for number, line in enumerate(path.read_text().splitlines(), start=1)
        if line.strip() and not line.startswith("#")
    ]
    if not numbered:
        raise CheckError(f"{path}: no header and no rows")
    header = numbered[0][1].split("\t")
    if header != COLUMNS:
        raise CheckError(f"{path}: header {header} is not {COLUMNS}")
    records = []
    for number, fields in zip((n for n, _ in numbered[1:]),
                              csv.reader((line for _, line in numbered[1:]), delimiter="\t")):
        if len(fields) != len(COLUMNS):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        record = dict(zip(COLUMNS, fields))
        try:
            record["row"] = int(record["row"])
            record["site"] = float(record["site"])
            record["x_um"] = float(record["x_um"])
            record["track_phase_um"] = float(record["track_phase_um"])
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from None
        records.append(record)
    return records


def write_offsets(path, records, writer):
    lines = [f"# Written by block/check_block.py {writer}", "\t".join(COLUMNS)]
    for record in records:
        lines.append("\t".join([
            record["instance"], record["cell"], str(record["row"]), f"{record['site']:g}",
            f"{record['x_um']:.3f}", f"{record['track_phase_um']:.3f}",
        ]))
    Path(path).write_text("\n".join(lines) + "\n")


def check_offsets(records, cells):
    problems = []
    for record in records:
        if record["cell"] not in cells:
            problems.append(f"{record['instance']}: {record['cell']} is not a row cell of the block")
    for cell in cells:
        copies = [record for record in records if record["cell"] == cell]
        if len(copies) != TRACK_OFFSETS:
            problems.append(f"{cell}: {len(copies)} copies, {TRACK_OFFSETS} needed")
        off_grid = [record["instance"] for record in copies if record["site"] != int(record["site"])]
        if off_grid:
            problems.append(f"{cell}: {', '.join(off_grid)} off the site grid")
        residues = {int(record["site"]) % TRACK_OFFSETS for record in copies
                    if record["instance"] not in off_grid}
        missing = sorted(set(range(TRACK_OFFSETS)) - residues)
        if missing:
            problems.append(f"{cell}: no copy at site index {missing} modulo {TRACK_OFFSETS}")
        phases = {round(record["track_phase_um"], 3) for record in copies}
        if len(phases) != TRACK_OFFSETS:
            problems.append(f"{cell}: {len(phases)} distinct {TRACK_LAYER} track phases, "
                            f"{TRACK_OFFSETS} needed")
    return problems


def print_offsets(records):
    print("  " + "  ".join(COLUMNS))
    for record in records:
        print(f"  {record['instance']}  {record['cell']}  {record['row']}  {record['site']:g}"
              f"  {record['x_um']:.3f}  {record['track_phase_um']:.3f}")


# Floorplan

def nanometres(value):
    return round(value * 1000)


def check_core(core):
    if len(core) != 4:
        raise CheckError("the core needs four coordinates")
    problems = []
    for axis, size in (("width", core[2] - core[0]), ("height", core[3] - core[1])):
        if nanometres(size) < nanometres(MIN_CORE_UM):
            problems.append(f"core {axis} {size:.3f} um is under {MIN_CORE_UM:g} um")
    return problems


def check_margins(die, core, margin):
    if len(die) != 4 or len(core) != 4:
        raise CheckError("die and core need four coordinates each")
    if len(margin) == 1:
        margin = margin * 4
    if len(margin) != 4:
        raise CheckError(f"a margin has one value or four (bottom top left right), not {len(margin)}")
    sides = {
        "bottom": core[1] - die[1],
        "top": die[3] - core[3],
        "left": core[0] - die[0],
        "right": die[2] - core[2],
    }
    problems = []
    for (side, found), needed in zip(sides.items(), margin):
        if nanometres(found) < nanometres(needed):
            problems.append(f"{side} margin {found:.3f} um is under the platform's {needed:.3f} um")
    return problems


# Routed database

def offsets_from_block(block, cells):
    dbu = block.getDbUnitsPerMicron()
    layer = block.getDataBase().getTech().findLayer(TRACK_LAYER)
    grid = block.findTrackGrid(layer) if layer else None
    if grid is None:
        raise CheckError(f"the database has no {TRACK_LAYER} track grid")
    # Take a lone track as a list, because the binding returns it as a bare number
    tracks = grid.getGridX()
    tracks = [tracks] if isinstance(tracks, int) else list(tracks)
    if len(tracks) < 2:
        raise CheckError(f"the {TRACK_LAYER} track grid has {len(tracks)} tracks")
    track_pitch = tracks[1] - tracks[0]
    rows = sorted(block.getRows(), key=lambda row: row.getOrigin()[1])
    records = []
    for inst in sorted(block.getInsts(), key=lambda inst: inst.getName()):
        cell = inst.getMaster().getName()
        if cell not in cells:
            continue
        x, y = inst.getLocation()
        found = [
            (index, row) for index, row in enumerate(rows)
            if row.getOrigin()[1] == y
            and row.getOrigin()[0] <= x < row.getOrigin()[0] + row.getSiteCount() * row.getSite().getWidth()
        ]
        if len(found) != 1:
            raise CheckError(f"{inst.getName()} at ({x}, {y}) lies in {len(found)} rows")
        index, row = found[0]
        records.append({
            "instance": inst.getName(),
            "cell": cell,
            "row": index,
            "site": (x - row.getOrigin()[0]) / row.getSite().getWidth(),
            "x_um": x / dbu,
            "track_phase_um": ((x - tracks[0]) % track_pitch) / dbu,
        })
    return records


def corners_um(rect, dbu):
    return [rect.xMin() / dbu, rect.yMin() / dbu, rect.xMax() / dbu, rect.yMax() / dbu]


# Commands

def run_offsets(arguments):
    print(f"Reading {arguments.table}")
    records = read_offsets(arguments.table)
    print_offsets(records)
    print(f"Checking site offsets of {', '.join(arguments.cells)}")
    return check_offsets(records, arguments.cells)


def run_floorplan(arguments):
    print(f"Checking the core size and the die margins of {' '.join(f'{m:g}' for m in arguments.margin)} um")
    return check_core(arguments.core) + check_margins(arguments.die, arguments.core, arguments.margin)


def run_routed(arguments):
    import odb

    problems = []
    print(f"Reading {arguments.odb}")
    if not Path(arguments.odb).is_file():
        raise CheckError(f"{arguments.odb}: no such file")
    database = odb.dbDatabase.create()
    if odb.read_db(database, str(arguments.odb)) is None:
        raise CheckError(f"{arguments.odb}: not a database")
    block = database.getChip().getBlock()
    dbu = block.getDbUnitsPerMicron()

    print("Checking site offsets in the routed database")
    records = offsets_from_block(block, arguments.cells)
    print_offsets(records)
    write_offsets(arguments.table, records, "routed")
    problems += check_offsets(records, arguments.cells)

    print("Checking the core size")
    die = corners_um(block.getDieArea(), dbu)
    core = corners_um(block.getCoreArea(), dbu)
    problems += check_core(core)

    insts = list(block.getInsts())
    fill = [inst for inst in insts if inst.getMaster().getType() == "CORE_SPACER"]
    summary = [
        "| figure | value |",
        "|---|---|",
        f"| die | {die[2] - die[0]:.2f} um by {die[3] - die[1]:.2f} um |",
        f"| core | {core[2] - core[0]:.2f} um by {core[3] - core[1]:.2f} um |",
        f"| cells without fill | {len(insts) - len(fill)} |",
        f"| fill cells | {len(fill)} |",
    ]
    Path(arguments.summary).write_text("<!-- Written by block/check_block.py routed -->\n"
                                       + "\n".join(summary) + "\n")
    print("\n".join(summary))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks of the routed block")
    commands = parser.add_subparsers(dest="command", required=True)

    offsets = commands.add_parser("offsets", help="site offsets in a table from the placement hook")
    offsets.add_argument("table")
    offsets.add_argument("--cells", nargs="+", required=True)
    offsets.set_defaults(run=run_offsets)

    floorplan = commands.add_parser("floorplan", help="core size, and die margins against CORE_MARGIN")
    floorplan.add_argument("--die", nargs="+", type=float, required=True)
    floorplan.add_argument("--core", nargs="+", type=float, required=True)
    floorplan.add_argument("--margin", nargs="+", type=float, required=True)
    floorplan.set_defaults(run=run_floorplan)

    routed = commands.add_parser("routed", help="site offsets and core size in the routed database")
    routed.add_argument("--odb", required=True)
    routed.add_argument("--cells", nargs="+", required=True)
    routed.add_argument("--table", required=True)
    routed.add_argument("--summary", required=True)
    routed.set_defaults(run=run_routed)

    arguments = parser.parse_args(argv)
    try:
        problems = arguments.run(arguments)
    except CheckError as error:
        print(f"block {arguments.command}: cannot check: {error}")
        return 2
    for problem in problems:
        print(f"block {arguments.command}: FAIL {problem}")
    if problems:
        return 1
    print(f"block {arguments.command}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
