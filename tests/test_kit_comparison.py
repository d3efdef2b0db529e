"""Tests of the kit comparison and its ngspice bench"""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from glint_celem import kit_comparison as kc
from glint_celem import ngspice, tech
from glint_celem.benches import kit_loop
from glint_celem.corners import Corner
from glint_celem.liberty import LibertyError, cell_group, read_liberty, related_pins, text
from glint_celem.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_comparison"
LIMITS = ROOT / "signoff" / "glint_celem.limits.toml"
TT = Corner("tt", "tt", 1.2, 25.0, Path("lib/glint_celem_tt.lib"))
SS = Corner("ss", "ss", 1.08, 125.0, Path("lib/glint_celem_ss.lib"))

CKG, CKMUX2 = kc.PAIRS

# The case libraries hold a plain multiplexer beside CKMUX2_X1, whose arc from S exercises the groups
# that split by side state
PLAIN_MUX = dataclasses.replace(CKMUX2, cell="MUX2_CASE", nodes=(), arcs=(
    kc.Arc("A0", "A0=0 A1=0 S=0 X=0", "A0=1 A1=0 S=0 X=1"), kc.Arc("S", "A0=0 A1=1 S=0 X=0", "A0=0 A1=1 S=1 X=1")))
C2, C2R = (next(looped for looped in kc.LOOPED if looped.cell == name) for name in ("C2_X1", "C2R_X1"))

STUCK = kit_loop.Subject("stuck output", ("Rtie y vss 1",))
LOOP_CELLS = sorted({gate.cell for loop in kit_loop.LOOPS for gate in loop.gates})


@pytest.fixture(scope="module")
def pins():
    return kit_loop.kit_pins(tech.stdcell_path("spice"), LOOP_CELLS)


@pytest.fixture(scope="module")
def library_run(tmp_path_factory):
    """The comparison of every cell of the library's own Liberty files at every corner."""
    work = tmp_path_factory.mktemp("kit_comparison")
    print("running the comparison at every corner")

    # Run from the project's root, where the limits file's Liberty paths start
    start = os.getcwd()
    os.chdir(ROOT)
    try:
        comparison = kc.compare(LIMITS, work)
    finally:
        os.chdir(start)
    return comparison, work


def run(args, capsys):
    code = kc.main(["--limits", str(LIMITS), *args])
    return code, capsys.readouterr().err


# ---------------------------------------------------------------- ratios

def test_ratio_columns_with_ours_smaller_and_larger():
    ours = kc.CellFigures(10.0, (kc.ArcFigures("A", 0.1, 0.4, 6.0),), 100.0, ())
    kit = kc.CellFigures(20.0, (kc.ArcFigures("A", 0.2, 0.2, 3.0),), 400.0, ())
    rows = {row[0]: row[1:] for row in kc.pair_rows(C2, ours, kit)}
    assert list(rows) == ["area (um2)", "A to Y rise delay (ns)", "A to Y fall delay (ns)",
                          "A to Y whole-cell energy per output transition (fJ)", "leakage (pW)"]
    assert rows["area (um2)"] == ("10.0000", "20.0000", "0.50")
    assert rows["A to Y rise delay (ns)"] == ("0.1000", "0.2000", "0.50")
    assert rows["A to Y fall delay (ns)"] == ("0.4000", "0.2000", "2.00")
    assert rows["A to Y whole-cell energy per output transition (fJ)"] == ("6.00", "3.00", "2.00")
    assert rows["leakage (pW)"] == ("100.0", "400.0", "0.25")


def test_ratio_of_a_zero_kit_figure_fails():
    with pytest.raises(kc.ComparisonError, match="no ratio"):
        kc.ratio(1.0, 0.0, "leakage")


def test_schematic_note_each_way():
    assert "5% to 8% faster" in kc.schematic_note(0.05, 0.08)
    assert "between -3% and 4% off" in kc.schematic_note(-0.04, 0.03)


@pytest.mark.parametrize("bench, ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_check_limit_each_side(bench, ok):
    check = kc.Check("tt", "delay", bench, 1.0, "table", "ns", 0.10, 4)
    assert check.ok is ok


def test_check_over_a_scale():
    assert kc.Check("tt", "discharge", 0.0099, 0.0, "none", "fJ", 0.01, 3, scale=1.0).ok
    assert not kc.Check("tt", "discharge", -0.0101, 0.0, "none", "fJ", 0.01, 3, scale=1.0).ok


def gate_edges(rise_ns, fall_ns):
    """Bench edges of a lone inverting gate, Y falling on A's rise and rising on its fall."""
    return kit_loop.Edges((kit_loop.Edge("a", "rise", "fall", fall_ns, 0.0),
                           kit_loop.Edge("a", "fall", "rise", rise_ns, 0.0)), 0.0)


def test_swapped_gap_takes_the_nearer_edge():
    table = kc.Nand2Delays(rise_ns=0.10, fall_ns=0.20)
    near_fall = gate_edges(0.19, 0.20)
    near_rise = gate_edges(0.10, 0.105)
    assert kc.swapped_gap(near_fall, table) == pytest.approx(0.05)
    assert kc.swapped_gap(near_rise, table) == pytest.approx(0.05)


# ---------------------------------------------------------------- our Liberty

def test_our_figures_from_a_case_liberty():
    ours = kc.pair_figures(CASES / "c2_tt.lib", TT, C2)
    assert ours == kc.CellFigures(14.515, (kc.ArcFigures("A", pytest.approx(0.1), pytest.approx(0.2),
                                                         pytest.approx(5.0)),), 120.0, ())


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file not found"):
        kc.pair_figures(tmp_path / "none.lib", TT, C2)


def test_garbled_liberty_fails():
    with pytest.raises(LibertyError, match="truncated.lib: cannot parse Liberty"):
        kc.pair_figures(CASES / "truncated.lib", TT, C2)


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="other_cell.lib: no cell C2_X1"):
        kc.pair_figures(CASES / "other_cell.lib", TT, C2)


