"""Tests of the Verilog models and their specify delays"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from glint_celem.cells import CELLS
from glint_celem.liberty import LibertyError
from glint_celem.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verilog"
TYPICAL = ROOT / "lib" / "glint_celem_tt.lib"
SPECIFY_LINE = re.compile(r"^\t\t\((\w+) ([-+]?)=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$", re.M)

BENCH = """\
`timescale 1ns/1ps
module bench;
	reg a, b;
	wire y;
	realtime start;
	C2_X1 dut (.Y(y), .A(a), .B(b));
	initial begin
		a = 0; b = 0;
		#5 b = 1;
		#5 start = $realtime; a = 1;
		@(posedge y) $display("RISE %0.3f", $realtime - start);
		#5 b = 0;
		#5 start = $realtime; a = 0;
		@(negedge y) $display("FALL %0.3f", $realtime - start);
		$finish;
	end
endmodule
"""


def specify(text):
    return {(source, target): (float(rise), float(fall))
            for source, _, target, rise, fall in SPECIFY_LINE.findall(text)}


def polarities(text):
    return {(source, target): polarity for source, polarity, target, _, _ in SPECIFY_LINE.findall(text)}


def generate(lib, tmp_path):
    out = tmp_path / "verilog"
    verilog.write_models(lib, out, ["C2_X1"])
    return (out / "C2_X1.v").read_text()


def simulate(model, tmp_path):
    """Rise and fall delays of Y after A, as Icarus Verilog runs the model."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "bench.v").write_text(BENCH)
    compiled = tmp_path / "bench.vvp"
    print("simulating the model with iverilog -gspecify")
    subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), str(tmp_path / "model.v"),
                    str(tmp_path / "bench.v")], check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True,
                            timeout=60)
    found = dict(re.findall(r"^(RISE|FALL) ([0-9.]+)$", result.stdout, re.M))
    assert set(found) == {"RISE", "FALL"}, result.stdout
    return float(found["RISE"]), float(found["FALL"])


RESET_BENCH = """\
`timescale 1ns/1ps
module bench;
	reg a, b, rn;
	wire y;
	realtime start;
	C2R_X1 dut (.Y(y), .A(a), .B(b), .RN(rn));
	initial begin
		a = 1; b = 1; rn = 0;
		#5 $display("CLEARED %b", y);
		start = $realtime; rn = 1;
		@(posedge y) $display("RELEASE %0.3f", $realtime - start);
		#5 start = $realtime; rn = 0;
		@(negedge y) $display("CLEAR %0.3f", $realtime - start);
		#5 b = 0; rn = 1;
		#5 $display("HELD %b", y);
		$finish;
	end
endmodule
"""

JOIN_BENCH = """\
`timescale 1ns/1ps
module bench;
	reg a, b, c;
	wire y;
	realtime start;
	C3_X1 dut (.Y(y), .A(a), .B(b), .C(c));
	initial begin
		a = 0; b = 0; c = 0;
		#5 a = 1; b = 1;
		#5 $display("WAITING %b", y);
		start = $realtime; c = 1;
		@(posedge y) $display("RISE %0.3f", $realtime - start);
		#5 a = 0; c = 0;
		#5 $display("HOLDING %b", y);
		a = 1'bx;
		#5 $display("UNKNOWN %b", y);
		a = 0;
		#5 start = $realtime; b = 0;
		@(negedge y) $display("FALL %0.3f", $realtime - start);
		$finish;
	end
endmodule
"""

GATE_BENCH = """\
`timescale 1ns/1ps
module bench;
	reg clk, gate;
	wire gclk;
	realtime start;
	integer pulses;
	CKG_X1 dut (.GCLK(gclk), .CLK(clk), .GATE(gate));
	initial pulses = 0;
	always @(posedge gclk) pulses = pulses + 1;
	initial begin
		clk = 0; gate = 1;
		#5 start = $realtime; clk = 1;
		@(posedge gclk) $display("RISE %0.3f", $realtime - start);
		#5 gate = 0;
		#1 $display("HELD %b", gclk);
		start = $realtime; clk = 0;
		@(negedge gclk) $display("FALL %0.3f", $realtime - start);
		#5 clk = 1;
		#1 gate = 1;
		#5 clk = 0;
		#5 $display("PULSES %0d", pulses);
		$finish;
	end
