"""Clock cells against the kit's clock cells in the committed Liberty"""

from pathlib import Path

import pytest

from glint_celem import corners, kit_comparison
from glint_celem.characterise.constraint import CONSTRAINT_SLEWS
from glint_celem.characterise.deck import LOADS, SLEWS

ROOT = Path(__file__).resolve().parents[1]
CORNERS = corners.read_corners(ROOT / corners.LIMITS)
CORNER_IDS = [corner.name for corner in CORNERS]

# The kit comparison's operating point and the middle of the characterisation grid
POINTS = ((kit_comparison.SLEW_NS, kit_comparison.LOAD_PF), (SLEWS[len(SLEWS) // 2], LOADS[len(LOADS) // 2]))
PAIRS = {pair.cell: pair for pair in kit_comparison.PAIRS}

# Share by which the multiplexer's two clock inputs may differ, edge by edge
DATA_MATCH = 0.10


def opened(corner, pair):
    """Our library and the kit's at one corner, each with its units and path."""
    ours = kit_comparison.open_liberty(ROOT / corner.lib, corner, [pair.cell])
    kit_path = kit_comparison.kit_liberty_path(corner)
    kit = kit_comparison.open_liberty(kit_path, corner, [pair.kit_cell])
    return (*ours, ROOT / corner.lib), (*kit, kit_path)


def delays(side, cell, output, pin, point):
    library, scale, path = side
    return kit_comparison.arc_delays(library, scale, path, cell, output, pin, *point)


@pytest.mark.parametrize("corner", CORNERS, ids=CORNER_IDS)
@pytest.mark.parametrize("cell", sorted(PAIRS))
@pytest.mark.parametrize("point", POINTS, ids=["operating", "middle"])
def test_no_edge_slower_than_the_kit_cell(corner, cell, point):
    pair = PAIRS[cell]
    ours, kit = opened(corner, pair)
    slower = []
    for pin in sorted({arc["pin"] for arc in kit_comparison.CELL_MODULES[cell].ARCS}):
        mine = delays(ours, cell, pair.output, pin, point)
        theirs = delays(kit, pair.kit_cell, pair.output, pin, point)
        print(f"{corner.name} {cell} {pin} to {pair.output} at {point[0]} ns, {point[1]} pF: rise {mine[0]:.4f} "
              f"against {theirs[0]:.4f} ns, fall {mine[1]:.4f} against {theirs[1]:.4f} ns")
        slower += [f"{pin} {edge}" for edge, first, second in zip(("rise", "fall"), mine, theirs) if first > second]
    assert slower == []


@pytest.mark.parametrize("corner", CORNERS, ids=CORNER_IDS)
@pytest.mark.parametrize("point", POINTS, ids=["operating", "middle"])
def test_multiplexer_clock_inputs_match(corner, point):
    ours, _kit = opened(corner, PAIRS["CKMUX2_X1"])
    first = delays(ours, "CKMUX2_X1", "X", "A0", point)
    second = delays(ours, "CKMUX2_X1", "X", "A1", point)
    for edge, a0, a1 in zip(("rise", "fall"), first, second):
        gap = abs(a0 - a1) / min(a0, a1)
        print(f"{corner.name} CKMUX2_X1 {edge} at {point[0]} ns, {point[1]} pF: A0 {a0:.4f} ns, A1 {a1:.4f} ns, "
              f"{gap:.1%} apart")
        assert gap <= DATA_MATCH


@pytest.mark.parametrize("corner", CORNERS, ids=CORNER_IDS)
@pytest.mark.parametrize("slew", CONSTRAINT_SLEWS)
def test_gate_setup_no_larger_than_the_kit_cell(corner, slew):
    pair = PAIRS["CKG_X1"]
    ours, kit = opened(corner, pair)
    larger = []
    for related in CONSTRAINT_SLEWS:
        for constrained, clock in ((slew, related), (related, slew)):
            mine = kit_comparison.constraint_figures(*ours, "CKG_X1", "GATE", "CLK", constrained, clock)
            theirs = kit_comparison.constraint_figures(*kit, pair.kit_cell, "GATE", "CLK", constrained, clock)
            print(f"{corner.name} GATE slew {constrained} ns, CLK slew {clock} ns: setup {mine.setup_ns:.4f} "
                  f"against {theirs.setup_ns:.4f} ns")
            if mine.setup_ns > theirs.setup_ns:
                larger.append((constrained, clock))
    assert larger == []