def test_missing_power_table_fails():
    with pytest.raises(LibertyError, match="pin Y internal_power from A .the group without when. has 0 rise_power "
                                           "tables, not one"):
        kc.pair_figures(CASES / "no_rise_power.lib", TT, C2)


def test_liberty_of_another_corner_fails():
    with pytest.raises(LibertyError, match="nominal 1.08 V and 125 C, corner tt is 1.2 V and 25 C"):
        kc.pair_figures(CASES / "c2_ss.lib", TT, C2)
    assert kc.pair_figures(CASES / "c2_ss.lib", SS, C2).area_um2 == 14.515


def test_kit_liberty_names():
    assert kc.kit_liberty_path(TT).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kc.kit_liberty_path(SS).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    fast = Corner("ff", "ff", 1.32, -40.0, Path("lib/glint_celem_ff.lib"))
    assert kc.kit_liberty_path(fast).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(kc.ComparisonError, match="no Liberty of process nokit"):
        kc.kit_liberty_path(Corner("x", "nokit", 1.2, 25.0, Path("lib/nokit.lib")))


# ---------------------------------------------------------------- clock cells

def test_pairs_name_our_cells_and_the_kits():
    assert [(pair.cell, pair.kit_cell, pair.inputs) for pair in kc.PAIRS] == \
        [("CKG_X1", "sg13g2_lgcp_1", ("CLK",)), ("CKMUX2_X1", "sg13g2_mux2_1", ("A0",))]
    assert CKG.checked == (("GATE", "CLK"),) and CKMUX2.checked == ()
    assert CKG.nodes == ("IQ",) and CKMUX2.nodes == ("EN0", "EN1")
    assert CKMUX2.kit_side().arcs == (kc.Arc("A0", "A0=0 A1=0 S=0 X=0", "A0=1 A1=0 S=0 X=1"),)
    assert [cycle.label for cycle in CKG.cycles] == ["GATE high", "GATE low"] and CKMUX2.cycles == ()


def test_our_clock_cells_from_a_case_liberty():
    # CKMUX2_X1's arc from A0 is read with EN0 set. The plain multiplexer's S arc has its larger
    # rise in its first group and its larger fall in the second, and its energy comes from the
    # !A0&A1 group alone, which applies in both of the arc's states.
    gate = kc.pair_figures(CASES / "clock_tt.lib", TT, CKG)
    assert gate == kc.CellFigures(
        area_um2=19.9584,
        arcs=(kc.ArcFigures("CLK", pytest.approx(0.19), pytest.approx(0.18), pytest.approx(10.0)),),
        leakage_pw=150.0,
        constraints=(kc.ConstraintFigures("GATE", "CLK", pytest.approx(0.15), pytest.approx(-0.03)),),
        cycles=(kc.CycleFigures("CLK", "GATE high", pytest.approx(20.0)),
                kc.CycleFigures("CLK", "GATE low", 0.0)))
    clock_mux = kc.pair_figures(CASES / "clock_tt.lib", TT, CKMUX2)
    assert clock_mux == kc.CellFigures(
        area_um2=19.9584,
        arcs=(kc.ArcFigures("A0", pytest.approx(0.15), pytest.approx(0.16), pytest.approx(21.0)),),
        leakage_pw=600.0, constraints=())
    mux = kc.pair_figures(CASES / "clock_tt.lib", TT, PLAIN_MUX)
    assert mux == kc.CellFigures(
        area_um2=19.9584,
        arcs=(kc.ArcFigures("A0", pytest.approx(0.18), pytest.approx(0.2), pytest.approx(5.0)),
              kc.ArcFigures("S", pytest.approx(0.3), pytest.approx(0.35), pytest.approx(6.0))),
        leakage_pw=200.0, constraints=())


def test_our_cell_without_the_nodes_that_a_state_gives_fails():
    pair = dataclasses.replace(CKMUX2, cell="MUX2_CASE")
    with pytest.raises(kc.ComparisonError, match="cell MUX2_CASE has pins A0, A1, S, X, the state A0=0 A1=0 S=0 "
                                                 "EN0=1 EN1=0 X=0 gives A0, A1, EN0, EN1, S, X"):
        kc.pair_figures(CASES / "clock_tt.lib", TT, pair)


def test_kit_clock_cells_from_a_case_liberty():
    # Here the S arc's larger fall sits in the first of three groups and its larger rise in the last.
    # Each CLK edge adds the CLK pin's group without when, 7 fJ rising and 8.5 fJ falling, and each
    # S edge the S pin's group without when, 2 fJ rising and 3 fJ falling, since A0 and A1 differ.
    gate = kc.pair_figures(CASES / "kit_clock_tt.lib", TT, CKG, kit=True)
    assert gate.area_um2 == 27.216 and gate.leakage_pw == 390.0
    assert gate.arcs == (kc.ArcFigures("CLK", pytest.approx(0.17), pytest.approx(0.15),
                                       pytest.approx((9 + 7 + 5 + 8.5) / 2)),)
    assert gate.cycles == (kc.CycleFigures("CLK", "GATE high", pytest.approx(9 + 7 + 5 + 8.5)),
                           kc.CycleFigures("CLK", "GATE low", pytest.approx(7 + 8.5)))
    mux = kc.pair_figures(CASES / "kit_clock_tt.lib", TT, PLAIN_MUX, kit=True)
    assert mux.area_um2 == 18.144 and mux.leakage_pw == 246.0
    assert mux.arcs == (kc.ArcFigures("A0", pytest.approx(0.2), pytest.approx(0.24), pytest.approx(8.5)),
                        kc.ArcFigures("S", pytest.approx(0.26), pytest.approx(0.27),
                                      pytest.approx((10 + 2 + 8 + 3) / 2)))
    assert kc.pair_figures(CASES / "kit_clock_tt.lib", TT, CKMUX2, kit=True).arcs == mux.arcs[:1]


