"""IHP SG13G2 technology access"""

import json
import os
import re
from functools import lru_cache
from pathlib import Path
from xml.etree import ElementTree

KIT_NAME = "ihp-sg13g2"
DBU = 0.001
SOURCE = re.compile(r"(\d+)/(\d+)(?:@\d+)?")


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(*parts, kit=KIT_NAME):
    path = pdk_root().joinpath(kit, *parts)
    if not path.exists():
        raise KitError(f"kit file not found: {path}")
    return path


def tech_json_path(kit=KIT_NAME):
    return kit_path("libs.tech", "klayout", "python", "sg13g2_pycell_lib",
                    "sg13g2_tech.json", kit=kit)


def layer_properties_path(kit=KIT_NAME):
    return kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit)


def stdcell_path(kind, kit=KIT_NAME):
    folders = {
        "lef": ("lef", "sg13g2_stdcell.lef"),
        "tech_lef": ("lef", "sg13g2_tech.lef"),
        "gds": ("gds", "sg13g2_stdcell.gds"),
        "spice": ("spice", "sg13g2_stdcell.spice"),
        "cdl": ("cdl", "sg13g2_stdcell.cdl"),
        "verilog": ("verilog", "sg13g2_stdcell.v"),
    }
    return kit_path("libs.ref", "sg13g2_stdcell", *folders[kind], kit=kit)


def drc_script_path(kit=KIT_NAME):
    return kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py", kit=kit)


@lru_cache(maxsize=None)
def _tech_params(path):
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise KitError(f"cannot read {path}: {error}") from None
    if "techParams" not in data:
        raise KitError(f"{path} has no techParams")
    return data["techParams"]


def rule(name, kit=KIT_NAME):
    """Rule value in um, by the kit's techParams key such as Act_a or Cnt_c."""
    params = _tech_params(str(tech_json_path(kit)))
    if name not in params:
        raise KitError(f"missing technology parameter {name}")
    return float(params[name])


@lru_cache(maxsize=None)
def _layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = SOURCE.fullmatch(source)
        if name and match:
            table[name] = (int(match.group(1)), int(match.group(2)))
    return table


def layer(name, kit=KIT_NAME):
    """Layer and datatype by the kit's name, such as Metal1.pin."""
    table = _layer_table(str(layer_properties_path(kit)))
    if "." not in name:
        name += ".drawing"
    if name not in table:
        raise KitError(f"missing layer {name}")
    return table[name]


def to_dbu(value):
    return int(round(value / DBU))
