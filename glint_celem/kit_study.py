"""Kit study of the IHP SG13G2 row template"""

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glint_celem import tech
from glint_celem.cells import c2, row
from glint_celem.kit_lef import MARK
from glint_celem.netlist import MOS_MODELS, NMOS_MODEL, PMOS_MODEL, NetlistError, read_netlist, subcircuit

COMMAND = "python3 -m glint_celem.kit_study"
LEF_SCRIPT = Path(__file__).with_name("kit_lef.py")
OPENROAD = "openroad"
OPENROAD_TIMEOUT = 300

ROW_CELL = "sg13g2_inv_1"
PIN_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
C_LOOP = ("sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1")
COMPARED = (
    "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_lgcp_1", "sg13g2_mux2_1",
    "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_nor2_1", "sg13g2_and2_1",
    "sg13g2_xor2_1",
)
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUT_LAYER = "Via1"
GDS_LAYERS = ("NWell", "pSD", "Activ", "Cont", "GatPoly", "Metal1",
              "Metal1.pin", "Metal1.text", "prBoundary.boundary")
FLOW_ENV = "FLOW_HOME"

# Routing, pin access and kit areas that the design expects, in nanometres or
# square micrometres. The row template itself is the layout's,
# read from glint_celem.cells.row and glint_celem.cells.c2 by template().
DESIGN = {
    "metal1": ("HORIZONTAL", 420),
    "metal2_direction": "VERTICAL",
    "metal2_tracks": (0, 420),
    "offsets": (7, 60),
    "via_inset": 105,
    "pin_width": 570,
    "review_pin_width": 440,   # the pin of finding R8 in the design review
    "areas": {
        "loop": 23.59, "sg13g2_lgcp_1": 27.22, "sg13g2_mux2_1": 18.14,
        "sg13g2_dlhq_1": 30.84, "sg13g2_dllrq_1": 29.03,
        "sg13g2_and2_1": 9.07, "sg13g2_xor2_1": 14.52,
    },
}


class KitStudyError(Exception):
    """A kit file is missing, incomplete or cannot be read."""


# Numbers

def nm(value_um):
    return int(round(value_um * 1000))


def um(value_nm):
    """Nanometres as a micrometre string without trailing zeros."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def um2(nm2, places=4):
    text = f"{nm2 / 1e6:.{places}f}".rstrip("0").rstrip(".")
    return text


def area_um2(nm2):
    return nm2 / 1e6


def short(cell):
    return cell.replace("sg13g2_", "", 1)


# Row template of the layout

@dataclass
class Template:
    site_name: str
    site_symmetry: tuple
    row_height: int
    site_width: int
    rail_layer: str
    rail_width: int
    vss_centre: int
    vdd_centre: int
    tap_pitch: int
    nwell_bottom: int
    nwell_side: int
    nwell_top: int
    psd_side: int
    nmos_w: int
    pmos_w: int
    gate_l: int


def template():
    """The row template and X1 device sizes that the layout draws, in nanometres."""
    return Template(
        site_name=row.SITE_NAME,
        site_symmetry=tuple(row.SITE_SYMMETRY.split()),
        row_height=nm(row.ROW_HEIGHT),
        site_width=nm(row.SITE_WIDTH),
        rail_layer=row.RAIL_LAYER,
        rail_width=nm(row.RAIL_WIDTH),
        vss_centre=nm(row.VSS_CENTRE),
        vdd_centre=nm(row.VDD_CENTRE),
        tap_pitch=nm(row.TAP_PITCH),
        nwell_bottom=nm(row.NWELL_BOTTOM),
        nwell_side=nm(row.NWELL_OVERHANG),
        nwell_top=nm(row.NWELL_TOP_OVERHANG),
        psd_side=nm(row.PSD_OVERHANG),
        nmos_w=nm(c2.OUTPUT_N),
        pmos_w=nm(c2.OUTPUT_P),
        gate_l=nm(c2.LENGTH),
    )


# LEF through odb

def read_lef_facts(tech_lef, cell_lef, openroad=OPENROAD):
    """Both LEF files as read by odb under openroad -python, lengths in nm."""
    for path, what in ((tech_lef, "technology LEF"), (cell_lef, "stdcell LEF")):
        if not Path(path).is_file():
            raise KitStudyError(f"{path}: {what} not found")
    program = shutil.which(openroad)
    if program is None:
        raise KitStudyError(
            f"{openroad} not found on PATH: the study reads LEF through OpenROAD's odb")
    if not LEF_SCRIPT.is_file():
        raise KitStudyError(f"{LEF_SCRIPT}: odb script not found")
    command = [program, "-no_init", "-no_splash", "-exit", "-python", str(LEF_SCRIPT),
               str(tech_lef), str(cell_lef)]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, errors="replace", timeout=OPENROAD_TIMEOUT)
    except OSError as error:
        raise KitStudyError(f"cannot run {program}: {error}") from None
    except subprocess.TimeoutExpired:
        raise KitStudyError(
            f"odb did not read {tech_lef} and {cell_lef} within {OPENROAD_TIMEOUT} s") from None
    lines = (result.stdout + "\n" + result.stderr).splitlines()
    complaints = [line.strip() for line in lines if line.startswith(("[WARNING", "[ERROR"))]
    if result.returncode != 0 or complaints:
        detail = complaints or [line.strip() for line in lines if line.strip()][-4:]
        ending = f"signal {-result.returncode}" if result.returncode < 0 \
            else f"exit code {result.returncode}"
        raise KitStudyError(
            f"odb cannot read {tech_lef} and {cell_lef} (openroad {ending}): "
            + " | ".join(detail))
    payload = [line[len(MARK):] for line in result.stdout.splitlines() if line.startswith(MARK)]
    if len(payload) != 1:
        raise KitStudyError(f"{LEF_SCRIPT.name} printed {len(payload)} result lines, expected one")
    return json.loads(payload[0])


@dataclass
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def narrow(self):
        return min(self.width, self.height)

    def text(self):
        return f"{um(self.x1)} {um(self.y1)} {um(self.x2)} {um(self.y2)}"


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    rects: list


@dataclass
class Macro:
    name: str
    width: int
    height: int
    site: str
    symmetry: tuple
    pins: dict

    @property
    def area(self):
        return self.width * self.height


@dataclass
class Site:
    name: str
    width: int
    height: int
    symmetry: tuple
    cls: str


@dataclass
class CellLibrary:
    path: Path
    sites: dict
    macros: dict


def read_cell_library(facts, path):
    """Sites and macros of the stdcell LEF from odb's facts."""
    path = Path(path)
    sites = {entry["name"]: Site(entry["name"], entry["width"], entry["height"],
                                 tuple(entry["symmetry"]), entry["class"])
             for entry in facts["sites"]}
    macros = {}
    for entry in facts["macros"]:
        name = entry["name"]
        if entry["width"] <= 0 or entry["height"] <= 0:
            raise KitStudyError(f"{path}: MACRO {name} has no SIZE")
        pins = {}
        for pin in entry["pins"]:
            if pin["vias"] or pin["polygons"]:
                raise KitStudyError(
                    f"{path}: MACRO {name} pin {pin['name']} has VIA or POLYGON ports, "
                    f"which the study does not measure")
            pins[pin["name"]] = Pin(pin["name"], pin["direction"], pin["use"],
                                    [Rect(*rect) for rect in pin["rects"]])
        macros[name] = Macro(name, entry["width"], entry["height"], entry["site"],
                             tuple(entry["symmetry"]), pins)
    if not macros:
        raise KitStudyError(f"{path}: no MACRO")
    return CellLibrary(path, sites, macros)