@pytest.mark.parametrize("case, kit, setup, hold", [
    ("clock_tt.lib", False, 0.15, -0.03),      # setup from rise_constraint, hold from fall_constraint
    ("kit_clock_tt.lib", True, 0.08, -0.01),   # setup from fall_constraint, hold from rise_constraint
])
def test_setup_and_hold_take_the_larger_edge(case, kit, setup, hold):
    print(f"reading GATE constraints of {case}")
    figures = kc.pair_figures(CASES / case, TT, CKG, kit=kit)
    assert figures.constraints == (kc.ConstraintFigures("GATE", "CLK", pytest.approx(setup),
                                                        pytest.approx(hold)),)


@pytest.mark.parametrize("constrained, related, setup, hold", [
    (0.0186, 0.0186, 0.15, -0.03),
    (0.51636, 0.0186, 0.28, -0.2),     # second row: the constrained pin's slew is variable_1
    (0.0186, 0.51636, 0.33, 0.005),    # second column
])
def test_constraint_point_on_each_axis(constrained, related, setup, hold):
    library, scale = kc.open_liberty(CASES / "clock_tt.lib", TT, ["CKG_X1"])
    figures = kc.constraint_figures(library, scale, CASES / "clock_tt.lib", "CKG_X1", "GATE", "CLK",
                                    constrained, related)
    assert (figures.setup_ns, figures.hold_ns) == (pytest.approx(setup), pytest.approx(hold))


def test_constraint_point_off_the_grid_fails():
    library, scale = kc.open_liberty(CASES / "clock_tt.lib", TT, ["CKG_X1"])
    with pytest.raises(LibertyError, match=r"the slew 0.3 is not a point of index_1"):
        kc.constraint_figures(library, scale, CASES / "clock_tt.lib", "CKG_X1", "GATE", "CLK", 0.3, 0.0186)


def test_missing_hold_fails():
    with pytest.raises(kc.ComparisonError, match="pin GATE hold_rising against CLK: not found"):
        kc.pair_figures(CASES / "ckg_no_hold_tt.lib", TT, CKG)


@pytest.mark.parametrize("case, pair, kit, missing", [
    ("c2_tt.lib", CKG, False, "CKG_X1"),
    ("ckg_no_hold_tt.lib", CKMUX2, False, "CKMUX2_X1"),
    ("clock_tt.lib", CKG, True, "sg13g2_lgcp_1"),
    ("clock_tt.lib", CKMUX2, True, "sg13g2_mux2_1"),
])
def test_missing_cell_on_either_side_fails(case, pair, kit, missing):
    print(f"reading {missing} from {case}")
    with pytest.raises(LibertyError, match=f"{case}: no cell {missing}$"):
        kc.pair_figures(CASES / case, TT, pair, kit=kit)


def test_clock_liberty_of_another_corner_fails():
    with pytest.raises(LibertyError, match="nominal 1.2 V and 25 C, corner ss is 1.08 V and 125 C"):
        kc.pair_figures(CASES / "clock_tt.lib", SS, CKG)


def test_pair_ratio_columns_with_ours_smaller_and_larger():
    ours = kc.CellFigures(10.0, (kc.ArcFigures("A0", 0.1, 0.4, 6.0), kc.ArcFigures("S", 0.3, 0.1, 2.0)), 100.0, ())
    kit = kc.CellFigures(20.0, (kc.ArcFigures("A0", 0.2, 0.2, 3.0), kc.ArcFigures("S", 0.1, 0.4, 8.0)), 50.0, ())
    rows = {row[0]: row[1:] for row in kc.pair_rows(PLAIN_MUX, ours, kit)}
    assert list(rows) == ["area (um2)", "A0 to X rise delay (ns)", "A0 to X fall delay (ns)",
                          "A0 to X whole-cell energy per output transition (fJ)", "S to X rise delay (ns)",
                          "S to X fall delay (ns)", "S to X whole-cell energy per output transition (fJ)",
                          "leakage (pW)"]
    assert rows["area (um2)"] == ("10.0000", "20.0000", "0.50")
    assert rows["A0 to X rise delay (ns)"] == ("0.1000", "0.2000", "0.50")
    assert rows["A0 to X fall delay (ns)"] == ("0.4000", "0.2000", "2.00")
    assert rows["A0 to X whole-cell energy per output transition (fJ)"] == ("6.00", "3.00", "2.00")
    assert rows["S to X rise delay (ns)"] == ("0.3000", "0.1000", "3.00")
    assert rows["S to X fall delay (ns)"] == ("0.1000", "0.4000", "0.25")
    assert rows["S to X whole-cell energy per output transition (fJ)"] == ("2.00", "8.00", "0.25")
    assert rows["leakage (pW)"] == ("100.0", "50.0", "2.00")


def test_pair_ratio_of_a_zero_kit_figure_fails():
    ours = kc.CellFigures(10.0, (kc.ArcFigures("CLK", 0.1, 0.1, 1.0),), 100.0, ())
    kit = kc.CellFigures(20.0, (kc.ArcFigures("CLK", 0.1, 0.1, 1.0),), 0.0, ())
    with pytest.raises(kc.ComparisonError, match="leakage .pW.: no ratio"):
        kc.pair_rows(CKG, ours, kit)