endmodule
"""

MUX_BENCH = """\
`timescale 1ns/1ps
module bench;
	reg a0, a1, s;
	wire x;
	realtime start;
	CKMUX2_X1 dut (.X(x), .A0(a0), .A1(a1), .S(s));
	initial begin
		a0 = 0; a1 = 0; s = 0;
		#5 a1 = 1;
		#5 a1 = 0;
		#5 a0 = 1;
		#5 $display("CLOSED %b", x);
		a0 = 0;
		#5 start = $realtime; a0 = 1;
		@(posedge x) $display("RISE %0.3f", $realtime - start);
		#5 start = $realtime; a0 = 0;
		@(negedge x) $display("FALL %0.3f", $realtime - start);
		#5 s = 1;
		#5 a0 = 1;
		#5 $display("KEPT %b", x);
		a0 = 0;
		#5 a1 = 1;
		#5 $display("WAITING %b", x);
		a1 = 0;
		#5 start = $realtime; a1 = 1;
		@(posedge x) $display("SWITCHED %0.3f", $realtime - start);
		#5 a0 = 1;
		#5 $display("HELD %b", x);
		$finish;
	end
endmodule
"""


def run_bench(model, bench, tmp_path):
    """Lines that Icarus Verilog prints for a bench around a model."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "bench.v").write_text(bench)
    compiled = tmp_path / "bench.vvp"
    print("simulating the model with iverilog -gspecify")
    subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), str(tmp_path / "model.v"),
                    str(tmp_path / "bench.v")], check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True,
                            timeout=60)
    print(result.stdout)
    return dict(re.findall(r"^([A-Z]+) (\S+)$", result.stdout, re.M))


def generate_cell(lib, tmp_path, cell):
    out = tmp_path / "verilog"
    verilog.write_models(lib, out, [cell])
    return (out / f"{cell}.v").read_text()


# ---------------------------------------------------------------- specify delays of the cases

def test_rise_comes_first(tmp_path):
    text = generate(CASES / "c2.lib", tmp_path)
    assert specify(text) == {("A", "Y"): (0.111, 0.222), ("B", "Y"): (0.131, 0.242)}
    assert "\t\t(A +=> Y) = (0.111, 0.222);\n\t\t(B +=> Y) = (0.131, 0.242);\n" in text


def test_rise_slower_than_fall_keeps_its_place(tmp_path):
    text = generate(CASES / "slow_rise.lib", tmp_path)
    assert specify(text) == {("A", "Y"): (0.333, 0.222), ("B", "Y"): (0.353, 0.242)}


@pytest.mark.parametrize("case, rise, fall", [
    ("c2.lib", 0.111, 0.222),
    ("slow_rise.lib", 0.333, 0.222),
])
def test_simulator_applies_each_delay_as_written(tmp_path, case, rise, fall):
    measured = simulate(generate(CASES / case, tmp_path), tmp_path)
    print(f"{case}: simulated rise {measured[0]:.3f} ns, fall {measured[1]:.3f} ns")
    assert measured == pytest.approx((rise, fall), abs=1e-9)


def test_coarser_time_precision_would_round_the_delays(tmp_path):
    text = generate(CASES / "c2.lib", tmp_path).replace("`timescale 1ns/1ps", "`timescale 1ns/10ps")
    measured = simulate(text, tmp_path)
    print(f"c2.lib at a 10 ps precision: simulated rise {measured[0]:.3f} ns, fall {measured[1]:.3f} ns")
    assert measured == pytest.approx((0.11, 0.22), abs=1e-9)


def test_picosecond_and_femtofarad_units(tmp_path):
    text = generate(CASES / "ps_units.lib", tmp_path)
    assert specify(text) == {("A", "Y"): (0.111, 0.222), ("B", "Y"): (0.131, 0.242)}


def test_unknown_time_unit_fails(tmp_path):
    lib = tmp_path / "minutes.lib"
    lib.write_text((CASES / "c2.lib").read_text().replace('time_unit : "1ns";', 'time_unit : "1min";'))
    with pytest.raises(LibertyError, match="time_unit '1min' is not a unit this reader knows"):
        generate(lib, tmp_path)


def test_worst_of_two_timing_groups_each_way(tmp_path):
    text = generate(CASES / "two_arcs.lib", tmp_path)
    assert specify(text)[("A", "Y")] == (0.181, 0.222)


def test_header_names_the_grid_point(tmp_path):
    text = generate(CASES / "c2.lib", tmp_path)
    head = " ".join(line[3:] for line in text.splitlines()[:4])
    assert "glint_celem.views.verilog" in head and "glint_celem_case" in head
    assert "input slew of 0.0966 ns and a load of 0.0234 pF" in head


def test_model_text_is_kept(tmp_path):
    text = generate(CASES / "c2.lib", tmp_path)
    assert verilog.model(CELLS["C2_X1"]).primitive in text
    assert "`timescale 1ns/1ps\n" in text
    assert "`celldefine\nmodule C2_X1 (Y, A, B);\n\n\toutput Y;\n\tinput A, B;\n\n" \
           "\tglint_celem_c2_x1_iq storage (Y, A, B);\n\n\tspecify\n" in text
    assert text.endswith("\tendspecify\n\nendmodule\n`endcelldefine\n")


