"""Tests of the Liberty reader's units, look-ups and conditions"""

from pathlib import Path

import pytest

from glint_celem.liberty import (
    LibertyError, Units, cell_group, constraint_at, leakage_pw, read_liberty, table_at, text, units, when_holds,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
TWINS = ("units_ns.lib", "units_ps.lib")
SLEW_NS = 0.0966
LOAD_PF = 0.0234
CONSTRAINT_SLEW_NS = 0.0186


def open_case(path):
    print(f"reading {path.name}")
    library = read_liberty(path)
    return library, units(library, path), cell_group(library, "CKG_X1", path)


def pin(cell, name):
    return [group for group in cell.get_groups("pin") if text(group.args[0]) == name][0]


def copy_with(tmp_path, old, new, case="units_ps.lib"):
    """A copy of a case with one text replaced once."""
    written = (CASES / case).read_text()
    assert old in written, old
    path = tmp_path / case
    path.write_text(written.replace(old, new, 1))
    return path


# ---------------------------------------------------------------- ns and fJ from either twin

@pytest.mark.parametrize("case", TWINS)
@pytest.mark.parametrize("table_name, wanted", [
    ("cell_rise", 0.19),
    ("rise_transition", 0.09),
    ("cell_fall", 0.18),
    ("fall_transition", 0.07),
])
def test_time_tables_in_ns(case, table_name, wanted):
    library, scale, cell = open_case(CASES / case)
    timing = pin(cell, "GCLK").get_groups("timing")[0]
    value = table_at(library, timing.get_groups(table_name)[0], scale, CASES / case, "GCLK", SLEW_NS, LOAD_PF)
    print(f"{case} {table_name}: {value:.6f} ns")
    assert value == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("case", TWINS)
@pytest.mark.parametrize("table_name, wanted", [("rise_power", 4.0), ("fall_power", 6.0)])
def test_arc_power_tables_in_fj(case, table_name, wanted):
    library, scale, cell = open_case(CASES / case)
    group = pin(cell, "GCLK").get_groups("internal_power")[0]
    value = table_at(library, group.get_groups(table_name)[0], scale, CASES / case, "GCLK", SLEW_NS, LOAD_PF)
    print(f"{case} GCLK {table_name}: {value:.6f} fJ")
    assert value == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("case", TWINS)
@pytest.mark.parametrize("table_name, wanted", [("rise_power", 9.0), ("fall_power", 7.5)])
def test_pin_power_over_the_slew_alone_in_fj(case, table_name, wanted):
    library, scale, cell = open_case(CASES / case)
    group = pin(cell, "CLK").get_groups("internal_power")[0]
    value = table_at(library, group.get_groups(table_name)[0], scale, CASES / case, "CLK", SLEW_NS, None)
    print(f"{case} CLK {table_name}: {value:.6f} fJ")
    assert value == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("case", TWINS)
@pytest.mark.parametrize("constrained, related, table_name, wanted", [
    (0.0186, 0.0186, "rise_constraint", 0.15),
    (0.0186, 0.0186, "fall_constraint", 0.12),
    (0.51636, 0.0186, "rise_constraint", 0.28),   # second row: the constrained slew is variable_1
    (0.0186, 0.51636, "fall_constraint", 0.33),   # second column
])
def test_setup_in_ns(case, constrained, related, table_name, wanted):
    library, scale, cell = open_case(CASES / case)
    timing = pin(cell, "GATE").get_groups("timing")[0]
    value = constraint_at(library, timing.get_groups(table_name)[0], scale, CASES / case, "GATE setup",
                          constrained, related)
    print(f"{case} setup {table_name} at {constrained} and {related} ns: {value:.6f} ns")
    assert value == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("case", TWINS)
@pytest.mark.parametrize("constrained, table_name, wanted", [
    (0.0186, "rise_constraint", 0.21),
    (0.0186, "fall_constraint", 0.17),
    (0.51636, "rise_constraint", 0.6),
])
def test_pulse_width_over_the_constrained_slew_alone_in_ns(case, constrained, table_name, wanted):
    library, scale, cell = open_case(CASES / case)
    timing = pin(cell, "CLK").get_groups("timing")[0]
    value = constraint_at(library, timing.get_groups(table_name)[0], scale, CASES / case, "CLK width",
                          constrained, None)
    print(f"{case} pulse width {table_name} at {constrained} ns: {value:.6f} ns")
    assert value == pytest.approx(wanted, rel=1e-9)


def test_leakage_in_pw_from_either_twin():
    for case in TWINS:
        _library, scale, cell = open_case(CASES / case)
        leakage = leakage_pw(cell, scale, CASES / case, "CKG_X1")
        print(f"{case}: leakage {leakage:.6f} pW")
        assert leakage == pytest.approx(150.0, rel=1e-9)


def test_units_of_the_twins():
    assert open_case(CASES / "units_ns.lib")[1] == Units(1.0, 1.0, 1.0, 1.0)
    scale = open_case(CASES / "units_ps.lib")[1]
    assert (scale.time_ns, scale.capacitance_pf, scale.leakage_pw) == \
        (pytest.approx(1e-3), pytest.approx(1e-3), pytest.approx(1e3))
    assert scale.energy_fj == pytest.approx(1.0)


def test_energy_follows_capacitance_and_voltage_units():
    # Energy is C times V squared, so a unit of 1 pF and 1 mV is 1e-6 pJ, or 1e-3 fJ
    assert Units(1.0, 1.0, 1.0, 1e-3).energy_fj == pytest.approx(1e-3)
    assert Units(1.0, 1e-3, 1.0, 1.0).energy_fj == pytest.approx(1.0)


# ---------------------------------------------------------------- tables that must fail

def test_unknown_table_name_fails(tmp_path):
    path = copy_with(tmp_path, "cell_rise (DELAY_2x2)", "cell_rize (DELAY_2x2)")
    library, scale, cell = open_case(path)
    table = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rize")[0]
    with pytest.raises(LibertyError, match="cell_rize is not a time or power table"):
        table_at(library, table, scale, path, "GCLK", SLEW_NS, LOAD_PF)


def test_delay_table_read_as_a_constraint_fails():
    library, scale, cell = open_case(CASES / "units_ns.lib")
    table = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rise")[0]
    with pytest.raises(LibertyError, match="cell_rise is not a constraint table"):
        constraint_at(library, table, scale, CASES / "units_ns.lib", "GCLK", CONSTRAINT_SLEW_NS, CONSTRAINT_SLEW_NS)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ps";', 'time_unit : "1..0ps";', r"time_unit factor '1..0' is not a number"),
    ('time_unit : "1ps";', 'time_unit : "1parsec";', r"time_unit '1parsec' is not a unit"),
    ('time_unit : "1ps";', 'time_unit : "0ps";', r"time_unit factor '0' is not a positive number"),
    ('time_unit : "1ps";', 'time_unit : "ps";', r"time_unit 'ps' is not a unit"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, qf);",
     r"capacitive_load_unit '1, qf' is not a unit"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (one, ff);",
     r"capacitive_load_unit factor 'one' is not a number"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1kW";', r"leakage_power_unit '1kW' is not a unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1kV";', r"voltage_unit '1kV' is not a unit"),
])
def test_garbled_unit_fails(tmp_path, old, new, message):
    path = copy_with(tmp_path, old, new)
    library = read_liberty(path)
    with pytest.raises(LibertyError, match=message):
        units(library, path)


