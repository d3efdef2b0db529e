"""Kit LEF facts through odb"""

# Run under OpenROAD's Python, not the package's interpreter:
#   openroad -no_init -no_splash -exit -python kit_lef.py TECH_LEF CELL_LEF
# The script prints one line that starts with MARK and holds the facts as
# JSON, lengths in nanometres. odb writes its own log to stdout as well.

import json
import sys
from pathlib import Path

MARK = "KIT_LEF_JSON "


def symmetry(item):
    flags = (("X", item.getSymmetryX()), ("Y", item.getSymmetryY()),
             ("R90", item.getSymmetryR90()))
    return [name for name, on in flags if on]


def facts(odb, tech_lef, cell_lef):
    db = odb.dbDatabase.create()
    odb.read_lef(db, str(tech_lef))
    odb.read_lef(db, str(cell_lef))
    tech = db.getTech()
    per_micron = tech.getDbUnitsPerMicron()

    def nm(value):
        return round(value * 1000 / per_micron)

    def box(item):
        return [nm(item.xMin()), nm(item.yMin()), nm(item.xMax()), nm(item.yMax())]

    # Collect layers and their cut enclosures
    layers = []
    for layer in tech.getLayers():
        enclosures = []
        for rule in layer.getTechLayerCutEnclosureRules():
            where = "ABOVE" if rule.isAbove() else "BELOW" if rule.isBelow() else ""
            enclosures.append({"where": where, "overhangs": [
                nm(rule.getFirstOverhang()), nm(rule.getSecondOverhang())]})
        layers.append({
            "name": layer.getName(), "type": layer.getType(),
            "direction": layer.getDirection(),
            "pitch": [nm(layer.getPitchX()), nm(layer.getPitchY())],
            "offset": [nm(layer.getOffsetX()), nm(layer.getOffsetY())],
            "width": nm(layer.getWidth()), "cut_enclosures": enclosures,
        })

    # Collect fixed vias and via generate rules
    vias = []
    for via in tech.getVias():
        shapes = {}
        for shape in via.getBoxes():
            shapes.setdefault(shape.getTechLayer().getName(), []).append(box(shape))
        vias.append({"name": via.getName(), "default": via.isDefault(), "shapes": shapes})
    rules = []
    for rule in tech.getViaGenerateRules():
        entries = []
        for index in range(rule.getViaLayerRuleCount()):
            entry = rule.getViaLayerRule(index)
            enclosure = [nm(value) for value in entry.getEnclosure()] \
                if entry.hasEnclosure() else None
            entries.append({"layer": entry.getLayer().getName(), "enclosure": enclosure})
        rules.append({"name": rule.getName(), "layers": entries})

    # Collect sites and macros of every library
    sites, macros = [], []
    for library in db.getLibs():
        for site in library.getSites():
            sites.append({"name": site.getName(), "width": nm(site.getWidth()),
                          "height": nm(site.getHeight()), "symmetry": symmetry(site),
                          "class": site.getClass()})
        for master in library.getMasters():
            pins = []
            for term in master.getMTerms():
                rects, via_count, polygon_count = [], 0, 0
                for pin in term.getMPins():
                    polygon_count += len(pin.getPolygonGeometry())
                    for shape in pin.getGeometry():
                        if shape.isVia():
                            via_count += 1
                        else:
                            rects.append([shape.getTechLayer().getName()] + box(shape))
                pins.append({"name": term.getName(), "direction": term.getIoType(),
                             "use": term.getSigType(), "rects": rects,
                             "vias": via_count, "polygons": polygon_count})
            site = master.getSite()
            macros.append({"name": master.getName(), "width": nm(master.getWidth()),
                           "height": nm(master.getHeight()),
                           "site": site.getName() if site else "",
                           "symmetry": symmetry(master), "pins": pins})

    grid = nm(tech.getManufacturingGrid()) if tech.hasManufacturingGrid() else None
    return {"units_per_micron": per_micron, "manufacturing_grid": grid, "layers": layers,
            "vias": vias, "via_rules": rules, "sites": sites, "macros": macros}


def main(argv):
    if len(argv) != 3:
        print(f"usage: openroad -python {Path(argv[0]).name} TECH_LEF CELL_LEF", file=sys.stderr)
        return 2
    paths = [Path(arg) for arg in argv[1:]]
    for path in paths:
        if not path.is_file():
            print(f"{path}: LEF file not found", file=sys.stderr)
            return 2
    import odb
    text = json.dumps(facts(odb, *paths), separators=(",", ":"))
    sys.stdout.write(MARK + text + "\n")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