def test_constraint_rows_with_ours_smaller_and_larger():
    ours = kc.CellFigures(1.0, (), 1.0, (kc.ConstraintFigures("GATE", "CLK", 0.15, -0.06),))
    kit = kc.CellFigures(1.0, (), 1.0, (kc.ConstraintFigures("GATE", "CLK", 0.08, -0.01),))
    assert kc.constraint_rows(ours, kit) == [
        ("GATE setup before CLK rises (ns)", "0.1500", "0.0800", "+0.0700"),
        ("GATE hold after CLK rises (ns)", "-0.0600", "-0.0100", "-0.0500"),
    ]


def test_table_keeps_a_bar_in_its_cell():
    assert kc.table(("instance", "function"), [("o21ai", "n2 = !((A | B) & Y)")]) == [
        "| instance | function |", "|---|---|", "| o21ai | n2 = !((A \\| B) & Y) |"]


def test_cells_in_page_order():
    assert kc.select_cells(None) == ("C2_X1", "C2R_X1", "C2R_X2", "C3_X1", "CKG_X1", "CKMUX2_X1")
    assert kc.select_cells(["CKMUX2_X1", "C2_X1"]) == ("C2_X1", "CKMUX2_X1")
    with pytest.raises(kc.ComparisonError, match="no comparison of NOCELL_X1"):
        kc.select_cells(["NOCELL_X1"])
    assert kc.command_text(kc.CELLS) == "python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md"
    assert kc.command_text(("CKG_X1",)).endswith("--out doc/kit_comparison.md --cell CKG_X1")


def test_command_for_the_clock_cells_on_a_case_liberty(tmp_path, capsys):
    # Our side from the case file, the kit's from the kit's Liberty, and no ngspice run
    out = tmp_path / "page.md"
    code, err = run(["--out", str(out), "--work", str(tmp_path / "work"), "--corner", "tt",
                     "--cell", "CKMUX2_X1", "--cell", "CKG_X1", "--lib", f"tt={CASES / 'clock_tt.lib'}"], capsys)
    assert code == 0, err
    page = out.read_text()
    assert "`python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md --cell CKG_X1 --cell CKMUX2_X1`" \
        in page
    assert "| area (um2) | 19.9584 | 27.2160 | 0.73 |" in page
    assert "| area (um2) | 19.9584 | 18.1440 | 1.10 |" in page
    assert "| CLK to GCLK rise delay (ns) | 0.1900 |" in page
    assert "| A0 to X fall delay (ns) | 0.1600 |" in page and "S to X" not in page
    assert "| GATE setup before CLK rises (ns) | 0.1500 |" in page
    assert "up to 7.8% off" in page
    assert "C2_X1 and the kit loop" not in page and "### Results at ss" not in page
    assert "kit_comparison: tt: CKMUX2_X1 area 19.9584 um2, sg13g2_mux2_1 18.1440 um2" in err
    assert not (tmp_path / "work").exists()


def test_command_with_a_clock_cell_missing_writes_nothing(tmp_path, capsys):
    out = tmp_path / "page.md"
    code, err = run(["--out", str(out), "--work", str(tmp_path / "work"), "--corner", "tt",
                     "--lib", f"tt={CASES / 'c2_tt.lib'}"], capsys)
    assert code == 1
    assert "c2_tt.lib: no cell CKG_X1" in err
    assert not out.exists() and not (tmp_path / "work").exists()


# ---------------------------------------------------------------- whole-cell energy

def groups_of(case, cell_name, pin_name, related=None):
    """The internal_power groups of one pin, those from the related pin when given."""
    library = read_liberty(CASES / case if isinstance(case, str) else case, [cell_name])
    cell = cell_group(library, cell_name, case)
    pin = [group for group in cell.get_groups("pin") if text(group.args[0]) == pin_name][0]
    groups = pin.get_groups("internal_power")
    return [group for group in groups if related is None or related in related_pins(group)]


def case_copy(tmp_path, old, new, case="clock_groups_tt.lib"):
    """A copy of a case library with one text replaced once."""
    written = (CASES / case).read_text()
    assert old in written, old
    path = tmp_path / case
    path.write_text(written.replace(old, new, 1))
    return path


def condition(group):
    return text(group["when"]) if group is not None and "when" in group else group


@pytest.mark.parametrize("case, positive", [
    ("clock_groups_tt.lib", "!A0&A1"),    # the group without when comes first
    ("kit_clock_tt.lib", "(!A0 * A1)"),   # the group without when comes last
])
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_conditional_group_applies_where_it_holds_and_the_default_elsewhere(case, positive, order):
    cell_name = "MUX2_CASE" if case.startswith("clock") else "sg13g2_mux2_1"
    groups = groups_of(case, cell_name, "X", "S")
    if order == "reversed":
        groups = groups[::-1]
    print(f"{case} S groups {order}: {[condition(group) or 'default' for group in groups]}")
    holding = kc.applying_group(groups, {"A0": 0, "A1": 1, "S": 0, "X": 0}, case, "X from S")
    assert condition(holding) == positive
    neither = kc.applying_group(groups, {"A0": 1, "A1": 1, "S": 0, "X": 1}, case, "X from S")
    assert neither is not None and "when" not in neither


def test_no_group_applies_where_the_only_condition_fails():
    groups = groups_of("clock_groups_tt.lib", "CKG_X1", "CLK")
    assert [condition(group) for group in groups] == ["!GATE"]
    assert kc.applying_group(groups, {"CLK": 0, "GATE": 1, "GCLK": 0}, "case", "CLK") is None
    assert condition(kc.applying_group(groups, {"CLK": 0, "GATE": 0, "GCLK": 0}, "case", "CLK")) == "!GATE"


def test_when_naming_a_pin_the_state_does_not_give_fails():
    groups = groups_of("clock_groups_tt.lib", "MUX2_CASE", "X", "S")
    with pytest.raises(LibertyError, match="when '!A0&A1' names A1, which the state A0=0 S=0 X=0 does not give"):
        kc.applying_group(groups, {"A0": 0, "S": 0, "X": 0}, "case", "X from S")