def macro(library, name):
    if name not in library.macros:
        raise KitStudyError(f"{library.path}: no MACRO {name}")
    return library.macros[name]


def site_of(library, name):
    """The SITE that a macro names."""
    cell = macro(library, name)
    if not cell.site:
        raise KitStudyError(f"{library.path}: MACRO {name} names no SITE")
    if cell.site not in library.sites:
        raise KitStudyError(f"{library.path}: no SITE {cell.site}, which MACRO {name} names")
    return library.sites[cell.site]


# Technology LEF

@dataclass
class RoutingLayer:
    name: str
    direction: str
    pitch: tuple
    offset: tuple
    width: int


@dataclass
class ViaDef:
    name: str
    default: bool
    layers: dict


@dataclass
class Technology:
    path: Path
    grid: int
    routing: dict
    cut_enclosures: list
    vias: list
    rule_enclosures: list


def read_technology(facts, path):
    """Routing layers, Via1 definitions and the manufacturing grid from odb's facts."""
    path = Path(path)
    if not facts["manufacturing_grid"]:
        raise KitStudyError(f"{path}: no MANUFACTURINGGRID")
    layers = {layer["name"]: layer for layer in facts["layers"]}
    routing = {}
    for name in ROUTING_LAYERS:
        layer = layers.get(name)
        if layer is None:
            raise KitStudyError(f"{path}: no LAYER {name}")
        if layer["type"] != "ROUTING":
            raise KitStudyError(f"{path}: LAYER {name} is not TYPE ROUTING")
        missing = [key for key, absent in (
            ("DIRECTION", layer["direction"] not in ("HORIZONTAL", "VERTICAL")),
            ("PITCH", not any(layer["pitch"])),
            ("WIDTH", not layer["width"])) if absent]
        if missing:
            raise KitStudyError(f"{path}: LAYER {name} has no {', '.join(missing)}")
        routing[name] = RoutingLayer(name, layer["direction"], tuple(layer["pitch"]),
                                     tuple(layer["offset"]), layer["width"])
    cut = layers.get(CUT_LAYER)
    if cut is None:
        raise KitStudyError(f"{path}: no LAYER {CUT_LAYER}")
    cut_enclosures = [(rule["where"], *rule["overhangs"]) for rule in cut["cut_enclosures"]]
    vias = [ViaDef(via["name"], via["default"],
                   {layer: [tuple(box) for box in boxes] for layer, boxes in via["shapes"].items()})
            for via in facts["vias"]]
    rule_enclosures = []
    for rule in facts["via_rules"]:
        enclosures = {entry["layer"]: entry["enclosure"] for entry in rule["layers"]}
        if CUT_LAYER in enclosures and enclosures.get("Metal1"):
            rule_enclosures.append((rule["name"], tuple(enclosures["Metal1"])))
    return Technology(path, facts["manufacturing_grid"], routing, cut_enclosures, vias,
                      rule_enclosures)


@dataclass
class Via1:
    name: str
    cut: tuple          # width, height of the cut
    metal1: tuple       # half extents of the Metal1 pad, x and y
    enclosure: tuple    # Metal1 enclosure of the cut, x and y


def via1_definitions(technology):
    """Single-cut Via1 VIA definitions, with their Metal1 pad and enclosure."""
    found = []
    for via in technology.vias:
        cuts = via.layers.get(CUT_LAYER, [])
        pads = via.layers.get("Metal1", [])
        if len(cuts) != 1 or len(pads) != 1:
            continue
        cx1, cy1, cx2, cy2 = cuts[0]
        mx1, my1, mx2, my2 = pads[0]
        if cx1 + cx2 != 0 or cy1 + cy2 != 0 or mx1 + mx2 != 0 or my1 + my2 != 0:
            continue  # only vias centred on their origin: those sit on a track
        found.append(Via1(via.name, (cx2 - cx1, cy2 - cy1), (mx2, my2),
                          (mx2 - cx2, my2 - cy2)))
    if not found:
        raise KitStudyError(
            f"{technology.path}: no single-cut VIA with a {CUT_LAYER} cut and a Metal1 pad")
    return found


def narrowest_via(vias, axis):
    """The via whose Metal1 pad is narrowest along axis (0 = x, 1 = y)."""
    return min(vias, key=lambda via: (via.metal1[axis], via.name))


# Netlist through klayout.db

@dataclass
class Device:
    name: str
    model: str
    w: int
    l: int
    nf: int
    m: int


def read_devices(path, cell):
    """MOSFETs of one subcircuit of a CDL or SPICE netlist."""
    try:
        netlist = read_netlist(path)
        circuit = subcircuit(netlist, cell, path)
    except NetlistError as error:
        raise KitStudyError(str(error)) from None
    devices = []
    for device in circuit.each_device():
        model = MOS_MODELS.get(device.device_class().name.upper())
        if model is None:
            continue
        devices.append(Device(device.name, model, nm(device.parameter("W")),
                              nm(device.parameter("L")), int(device.parameter("NF")),
                              int(device.parameter("M"))))
    if not devices:
        raise KitStudyError(f"{path}: .SUBCKT {cell} has no {NMOS_MODEL} or {PMOS_MODEL}")
    return devices


# Flow tracks

def _read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitStudyError(f"{path}: {what} not found")
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise KitStudyError(f"{path}: cannot read {what}: {error.strerror}") from None


@dataclass
class Tracks:
    layer: str
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int
    line: int


def tracks_path(kit=tech.KIT_NAME):
    home = os.environ.get(FLOW_ENV)
    if not home:
        raise KitStudyError(
            f"{FLOW_ENV} is not set: it must name the OpenROAD flow folder holding "
            f"platforms/{kit}/make_tracks.tcl")
    path = Path(home) / "platforms" / kit / "make_tracks.tcl"
    if not path.is_file():
        raise KitStudyError(f"{path}: make_tracks.tcl not found (from ${FLOW_ENV})")
    return path


def read_tracks(path):
    """The flow's make_tracks lines, by layer."""
    path = Path(path)
    text = _read_text(path, "make_tracks.tcl")
    tracks = {}
    options = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] != "make_tracks" or len(words) != 10:
            raise KitStudyError(f"{path}:{number}: cannot parse '{line.strip()}'")
        values = {}
        for flag, value in zip(words[2::2], words[3::2]):
            if flag not in options or flag in values:
                raise KitStudyError(f"{path}:{number}: cannot parse '{line.strip()}'")
            try:
                values[flag] = int(round(float(value) * 1000))
            except ValueError:
                raise KitStudyError(
                    f"{path}:{number}: cannot parse '{line.strip()}': "
                    f"'{value}' is not a number") from None
        tracks[words[1]] = Tracks(words[1], values["-x_offset"], values["-x_pitch"],
                                  values["-y_offset"], values["-y_pitch"], number)
    for name in ROUTING_LAYERS:
        if name not in tracks:
            raise KitStudyError(f"{path}: no make_tracks line for {name}")
    return tracks


# GDS through klayout.db

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise KitStudyError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitStudyError(f"{path}: cannot read GDS: {error}") from None
    return layout


@dataclass
class GdsBox:
    x1: int
    y1: int
    x2: int
    y2: int

    def text(self):
        return f"{um(self.x1)} {um(self.y1)} {um(self.x2)} {um(self.y2)}"