@pytest.mark.parametrize("case, wanted", [
    ("c2.lib", {("A", "Y"): "+", ("B", "Y"): "+"}),
    ("negative.lib", {("A", "Y"): "-", ("B", "Y"): "-"}),
    ("mixed_sense.lib", {("A", "Y"): "", ("B", "Y"): "+"}),
])
def test_path_polarity_follows_the_timing_sense(tmp_path, case, wanted):
    assert polarities(generate(CASES / case, tmp_path)) == wanted


# ---------------------------------------------------------------- reset and clock gate

def test_reset_path_takes_the_clear_fall_and_the_release_rise(tmp_path):
    text = generate_cell(CASES / "c2r.lib", tmp_path, "C2R_X1")
    assert specify(text) == {("A", "Y"): (0.111, 0.222), ("B", "Y"): (0.131, 0.242), ("RN", "Y"): (0.144, 0.333)}
    assert verilog.model(CELLS["C2R_X1"]).primitive in text


def test_simulator_clears_releases_and_holds(tmp_path):
    # The model's 10 ps time precision rounds 0.144 ns to 0.14 ns and 0.333 ns to 0.33 ns
    found = run_bench(generate_cell(CASES / "c2r.lib", tmp_path, "C2R_X1"), RESET_BENCH, tmp_path)
    assert found == {"CLEARED": "0", "RELEASE": "0.144", "CLEAR": "0.333", "HELD": "0"}


def test_three_input_paths_take_each_pin(tmp_path):
    print("verilog: C3_X1 from the case Liberty, one path from each of A, B and C")
    text = generate_cell(CASES / "c3.lib", tmp_path, "C3_X1")
    assert specify(text) == {("A", "Y"): (0.111, 0.222), ("B", "Y"): (0.131, 0.242), ("C", "Y"): (0.151, 0.262)}
    assert polarities(text) == {("A", "Y"): "+", ("B", "Y"): "+", ("C", "Y"): "+"}
    assert verilog.model(CELLS["C3_X1"]).primitive in text


def test_simulator_joins_three_inputs_and_holds(tmp_path):
    print("verilog: C3_X1 rises on the last rising input, holds while the inputs disagree")
    found = run_bench(generate_cell(CASES / "c3.lib", tmp_path, "C3_X1"), JOIN_BENCH, tmp_path)
    assert found == {"WAITING": "0", "RISE": "0.151", "HOLDING": "1", "UNKNOWN": "1", "FALL": "0.242"}


def test_clock_gate_limits_take_the_larger_edge_each(tmp_path):
    text = generate_cell(CASES / "ckg.lib", tmp_path, "CKG_X1")
    assert specify(text) == {("CLK", "GCLK"): (0.181, 0.172)}
    assert "\t\t$setuphold(posedge CLK, GATE, 0.151, -0.009);\n" in text
    head = " ".join(line[3:] for line in text.splitlines()[:6])
    assert "a constrained and a related slew of 0.0186 ns" in head