def test_when_naming_an_unknown_pin_in_the_library_fails(tmp_path):
    path = case_copy(tmp_path, 'when : "!GATE";\n        rise_power (PIN_POWER_7x1)',
                     'when : "!ENABLE";\n        rise_power (PIN_POWER_7x1)')
    with pytest.raises(LibertyError, match="pin CLK internal_power: when '!ENABLE' names ENABLE, which the state "
                                           "CLK=0 GATE=1 GCLK=0 does not give"):
        kc.pair_figures(path, TT, CKG)


def test_two_groups_without_when_fail():
    groups = groups_of("clock_groups_tt.lib", "MUX2_CASE", "X", "S")
    default = [group for group in groups if "when" not in group][0]
    with pytest.raises(LibertyError, match="has 2 internal_power groups without when"):
        kc.applying_group([default, default], {"A0": 0, "A1": 1, "S": 0, "X": 0}, "case", "X from S")


def test_two_conditions_that_hold_at_once_fail(tmp_path):
    path = case_copy(tmp_path, 'when : "A0&!A1";\n        rise_power (POWER_2x2)',
                     'when : "A1";\n        rise_power (POWER_2x2)')
    with pytest.raises(LibertyError, match="the conditions '!A0&A1', 'A1' all hold at A0=0 A1=1 S=0 X=0"):
        kc.pair_figures(path, TT, PLAIN_MUX)


def test_missing_pin_table_fails(tmp_path):
    old = ('        fall_power (PIN_POWER_7x1) {\n          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, '
           '2.5074");\n          values ("0.0073, 0.0075, 0.0077, 0.008, 0.0085, 0.0095, 0.0115");\n        }\n')
    path = case_copy(tmp_path, old, "")
    print("reading CKG_X1 without the fall_power table of its CLK pin group")
    with pytest.raises(LibertyError, match="pin CLK internal_power .when '!GATE'. has 0 fall_power tables, not one"):
        kc.pair_figures(path, TT, CKG)


def test_output_edge_without_a_group_fails(tmp_path):
    # Give the default group a condition and narrow the GATE group to CLK low, so that no group
    # of GCLK applies when CLK falls with GATE high
    path = case_copy(tmp_path, 'related_pin : "CLK";\n        rise_power (POWER_2x2)',
                     'related_pin : "CLK";\n        when : "!CLK&!GATE";\n        rise_power (POWER_2x2)')
    path = case_copy(tmp_path, 'when : "GATE";\n        rise_power (POWER_2x2)',
                     'when : "GATE&!CLK";\n        rise_power (POWER_2x2)', case=path)
    with pytest.raises(LibertyError, match="pin GCLK internal_power from CLK: no group applies at "
                                           "CLK=1 GATE=1 GCLK=1"):
        kc.pair_figures(path, TT, CKG)


def test_input_pin_group_against_a_related_pin_fails(tmp_path):
    group = ('      internal_power () {\n        rise_power (passive_POWER_2x1) {\n'
             '          index_1 ("0.0186, 0.0966");')
    path = case_copy(tmp_path, group, group.replace("{\n", '{\n        related_pin : "GATE";\n', 1),
                     case="kit_clock_tt.lib")
    with pytest.raises(LibertyError, match="pin CLK internal_power is against GATE"):
        kc.pair_figures(path, TT, CKG, kit=True)


def test_pin_power_table_over_slew_and_load_fails(tmp_path):
    path = case_copy(tmp_path, "rise_power (PIN_POWER_7x1) {\n          index_1",
                     "rise_power (POWER_2x2) {\n          index_1")
    with pytest.raises(LibertyError, match="pin CLK internal_power .when '!GATE'. rise_power has two axes and was "
                                           "asked without a load"):
        kc.pair_figures(path, TT, CKG)


@pytest.mark.parametrize("arc, message", [
    (kc.Arc("CLK", "CLK=0 GCLK=0", "CLK=1 GATE=1 GCLK=1"),
     "cell CKG_X1 has pins CLK, GATE, GCLK, the state CLK=0 GCLK=0 gives CLK, GCLK"),
    (kc.Arc("CLK", "CLK=0 GATE=1 GCLK=0 RESET=0", "CLK=1 GATE=1 GCLK=1"),
     "the state .* gives CLK, GATE, GCLK, RESET"),
    (kc.Arc("CLK", "CLK=1 GATE=1 GCLK=1", "CLK=0 GATE=1 GCLK=0"), "does not hold GCLK at 0 before its rise"),
    (kc.Arc("CLK", "CLK=0 GATE=1 GCLK=0", "CLK=1 GATE=1 GCLK=0"), "does not hold GCLK at 1 before its fall"),
    (kc.Arc("CLK", "CLK=0 GATE=high GCLK=0", "CLK=1 GATE=1 GCLK=1"), "'GATE=high' is not one pin at 0 or 1"),
    (kc.Arc("CLK", "CLK=0 GATE=1 GATE=0 GCLK=0", "CLK=1 GATE=1 GCLK=1"), "'GATE=0' is not one pin at 0 or 1"),
    (kc.Arc("CLK", "GATE=1 GCLK=0", "CLK=1 GATE=1 GCLK=1"), "gives no level of the switching pin CLK"),
])
def test_state_that_does_not_fit_the_cell_fails(arc, message):
    pair = dataclasses.replace(CKG, arcs=(arc,), cycles=())
    with pytest.raises(kc.ComparisonError, match=message):
        kc.pair_figures(CASES / "clock_groups_tt.lib", TT, pair)