@dataclass
class GdsCell:
    """One cell's shapes on the study's layers, in nanometres."""
    path: Path
    name: str
    regions: dict       # layer name -> klayout Region (whole hierarchy), nm
    top_boxes: dict     # layer name -> list of GdsBox drawn in the top cell
    texts: list         # (text, x, y) on Metal1.text in the top cell
    children: int


def gds_cell(layout, path, name, layers):
    """The cell's shapes on each of layers (name -> (layer, datatype))."""
    cell = layout.cell(name)
    if cell is None:
        raise KitStudyError(f"{path}: no cell {name}")
    to_nm = db.ICplxTrans(layout.dbu / 0.001)
    regions, top_boxes, texts = {}, {}, []
    for layer_name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[layer_name] = db.Region()
            top_boxes[layer_name] = []
            continue
        regions[layer_name] = db.Region(cell.begin_shapes_rec(index)).transformed(to_nm)
        boxes = []
        for shape in cell.shapes(index).each():
            if shape.is_text():
                if layer_name == "Metal1.text":
                    point = to_nm * shape.text.trans.disp
                    texts.append((shape.text.string, point.x, point.y))
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                box = (to_nm * shape.polygon).bbox() if not shape.is_box() \
                    else (to_nm * shape.box)
                boxes.append(GdsBox(box.left, box.bottom, box.right, box.top))
        top_boxes[layer_name] = boxes
    return GdsCell(Path(path), name, regions, top_boxes, texts, cell.child_cells())


def _box_region(x1, y1, x2, y2):
    return db.Region(db.Box(x1, y1, x2, y2))


def _bbox(region):
    box = region.bbox()
    return GdsBox(box.left, box.bottom, box.right, box.top)


