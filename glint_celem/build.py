"""Layout and abstract writer for every cell"""

import argparse
import sys
from pathlib import Path

from glint_celem import tech
from glint_celem.cells import CELLS, row
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.layout import Canvas, new_layout
from glint_celem.views.lef import LefError, write_lef


def build_cell(name):
    layout = new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    CELLS[name].draw(canvas)
    canvas.merge()
    row.check_rail_clearance(layout, cell)
    return layout


def write_gds(names, out):
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = out / f"{name}.gds"
        build_cell(name).write(str(path))
        print(f"gds: wrote {path}")


def write_lefs(names, gds, out):
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        write_lef(gds / f"{name}.gds", name, out / f"{name}.lef", CELLS[name].PINS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS or the LEF of each cell.")
    parser.add_argument("view", choices=("gds", "lef"))
    parser.add_argument("cells", nargs="*", help="cells to write, by default every cell")
    parser.add_argument("--build", default="build", help="build folder")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"build: unknown cell {' '.join(unknown)}", file=sys.stderr)
        return 1
    build = Path(args.build)
    try:
        if args.view == "gds":
            write_gds(names, output_folder(build / "gds"))
        else:
            write_lefs(names, input_folder(build / "gds"), output_folder(build / "lef"))
    except (FolderError, LefError, tech.KitError, ValueError) as error:
        print(f"build: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
