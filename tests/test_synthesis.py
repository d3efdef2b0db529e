"""Yosys and ABC with the kit's and our typical Liberty (design review R6)"""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from glint_celem import tech
from glint_celem.liberty import LibertyError, read_liberty, text

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "synthesis"
OURS = ROOT / "lib" / "glint_celem_tt.lib"
DESIGN = CASES / "xor.v"
TOP = "xor_case"
MUX_DESIGN = CASES / "mux4.v"
MUX_TOP = "mux_case"
KIT_MUXES = ("sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_mux4_1")
YOSYS_TIMEOUT = 300
STATE_GROUPS = ("statetable", "ff", "latch", "ff_bank", "latch_bank")


def kit_typical():
    return tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def liberty_cells(path):
    """Every cell of a Liberty file, with whether it holds state."""
    library = read_liberty(path)
    return {text(cell.args[0]): any(cell.get_groups(kind) for kind in STATE_GROUPS)
            for cell in library.get_groups("cell")}


def synthesise(ours, folder, dont_use, design=DESIGN, top=TOP):
    """Map a design, the XOR by default, with both libraries; return Yosys's exit status, log and cell types."""
    assert shutil.which("yosys"), "yosys not found on PATH"
    kit = kit_typical()
    netlist = folder / "netlist.json"
    log = folder / "yosys.log"
    avoided = "".join(f" -dont_use {name}" for name in dont_use)
    script = folder / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {design}",
        f"read_liberty -lib {kit}",
        f"read_liberty -lib {ours}",
        f"synth -top {top} -flatten",
        f"abc -liberty {kit} -liberty {ours}{avoided}",
        "opt_clean",
        f"write_json {netlist}",
        "stat",
    ]) + "\n")

    # Run with a short TMPDIR, because abc hangs with a long one where TERM is unset or dumb
    environment = dict(os.environ, TMPDIR="/tmp")
    print(f"running yosys on {design.name} with {kit.name} and {Path(ours).name}, dont_use {dont_use}")
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=YOSYS_TIMEOUT, env=environment)
    text = log.read_text() if log.is_file() else ""
    types = []
    if result.returncode == 0:
        modules = json.loads(netlist.read_text())["modules"]
        types = [cell["type"] for cell in modules[top]["cells"].values()]
    print(f"yosys exited {result.returncode}, cells {sorted(types)}")
    return result.returncode, text + result.stderr, types


def mapping_problems(ours, folder, design=DESIGN, top=TOP, kit_dont_use=()):
    """What is wrong with a design mapped against both libraries, with our state-holding cells avoided.
    Cells that our Liberty marks dont_use are left to ABC, which must honour the mark itself."""
    cells = liberty_cells(ours)
    dont_use = [*kit_dont_use, *sorted(name for name, holds in cells.items() if holds)]
    code, log, types = synthesise(ours, folder, dont_use, design, top)
    if code != 0:
        return [f"yosys exited {code}: {log[-2000:]}"]
    problems = [f"cell {kind} of ours in the netlist" for kind in types if kind in cells]
    problems += [f"unmapped cell {kind}" for kind in types if kind.startswith("$")]
    if not types:
        problems.append("the netlist has no cell")
    return problems


# ---------------------------------------------------------------- the library's typical Liberty

def test_kit_and_our_typical_liberty_map_the_xor(tmp_path):
    cells = liberty_cells(OURS)
    assert cells.get("C2_X1") is True, "C2_X1 must hold state in our Liberty"
    assert mapping_problems(OURS, tmp_path) == []


def test_data_multiplexer_takes_no_clock_multiplexer(tmp_path):
    print("mapping a 4-bit multiplexer with the kit's multiplexers excluded")
    assert mapping_problems(OURS, tmp_path, MUX_DESIGN, MUX_TOP, KIT_MUXES) == []


# ---------------------------------------------------------------- cases

def test_state_holding_cells_are_found():
    assert liberty_cells(CASES / "c2_statetable.lib") == {"C2_X1": True}
    assert liberty_cells(CASES / "cheap_xor.lib") == {"XOR_CASE": False}


def test_statetable_case_maps_the_xor(tmp_path):
    assert mapping_problems(CASES / "c2_statetable.lib", tmp_path) == []


def test_a_cell_of_ours_in_the_netlist_is_caught(tmp_path):
    assert mapping_problems(CASES / "cheap_xor.lib", tmp_path) == ["cell XOR_CASE of ours in the netlist"]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file not found"):
        mapping_problems(tmp_path / "none.lib", tmp_path)


def test_yosys_failure_is_caught(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "c2_statetable.lib").read_text().replace("cell (C2_X1) {", "cell (C2_X1) {{"))
    code, _, types = synthesise(garbled, tmp_path, ["C2_X1"])
    assert code != 0 and types == []


@pytest.mark.xfail(strict=True, reason="listed miss: CKMUX2_X1 is sequential, with a statetable, and ABC maps no combinational logic onto it, so "
                   "the copy without dont_use does not take it either; the mark stays for tools that read statetables")
def test_clock_multiplexer_without_dont_use_is_caught(tmp_path):
    unmarked = tmp_path / "unmarked.lib"
    body = OURS.read_text()
    assert "dont_use : true;" in body, "our typical Liberty marks no cell dont_use"
    unmarked.write_text(body.replace("dont_use : true;", ""))
    print("mapping the multiplexer with the dont_use marks removed from a copy of our Liberty")
    problems = mapping_problems(unmarked, tmp_path, MUX_DESIGN, MUX_TOP, KIT_MUXES)
    assert "cell CKMUX2_X1 of ours in the netlist" in problems
