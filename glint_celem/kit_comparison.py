"""C2_X1 against the kit-gate C-element"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from glint_celem import tech
from glint_celem.benches import kit_loop
from glint_celem.benches.kit_loop import BenchError
from glint_celem.corners import LIMITS, CornerError, read_corners, select
from glint_celem.liberty import (
    LibertyError, cell_group, number, read_liberty, related_pins, table_at, text, units,
)
from glint_celem.netlist import NetlistError
from glint_celem.ngspice import NgspiceError
from glint_celem.views.verilog import LOAD_PF, SLEW_NS

COMMAND = "python3 -m glint_celem.kit_comparison"
BENCH = "glint_celem.benches.kit_loop"
WORK = Path("build/kit_comparison")

CELL = "C2_X1"
OUTPUT = "Y"
INPUT = "A"
LOOP_CELLS = (kit_loop.NAND2, kit_loop.O21AI, kit_loop.NAND2)
KIT_PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}

DELAY_LIMIT = 0.10
ENERGY_LIMIT = 0.01
LEAKAGE_LIMIT = 0.01
VOLTAGE_TOLERANCE = 1e-6


class ComparisonError(RuntimeError):
    pass


def step(message):
    print(f"kit_comparison: {message}", file=sys.stderr, flush=True)


# Figures

@dataclass(frozen=True)
class Figures:
    """One side of the comparison at one corner."""

    area_um2: float
    rise_ns: float
    fall_ns: float
    energy_fj: float
    leakage_pw: float


ROWS = (
    ("area_um2", "area (um2)", 4),
    ("rise_ns", "A to Y rise delay (ns)", 4),
    ("fall_ns", "A to Y fall delay (ns)", 4),
    ("energy_fj", "energy per output transition (fJ)", 2),
    ("leakage_pw", "leakage (pW)", 1),
)


def ratio(ours, kit, what):
    """Ours over the kit's."""
    if kit == 0 or not math.isfinite(kit) or not math.isfinite(ours):
        raise ComparisonError(f"{what}: no ratio of {ours} to {kit}")
    return ours / kit


def _worst(values, what):
    if not values:
        raise ComparisonError(f"{what}: not found")
    return max(values)


def our_figures(path, corner):
    """C2_X1's figures from our Liberty of one corner."""
    library = read_liberty(path, [CELL])
    check_operating_point(library, path, corner)
    scale = units(library, path)
    cell = cell_group(library, CELL, path)
    where = f"cell {CELL}"
    pins = [pin for pin in cell.get_groups("pin") if text(pin.args[0]) == OUTPUT]
    if len(pins) != 1:
        raise LibertyError(f"{path}: {where} has no single pin {OUTPUT}")
    output = pins[0]

    # Delays and energies of the arc from A
    tables = {"cell_rise": [], "cell_fall": [], "rise_power": [], "fall_power": []}
    for kind, names in (("timing", ("cell_rise", "cell_fall")),
                        ("internal_power", ("rise_power", "fall_power"))):
        for group in output.get_groups(kind):
            if INPUT not in related_pins(group):
                continue
            for name in names:
                for table in group.get_groups(name):
                    tables[name].append(table_at(library, table, scale, path,
                                                 f"{where} pin {OUTPUT} {kind} from {INPUT}",
                                                 SLEW_NS, LOAD_PF))
    picked = {name: _worst(values, f"{path}: {where} {name} from {INPUT} to {OUTPUT}")
              for name, values in tables.items()}
    return Figures(
        area_um2=number(cell, "area", path, where),
        rise_ns=picked["cell_rise"] * scale.time_ns,
        fall_ns=picked["cell_fall"] * scale.time_ns,
        energy_fj=(picked["rise_power"] + picked["fall_power"]) / 2 * scale.energy_fj,
        leakage_pw=number(cell, "cell_leakage_power", path, where) * scale.leakage_pw,
    )