@pytest.mark.parametrize("old, new", [
    ("cell_rise (DELAY_2x2)", "cell_rise (DELAY_9x9)"),
    ("rise_power (PIN_POWER_3x1)", "rise_power (PIN_POWER_9x1)"),
])
def test_missing_template_fails(tmp_path, old, new):
    path = copy_with(tmp_path, old, new)
    library, scale, cell = open_case(path)
    table_name = old.split()[0]
    owner = "GCLK" if table_name == "cell_rise" else "CLK"
    kind = "timing" if table_name == "cell_rise" else "internal_power"
    table = pin(cell, owner).get_groups(kind)[0].get_groups(table_name)[0]
    load = LOAD_PF if owner == "GCLK" else None
    with pytest.raises(LibertyError, match=r"names no table template of the library \((DELAY_9x9|PIN_POWER_9x1)\)"):
        table_at(library, table, scale, path, owner, SLEW_NS, load)


@pytest.mark.parametrize("old, new", [
    ("rise_constraint (CONSTRAINT_2x2)", "rise_constraint (CONSTRAINT_9x9)"),
    ("rise_constraint (PULSE_WIDTH_2)", "rise_constraint (PULSE_WIDTH_9)"),
])
def test_missing_constraint_template_fails(tmp_path, old, new):
    path = copy_with(tmp_path, old, new)
    library, scale, cell = open_case(path)
    owner, related = ("GATE", CONSTRAINT_SLEW_NS) if "CONSTRAINT" in old else ("CLK", None)
    table = pin(cell, owner).get_groups("timing")[0].get_groups("rise_constraint")[0]
    with pytest.raises(LibertyError, match="names no table template of the library"):
        constraint_at(library, table, scale, path, owner, CONSTRAINT_SLEW_NS, related)