@pytest.mark.parametrize("transitions, message", [
    ((kc.Transition("CLK", "CLK=1 GATE=1 GCLK=1"), kc.Transition("CLK", "CLK=0 GATE=1 GCLK=0")),
     "not a rise and a fall of one pin"),
    ((kc.Transition("CLK", "CLK=0 GATE=1 GCLK=0"),), "not a rise and a fall of one pin"),
    ((kc.Transition("CLK", "CLK=0 GATE=1 GCLK=0"), kc.Transition("GATE", "CLK=1 GATE=1 GCLK=1")),
     "not a rise and a fall of one pin"),
    ((kc.Transition("CLK", "CLK=0 GATE=0 GCLK=0"), kc.Transition("CLK", "CLK=1 GATE=0 GCLK=0")),
     "GCLK is at 0 and then 0, which does not fit the output following"),
    ((kc.Transition("CLK", "CLK=0 GATE=1 GCLK=0", output_follows=False),
      kc.Transition("CLK", "CLK=1 GATE=1 GCLK=1", output_follows=False)),
     "GCLK is at 0 and then 1, which does not fit the output holding"),
])
def test_cycle_that_does_not_fit_fails(transitions, message):
    pair = dataclasses.replace(CKG, cycles=(kc.Cycle("GATE odd", transitions),))
    with pytest.raises(kc.ComparisonError, match=message):
        kc.pair_figures(CASES / "clock_groups_tt.lib", TT, pair)


def test_our_split_groups_from_a_case_liberty():
    # GCLK's edges take the GATE group, 4 and 6 fJ, not the default group's 4 and 16 fJ. The CLK pin
    # group holds only with GATE low, where it adds 9 fJ rising and 7.5 fJ falling.
    gate = kc.pair_figures(CASES / "clock_groups_tt.lib", TT, CKG)
    assert gate.arcs == (kc.ArcFigures("CLK", pytest.approx(0.19), pytest.approx(0.21), pytest.approx(5.0)),)
    assert gate.cycles == (kc.CycleFigures("CLK", "GATE high", pytest.approx(10.0)),
                           kc.CycleFigures("CLK", "GATE low", pytest.approx(16.5)))
    mux = kc.pair_figures(CASES / "clock_groups_tt.lib", TT, PLAIN_MUX)
    assert mux.arcs == (kc.ArcFigures("A0", pytest.approx(0.18), pytest.approx(0.2), pytest.approx(4.0)),
                        kc.ArcFigures("S", pytest.approx(0.3), pytest.approx(0.35), pytest.approx(13.0)))

    # CKMUX2_X1's A0 pin groups name the enables and hold only with EN0 low, so A0 adds nothing with EN0 set
    clock_mux = kc.pair_figures(CASES / "clock_groups_tt.lib", TT, CKMUX2)
    assert clock_mux.arcs == (kc.ArcFigures("A0", pytest.approx(0.15), pytest.approx(0.16), pytest.approx(21.0)),)


def test_pin_group_naming_a_node_that_the_state_does_not_give_fails():
    pair = dataclasses.replace(CKMUX2, arcs=(kc.Arc("A0", "A0=0 A1=0 S=0 EN1=0 X=0", None),))
    with pytest.raises(LibertyError, match="when '!EN0&!EN1&!S' names EN0, which the state A0=0 A1=0 S=0 EN1=0 X=0 "
                                           "does not give"):
        kc.pair_figures(CASES / "clock_groups_tt.lib", TT, pair)


def test_whole_cell_rows_with_ours_smaller_and_larger():
    rows = {}
    for pair in (*kc.PAIRS, PLAIN_MUX):
        ours = kc.pair_figures(CASES / "clock_groups_tt.lib", TT, pair)
        kit = kc.pair_figures(CASES / "kit_clock_tt.lib", TT, pair, kit=True)
        rows.update({row[0]: row[1:] for row in kc.pair_rows(pair, ours, kit)})
    for label, row in rows.items():
        print(f"{label}: {row}")
    assert rows["CLK to GCLK whole-cell energy per output transition (fJ)"] == ("5.00", "14.75", "0.34")
    assert rows["whole-cell energy per CLK cycle with GATE high (fJ)"] == ("10.00", "29.50", "0.34")
    assert rows["whole-cell energy per CLK cycle with GATE low (fJ)"] == ("16.50", "15.50", "1.06")
    assert rows["A0 to X whole-cell energy per output transition (fJ)"] == ("4.00", "8.50", "0.47")
    assert rows["S to X whole-cell energy per output transition (fJ)"] == ("13.00", "11.50", "1.13")
    clock_mux = kc.pair_rows(CKMUX2, kc.pair_figures(CASES / "clock_groups_tt.lib", TT, CKMUX2),
                             kc.pair_figures(CASES / "kit_clock_tt.lib", TT, CKMUX2, kit=True))
    assert ("A0 to X whole-cell energy per output transition (fJ)", "21.00", "8.50", "2.47") in clock_mux


def test_cycle_rows_sit_before_the_leakage():
    ours = kc.pair_figures(CASES / "clock_groups_tt.lib", TT, CKG)
    kit = kc.pair_figures(CASES / "kit_clock_tt.lib", TT, CKG, kit=True)
    assert [row[0] for row in kc.pair_rows(CKG, ours, kit)] == [
        "area (um2)", "CLK to GCLK rise delay (ns)", "CLK to GCLK fall delay (ns)",
        "CLK to GCLK whole-cell energy per output transition (fJ)",
        "whole-cell energy per CLK cycle with GATE high (fJ)", "whole-cell energy per CLK cycle with GATE low (fJ)",
        "leakage (pW)"]