def check_operating_point(library, path, corner):
    """Fail unless the library's nominal voltage and temperature are the corner's."""
    voltage = number(library, "nom_voltage", path, "the library")
    temperature = number(library, "nom_temperature", path, "the library")
    if not math.isclose(voltage, corner.vdd, rel_tol=VOLTAGE_TOLERANCE) or \
            not math.isclose(temperature, corner.temp, abs_tol=VOLTAGE_TOLERANCE):
        raise LibertyError(f"{path}: nominal {voltage:g} V and {temperature:g} C, corner {corner.name} "
                           f"is {corner.vdd:g} V and {corner.temp:g} C")


@dataclass(frozen=True)
class KitLiberty:
    area_um2: float
    nand2_rise_ns: float
    nand2_fall_ns: float


def kit_liberty_figures(path, corner):
    """The loop's area and nand2_1's A to Y delays from the kit's Liberty."""
    library = read_liberty(path, set(LOOP_CELLS))
    check_operating_point(library, path, corner)
    scale = units(library, path)
    area = sum(number(cell_group(library, name, path), "area", path, f"cell {name}")
               for name in LOOP_CELLS)
    nand2 = cell_group(library, kit_loop.NAND2, path)
    delays = {"cell_rise": [], "cell_fall": []}
    for pin in nand2.get_groups("pin"):
        if text(pin.args[0]) != OUTPUT:
            continue
        for timing in pin.get_groups("timing"):
            if INPUT in related_pins(timing):
                for name in delays:
                    for table in timing.get_groups(name):
                        delays[name].append(table_at(library, table, scale, path,
                                                     f"cell {kit_loop.NAND2} timing from {INPUT}",
                                                     SLEW_NS, LOAD_PF))
    return KitLiberty(
        area_um2=area,
        nand2_rise_ns=_worst(delays["cell_rise"], f"{path}: {kit_loop.NAND2} cell_rise from A") * scale.time_ns,
        nand2_fall_ns=_worst(delays["cell_fall"], f"{path}: {kit_loop.NAND2} cell_fall from A") * scale.time_ns,
    )


def kit_liberty_path(corner):
    """The kit's stdcell Liberty of the corner's process, voltage and temperature."""
    word = KIT_PROCESS_WORDS.get(corner.process)
    if word is None:
        raise ComparisonError(f"corner {corner.name}: the kit has no Liberty of process {corner.process}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m")
    name = f"sg13g2_stdcell_{word}_{volts}V_{temperature}C.lib"
    try:
        return tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", name)
    except tech.KitError as error:
        raise ComparisonError(str(error)) from None


# Bench runs

@dataclass(frozen=True)
class Check:
    corner: str
    item: str
    bench: float
    reference: float
    reference_source: str
    unit: str
    limit: float
    places: int
    scale: float = None

    @property
    def difference(self):
        """Bench less reference, over the reference or over the given scale."""
        return (self.bench - self.reference) / (self.scale or self.reference)

    @property
    def ok(self):
        return abs(self.difference) <= self.limit


@dataclass(frozen=True)
class CornerResult:
    corner: object
    ours: Figures
    kit: Figures
    our_lib: Path
    kit_lib: Path
    checks: tuple
    swap_gap: float


def run_benches(corner, work, spice, pins):
    """Every ngspice run of one corner, in parallel, each in its own folder."""
    folder = Path(work) / corner.name
    loop = kit_loop.loop_subject(pins)
    edges = {"loop_edges": loop, "nand2_edges": kit_loop.nand2_subject(pins),
             "capacitor_edges": kit_loop.capacitor_subject(corner.vdd)}
    leakage = {"loop_leakage": (loop, kit_loop.HELD_STATES),
               "resistor_leakage": (kit_loop.resistor_subject(), ((0, 0, 0),))}
    with ThreadPoolExecutor(max_workers=min(len(edges) + len(leakage), os.cpu_count() or 1)) as pool:
        futures = {}
        for name, subject in edges.items():
            step(f"{corner.name}: ngspice run {name} in {folder / name}")
            futures[name] = pool.submit(kit_loop.measure_edges, corner, subject, SLEW_NS, LOAD_PF,
                                        folder / name, spice)
        for name, (subject, states) in leakage.items():
            step(f"{corner.name}: ngspice run {name} in {folder / name}")
            futures[name] = pool.submit(kit_loop.measure_leakage, corner, subject, states, folder / name,
                                        spice)
        return {name: future.result() for name, future in futures.items()}