def _polygons(region):
    """Merged polygons of a region as boxes, bottom to top then left to right."""
    boxes = [GdsBox(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
             for p in region.merged().each()]
    return sorted(boxes, key=lambda b: (b.y1, b.x1))


# Analysis

@dataclass
class Rail:
    pin: str
    layer: str
    rect: Rect

    @property
    def centre(self):
        return (self.rect.y1 + self.rect.y2) // 2


def rails(cell_macro, path):
    """The full-width rail rectangle of each supply pin of a macro."""
    found = {}
    for use, name in (("GROUND", "VSS"), ("POWER", "VDD")):
        pins = [pin for pin in cell_macro.pins.values() if pin.use == use]
        if len(pins) != 1:
            raise KitStudyError(
                f"{path}: MACRO {cell_macro.name} has {len(pins)} {use} pins, expected one")
        pin = pins[0]
        full = [rect for rect in pin.rects
                if rect.x1 <= 0 and rect.x2 >= cell_macro.width]
        if len(full) != 1:
            raise KitStudyError(
                f"{path}: MACRO {cell_macro.name} pin {pin.name} has {len(full)} "
                f"full-width rectangles, expected one rail")
        found[name] = Rail(pin.name, full[0].layer, full[0])
    return found


def pin_width(pin):
    """A pin's width: the largest narrow dimension among its rectangles."""
    if not pin.rects:
        return 0
    return max(rect.narrow for rect in pin.rects)


def narrowest_pin(pins):
    """(cell, pin, width) of the narrowest pin among (cell, Pin) pairs."""
    return min(((cell, pin.name, pin_width(pin)) for cell, pin in pins),
               key=lambda item: (item[2], item[0], item[1]))


def track_offsets(site, pitch, offset):
    """Track positions seen from a cell's left edge, modulo the pitch, for
    the cell placed at each site n of a row that starts on x = 0. The list has
    one entry per n until the pattern repeats."""
    count = pitch // math.gcd(site, pitch)
    return [(offset - n * site) % pitch for n in range(count)]


def cover_span(offsets, pitch):
    """Shortest interval that holds one track of every offset class."""
    points = sorted(set(offsets))
    if len(points) == 1:
        return 0
    gaps = [(points[(i + 1) % len(points)] - points[i]) % pitch for i in range(len(points))]
    return pitch - max(gaps)


def offsets_caught(x1, x2, offsets, pitch, inset):
    """How many offsets give a track at least inset inside both edges."""
    low, high = x1 + inset, x2 - inset
    if high < low:
        return 0
    caught = 0
    for offset in set(offsets):
        track = low + (offset - low) % pitch
        if track <= high:
            caught += 1
    return caught


def width_scan(offsets, pitch, inset, grid):
    """Smallest pin width that catches every offset at its best position, the
    one that catches every offset wherever the pin lies on the grid, and the
    left-edge positions (modulo the offset step) that reach the first."""
    classes = len(set(offsets))
    positions = range(0, pitch, grid)
    best = anywhere = None
    width = 0
    while anywhere is None:
        results = [offsets_caught(x, x + width, offsets, pitch, inset) == classes
                   for x in positions]
        if best is None and any(results):
            best = width
            step = math.gcd(*offsets, pitch) if len(set(offsets)) > 1 else pitch
            aligned = sorted({x % step for x, ok in zip(positions, results) if ok})
        if all(results):
            anywhere = width
        width += grid
    return best, anywhere, aligned, step


def caught_range(width, offsets, pitch, inset, grid):
    counts = [offsets_caught(x, x + width, offsets, pitch, inset)
              for x in range(0, pitch, grid)]
    return min(counts), max(counts)


# The study

@dataclass
class Check:
    item: str
    design: str
    kit: str
    source: str
    ok: bool
    note: str = ""


@dataclass
class Sources:
    lef: Path
    tech_lef: Path
    gds: Path
    netlist: Path
    tracks: Path


def kit_file(kind, kit=tech.KIT_NAME):
    """A stdcell file of the kit by kind (lef, tech_lef, gds, netlist) or the
    flow's track file (tracks). The netlist is the CDL, or the SPICE file where
    the kit has no CDL."""
    if kind == "tracks":
        return tracks_path(kit)
    try:
        if kind == "netlist":
            try:
                return tech.stdcell_path("cdl", kit=kit)
            except tech.KitError:
                return tech.stdcell_path("spice", kit=kit)
        return tech.stdcell_path(kind, kit=kit)
    except tech.KitError as error:
        raise KitStudyError(f"kit {kit}: {error}") from None


def kit_layers(kit=tech.KIT_NAME):
    try:
        return {name: tech.layer(name, kit=kit) for name in GDS_LAYERS}
    except tech.KitError as error:
        raise KitStudyError(f"kit {kit}: {error}") from None


def step(text):
    print(f"kit_study: {text}", file=sys.stderr, flush=True)


def read_sources(sources, layers):
    """Everything the study reads from the kit, as arguments for Study."""
    step(f"reading {sources.tech_lef.name} and {sources.lef.name} through odb")
    facts = read_lef_facts(sources.tech_lef, sources.lef)
    library = read_cell_library(facts, sources.lef)
    technology = read_technology(facts, sources.tech_lef)
    for name in (ROW_CELL,) + PIN_CELLS + COMPARED:
        macro(library, name)
    step(f"reading {sources.tracks.name}")
    tracks = read_tracks(sources.tracks)
    step(f"reading {sources.netlist.name} through klayout.db.Netlist")
    devices = read_devices(sources.netlist, ROW_CELL)
    step(f"reading {sources.gds.name}")
    layout = read_gds(sources.gds)
    cells = {name: gds_cell(layout, sources.gds, name, layers)
             for name in dict.fromkeys((ROW_CELL,) + PIN_CELLS)}
    return sources, layers, library, technology, tracks, devices, layout, cells


def study(sources, layers):
    """Read every source and gather the page's figures and checks."""
    readings = read_sources(sources, layers)
    step("comparing the row template of glint_celem.cells.row with the kit")
    return Study(*readings)


class Study:
    def __init__(self, sources, layers, library, technology, tracks, devices, layout, cells):
        self.template = template()
        self.sources = sources
        self.layers = layers
        self.library = library
        self.technology = technology
        self.tracks = tracks
        self.devices = devices
        self.layout = layout
        self.cells = cells
        self.checks = []
        self.findings = []
        self.site = site_of(library, ROW_CELL)
        self.inv = library.macros[ROW_CELL]
        self.rails = rails(self.inv, library.path)
        self._row()
        self._wells()
        self._taps()
        self._devices()
        self._pins()
        self._routing()
        self._access()
        self._areas()

    # -- helpers
    def check(self, item, design, kit, source, ok, note=""):
        self.checks.append(Check(item, design, kit, source, ok, note))

    # -- row and site
    def _row(self):
        site, lef, inv, t = self.site, "LEF", short(ROW_CELL), self.template
        source = f"{lef} SITE {site.name}"
        self.check("row height", um(t.row_height), um(site.height), source,
                   site.height == t.row_height)
        self.check("site size", f"{t.site_name} {um(t.site_width)} x {um(t.row_height)}",
                   f"{site.name} {um(site.width)} x {um(site.height)}", source,
                   (site.name, site.width, site.height) ==
                   (t.site_name, t.site_width, t.row_height))
        self.check("site symmetry", " ".join(t.site_symmetry),
                   " ".join(site.symmetry) or "none", source,
                   site.symmetry == t.site_symmetry)

        # Compare the rails of every cell on the site; a cell whose rails
        # cannot be found stops the study.
        core = [m for m in self.library.macros.values() if m.site == site.name]
        self.off_row = sorted(m.name for m in core
                              if m.height != site.height or m.width % site.width)
        self.core_count = len(core)
        rails_ok = 0
        for cell in core:
            found = rails(cell, self.library.path)
            if (found["VSS"].centre, found["VDD"].centre) == (0, site.height) and \
                    found["VSS"].rect.height == found["VDD"].rect.height == \
                    self.rails["VSS"].rect.height:
                rails_ok += 1
        self.rails_same = rails_ok

        vss, vdd = self.rails["VSS"], self.rails["VDD"]
        self.check("rail layer", t.rail_layer,
                   vss.layer if vss.layer == vdd.layer else f"{vss.layer}, {vdd.layer}",
                   f"{lef} {inv} VSS, VDD",
                   vss.layer == vdd.layer == t.rail_layer)
        self.check("rail width", um(t.rail_width),
                   f"{um(vss.rect.height)} (VSS), {um(vdd.rect.height)} (VDD)",
                   f"{lef} {inv} VSS, VDD",
                   vss.rect.height == vdd.rect.height == t.rail_width)
        self.check("rail centre lines",
                   f"y = {um(t.vss_centre)} (VSS), {um(t.vdd_centre)} (VDD)",
                   f"y = {um(vss.centre)} (VSS), {um(vdd.centre)} (VDD)",
                   f"{lef} {inv} VSS, VDD",
                   (vss.centre, vdd.centre) == (t.vss_centre, t.vdd_centre))

    # -- NWell and pSD
    def _wells(self):
        cell = self.cells[ROW_CELL]
        path = cell.path
        gds = f"GDS {short(ROW_CELL)}"
        boundary = cell.regions["prBoundary.boundary"]
        if boundary.is_empty():
            raise KitStudyError(f"{path}: cell {ROW_CELL} has no prBoundary.boundary shape")
        self.boundary = _bbox(boundary)
        b = self.boundary
        if (b.x1, b.y1, b.x2 - b.x1, b.y2 - b.y1) != (0, 0, self.inv.width, self.inv.height):
            self.findings.append(
                f"The GDS boundary of {ROW_CELL} ({b.text()}) is not the LEF SIZE "
                f"({um(self.inv.width)} by {um(self.inv.height)}).")
        for name in ("NWell", "pSD", "Activ", "Cont", "GatPoly", "Metal1"):
            if cell.regions[name].is_empty():
                raise KitStudyError(f"{path}: cell {ROW_CELL} has no {name} shapes")
        self.nwell = _polygons(cell.regions["NWell"])
        self.psd = _polygons(cell.regions["pSD"])
        nwell = _bbox(cell.regions["NWell"])
        self.nwell_box = nwell
        sides = (b.x1 - nwell.x1, nwell.x2 - b.x2)
        t = self.template
        self.check("NWell bottom", f"y = {um(t.nwell_bottom)}",
                   f"y = {um(nwell.y1)}", f"{gds} NWell", nwell.y1 == t.nwell_bottom)
        self.check("NWell top", f"{um(t.nwell_top)} past the top edge",
                   f"y = {um(nwell.y2)}, {um(nwell.y2 - b.y2)} past it",
                   f"{gds} NWell", nwell.y2 - b.y2 == t.nwell_top)
        self.check("NWell past each side", um(t.nwell_side),
                   f"{um(sides[0])} left, {um(sides[1])} right",
                   f"{gds} NWell", sides == (t.nwell_side,) * 2)
        psd_sides = sorted({(b.x1 - p.x1, p.x2 - b.x2) for p in self.psd})
        self.check("pSD past each side", um(t.psd_side),
                   "; ".join(f"{um(l)} left, {um(r)} right" for l, r in psd_sides),
                   f"{gds} pSD", psd_sides == [(t.psd_side,) * 2])
        top = max(self.psd, key=lambda box: (box.y2, box.x1))
        bottom = min(self.psd, key=lambda box: (box.y1, box.x1))
        if top.y2 < b.y2:
            self.findings.append(
                f"pSD does not reach the top edge of {ROW_CELL}: its upper shape ends at "
                f"y = {um(top.y2)}, {um(b.y2 - top.y2)} um below it, which leaves the ntap "
                f"out of pSD. Its lower shape reaches {um(b.y1 - bottom.y1)} um past the "
                f"bottom edge.")

    # -- taps
    def _taps(self):
        cell = self.cells[ROW_CELL]
        activ = cell.regions["Activ"].merged()
        nwell = cell.regions["NWell"]
        psd = cell.regions["pSD"]
        self.taps = {}
        for rail_name, kind in (("VSS", "ptap"), ("VDD", "ntap")):
            r = self.rails[rail_name].rect
            strip = activ.interacting(_box_region(r.x1, r.y1, r.x2, r.y2))
            if strip.is_empty():
                raise KitStudyError(
                    f"{cell.path}: cell {ROW_CELL} has no Activ under the {rail_name} rail")
            box = _bbox(strip)
            on_rail = [(c.x1, c.y1, c.x2, c.y2) for c in cell.top_boxes["Cont"]
                       if r.x1 <= (c.x1 + c.x2) // 2 <= r.x2
                       and r.y1 <= (c.y1 + c.y2) // 2 <= r.y2]
            contacts, raw = sorted(set(on_rail)), len(on_rail)
            centres = [(c[0] + c[2]) // 2 for c in contacts]
            pitches = sorted({b - a for a, b in zip(centres, centres[1:])})
            self.taps[kind] = {
                "rail": rail_name, "box": box,
                "under_rail": r.y1 <= box.y1 and box.y2 <= r.y2,
                "in_psd": (strip - psd).is_empty(),
                "touches_psd": not (strip & psd).is_empty(),
                "in_nwell": (strip - nwell).is_empty(),
                "touches_nwell": not (strip & nwell).is_empty(),
                "contacts": centres, "raw": raw, "pitches": pitches,
                "cut": (contacts[0][2] - contacts[0][0]) if contacts else 0,
            }
        ptap, ntap = self.taps["ptap"], self.taps["ntap"]
        placed = bool(ptap["under_rail"] and ntap["under_rail"] and ptap["contacts"]
                      and ntap["contacts"] and ptap["in_psd"] and ntap["in_nwell"]
                      and not ntap["touches_psd"])
        gds = f"GDS {short(ROW_CELL)}"
        pitches = sorted(set(ptap["pitches"]) | set(ntap["pitches"]))
        pitch = self.template.tap_pitch
        self.check("taps", f"ptap under VSS, ntap under VDD, {um(pitch)} pitch",
                   ("as designed" if placed else "not as designed, see Taps")
                   + (f", contacts {'/'.join(um(p) for p in pitches)} apart" if pitches else ""),
                   f"{gds} Activ, Cont", placed and pitches == [pitch])
        self.check("pSD over the ptap strip", "yes",
                   "yes" if ptap["in_psd"] else "no", f"{gds} pSD, Activ",
                   ptap["in_psd"])
        vdd = self.rails["VDD"].rect
        pmos = activ.interacting(nwell) - activ.interacting(
            _box_region(vdd.x1, vdd.y1, vdd.x2, vdd.y2))
        self.pmos_in_psd = not pmos.is_empty() and (pmos - psd).is_empty()
        self.check("pSD over the PMOS area", "yes", "yes" if self.pmos_in_psd else "no",
                   f"{gds} pSD, Activ", self.pmos_in_psd)

        # Look for Activ under both rails in every kit cell
        number, datatype = self.layers["Activ"]
        index = self.layout.find_layer(number, datatype)
        to_nm = db.ICplxTrans(self.layout.dbu / 0.001)
        vss, vdd = self.rails["VSS"].rect, self.rails["VDD"].rect
        self.tap_cells = []
        self.untapped = []
        for top in self.layout.top_cells():
            if not top.name.startswith("sg13g2_") or top.name not in self.library.macros:
                continue
            width = self.library.macros[top.name].width
            region = db.Region(top.begin_shapes_rec(index)).transformed(to_nm) \
                if index is not None else db.Region()
            under = [not (region & _box_region(0, r.y1, width, r.y2)).is_empty()
                     for r in (vss, vdd)]
            self.tap_cells.append(top.name)
            if not all(under):
                self.untapped.append(top.name)

    # -- devices
    def _devices(self):
        cell = self.cells[ROW_CELL]
        nmos = [d for d in self.devices if d.model == NMOS_MODEL]
        pmos = [d for d in self.devices if d.model == PMOS_MODEL]
        if len(nmos) != 1 or len(pmos) != 1:
            raise KitStudyError(
                f"{self.sources.netlist}: .SUBCKT {ROW_CELL} has {len(nmos)} {NMOS_MODEL} "
                f"and {len(pmos)} {PMOS_MODEL}, expected one of each")
        n, p = nmos[0], pmos[0]

        # Find the gates, GatPoly over Activ away from the tap strips
        taps = _box_region(0, 0, 0, 0)
        for tap in self.taps.values():
            b = tap["box"]
            taps = taps + _box_region(b.x1, b.y1, b.x2, b.y2)
        gates = (cell.regions["GatPoly"] & cell.regions["Activ"]) - taps
        nwell = cell.regions["NWell"]
        self.gds_gates = []
        for gate in _polygons(gates):
            inside = not (_box_region(gate.x1, gate.y1, gate.x2, gate.y2) & nwell).is_empty()
            self.gds_gates.append(("pmos" if inside else "nmos", gate))

        cdl, t = f"netlist {short(ROW_CELL)}", self.template
        self.check("X1 nmos W", um(t.nmos_w), f"{um(n.w)} ({n.model})",
                   f"{cdl} {n.name}", n.w == t.nmos_w)
        self.check("X1 pmos W", um(t.pmos_w), f"{um(p.w)} ({p.model})",
                   f"{cdl} {p.name}", p.w == t.pmos_w)
        self.check("X1 L", um(t.gate_l),
                   um(n.l) if n.l == p.l else f"{um(n.l)} (nmos), {um(p.l)} (pmos)",
                   f"{cdl} {n.name}, {p.name}", n.l == p.l == t.gate_l)

    # -- pins
    def _pins(self):
        self.label_rows = []
        inputs = []
        all_ok = True
        for name in PIN_CELLS:
            cell_macro = self.library.macros[name]
            cell = self.cells[name]
            metal1 = cell.regions["Metal1"]
            pin_boxes = cell.top_boxes["Metal1.pin"]
            labels = {text: (x, y) for text, x, y in cell.texts}
            for pin in cell_macro.pins.values():
                layers = sorted({rect.layer for rect in pin.rects})
                label = labels.get(pin.name)
                on_pin = label is not None and any(
                    b.x1 <= label[0] <= b.x2 and b.y1 <= label[1] <= b.y2 for b in pin_boxes)
                holding = [b for b in pin_boxes if label is not None
                           and b.x1 <= label[0] <= b.x2 and b.y1 <= label[1] <= b.y2]
                covered = bool(holding) and all(
                    (_box_region(b.x1, b.y1, b.x2, b.y2) - metal1).is_empty() for b in holding)
                ok = on_pin and covered and layers == ["Metal1"]
                all_ok = all_ok and ok
                self.label_rows.append((name, pin.name, ", ".join(layers),
                                        "yes" if label is not None else "no",
                                        "yes" if on_pin else "no",
                                        "yes" if covered else "no"))
                if pin.direction == "INPUT":
                    inputs.append((name, pin))
            if cell.children:
                all_ok = False
                self.findings.append(f"The GDS cell {name} has {cell.children} child cells.")
        self.inputs = inputs
        self.pins_ok = all_ok
        self.check("pin layers", "Metal1, Metal1.pin, Metal1.text label, top cell",
                   ("all pins of " if all_ok else "not all pins of (see Pins) ")
                   + ", ".join(short(n) for n in PIN_CELLS),
                   "LEF PORT, GDS top cell", all_ok)

    # -- routing and tracks
    def _routing(self):
        r = self.technology.routing
        m1, m2 = r["Metal1"], r["Metal2"]
        m1_pitch = m1.pitch[1] if m1.direction == "HORIZONTAL" else m1.pitch[0]
        t1 = self.tracks["Metal1"]
        t1_pitch = t1.y_pitch if m1.direction == "HORIZONTAL" else t1.x_pitch
        self.check("Metal1 direction and pitch",
                   f"{DESIGN['metal1'][0].lower()}, {um(DESIGN['metal1'][1])}",
                   f"{m1.direction.lower()}, {um(m1_pitch)}", "tech LEF Metal1",
                   (m1.direction, m1_pitch) == DESIGN["metal1"],
                   "" if t1_pitch == m1_pitch else f"flow tracks {um(t1_pitch)}")
        self.check("Metal2 direction", DESIGN["metal2_direction"].lower(), m2.direction.lower(),
                   "tech LEF Metal2", m2.direction == DESIGN["metal2_direction"])
        t2 = self.tracks["Metal2"]
        offset, pitch = DESIGN["metal2_tracks"]
        self.check("Metal2 flow tracks", f"x = {um(pitch)} k",
                   f"x = {um(t2.x_offset)} + {um(t2.x_pitch)} k",
                   "make_tracks.tcl Metal2", (t2.x_offset, t2.x_pitch) == (offset, pitch))
        changed = []
        for name in ROUTING_LAYERS:
            layer, track = r[name], self.tracks[name]
            lef_pitch = layer.pitch[0] if layer.direction == "VERTICAL" else layer.pitch[1]
            flow_pitch = track.x_pitch if layer.direction == "VERTICAL" else track.y_pitch
            if lef_pitch != flow_pitch:
                changed.append(f"{name} {um(lef_pitch)} to {um(flow_pitch)}")
        if changed:
            self.findings.append(
                "The flow's make_tracks.tcl does not keep the tech LEF pitches. In each "
                "layer's preferred direction it changes " + ", ".join(changed) + " um. "
                f"The design's Metal1 pitch of {um(m1_pitch)} um is the tech LEF's; the "
                f"Metal1 tracks that the flow lays are {um(t1_pitch)} um apart, and the Metal2 "
                f"tracks {um(t2.x_pitch)} um apart. The router puts wires on the "
                "flow's tracks.")

    # -- pin access
    def _access(self):
        t2 = self.tracks["Metal2"]
        m2 = self.technology.routing["Metal2"]
        if m2.direction != "VERTICAL":
            raise KitStudyError(
                f"{self.technology.path}: Metal2 is {m2.direction}; the pin-access "
                f"computation here assumes vertical Metal2")
        self.vias = via1_definitions(self.technology)
        via = narrowest_via(self.vias, 0)
        self.via = via
        self.inset = via.metal1[0]
        pitch, site = t2.x_pitch, self.site.width
        self.offsets = track_offsets(site, pitch, t2.x_offset)
        self.span = cover_span(self.offsets, pitch)
        self.width_needed = self.span + 2 * self.inset
        self.grid = self.technology.grid
        best, anywhere, aligned, step = width_scan(self.offsets, pitch, self.inset, self.grid)
        self.scan = (best, anywhere, aligned, step)
        if best != self.width_needed:
            raise KitStudyError(
                f"pin width by scan ({um(best)}) differs from the formula "
                f"({um(self.width_needed)})")
        count, spacing = DESIGN["offsets"]
        distinct = sorted(set(self.offsets))
        spacings = sorted({b - a for a, b in zip(distinct, distinct[1:])})
        self.check("Metal2 track offsets a cell meets", f"{count}, {um(spacing)} apart",
                   f"{len(distinct)}, {'/'.join(um(s) for s in spacings)} apart",
                   "make_tracks.tcl, SITE",
                   len(distinct) == count and spacings == [spacing])
        self.check("Via1 centre inside the pin edge", um(DESIGN['via_inset']),
                   f"{um(self.inset)} ({via.name})",
                   "tech LEF VIA", self.inset == DESIGN["via_inset"])
        self.check("pin width, on-track Via1 at every offset",
                   um(DESIGN['pin_width']), um(self.width_needed),
                   "see Pin access", self.width_needed == DESIGN["pin_width"])
        self.pin_access = []
        for cell, pin in self.inputs:
            widest = max(pin.rects, key=lambda rect: (rect.width, rect.height)) \
                if pin.rects else None
            caught = set()
            for rect in pin.rects:
                if rect.height < 2 * via.metal1[1]:
                    continue
                low, high = rect.x1 + self.inset, rect.x2 - self.inset
                for offset in set(self.offsets):
                    if high >= low and low + (offset - low) % pitch <= high:
                        caught.add(offset)
            self.pin_access.append((cell, pin, widest, len(caught)))
        self.narrowest = narrowest_pin(self.inputs)
        classes = len(distinct)
        self.findings.append(
            f"The {um(self.width_needed)} um pin width holds only for a pin whose left "
            f"edge sits at x = {', '.join(um(a) for a in aligned)} modulo {um(step)} in "
            f"cell coordinates (the Metal2 tracks on x = {um(t2.x_offset)} + "
            f"{um(pitch)} k and the row starting on a track). A pin that must catch "
            f"all {classes} offsets wherever it lies needs {um(anywhere)} um.")
        widths = [pin_width(pin) for _, pin in self.inputs]
        caught = [count for _, _, _, count in self.pin_access]
        if widths:
            self.findings.append(
                f"The kit's input pins of {' and '.join(short(n) for n in PIN_CELLS)} are "
                f"{um(min(widths))} to {um(max(widths))} um wide; an on-track Via1 fits "
                f"inside them at {min(caught)} to {max(caught)} of the {classes} offsets.")
        review = DESIGN["review_pin_width"]
        low, high = caught_range(review, self.offsets, pitch, self.inset, self.grid)
        self.findings.append(
            f"The design review's {um(review)} um pin (R8) catches {low} to {high} of the "
            f"{classes} offsets, depending on where it lies, so it misses "
            f"{classes - high} to {classes - low} of them.")

    # -- areas
    def _areas(self):
        self.area_rows = []
        for name in COMPARED:
            m = self.library.macros[name]
            self.area_rows.append((name, m.width, m.height, m.area))
        self.loop_area = sum(self.library.macros[name].area for name in C_LOOP)
        for key, expected in DESIGN["areas"].items():
            value = self.loop_area if key == "loop" else self.library.macros[key].area
            label = " + ".join(short(n) for n in C_LOOP) if key == "loop" else short(key)
            self.check(f"area of {label} (um2)", f"{expected:.2f}",
                       um2(value), "LEF SIZE",
                       round(area_um2(value), 2) == expected)


# The page

def grid_table(header, rows):
    rows = [[str(cell) for cell in entry] for entry in rows]
    widths = [max(len(entry[i]) for entry in [header] + rows) for i in range(len(header))]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"

    def line(cells):
        return "| " + " | ".join(c.ljust(w) for c, w in zip(cells, widths)) + " |"

    out = [rule, line(header), rule.replace("-", "=")]
    for entry in rows:
        out += [line(entry), rule]
    return "\n".join(out)


def display_path(path):
    path = Path(path)
    for variable in ("PDK_ROOT", FLOW_ENV):
        root = os.environ.get(variable)
        if root:
            try:
                return f"${variable}/{path.resolve().relative_to(Path(root).resolve())}"
            except ValueError:
                pass
    return str(path)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def _title(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def access_computation(s):
    """The pin-width computation of a Study, as lines of text."""
    site, t2 = s.site, s.tracks["Metal2"]
    pitch = t2.x_pitch
    lines = [
        f"site width          s = {um(site.width)}   (SITE {site.name})",
        f"Metal2 track pitch  p = {um(pitch)}, offset {um(t2.x_offset)}   (make_tracks.tcl)",
        "track x seen from the cell's left edge, cell at site n (row starting on x = 0):",
    ]
    for n, offset in enumerate(s.offsets):
        lines.append(f"  n = {n}: ({um(t2.x_offset)} - {n} x {um(site.width)}) mod "
                     f"{um(pitch)} = {um(offset)}")
    distinct = sorted(set(s.offsets))
    lines += [
        f"offsets: {len(distinct)} values, {' '.join(um(o) for o in distinct)}",
        f"  (p / gcd(s, p) = {um(pitch)} / {um(math.gcd(site.width, pitch))} = "
        f"{pitch // math.gcd(site.width, pitch)})",
        f"shortest span holding one track of each offset = p - largest gap "
        f"= {um(pitch)} - {um(pitch - s.span)} = {um(s.span)}",
        f"Via1 centre inside each pin edge  = cut / 2 + Metal1 enclosure "
        f"= {um(s.via.cut[0] // 2)} + {um(s.via.enclosure[0])} = {um(s.inset)}"
        f"   ({s.via.name})",
        f"Metal1 width across the Via1 row  = span + 2 x inset "
        f"= {um(s.span)} + 2 x {um(s.inset)} = {um(s.width_needed)}",
        f"pin height for the same via       = {um(2 * s.via.metal1[1])}",
    ]
    return lines


def render(s):
    """The reStructuredText page for a Study."""
    out = []
    add = out.append
    site = s.site
    add(_title("Kit study: the IHP SG13G2 row template", "="))
    add(f"This page is generated by ``{COMMAND}`` and must not be edited by hand: "
        f"change the script and run it again.\n")
    add("It reads the kit's standard-cell and technology LEF through OpenROAD's odb, its "
        "standard-cell netlist through klayout.db.Netlist and its standard-cell GDS through "
        "klayout.db, together with the flow's track file. It checks the row template that "
        "the layout draws (glint_celem/cells/row.py, and the X1 device sizes of "
        "glint_celem/cells/c2.py) and the routing and pin-access figures that the design "
        "expects against them. Lengths are in um.\n")

    add(_title("Sources", "-"))
    src = s.sources
    add(grid_table(["file", "path", "sha256 (first 16)"], [
        ["stdcell LEF", display_path(src.lef), digest(src.lef)],
        ["technology LEF", display_path(src.tech_lef), digest(src.tech_lef)],
        ["stdcell GDS", display_path(src.gds), digest(src.gds)],
        ["netlist", display_path(src.netlist), digest(src.netlist)],
        ["flow tracks", display_path(src.tracks), digest(src.tracks)],
    ]) + "\n")
    add("GDS layers, from the kit's layer table: " + ", ".join(
        f"{name} {num}/{dt}" for name, (num, dt) in s.layers.items()) + ".\n")

    add(_title("Design values checked", "-"))
    add("Lengths in um. The design's areas are given to two decimals and are "
        "compared to two decimals.\n")
    add(grid_table(["item", "design", "kit", "read from", "result"], [
        [c.item, c.design, c.kit, c.source,
         ("confirmed" if c.ok else "differs") + (f" ({c.note})" if c.note else "")]
        for c in s.checks]) + "\n")

    add(_title("Differences from the design", "-"))
    wrong = [c for c in s.checks if not c.ok]
    if wrong:
        add("These design values differ from the kit. The kit's value is the correct one.\n")
        for c in wrong:
            add(f"- {c.item}: the design says {c.design}; the kit has {c.kit} ({c.source}).")
        add("")
    else:
        add(f"There are none: every one of the {len(s.checks)} design values above "
            "is confirmed by the kit's files.\n")
    if s.findings:
        add("Findings that the design does not state:\n")
        for text in s.findings:
            add(f"- {text}")
        add("")

    add(_title("Row and site", "-"))
    add(grid_table(["item", "value"], [
        ["SITE", f"{site.name}, CLASS {site.cls}"],
        ["SIZE", f"{um(site.width)} BY {um(site.height)}"],
        ["SYMMETRY", " ".join(site.symmetry)],
        ["row height", um(site.height)],
        [f"cells on {site.name}", str(s.core_count)],
        ["cells not one row high or not a whole number of sites",
         ", ".join(s.off_row) or "none"],
    ]) + "\n")

    add(_title("Rails", "-"))
    add(f"The rails of {ROW_CELL} are the full-width rectangles of its supply pins.\n")
    add(grid_table(["pin", "layer", "RECT", "width", "extent in x", "centre line"], [
        [name, rail.layer, rail.rect.text(), um(rail.rect.height),
         f"{um(rail.rect.x1)} to {um(rail.rect.x2)}", f"y = {um(rail.centre)}"]
        for name, rail in s.rails.items()]) + "\n")
    add(f"{s.rails_same} of the {s.core_count} cells on {site.name} have rails of the "
        f"same width on the same centre lines.\n")

    add(_title("NWell and pSD", "-"))
    b = s.boundary
    add(f"Shapes of {ROW_CELL} in the GDS, against its boundary "
        f"(prBoundary.boundary, {b.text()}). A negative reach lies inside the cell.\n")
    rows = []
    for name, boxes in (("NWell", s.nwell), ("pSD", s.psd)):
        for box in boxes:
            rows.append([name, box.text(), um(b.x1 - box.x1), um(box.x2 - b.x2),
                         um(b.y1 - box.y1), um(box.y2 - b.y2)])
    add(grid_table(["layer", "box", "past left", "past right", "past bottom", "past top"],
                   rows) + "\n")
    add(f"NWell starts at y = {um(s.nwell_box.y1)} and ends "
        f"{um(s.nwell_box.y2 - b.y2)} past the top edge.\n")

    add(_title("Taps", "-"))
    rows = []
    for kind, tap in s.taps.items():
        rows.append([kind, tap["rail"], tap["box"].text(),
                     "yes" if tap["under_rail"] else "no",
                     "yes" if tap["in_psd"] else ("partly" if tap["touches_psd"] else "no"),
                     "yes" if tap["in_nwell"] else ("partly" if tap["touches_nwell"] else "no"),
                     ", ".join(um(x) for x in tap["contacts"]),
                     ", ".join(um(p) for p in tap["pitches"]) or "-"])
    add(grid_table(["tap", "rail", "Activ box", "under the rail", "in pSD", "in NWell",
                    "contact x centres", "contact pitch"], rows) + "\n")
    ptap = s.taps["ptap"]
    text = f"Contacts are {um(ptap['cut'])} um squares"
    pitches = set(ptap["pitches"]) | set(s.taps["ntap"]["pitches"])
    if pitches == {site.width}:
        text += f", one per {um(site.width)} um site along each rail"
    text += ". "
    raw = sum(tap["raw"] for tap in s.taps.values())
    unique = sum(len(tap["contacts"]) for tap in s.taps.values())
    if raw != unique:
        text += (f"The GDS holds {raw} contact shapes on the two rails for {unique} "
                 f"positions; duplicates are counted once. ")
    add(text +
        f"{len(s.tap_cells) - len(s.untapped)} of the {len(s.tap_cells)} kit cells in the "
        f"GDS have Activ under both rails" +
        (f"; these do not: {', '.join(s.untapped)}.\n" if s.untapped else ".\n"))

    add(_title("Devices at X1", "-"))
    rows = [[d.name, d.model, um(d.w), um(d.l), str(d.nf), str(d.m)] for d in s.devices]
    add(f"{ROW_CELL} in {display_path(s.sources.netlist)}:\n")
    add(grid_table(["device", "model", "W", "L", "fingers", "m"], rows) + "\n")
    add("The same gates in the GDS (GatPoly over Activ), for comparison:\n")
    add(grid_table(["type", "gate box", "W (y extent)", "L (x extent)"], [
        [kind, box.text(), um(box.y2 - box.y1), um(box.x2 - box.x1)]
        for kind, box in s.gds_gates]) + "\n")

    add(_title("Pins", "-"))
    if s.pins_ok:
        add("The LEF gives every pin on LAYER Metal1. In the GDS each pin is drawn on "
            "Metal1 and Metal1.pin, with its name as a Metal1.text label, all in the top "
            "cell (the cells have no child cells).\n")
    else:
        add("Not every pin is drawn as the design expects; the table shows which.\n")
    add(grid_table(["cell", "pin", "LEF layer", "label in top cell", "label on Metal1.pin",
                    "Metal1.pin covered by Metal1"], s.label_rows) + "\n")
    add("Input pins, with their narrow dimension, and the number of the "
        f"{len(set(s.offsets))} Metal2 track offsets (see Pin access) at which an on-track "
        f"{s.via.name} fits inside the pin where the kit placed it:\n")
    rows = []
    for cell, pin, widest, caught in s.pin_access:
        rows.append([cell, pin.name, "; ".join(r.text() for r in pin.rects),
                     um(widest.width), um(widest.height), um(pin_width(pin)),
                     f"{caught} of {len(set(s.offsets))}"])
    add(grid_table(["cell", "pin", "Metal1 RECT", "width x", "height y", "narrow dimension",
                    "on-track offsets"], rows) + "\n")
    cell, pin, width = s.narrowest
    add(f"The narrowest of these is {cell} {pin}, {um(width)} um.\n")

    add(_title("Routing layers and tracks", "-"))
    rows = []
    for name in ROUTING_LAYERS:
        layer, track = s.technology.routing[name], s.tracks[name]
        pitch = um(layer.pitch[0]) if layer.pitch[0] == layer.pitch[1] else \
            f"{um(layer.pitch[0])} {um(layer.pitch[1])}"
        offset = um(layer.offset[0]) if layer.offset[0] == layer.offset[1] \
            else f"{um(layer.offset[0])} {um(layer.offset[1])}"
        rows.append([name, layer.direction.lower(), pitch, offset, um(layer.width),
                     f"{um(track.x_offset)} + {um(track.x_pitch)} k",
                     f"{um(track.y_offset)} + {um(track.y_pitch)} k"])
    add(grid_table(["layer", "direction", "LEF pitch", "LEF offset", "LEF width",
                    "flow tracks x", "flow tracks y"], rows) + "\n")
    t2 = s.tracks["Metal2"]
    add(f"The Metal2 tracks that the flow lays are {um(t2.x_pitch)} um apart, while a "
        f"site is {um(site.width)} um wide, so a cell does not see the same track "
        f"positions at every site.\n")

    add(_title("Pin access", "-"))
    add("Single-cut Via1 definitions of the technology LEF, with the enclosure of "
        "the cut by the Metal1 pad:\n")
    add(grid_table(["VIA", "cut", "Metal1 pad", "enclosure x", "enclosure y"], [
        [v.name, f"{um(v.cut[0])} x {um(v.cut[1])}",
         f"{um(2 * v.metal1[0])} x {um(2 * v.metal1[1])}",
         um(v.enclosure[0]), um(v.enclosure[1])] for v in s.vias]) + "\n")
    rules = [f"LAYER {CUT_LAYER} ENCLOSURE {where + ' ' if where else ''}{um(a)} {um(b2)}"
             for where, a, b2 in s.technology.cut_enclosures]
    rules += [f"VIARULE {name} Metal1 ENCLOSURE {um(a)} {um(b2)}"
              for name, (a, b2) in s.technology.rule_enclosures]
    if rules:
        add("The layer and rule definitions agree: " + "; ".join(rules) + ".\n")
    best, anywhere, aligned, step = s.scan
    pitch = t2.x_pitch
    distinct = sorted(set(s.offsets))
    add("The computation, which the command also prints when it writes the page:\n")
    add("::\n\n" + "\n".join("   " + line for line in access_computation(s)) + "\n")
    add(f"A scan over every pin position on the {um(s.grid)} um manufacturing grid "
        f"gives the same {um(best)} um, reached only when the pin's left edge sits at "
        f"x = {', '.join(um(a) for a in aligned)} modulo {um(step)} in cell "
        f"coordinates, so that the first via position falls on a track offset. A pin "
        f"that must catch every offset wherever it lies needs {um(anywhere)} um.\n")
    review = DESIGN["review_pin_width"]
    widths = sorted({pin_width(pin) for _, pin in s.inputs} | {best, anywhere, review})
    rows = []
    for width in widths:
        low, high = caught_range(width, s.offsets, pitch, s.inset, s.grid)
        rows.append([um(width), f"{low} of {len(distinct)}", f"{high} of {len(distinct)}"])
    add("Offsets caught by a pin of a given width, at its worst and best position:\n")
    add(grid_table(["pin width", "worst position", "best position"], rows) + "\n")
    add(f"The narrower rows are the kit's own input pins (see Pins); the row {um(review)} "
        "is the design review's example (R8). Where an on-track Via1 does not fit, the "
        "router has to reach the pin off its tracks.\n")

    add(_title("Areas of the kit cells compared", "-"))
    rows = [[name, um(w), um(h), um2(a)] for name, w, h, a in s.area_rows]
    rows.append([" + ".join(C_LOOP), "", "", um2(s.loop_area)])
    add(grid_table(["cell", "width", "height", "area (um2)"], rows) + "\n")
    return "\n".join(out).rstrip() + "\n"


# Command

def kit_sources(kit=tech.KIT_NAME, lef=None, tech_lef=None, gds=None, netlist=None,
                tracks=None):
    """The study's files; any path given replaces the kit's file of that kind."""
    given = {"lef": lef, "tech_lef": tech_lef, "gds": gds, "netlist": netlist,
             "tracks": tracks}
    return Sources(**{kind: Path(path) if path else kit_file(kind, kit)
                      for kind, path in given.items()})


def build_study(kit=tech.KIT_NAME, lef=None, tech_lef=None, gds=None, netlist=None,
                tracks=None):
    """The Study of the kit; paths as for kit_sources."""
    layers = kit_layers(kit)
    return study(kit_sources(kit, lef, tech_lef, gds, netlist, tracks), layers)


def build_page(kit=tech.KIT_NAME, **paths):
    """The page text; paths as for build_study."""
    return render(build_study(kit, **paths))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Write the kit study page from the kit's files.")
    parser.add_argument("--out", default="-", help="page to write, - for stdout")
    parser.add_argument("--kit", default=tech.KIT_NAME, help="kit name under $PDK_ROOT")
    parser.add_argument("--lef", help="stdcell LEF instead of the kit's")
    parser.add_argument("--tech-lef", help="technology LEF instead of the kit's")
    parser.add_argument("--gds", help="stdcell GDS instead of the kit's")
    parser.add_argument("--netlist", help="CDL or SPICE netlist instead of the kit's")
    parser.add_argument("--tracks", help="make_tracks.tcl instead of the flow's")
    args = parser.parse_args(argv)
    try:
        result = build_study(args.kit, args.lef, args.tech_lef, args.gds, args.netlist,
                             args.tracks)
        page = render(result)
    except (KitStudyError, tech.KitError) as error:
        print(f"kit_study: error: {error}", file=sys.stderr)
        return 1
    if args.out == "-":
        sys.stdout.write(page)
    else:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(page)
        print(f"wrote {out}")
        print("\n".join(access_computation(result)))
        wrong = [check.item for check in result.checks if not check.ok]
        print(f"{len(result.checks) - len(wrong)} of {len(result.checks)} design values "
              f"confirmed" + (f"; differing: {', '.join(wrong)}" if wrong else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