def test_power_template_is_no_constraint_template(tmp_path):
    # A constraint naming a power template must not find it among the lu_table_templates
    path = copy_with(tmp_path, "rise_constraint (PULSE_WIDTH_2)", "rise_constraint (PIN_POWER_3x1)")
    library, scale, cell = open_case(path)
    table = pin(cell, "CLK").get_groups("timing")[0].get_groups("rise_constraint")[0]
    with pytest.raises(LibertyError, match=r"names no table template of the library \(PIN_POWER_3x1\)"):
        constraint_at(library, table, scale, path, "CLK", CONSTRAINT_SLEW_NS, None)


def test_template_defined_twice_fails(tmp_path):
    twice = "  lu_table_template (PULSE_WIDTH_2) {\n    variable_1 : constrained_pin_transition;\n"
    path = copy_with(tmp_path, twice, twice.replace("PULSE_WIDTH_2", "DELAY_2x2"))
    library, scale, cell = open_case(path)
    table = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rise")[0]
    with pytest.raises(LibertyError, match="defines table template DELAY_2x2 2 times"):
        table_at(library, table, scale, path, "GCLK", SLEW_NS, LOAD_PF)


def test_one_axis_table_asked_at_a_load_fails():
    library, scale, cell = open_case(CASES / "units_ns.lib")
    table = pin(cell, "CLK").get_groups("internal_power")[0].get_groups("rise_power")[0]
    with pytest.raises(LibertyError, match="has one axis, the input slew, and was asked at a load"):
        table_at(library, table, scale, CASES / "units_ns.lib", "CLK", SLEW_NS, LOAD_PF)


def test_two_axis_table_asked_without_a_load_fails():
    library, scale, cell = open_case(CASES / "units_ns.lib")
    table = pin(cell, "GCLK").get_groups("internal_power")[0].get_groups("rise_power")[0]
    with pytest.raises(LibertyError, match="has two axes and was asked without a load"):
        table_at(library, table, scale, CASES / "units_ns.lib", "GCLK", SLEW_NS, None)


def test_one_axis_constraint_asked_at_a_related_slew_fails():
    library, scale, cell = open_case(CASES / "units_ns.lib")
    table = pin(cell, "CLK").get_groups("timing")[0].get_groups("rise_constraint")[0]
    with pytest.raises(LibertyError, match="has one axis, the constrained pin's slew, and was asked at a related"):
        constraint_at(library, table, scale, CASES / "units_ns.lib", "CLK", CONSTRAINT_SLEW_NS, CONSTRAINT_SLEW_NS)


def test_two_axis_constraint_asked_without_a_related_slew_fails():
    library, scale, cell = open_case(CASES / "units_ns.lib")
    table = pin(cell, "GATE").get_groups("timing")[0].get_groups("rise_constraint")[0]
    with pytest.raises(LibertyError, match="has two axes and was asked without a related slew"):
        constraint_at(library, table, scale, CASES / "units_ns.lib", "GATE", CONSTRAINT_SLEW_NS, None)