def test_simulator_gates_the_clock(tmp_path):
    found = run_bench(generate_cell(CASES / "ckg.lib", tmp_path, "CKG_X1"), GATE_BENCH, tmp_path)
    assert found == {"RISE": "0.181", "HELD": "1", "FALL": "0.172", "PULSES": "1"}


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : setup_rising;", "GATE has no hold against CLK"),
    ('index_1 ("0.0186, 0.51636");\n    index_2', 'index_1 ("0.0187, 0.51636");\n    index_2',
     r"the slew 0.0186 is not a point of index_1 \(0.0187, 0.51636\)"),
    ("variable_2 : related_pin_transition;", "variable_2 : total_output_net_capacitance;",
     "template variable_2 is total_output_net_capacitance, not a pin transition"),
    ('fall_constraint (CONSTRAINT_2x2) {\n          values ("0.123',
     'fall_constraint (CONSTRAINT_9x9) {\n          values ("0.123', "names no table template"),
    ("timing_type : hold_rising;", "timing_type : recovery_rising;",
     "timing_type recovery_rising has no specify form"),
    ('related_pin : "CLK";\n        timing_type : setup_rising;',
     'related_pin : "GATE";\n        timing_type : setup_rising;', "setup_rising is not against CLK"),
])
def test_incomplete_clock_gate_liberty_fails(tmp_path, old, new, message):
    text = (CASES / "ckg.lib").read_text()
    assert old in text
    lib = tmp_path / "ckg.lib"
    lib.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=message):
        generate_cell(lib, tmp_path, "CKG_X1")


def test_arc_without_a_model_path_fails(tmp_path):
    text = (CASES / "ckg.lib").read_text()
    arc = ('      timing () {\n        related_pin : "GATE";\n        timing_sense : positive_unate;\n'
           '        cell_rise (DELAY_2x2) {\n          values ("0.1, 0.1", "0.1, 0.1");\n        }\n'
           '        cell_fall (DELAY_2x2) {\n          values ("0.1, 0.1", "0.1, 0.1");\n        }\n      }\n')
    lib = tmp_path / "ckg.lib"
    lib.write_text(text.replace('      state_function : "CLK & IQ";\n', '      state_function : "CLK & IQ";\n' + arc))
    with pytest.raises(LibertyError, match="arc from GATE to GCLK, which its Verilog model has no path for"):
        generate_cell(lib, tmp_path, "CKG_X1")


# ---------------------------------------------------------------- pulse width checks

WIDTH_LINES = "\t\t$width(posedge CLK, 0.211);\n\t\t$width(negedge CLK, 0.173);\n"

NARROW_BENCH = """\
`timescale 1ns/1ps
module bench;
	reg clk, gate;
	wire gclk;
	CKG_X1 dut (.GCLK(gclk), .CLK(clk), .GATE(gate));
	initial begin
		clk = 0; gate = 1;
		#5 clk = 1;
		#0.1 clk = 0;
		#5 clk = 1;
		#5 clk = 0;
		#5 $display("DONE");
		$finish;
	end
endmodule
"""


def pulse_width_copy(tmp_path, old, new):
    text = (CASES / "ckg_pulse_width.lib").read_text()
    assert old in text, old
    lib = tmp_path / "ckg_pulse_width.lib"
    lib.write_text(text.replace(old, new, 1))
    return lib


def second_width_group(high, low):
    """A second min_pulse_width group of CLK with the given entries at 0.0186 ns."""
    return ('      timing () {\n        related_pin : "CLK";\n        timing_type : min_pulse_width;\n'
            f'        rise_constraint (PULSE_WIDTH_4) {{\n          values ("{high}, 0.61, 1.21, 2.41");\n        }}\n'
            f'        fall_constraint (PULSE_WIDTH_4) {{\n          values ("{low}, 0.52, 1.12, 2.32");\n        }}\n'
            '      }\n')


def test_pulse_width_checks_from_the_min_pulse_width_group(tmp_path):
    text = generate_cell(CASES / "ckg_pulse_width.lib", tmp_path, "CKG_X1")
    print(text)
    assert "\t\t$setuphold(posedge CLK, GATE, 0.151, -0.009);\n" + WIDTH_LINES + "\tendspecify\n" in text
    head = " ".join(line[3:] for line in text.splitlines()[:8])
    assert "Each pulse width limit is the min_pulse_width rise_constraint entry for a high pulse" in head


def test_cell_without_a_pulse_width_group_writes_none(tmp_path):
    text = generate_cell(CASES / "ckg.lib", tmp_path, "CKG_X1")
    assert "$width" not in text and "pulse width" not in text