def compare_corner(corner, our_lib, work, spice, pins):
    step(f"{corner.name}: reading {our_lib}")
    ours = our_figures(our_lib, corner)
    kit_lib = kit_liberty_path(corner)
    step(f"{corner.name}: reading {kit_lib}")
    kit_table = kit_liberty_figures(kit_lib, corner)
    results = run_benches(corner, work, spice, pins)

    # Kit loop figures
    loop = results["loop_edges"]
    load_energy = LOAD_PF * corner.vdd ** 2 * 1000.0
    leakages = results["loop_leakage"]
    kit = Figures(
        area_um2=kit_table.area_um2,
        rise_ns=loop.delay_rise_ns,
        fall_ns=loop.delay_fall_ns,
        energy_fj=(loop.supply_rise_fj - load_energy + loop.supply_fall_fj) / 2,
        leakage_pw=sum(leakages) / len(leakages),
    )

    # Cross-checks of the bench
    nand2 = results["nand2_edges"]
    capacitor = results["capacitor_edges"]
    resistor_current = results["resistor_leakage"][0] / corner.vdd * 1e-6
    kit_name = kit_lib.name
    checks = (
        Check(corner.name, "nand2_1 A to Y rise delay", nand2.delay_rise_ns, kit_table.nand2_rise_ns,
              f"cell_rise in {kit_name}", "ns", DELAY_LIMIT, 4),
        Check(corner.name, "nand2_1 A to Y fall delay", nand2.delay_fall_ns, kit_table.nand2_fall_ns,
              f"cell_fall in {kit_name}", "ns", DELAY_LIMIT, 4),
        Check(corner.name, f"supply energy charging {LOAD_PF * 1000:g} fF", capacitor.supply_rise_fj,
              load_energy, "CV²", "fJ", ENERGY_LIMIT, 3),
        Check(corner.name, f"supply energy discharging {LOAD_PF * 1000:g} fF, over CV²",
              capacitor.supply_fall_fj, 0.0, "none drawn", "fJ", ENERGY_LIMIT, 3, scale=load_energy),
        Check(corner.name, f"leakage current of {kit_loop.RESISTOR_OHMS / 1e6:g} Mohm",
              resistor_current, corner.vdd / kit_loop.RESISTOR_OHMS * 1e6, "V/R", "uA",
              LEAKAGE_LIMIT, 4),
    )
    swap_gap = swapped_gap(nand2, kit_table)
    if swap_gap <= DELAY_LIMIT:
        raise ComparisonError(f"{corner.name}: nand2_1's rise and fall are {swap_gap * 100:.1f}% apart, "
                              f"so the {DELAY_LIMIT * 100:g}% delay check would not see a swapped edge")
    for check in checks:
        state = "ok" if check.ok else "MISS"
        step(f"{corner.name}: {check.item}: bench {fixed(check.bench, check.places)} {check.unit}, "
             f"{check.reference_source} {fixed(check.reference, check.places)} {check.unit}, "
             f"{percent(check.difference)}% ({state}, limit {check.limit * 100:g}%)")
    return CornerResult(corner, ours, kit, Path(our_lib), kit_lib, checks, swap_gap)


def swapped_gap(edges, kit_table):
    """The smaller difference of each bench delay from the other edge's table entry."""
    return min(abs(edges.delay_rise_ns - kit_table.nand2_fall_ns) / kit_table.nand2_fall_ns,
               abs(edges.delay_fall_ns - kit_table.nand2_rise_ns) / kit_table.nand2_rise_ns)


# Page

def fixed(value, places):
    """A number to the given places, without the sign of a value that rounds to zero."""
    written = f"{value:.{places}f}"
    return written[1:] if written.startswith("-") and float(written) == 0 else written


def percent(share):
    written = fixed(share * 100, 2)
    return written if written.startswith("-") else "+" + written


