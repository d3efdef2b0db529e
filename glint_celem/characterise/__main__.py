"""Liberty characterisation command"""

import argparse
import sys
from pathlib import Path

from glint_celem import tech
from glint_celem.characterise import CharacteriseError
from glint_celem.characterise.cells import from_module, library_cells
from glint_celem.characterise.liberty import library_text
from glint_celem.characterise.run import characterise
from glint_celem.corners import LIMITS, CornerError, read_corners, select
from glint_celem.folders import FolderError, input_folder, output_folder
from glint_celem.netlist import NetlistError
from glint_celem.ngspice import NgspiceError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"characterise: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m glint_celem.characterise",
        description="Characterise the extracted cells with ngspice and write one Liberty file per corner.")
    parser.add_argument("--corner", action="append", help="corner of the limits file, by default every one")
    parser.add_argument("--cell", action="append", help="cell to characterise, by default every one")
    parser.add_argument("--out", default="lib", help="folder for the Liberty files (default lib)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--limits", default=str(LIMITS), help=f"limits file with the corners (default {LIMITS})")
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="ngspice runs at once, by default the core count")
    args = parser.parse_args(argv)

    def report(text):
        print(text, flush=True)

    try:
        # Check the worker count
        if args.jobs is not None and args.jobs < 1:
            raise CharacteriseError(f"-j takes a count of one or more, not {args.jobs}")

        # Choose corners and cells
        corners = select(read_corners(args.limits), args.corner)
        modules = library_cells()
        names = args.cell or list(modules)
        unknown = [name for name in names if name not in modules]
        if unknown:
            raise CharacteriseError(f"unknown cell {' '.join(unknown)}; cells with a logic description: "
                                    f"{' '.join(modules)}")
        build = Path(args.build)

        # Check the folders before the netlists and layouts are read
        input_folder(build / "extracted")
        input_folder(build / "gds")
        for folder in (Path(args.out), build / "lib", build / "characterise"):
            output_folder(folder)
        cells = [from_module(modules[name], build) for name in names]

        # Run every deck, then write each corner's library
        figures, summary = characterise(cells, corners, build, workers=args.jobs, report=report)
        options = "".join(f" --cell {name}" for name in names) if set(names) != set(modules) else ""
        for corner in corners:
            text = library_text(corner, [item for item in figures if item.corner == corner], options)
            targets = [Path(args.out) / corner.lib.name, build / "lib" / corner.lib.name]
            written = set()
            for target in targets:
                if target.resolve() not in written:
                    written.add(target.resolve())
                    write(target, text)
    except (CharacteriseError, CornerError, FolderError, NetlistError, NgspiceError, tech.KitError) as error:
        print(f"characterise: error: {error}", file=sys.stderr, flush=True)
        return 1
    points = "operating point" if summary.operating_points == 1 else "operating points"
    print(f"characterise: {summary.transients} transients and {summary.operating_points} {points} "
          f"in {summary.wall:.1f} s wall on {summary.workers} workers", flush=True)
    print(f"characterise: {summary.cpu_seconds:.0f} deck CPU-s in all, so {summary.cpu_seconds / 2:.0f} s "
          f"of characterisation on two cores", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