@pytest.mark.parametrize("first, second, high, low", [
    (("0.211", "0.173"), ("0.199", "0.188"), 0.211, 0.188),   # larger high first, larger low second
    (("0.211", "0.173"), ("0.233", "0.155"), 0.233, 0.173),   # larger high second, larger low first
])
def test_two_pulse_width_groups_take_the_larger_each_way(tmp_path, first, second, high, low):
    anchor = '      timing () {\n        related_pin : "CLK";\n        timing_type : min_pulse_width;\n'
    lib = pulse_width_copy(tmp_path, anchor, second_width_group(*second) + anchor)
    text = generate_cell(lib, tmp_path, "CKG_X1")
    print(f"groups {first} and {second}: {[line for line in text.splitlines() if '$width' in line]}")
    assert f"\t\t$width(posedge CLK, {high:.3f});\n\t\t$width(negedge CLK, {low:.3f});\n" in text


@pytest.mark.parametrize("old, new, message", [
    ('        fall_constraint (PULSE_WIDTH_4) {\n          index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n'
     '          values ("0.173, 0.52, 1.12, 2.32");\n        }\n', "",
     "min_pulse_width has 0 fall_constraint tables, not one"),
    ('values ("0.173, 0.52', 'values ("-0.001, 0.52', "fall_constraint is -0.001 ns, not a positive width"),
    ('values ("0.211, 0.61', 'values ("0, 0.61', "rise_constraint is 0 ns, not a positive width"),
    ('values ("0.211, 0.61, 1.21, 2.41")', 'values ("0.211, 0.61, 1.21")', "values are not 1 rows of 4"),
    ('values ("0.211, 0.61', 'values ("0.211 0.61', "'0.211 0.61, 1.21, 2.41' is not a list of numbers"),
    ('related_pin : "CLK";\n        timing_type : min_pulse_width;',
     'related_pin : "GATE";\n        timing_type : min_pulse_width;', "min_pulse_width is against GATE"),
    ("    variable_1 : constrained_pin_transition;\n    index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");",
     "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
     "    index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");", "has two axes and was asked without a related slew"),
    ('index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n          values ("0.211',
     'index_1 ("0.0187, 0.51636, 1.263, 2.5074");\n          values ("0.211',
     r"the slew 0.0186 is not a point of index_1 \(0.0187, 0.51636, 1.263, 2.5074\)"),
    ("timing_type : min_pulse_width;", "timing_type : setup_rising;",
     "pin CLK: timing_type setup_rising has no specify form here"),
])
def test_incomplete_pulse_width_group_fails(tmp_path, old, new, message):
    lib = pulse_width_copy(tmp_path, old, new)
    print(f"generating CKG_X1 with {old!r} replaced")
    with pytest.raises(LibertyError, match=message):
        generate_cell(lib, tmp_path, "CKG_X1")


def test_simulator_accepts_the_pulse_width_checks(tmp_path):
    found = run_bench(generate_cell(CASES / "ckg_pulse_width.lib", tmp_path, "CKG_X1"), GATE_BENCH, tmp_path)
    assert found == {"RISE": "0.181", "HELD": "1", "FALL": "0.172", "PULSES": "1"}


@pytest.mark.xfail(strict=True, reason="Icarus Verilog 13 parses $width and ignores it ('Timing checks are "
                                       "not supported'), so no simulator on this machine reports the violation")
def test_simulator_reports_a_too_narrow_pulse(tmp_path):
    model = generate_cell(CASES / "ckg_pulse_width.lib", tmp_path, "CKG_X1")
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "bench.v").write_text(NARROW_BENCH)
    compiled = tmp_path / "bench.vvp"
    print("simulating a 0.1 ns high pulse of CLK against a limit of 0.211 ns")
    built = subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), str(tmp_path / "model.v"),
                            str(tmp_path / "bench.v")], check=True, capture_output=True, text=True, timeout=60)
    print(built.stderr)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert "DONE" in result.stdout
    assert re.search(r"\$width", result.stdout + result.stderr), "no $width violation reported"


# ---------------------------------------------------------------- clock multiplexer