@pytest.mark.parametrize("old, new, message", [
    ("    variable_1 : input_transition_time;\n    index_1 (\"18.6, 96.6, 174\");",
     "    variable_1 : total_output_net_capacitance;\n    index_1 (\"18.6, 96.6, 174\");",
     "the one axis of its template is total_output_net_capacitance, not an input slew"),
    ("    variable_2 : total_output_net_capacitance;\n    index_1 (\"18.6, 96.6\");\n    index_2 (\"1, 23.4\");\n  }\n"
     "  power_lut_template (POWER_2x2)",
     "    variable_2 : input_net_transition;\n    index_1 (\"18.6, 96.6\");\n    index_2 (\"1, 23.4\");\n  }\n"
     "  power_lut_template (POWER_2x2)",
     "does not have one slew axis and one load axis"),
    ("    variable_2 : total_output_net_capacitance;\n    index_1 (\"18.6, 96.6\");\n    index_2 (\"1, 23.4\");\n  }\n"
     "  power_lut_template (POWER_2x2)",
     "    variable_2 : output_net_length;\n    index_1 (\"18.6, 96.6\");\n    index_2 (\"1, 23.4\");\n  }\n"
     "  power_lut_template (POWER_2x2)",
     "template variable_2 is output_net_length, not an input slew or an output load"),
])
def test_template_with_wrong_axes_fails(tmp_path, old, new, message):
    path = copy_with(tmp_path, old, new)
    library, scale, cell = open_case(path)
    if "PIN_POWER" in old or "18.6, 96.6, 174" in old:
        table, load = pin(cell, "CLK").get_groups("internal_power")[0].get_groups("rise_power")[0], None
    else:
        table, load = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rise")[0], LOAD_PF
    with pytest.raises(LibertyError, match=message):
        table_at(library, table, scale, path, "case", SLEW_NS, load)


@pytest.mark.parametrize("old, new, related, message", [
    ("    variable_1 : constrained_pin_transition;\n    index_1 (\"18.6, 516.36\");\n  }",
     "    variable_1 : related_pin_transition;\n    index_1 (\"18.6, 516.36\");\n  }", None,
     "the one axis of its template is related_pin_transition, not constrained_pin_transition"),
    ("    variable_2 : related_pin_transition;", "    variable_2 : constrained_pin_transition;",
     CONSTRAINT_SLEW_NS, "both axes of its template are constrained_pin_transition"),
])
def test_constraint_template_with_wrong_axes_fails(tmp_path, old, new, related, message):
    path = copy_with(tmp_path, old, new)
    library, scale, cell = open_case(path)
    owner = "CLK" if related is None else "GATE"
    table = pin(cell, owner).get_groups("timing")[0].get_groups("rise_constraint")[0]
    with pytest.raises(LibertyError, match=message):
        constraint_at(library, table, scale, path, owner, CONSTRAINT_SLEW_NS, related)


def test_slew_off_the_grid_names_the_file_unit():
    library, scale, cell = open_case(CASES / "units_ps.lib")
    table = pin(cell, "CLK").get_groups("internal_power")[0].get_groups("rise_power")[0]
    with pytest.raises(LibertyError, match=r"the slew 97 is not a point of index_1 \(18.6, 96.6, 174\)"):
        table_at(library, table, scale, CASES / "units_ps.lib", "CLK", 0.097, None)


# ---------------------------------------------------------------- entries between grid points

@pytest.mark.parametrize("case", TWINS)
@pytest.mark.parametrize("slew, load, wanted", [
    (SLEW_NS, LOAD_PF, 0.19),                               # a grid point as it stands
    (0.0576, 0.0122, (0.031 + 0.041 + 0.051 + 0.19) / 4),   # halfway on both axes
    (SLEW_NS, 0.0122, (0.051 + 0.19) / 2),                  # halfway on the load
    (0.0576, LOAD_PF, (0.041 + 0.19) / 2),                  # halfway on the slew
    (0.0381, 0.001, 0.031 + 0.25 * (0.051 - 0.031)),        # a quarter on the slew
])
def test_entry_between_grid_points(case, slew, load, wanted):
    library, scale, cell = open_case(CASES / case)
    table = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rise")[0]
    value = table_at(library, table, scale, CASES / case, "GCLK", slew, load, between=True)
    print(f"{case} cell_rise at {slew} ns and {load} pF: {value:.6f} ns")
    assert value == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("slew, load, message", [
    (0.01, LOAD_PF, r"the slew 0.01 lies outside index_1 \(0.0186, 0.0966\)"),
    (0.2, LOAD_PF, r"the slew 0.2 lies outside index_1"),
    (SLEW_NS, 0.0005, r"the load 0.0005 lies outside index_2 \(0.001, 0.0234\)"),
    (SLEW_NS, 0.05, r"the load 0.05 lies outside index_2"),
])
def test_entry_off_either_end_of_the_grid_fails(slew, load, message):
    library, scale, cell = open_case(CASES / "units_ns.lib")
    table = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rise")[0]
    with pytest.raises(LibertyError, match=message):
        table_at(library, table, scale, CASES / "units_ns.lib", "GCLK", slew, load, between=True)


