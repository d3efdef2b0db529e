"""Both corners' Liberty in one OpenSTA run"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from glint_celem import corners
from glint_celem.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
CORNERS = corners.read_corners(ROOT / corners.LIMITS)
TOP = "every_cell"
TIMEOUT = 300
DONE = "two corners: done"

# The operating point of the kit comparison, applied to every input and output
SLEW_NS = 0.0966
LOAD_PF = 0.0234

# An OpenSTA message starts its line with its kind and a number
MESSAGE = re.compile(r"^(Warning|Error)\b", re.MULTILINE)


def every_cell_netlist(path):
    """A top module with one instance of each cell, each pin on a port of its own."""
    ports, lines = [], []
    for name, module in CELLS.items():
        connections = []
        for pin, direction in module.PINS.items():
            if direction == "inout":
                continue
            port = f"{name}_{pin}"
            kind = "input" if direction == "input" else "output"
            ports.append(f"  {kind} {port};")
            connections.append(f".{pin}({port})")
        lines.append(f"  {name} u_{name} ({', '.join(connections)});")
    names = [line.split()[1].rstrip(";") for line in ports]
    path.write_text(f"module {TOP} ({', '.join(names)});\n" + "\n".join(ports) + "\n" + "\n".join(lines)
                    + "\nendmodule\n")
    return path


def two_corner_script(libraries, netlist, path):
    """An OpenSTA script that reads each corner's library into one analysis and times every corner."""
    names = " ".join(name for name, _library in libraries)
    lines = [f"define_corners {names}"]
    lines += [f"read_liberty -corner {name} {library}" for name, library in libraries]
    lines += [
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        "set sta_preset_clear_arcs_enabled 1",
        f"set_input_transition {SLEW_NS} [all_inputs]",
        f"set_load {LOAD_PF} [all_outputs]",
    ]
    lines += [f"report_checks -corner {name} -path_delay min_max -unconstrained" for name, _library in libraries]
    lines.append(f'puts "{DONE}"')
    path.write_text("\n".join(lines) + "\n")
    return path


def messages(libraries, work):
    """Every warning and error of OpenSTA reading the libraries as corners and timing a netlist of
    every cell. A run that ends early or cannot start is itself an error."""
    sta = shutil.which("sta")
    assert sta, "sta not found on PATH"
    netlist = every_cell_netlist(work / f"{TOP}.v")
    script = two_corner_script(libraries, netlist, work / "two_corners.tcl")
    print(f"two corners: sta reading {' and '.join(str(library) for _name, library in libraries)}")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    found = [line for line in output.splitlines() if MESSAGE.match(line)]
    if result.returncode != 0 or DONE not in output:
        found.append(f"Error: sta exited {result.returncode} before the end of its script")
    for line in found:
        print(f"  {line}")
    return found


def committed():
    return [(corner.name, ROOT / corner.lib) for corner in CORNERS]


def test_committed_corners_read_together_without_a_message(tmp_path):
    assert messages(committed(), tmp_path) == []


def test_netlist_holds_every_cell(tmp_path):
    text = every_cell_netlist(tmp_path / "every_cell.v").read_text()
    assert sorted(re.findall(r"^  (\w+) u_", text, re.MULTILINE)) == sorted(CELLS)


def with_ss(path):
    return [(corner.name, path if corner.name == "ss" else ROOT / corner.lib) for corner in CORNERS]


@pytest.mark.parametrize("side", ["tt", "ss"])
def test_group_missing_from_one_corner_warns(tmp_path, side):
    print(f"two corners: the first when timing group of the {side} library renamed to a condition the other lacks")
    corner = next(item for item in CORNERS if item.name == side)
    text = (ROOT / corner.lib).read_text()
    group = re.search(r'timing \(\) \{\n(?:\s+\w+ : [^\n]+;\n)*?\s+when : ("[^"]+");', text)
    assert group, f"{corner.lib} has no when timing group"
    path = tmp_path / corner.lib.name
    path.write_text(text[:group.start(1)] + '"A&!A"' + text[group.end(1):])
    libraries = [(item.name, path if item.name == side else ROOT / item.lib) for item in CORNERS]
    found = messages(libraries, tmp_path)
    assert found and all(line.startswith("Warning 1111") for line in found)


def test_garbled_library_is_an_error(tmp_path):
    print("two corners: the ss library cut off after its header")
    corner = next(item for item in CORNERS if item.name == "ss")
    text = (ROOT / corner.lib).read_text()
    path = tmp_path / corner.lib.name
    path.write_text(text[:text.index("  cell (")])
    assert any(line.startswith("Error") for line in messages(with_ss(path), tmp_path))


def test_missing_library_is_an_error(tmp_path):
    print("two corners: the ss library is missing")
    assert any(line.startswith("Error") for line in messages(with_ss(tmp_path / "missing.lib"), tmp_path))