def test_clock_multiplexer_paths_checks_and_widths(tmp_path):
    text = generate_cell(CASES / "ckmux2.lib", tmp_path, "CKMUX2_X1")
    print(f"specify paths: {specify(text)}")
    assert specify(text) == {("A0", "X"): (0.151, 0.162), ("A1", "X"): (0.153, 0.164)}
    assert polarities(text) == {("A0", "X"): "+", ("A1", "X"): "+"}
    assert verilog.model(CELLS["CKMUX2_X1"]).primitive in text
    assert ("module CKMUX2_X1 (X, A0, A1, S);\n\n\toutput X;\n\tinput A0, A1, S;\n\n\twire EN0, EN1;\n\n"
            "\tglint_celem_ckmux2_x1_en0 storage_en0 (EN0, A0, S, EN1);\n"
            "\tglint_celem_ckmux2_x1_en1 storage_en1 (EN1, A1, S, EN0);\n"
            "\tglint_celem_ckmux2_x1_x drive (X, A0, A1, EN0, EN1);\n") in text

    # The larger setup comes from the fall against A0 and the rise against A1, the larger hold the other way
    assert ("\t\t$setuphold(negedge A0, S, 0.213, -0.062);\n\t\t$setuphold(negedge A1, S, 0.203, -0.112);\n"
            "\t\t$width(posedge A0, 0.222);\n\t\t$width(negedge A0, 0.084);\n"
            "\t\t$width(posedge A1, 0.223);\n\t\t$width(negedge A1, 0.085);\n\tendspecify\n") in text


def test_simulator_hands_the_clock_over_on_falling_edges(tmp_path):
    # EN0 keeps its power-up low through the first levels at time zero, so X stays low while A0 is
    # high until A0 has fallen once with S and EN1 low
    found = run_bench(generate_cell(CASES / "ckmux2.lib", tmp_path, "CKMUX2_X1"), MUX_BENCH, tmp_path)
    assert found == {"CLOSED": "0", "RISE": "0.151", "FALL": "0.162", "KEPT": "1", "WAITING": "0",
                     "SWITCHED": "0.153", "HELD": "1"}


@pytest.mark.parametrize("old, new, message", [
    ('related_pin : "A1";\n        timing_type : hold_falling;',
     'related_pin : "A1";\n        timing_type : setup_falling;', "pin S has no hold against A1"),
    ('related_pin : "A0";\n        timing_type : setup_falling;',
     'related_pin : "A0";\n        timing_type : setup_rising;',
     "setup_rising checks the posedge of A0, which its Verilog model does not check"),
    ('related_pin : "A0";\n        timing_type : setup_falling;',
     'related_pin : "X";\n        timing_type : setup_falling;', "setup_falling is not against A0 or A1"),
    ('related_pin : "A1";\n        timing_type : hold_falling;',
     'related_pin : "A1";\n        timing_type : removal_falling;',
     "timing_type removal_falling has no specify form here"),
])
def test_incomplete_clock_multiplexer_liberty_fails(tmp_path, old, new, message):
    text = (CASES / "ckmux2.lib").read_text()
    assert old in text
    lib = tmp_path / "ckmux2.lib"
    lib.write_text(text.replace(old, new, 1))
    print(f"generating CKMUX2_X1 with {old!r} replaced")
    with pytest.raises(LibertyError, match=message):
        generate_cell(lib, tmp_path, "CKMUX2_X1")


# ---------------------------------------------------------------- failures

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file not found"):
        generate(tmp_path / "none.lib", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match=r"truncated.lib: cannot parse Liberty near line"):
        generate(CASES / "truncated.lib", tmp_path)
    assert not (tmp_path / "verilog" / "C2_X1.v").exists()


def test_text_that_is_no_liberty_fails(tmp_path):
    lib = tmp_path / "notes.lib"
    lib.write_text("C2_X1 rise 0.1 fall 0.2\n")
    with pytest.raises(LibertyError, match="cannot parse Liberty"):
        generate(lib, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("other_cell.lib", "other_cell.lib: no cell C2_X1"),
    ("off_grid.lib", r"the slew 0.0966 is not a point of index_1 \(0.0186, 0.0967\)"),
    ("no_cell_fall.lib", "arc B to Y has no cell_fall table"),
    ("no_b_arc.lib", "no timing arc from B to Y"),
    ("extra_pin.lib", "has pins A, B, C, Y; its Verilog model has Y, A, B"),
])
def test_incomplete_liberty_fails(tmp_path, case, message):
    with pytest.raises(LibertyError, match=message):
        generate(CASES / case, tmp_path)