def schematic_note(low, high):
    """What the nand2_1 check says of the schematic's speed; gains are shares faster than the tables."""
    if low > 0:
        return (f"The nand2_1 check below shows the schematic {fixed(low * 100, 0)}% to "
                f"{fixed(high * 100, 0)}% faster than the kit's own tables, so expect the kit loop's "
                "delays to be optimistic by a similar share.")
    return (f"The nand2_1 check below shows the schematic between {fixed(-high * 100, 0)}% and "
            f"{fixed(-low * 100, 0)}% off the kit's own tables.")


def figure_rows(ours, kit):
    """Table rows of one corner: figure, C2_X1, kit loop, C2_X1 over kit loop."""
    rows = []
    for field, label, places in ROWS:
        mine, theirs = getattr(ours, field), getattr(kit, field)
        rows.append((label, fixed(mine, places), fixed(theirs, places),
                     fixed(ratio(mine, theirs, label), 2)))
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def build_page(results, spice_name):
    our_names = ", ".join(f"`{result.our_lib}`" for result in results)
    kit_names = ", ".join(f"`{result.kit_lib.name}`" for result in results)
    lines = [
        "# C2_X1 against the kit-gate C-element",
        "",
        f"This page is written by `{COMMAND} --out doc/kit_comparison.md`. Do not edit it by hand. "
        "Change the script or the Liberty files and run the command again.",
        "",
        "## The two circuits",
        "",
        "C2_X1 is the library's Muller C-element. Its output Y rises when A and B are both high, "
        "falls when both are low, and holds while they differ.",
        "",
        "You can build the same function from three of the kit's cells, with the output fed back "
        "into the second gate. This page calls that circuit the kit loop.",
        "",
        *table(("instance", "kit cell", "connections", "function"), (
            ("nand_a", "sg13g2_nand2_1", "A = A, B = B, Y = n1", "n1 = !(A & B)"),
            ("o21ai", "sg13g2_o21ai_1", "A1 = A, A2 = B, B1 = Y, Y = n2", "n2 = !((A | B) & Y)"),
            ("nand_y", "sg13g2_nand2_1", "A = n1, B = n2, Y = Y", "Y = !(n1 & n2)"),
        )),
        "",
        "## Operating point",
        "",
        f"Every delay and energy is taken with A switching through an input slew of {SLEW_NS} ns "
        f"(20% to 80%) and a load of {LOAD_PF} pF on Y, while B already sits at the level that lets Y "
        "switch. This is one point of the characterisation grid, and the Verilog models take their "
        "specify delays from the same point.",
        "",
    ]

    # Results of each corner
    for result in results:
        corner = result.corner
        lines += [
            f"## Results at {corner.name}",
            "",
            f"Corner {corner.name} uses the models {corner.models} at {corner.vdd:g} V and "
            f"{corner.temp:g} C. A ratio under 1 means that C2_X1 is smaller, faster or more frugal "
            "than the kit loop.",
            "",
            *table(("figure", "C2_X1", "kit loop", "C2_X1 / kit loop"),
                   figure_rows(result.ours, result.kit)),
            "",
        ]

    # Sources
    gains = [-check.difference for result in results for check in result.checks if check.unit == "ns"]
    low, high = min(gains), max(gains)
    lines += [
        "## Where each figure comes from",
        "",
        f"C2_X1's figures are read from our Liberty files ({our_names}). The kit loop's area is read "
        f"from the kit's Liberty files ({kit_names}). The kit has no Liberty cell for the loop, so its "
        f"delays, energy and leakage come from ngspice runs of the bench `{BENCH}`, which instantiates "
        f"the three cells from the kit's `{spice_name}`.",
        "",
        *table(("figure", "C2_X1", "kit loop"), (
            ("area", "`area` of C2_X1", "sum of the `area` of nand2_1, o21ai_1 and nand2_1"),
            ("A to Y delay", "`cell_rise` and `cell_fall` of the arc from A at the operating point",
             "ngspice transient, 50% of A to 50% of Y"),
            ("energy per output transition",
             "mean of `rise_power` and `fall_power` of the arc from A at the operating point",
             "ngspice transient, the mean of the two edges' supply energy after the load's CV² "
             "is taken off the rising edge"),
            ("leakage", "`cell_leakage_power`, the mean over the six held states",
             "ngspice operating point, the mean over the same six held states"),
        )),
        "",
        "The energy is the cell's own share. The energy that the supply spends on the load, CV² for "
        "each rise of Y, comes on top for both circuits alike.",
        "",
        "The bench drives A with a straight ramp of the named slew over 20% to 80%, so the ramp runs "
        "from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A "
        "with B high, and the fall of Y on the falling edge of A with B low. It integrates the current "
        "of the VDD source from each edge of A to the next edge of the sequence. Each run uses the "
        "corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.",
        "",
        "The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on "
        "the netlist extracted from the layout. " + schematic_note(low, high),
        "",
        "## Checks of the bench",
        "",
        "Sign-off does not simulate the kit loop again, so each kind of measurement is compared once "
        "with a second simulation or a hand calculation. The page is only written when every check "
        "is within its limit.",
        "",
    ]
    rows = []
    for result in results:
        for check in result.checks:
            rows.append((check.corner, check.item, f"{fixed(check.bench, check.places)} {check.unit}",
                         f"{fixed(check.reference, check.places)} {check.unit}",
                         check.reference_source, f"{percent(check.difference)}%",
                         f"{check.limit * 100:g}%"))
    lines += [*table(("corner", "measurement", "bench", "reference", "reference from", "difference",
                      "limit"), rows), ""]
    gap = min(result.swap_gap for result in results)
    lines += [
        "The nand2_1 run is the delay measurement on one lone kit cell at the same slew and load. "
        f"Each of its delays is at least {gap * 100:.0f}% away from the other edge's table entry, "
        "more than the limit, so a swapped edge would show. The capacitor "
        "run replaces the subject with a bare load that a smooth conductance charges from VDD while "
        "A is high, and the resistor run puts a resistor across the supply in the leakage bench.",
        "",
        "## Running it again",
        "",
        f"You need ngspice and the kit under `$PDK_ROOT/{tech.KIT_NAME}`. The command reads the corners "
        f"from `{LIMITS}` and keeps every deck and log under `{WORK}/CORNER/RUN/`.",
        "",
        "```",
        f"{COMMAND} --out doc/kit_comparison.md",
        "```",
        "",
    ]
    return "\n".join(lines)


