"""Cell modules as the one description of each cell"""

import tomllib
from pathlib import Path

import pytest

from glint_celem import kit_comparison
from glint_celem.benches import kit_loop
from glint_celem.cells import CELLS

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


def test_loop_counterpart_is_the_bench_loop():
    pins = {"sg13g2_nand2_1": ("A", "B", "Y", "VDD", "VSS"),
            "sg13g2_o21ai_1": ("A1", "A2", "B1", "Y", "VDD", "VSS")}
    masters = tuple(line.split()[-1] for line in kit_loop.loop_subject(pins).lines)
    print(f"{kit_comparison.CELL}: KIT loop {kit_comparison.LOOP_CELLS}, bench {masters}")
    assert kit_comparison.LOOP_CELLS == masters