def test_command_with_split_groups_against_the_kit(tmp_path, capsys):
    out = tmp_path / "page.md"
    code, err = run(["--out", str(out), "--work", str(tmp_path / "work"), "--corner", "tt",
                     "--cell", "CKG_X1", "--cell", "CKMUX2_X1",
                     "--lib", f"tt={CASES / 'clock_groups_tt.lib'}"], capsys)
    assert code == 0, err
    page = out.read_text()
    print(page)
    assert "## Energy\n" in page and "and a group without `when` only where no conditional group" in page
    assert "| CKG_X1 and sg13g2_lgcp_1 | CLK cycle with GATE low | CLK rises | GCLK holds | CLK=0, GATE=0, GCLK=0 |" \
        in page
    assert "| CKMUX2_X1 and sg13g2_mux2_1 | A0 to X | A0 falls | X falls | A0=1, A1=0, S=0, EN0=1, EN1=0, X=1 |" \
        in page
    assert "| CLK to GCLK whole-cell energy per output transition (fJ) | 5.00 |" in page
    assert "| whole-cell energy per CLK cycle with GATE high (fJ) | 10.00 |" in page
    # The kit's CLK pin group without when is all that sg13g2_lgcp_1 spends with GATE low
    assert "| whole-cell energy per CLK cycle with GATE low (fJ) | 16.50 | 15.46 | 1.07 |" in page
    assert "sg13g2_lgcp_1 CLK rise at CLK=0 GATE=0 GCLK=0: GCLK 0.00 fJ (no output edge), " \
           "CLK 7.02 fJ (the group without when)" in err


# ---------------------------------------------------------------- bench

def test_kit_pins_in_netlist_order(pins):
    assert pins == {"sg13g2_a21oi_1": ("Y", "A1", "A2", "B1", "VDD", "VSS"),
                    "sg13g2_inv_1": ("Y", "A", "VDD", "VSS"),
                    "sg13g2_nand2_1": ("Y", "A", "B", "VDD", "VSS"),
                    "sg13g2_nand3_1": ("Y", "A", "B", "C", "VDD", "VSS"),
                    "sg13g2_o21ai_1": ("Y", "A1", "A2", "B1", "VDD", "VSS"),
                    "sg13g2_or3_1": ("X", "A", "B", "C", "VDD", "VSS")}


def test_loop_instances(pins):
    assert kit_loop.loop_subject(kit_loop.C2_LOOP, pins).lines == (
        "Xnand_a n1 a b vdd vss sg13g2_nand2_1",
        "Xo21ai n2 a b y vdd vss sg13g2_o21ai_1",
        "Xnand_y y n1 n2 vdd vss sg13g2_nand2_1")
    assert kit_loop.loop_subject(kit_loop.RESET_LOOP, pins).lines == (
        "Xnand_a n1 a b vdd vss sg13g2_nand2_1",
        "Xo21ai n2 a b y vdd vss sg13g2_o21ai_1",
        "Xa21oi y n1 n2 reset vdd vss sg13g2_a21oi_1",
        "Xinv_rn reset rn vdd vss sg13g2_inv_1")
    assert kit_loop.loop_subject(kit_loop.C3_LOOP, pins).lines == (
        "Xnand3 n1 a b c vdd vss sg13g2_nand3_1",
        "Xor3 any a b c vdd vss sg13g2_or3_1",
        "Xnand_any n2 any y vdd vss sg13g2_nand2_1",
        "Xnand_y y n1 n2 vdd vss sg13g2_nand2_1")


def test_ramp_of_the_named_slew():
    assert kit_loop.ramp_ns(0.0966) == pytest.approx(0.161)


def test_held_enable_stops_the_fall_and_fails(tmp_path, pins):
    # B held high: Y goes high with A, or starts there, and cannot fall, so a measure of an edge of Y fails
    print("C2 loop with B held high, planned as a gate that follows A")
    with pytest.raises(NgspiceError, match=r"meas tran (delay[13]|out[13]_(low|high)) .* failed"):
        kit_loop.measure_edges(TT, kit_loop.loop_subject(kit_loop.C2_LOOP, pins), kit_loop.gate_plan(False),
                               0.0966, 0.0234, tmp_path / "run", tech.stdcell_path("spice"))


def test_leakage_state_that_does_not_hold_fails(tmp_path, pins):
    state = kit_loop.HeldState((("a", 1), ("b", 1)), 0)
    with pytest.raises(kit_loop.BenchError, match=r"state a=1 b=1 settled at Y = .* not 0 V"):
        kit_loop.measure_leakage(TT, kit_loop.loop_subject(kit_loop.C2_LOOP, pins), (state,), tmp_path / "run",
                                 tech.stdcell_path("spice"))


def test_run_folder_holds_deck_spiceinit_and_one_thread(tmp_path):
    capacitor = kit_loop.capacitor_subject(TT.vdd)
    edges = kit_loop.measure_edges(TT, capacitor, kit_loop.gate_plan(False), 0.0966, 0.0234, tmp_path / "run")
    folder = tmp_path / "run"
    assert sorted(path.name for path in folder.iterdir()) == \
        [ngspice.SPICEINIT, ngspice.DECK, ngspice.LOG, ngspice.RESULTS]
    deck = (folder / ngspice.DECK).read_text()
    assert "set num_threads=1" in deck and ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck
    assert "Va a 0 PWL(0n 0 5n 0 5.161n 1.2 13n 1.2 13.161n 0)" in deck and "Vb b 0 DC 1.2" in deck
    load_energy = 0.0234 * 1.2 ** 2 * 1000
    print(f"capacitor: rise {edges.find('a', 'rise').supply_fj:.3f} fJ, fall {edges.find('a', 'fall').supply_fj:.3f} "
          f"fJ, run {edges.run_fj:.3f} fJ")
    assert edges.find("a", "rise").supply_fj == pytest.approx(load_energy, rel=0.01)
    assert edges.find("a", "fall").supply_fj == pytest.approx(0.0, abs=0.01 * load_energy)
    assert edges.run_fj == pytest.approx(load_energy, rel=0.01)


# ---------------------------------------------------------------- whole command