# Command

def parse_lib_argument(value):
    corner, separator, path = value.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{value!r} is not CORNER=PATH")
    return corner, Path(path)


def compare(limits=LIMITS, work=WORK, names=None, libs=None):
    corners = select(read_corners(limits), names)
    libs = dict(libs or {})
    spice = tech.stdcell_path("spice")
    step(f"reading {spice.name} through klayout.db.Netlist")
    pins = kit_loop.kit_pins(spice)
    results = []
    for corner in corners:
        our_lib = libs.get(corner.name, corner.lib)
        results.append(compare_corner(corner, our_lib, work, spice, pins))
    missed = [check for result in results for check in result.checks if not check.ok]
    if missed:
        raise ComparisonError("bench checks out of limit: " + "; ".join(
            f"{check.corner} {check.item} {percent(check.difference)}% (limit {check.limit * 100:g}%)"
            for check in missed))
    return results, spice.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare C2_X1 with the kit-gate C-element.")
    parser.add_argument("--out", required=True, help="Markdown page to write")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the ngspice runs")
    parser.add_argument("--corner", action="append", help="corner to compare, by default every corner")
    parser.add_argument("--lib", action="append", type=parse_lib_argument, default=[], metavar="CORNER=PATH",
                        help="our Liberty file of a corner, in place of the limits file's")
    args = parser.parse_args(argv)
    try:
        results, spice_name = compare(args.limits, args.work, args.corner, dict(args.lib))
        page = build_page(results, spice_name)
    except (ComparisonError, LibertyError, BenchError, CornerError, NetlistError, NgspiceError,
            tech.KitError) as error:
        print(f"kit_comparison: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    step(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
