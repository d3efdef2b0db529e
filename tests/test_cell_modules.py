"""Cell modules as the one description of each cell"""

import tomllib
from pathlib import Path

import pytest

from glint_celem import kit_comparison
from glint_celem.benches import kit_loop
from glint_celem.cells import CELLS
from glint_celem.logic import function_of

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "glint_celem.toml"
README = ROOT / "README.md"


def test_signoff_cell_list_is_the_modules():
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    print(f"signoff cells {listed}, modules {list(CELLS)}")
    assert listed == list(CELLS)


def test_readme_lists_every_cell():
    rows = [line.split("|")[1].strip() for line in README.read_text().splitlines()
            if line.startswith("| ") and line.count("|") == 4]
    print(f"README rows {rows}")
    for name in CELLS:
        assert name in rows, f"README.md has no row for {name}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_module_names_itself(name):
    module = CELLS[name]
    print(f"{name}: {module.__doc__!r}, KIT {module.KIT!r}")
    assert module.NAME == name
    assert module.__doc__ == f"{name} {module.TITLE}"
    assert module.SUMMARY
    assert module.KIT is None or {"cell", "loop"} & set(module.KIT)


def test_kit_comparison_takes_the_modules_counterparts():
    wanted = tuple(name for name, module in CELLS.items() if module.KIT)
    print(f"kit comparison cells {kit_comparison.CELLS}, modules with a counterpart {wanted}")
    assert kit_comparison.CELLS == wanted
    for pair in kit_comparison.PAIRS:
        assert pair.kit_cell == CELLS[pair.cell].KIT["cell"]


def test_loop_counterparts_are_the_bench_loops():
    pins = {gate.cell: (*(pin for pin, _net in gate.nets), "VDD", "VSS")
            for loop in kit_loop.LOOPS for gate in loop.gates}
    looped = [name for name, module in CELLS.items() if module.KIT and "loop" in module.KIT]
    print(f"cells against a kit loop {looped}")
    assert [item.cell for item in kit_comparison.LOOPED] == looped
    for item in kit_comparison.LOOPED:
        masters = tuple(line.split()[-1] for line in kit_loop.loop_subject(item.loop, pins).lines)
        print(f"{item.cell}: KIT loop {CELLS[item.cell].KIT['loop']}, bench {masters}, inputs {item.loop.inputs}")
        assert tuple(CELLS[item.cell].KIT["loop"]) == masters
        assert item.loop.inputs == CELLS[item.cell].INPUTS


def test_every_bench_loop_is_distinct():
    keys = [(loop.cells, loop.inputs) for loop in kit_loop.LOOPS]
    print(f"bench loops {keys}")
    assert len(set(keys)) == len(keys)


@pytest.mark.parametrize("name", [name for name, module in CELLS.items() if hasattr(module, "POWER_UP")])
def test_signoff_start_nets_are_the_power_up_state(name):
    """Each start net of the cell's sign-off entry at the level that its state net gives at power-up,
    with every input low as sign-off starts them."""
    module = CELLS[name]
    entries = [entry for entry in tomllib.loads(CONFIG.read_text()).get("cell", []) if entry.get("name") == name]
    assert len(entries) == 1, f"{CONFIG} has {len(entries)} [[cell]] entries for {name}"
    start = entries[0]["start"]
    levels = {**{pin: 0 for pin in module.INPUTS}, **module.POWER_UP}
    wanted = {}
    for net, carried in module.STATE_NETS.items():
        level = function_of(carried, tuple(levels))(levels)
        wanted[net] = "vdd" if level else "0"
    print(f"{name}: start {start}, power-up {module.POWER_UP}, state nets give {wanted}")
    assert start == wanted