def test_entry_between_on_a_falling_index_fails(tmp_path):
    path = copy_with(tmp_path, 'index_2 ("0.001, 0.0234");', 'index_2 ("0.0234, 0.001");', case="units_ns.lib")
    library, scale, cell = open_case(path)
    table = pin(cell, "GCLK").get_groups("timing")[0].get_groups("cell_rise")[0]
    assert table_at(library, table, scale, path, "GCLK", SLEW_NS, 0.001) == pytest.approx(0.19)
    with pytest.raises(LibertyError, match=r"index_2 does not rise from point to point \(0.0234, 0.001\)"):
        table_at(library, table, scale, path, "GCLK", SLEW_NS, 0.0122, between=True)


@pytest.mark.parametrize("old, new, message", [
    ('values ("8.8, 9, 9.3");', 'values ("8.8, 9");', "values are not 1 rows of 3"),
    ('values ("8.8, 9, 9.3");', 'values ("8.8, nine, 9.3");', "is not a list of numbers"),
    ('values ("8.8, 9, 9.3");', 'values ("8.8, 9, 9.3", "8.8, 9, 9.3");', "values are not 1 rows of 3"),
    ('values ("8.8, 9, 9.3");', 'values ("8.8, inf, 9.3");', "the entry is inf"),
])
def test_garbled_pin_power_values_fail(tmp_path, old, new, message):
    path = copy_with(tmp_path, old, new)
    library, scale, cell = open_case(path)
    table = pin(cell, "CLK").get_groups("internal_power")[0].get_groups("rise_power")[0]
    with pytest.raises(LibertyError, match=message):
        table_at(library, table, scale, path, "CLK", SLEW_NS, None)


# ---------------------------------------------------------------- when conditions

def group_with_when(tmp_path, condition):
    """The CLK pin's power group of units_ns.lib with the given when."""
    group = "      internal_power () {\n        rise_power (PIN_POWER_3x1)"
    path = copy_with(tmp_path, group, group.replace("{\n", f'{{\n        when : "{condition}";\n', 1),
                     case="units_ns.lib")
    return pin(open_case(path)[2], "CLK").get_groups("internal_power")[0], path


@pytest.mark.parametrize("condition, levels, holds", [
    ("!A0&A1", {"A0": 0, "A1": 1, "S": 0}, True),
    ("!A0&A1", {"A0": 1, "A1": 1, "S": 0}, False),
    ("(!A0 * A1)", {"A0": 0, "A1": 1, "S": 1}, True),
    ("(!A0 * A1)", {"A0": 0, "A1": 0, "S": 1}, False),
    ("CLK&!GCLK", {"CLK": 1, "GATE": 0, "GCLK": 0}, True),
    ("CLK&!GCLK", {"CLK": 1, "GATE": 1, "GCLK": 1}, False),
    ("GATE", {"CLK": 0, "GATE": 1, "GCLK": 0}, True),
])
def test_when_holds_in_either_syntax(tmp_path, condition, levels, holds):
    group, path = group_with_when(tmp_path, condition)
    print(f"when {condition!r} at {levels}: wanted {holds}")
    assert when_holds(group, levels, path, "CLK internal_power") is holds


def test_group_without_when_holds():
    library, _scale, cell = open_case(CASES / "units_ns.lib")
    assert when_holds(pin(cell, "CLK").get_groups("internal_power")[0], {}, CASES / "units_ns.lib", "CLK")


def test_when_naming_a_pin_the_state_does_not_give_fails(tmp_path):
    group, path = group_with_when(tmp_path, "!GATE&ENABLE")
    with pytest.raises(LibertyError, match="when '!GATE&ENABLE' names ENABLE, which the state CLK=0 GATE=0 "
                                           "GCLK=0 does not give"):
        when_holds(group, {"CLK": 0, "GATE": 0, "GCLK": 0}, path, "CLK internal_power")


def test_garbled_when_fails(tmp_path):
    group, path = group_with_when(tmp_path, "!GATE&&")
    with pytest.raises(LibertyError, match="cannot read when '!GATE&&'"):
        when_holds(group, {"CLK": 0, "GATE": 0, "GCLK": 0}, path, "CLK internal_power")