def test_command_exits_one_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    code = verilog.main(["C2_X1", "--lib", str(CASES / "other_cell.lib"), "--out", str(out)])
    assert code == 1
    assert "no cell C2_X1" in capsys.readouterr().err
    assert not out.exists()


def test_cell_without_a_model_fails(tmp_path, capsys):
    code = verilog.main(["C9_X1", "--lib", str(CASES / "c2.lib"), "--out", str(tmp_path)])
    assert code == 1
    assert "no cell module for C9_X1" in capsys.readouterr().err


# ---------------------------------------------------------------- the library's own model

@pytest.mark.parametrize("cell, output, paths", [
    (name, module.OUTPUT, {arc["pin"] for arc in module.ARCS}) for name, module in CELLS.items()
])
def test_committed_delays_are_the_named_table_entries(cell, output, paths):
    """Each committed delay against the typical Liberty, looked up without the generator.

    An arc split by side state has a group for each state and one without when, and the delay
    is the largest entry of them."""
    library = parse_liberty(TYPICAL.read_text())
    pin = select_pin(select_cell(library, cell), output)
    delays = specify((ROOT / "verilog" / f"{cell}.v").read_text())
    assert {source for source, _ in delays} == paths
    for (source, _), (rise, fall) in delays.items():
        timing = [group for group in pin.get_groups("timing") if group["related_pin"].value == source]
        for name, written in (("cell_rise", rise), ("cell_fall", fall)):
            entries = []
            for group in timing:
                for table in group.get_groups(name):
                    slews = list(table.get_array("index_1")[0])
                    loads = list(table.get_array("index_2")[0])
                    entries.append(table.get_array("values")[slews.index(0.0966)][loads.index(0.0234)])
            assert entries, f"{cell} has no {name} from {source}"
            print(f"{cell} {source} {name}: tables {', '.join(f'{entry:.6f}' for entry in entries)} ns, "
                  f"Verilog {written:.3f} ns")
            assert written == pytest.approx(max(entries), abs=0.0005)


def test_committed_limits_are_the_named_table_entries():
    """The clock gate's setup and hold against the typical Liberty, looked up without the generator."""
    library = parse_liberty(TYPICAL.read_text())
    gate = select_pin(select_cell(library, "CKG_X1"), "GATE")
    line = re.search(r"\$setuphold\(posedge CLK, GATE, (-?[0-9.]+), (-?[0-9.]+)\);",
                     (ROOT / "verilog" / "CKG_X1.v").read_text())
    assert line, "verilog/CKG_X1.v has no $setuphold"
    written = {"setup_rising": float(line.group(1)), "hold_rising": float(line.group(2))}
    for group in gate.get_groups("timing"):
        kind = group["timing_type"]
        entries = []
        for name in ("rise_constraint", "fall_constraint"):
            table = group.get_group(name)
            slews = list(table.get_array("index_1")[0])
            entries.append(table.get_array("values")[slews.index(0.0186)][slews.index(0.0186)])
        print(f"CKG_X1 {kind}: tables {entries[0]:.6f} and {entries[1]:.6f} ns, Verilog {written[kind]:.3f} ns")
        assert written[kind] == pytest.approx(max(entries), abs=0.0005)


def test_committed_pulse_widths_are_the_named_table_entries():
    """Each committed $width against the typical Liberty, looked up without the generator."""
    library = parse_liberty(TYPICAL.read_text())
    for cell in sorted(CELLS):
        written = dict(((edge, pin), float(value)) for edge, pin, value in re.findall(
            r"\$width\((posedge|negedge) (\w+), ([0-9.]+)\);", (ROOT / "verilog" / f"{cell}.v").read_text()))
        wanted = {}
        for pin in select_cell(library, cell).get_groups("pin"):
            for group in pin.get_groups("timing"):
                if group["timing_type"] != "min_pulse_width":
                    continue
                for name, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    table = group.get_group(name)
                    slews = list(table.get_array("index_1")[0])
                    entry = table.get_array("values")[0][slews.index(0.0186)]
                    key = (edge, pin.args[0])
                    wanted[key] = max(wanted.get(key, entry), entry)
        print(f"{cell}: tables {wanted}, Verilog {written}")
        assert set(written) == set(wanted), \
            f"verilog/{cell}.v: $width checks {sorted(written)}, Liberty {sorted(wanted)}"
        for key, value in wanted.items():
            assert written[key] == pytest.approx(value, abs=0.0005)