def test_command_on_a_case_liberty(tmp_path, capsys):
    out = tmp_path / "page.md"
    code, err = run(["--out", str(out), "--work", str(tmp_path / "work"), "--corner", "tt", "--cell", "C2_X1",
                     "--lib", f"tt={CASES / 'c2_tt.lib'}"], capsys)
    assert code == 0, err
    page = out.read_text()
    assert "| area (um2) | 14.5150 | 23.5872 | 0.62 |" in page
    assert "| A to Y rise delay (ns) | 0.1000 |" in page
    assert "| A to Y whole-cell energy per output transition (fJ) | 5.00 |" in page
    assert "| C2_X1 and the kit loop | A to Y | A rises | Y rises | A=0, B=1, Y=0 |" in page
    assert "| C2_X1 and the kit loop | A to Y | A falls | Y falls | A=1, B=0, Y=1 |" in page
    assert "### Results at ss" not in page
    assert "## CKG_X1" not in page and "## C2R_X1" not in page and "--cell C2_X1`" in page
    assert "| tt | C2_X1 | A to Y rise delay |" in page and "## Checks of the kit-loop bench" in page
    assert "kit_comparison: tt: ngspice run C2_X1_loop_edges" in err
    for name in ("C2_X1_loop_function", "C2_X1_loop_edges", "C2_X1_loop_leakage", "nand2_edges",
                 "capacitor_edges", "resistor_leakage"):
        assert (tmp_path / "work" / "tt" / name / "ngspice.log").is_file()


def test_command_with_a_garbled_liberty_writes_nothing(tmp_path, capsys):
    out = tmp_path / "page.md"
    code, err = run(["--out", str(out), "--work", str(tmp_path / "work"), "--corner", "tt", "--cell", "C2_X1",
                     "--lib", f"tt={CASES / 'truncated.lib'}"], capsys)
    assert code == 1
    assert "truncated.lib: cannot parse Liberty" in err
    assert not out.exists()


def test_command_with_a_stuck_loop_writes_nothing(tmp_path, capsys, monkeypatch):
    # The function run reports first; the edge run's measure fails in its own log
    monkeypatch.setattr(kit_loop, "loop_subject", lambda loop, pins: STUCK)
    out = tmp_path / "page.md"
    code, err = run(["--out", str(out), "--work", str(tmp_path / "work"), "--corner", "tt", "--cell", "C2_X1",
                     "--lib", f"tt={CASES / 'c2_tt.lib'}"], capsys)
    assert code == 1
    assert re.search(r"C2_X1_loop_function: Y of the stuck output is 0 V after step 6 of 29, at a=1 b=1, not 1.2 V",
                     err), err
    assert re.search(r"meas tran (delay1|out1_low) .* failed",
                     (tmp_path / "work" / "tt" / "C2_X1_loop_edges" / ngspice.LOG).read_text())
    assert not out.exists()


def test_unknown_corner_fails(tmp_path, capsys):
    code, err = run(["--out", str(tmp_path / "page.md"), "--corner", "nokit"], capsys)
    assert code == 1 and "unknown corner nokit" in err


# ---------------------------------------------------------------- the library's page

def test_bench_checks_within_limits(library_run):
    bench, loops = library_run[0].bench, library_run[0].loops
    assert [result.corner.name for result in bench] == ["tt", "ss"]
    assert [(result.looped.cell, result.corner.name) for result in loops] == \
        [(cell, corner) for corner in ("tt", "ss") for cell in ("C2_X1", "C2R_X1", "C2R_X2", "C3_X1")]
    for result in (*bench, *loops):
        for check in result.checks:
            print(f"{check.corner} {check.cell} {check.item}: {check.difference * 100:+.2f}%")
            assert check.ok
    assert all(result.swap_gap > kc.DELAY_LIMIT for result in bench)
    assert all(result.swap_margin > 0 for result in loops)


def test_kit_loop_area(library_run):
    # nand2_1 7.2576, o21ai_1 9.072, a21oi_1 9.072, inv_1 5.4432, nand3_1 9.072 and or3_1 12.7008 um2
    # in the kit's Liberty
    for result in library_run[0].loops:
        reset = 7.2576 + 9.072 + 9.072 + 5.4432
        wanted = {"C2_X1": 7.2576 + 9.072 + 7.2576, "C2R_X1": reset, "C2R_X2": reset,
                  "C3_X1": 9.072 + 12.7008 + 7.2576 + 7.2576}[result.looped.cell]
        print(f"{result.corner.name} {result.looped.cell}: kit loop {result.kit.area_um2} um2")
        assert result.kit.area_um2 == pytest.approx(wanted)


def test_clock_cells_of_the_library(library_run):
    results = library_run[0].pairs
    assert [(result.pair.cell, result.corner.name) for result in results] == \
        [("CKG_X1", "tt"), ("CKMUX2_X1", "tt"), ("CKG_X1", "ss"), ("CKMUX2_X1", "ss")]
    for result in results:
        print(f"{result.corner.name} {result.pair.cell}: {result.ours}")
        assert result.kit.area_um2 == pytest.approx({"CKG_X1": 27.216, "CKMUX2_X1": 18.144}[result.pair.cell])


def test_committed_page_is_current(library_run):
    page = kc.build_page(library_run[0])
    committed = (ROOT / "doc" / "kit_comparison.md").read_text()
    assert committed == page, \
        "doc/kit_comparison.md is stale: run python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md"


def test_module_command_runs(tmp_path):
    out = tmp_path / "page.md"
    result = subprocess.run([sys.executable, "-m", "glint_celem.kit_comparison", "--limits", str(LIMITS),
                             "--out", str(out),
                             "--work", str(tmp_path / "work"), "--corner", "tt", "--cell", "C2_X1",
                             "--lib", f"tt={CASES / 'c2_tt.lib'}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert out.read_text().startswith("# Our cells against the kit's\n")
