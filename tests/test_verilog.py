"""Tests of the Verilog models and their specify delays"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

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


# ---------------------------------------------------------------- specify delays of the cases

def test_rise_comes_first(tmp_path):
    text = generate(CASES / "c2.lib", tmp_path)
    assert specify(text) == {("A", "Y"): (0.111, 0.222), ("B", "Y"): (0.131, 0.242)}
    assert "\t\t(A +=> Y) = (0.111, 0.222);\n\t\t(B +=> Y) = (0.131, 0.242);\n" in text


def test_rise_slower_than_fall_keeps_its_place(tmp_path):
    text = generate(CASES / "slow_rise.lib", tmp_path)
    assert specify(text) == {("A", "Y"): (0.333, 0.222), ("B", "Y"): (0.353, 0.242)}


@pytest.mark.parametrize("case, rise, fall", [
    ("c2.lib", 0.11, 0.22),
    ("slow_rise.lib", 0.33, 0.22),
])
def test_simulator_sees_rise_and_fall_in_place(tmp_path, case, rise, fall):
    # The model's 10 ps time precision rounds 0.111 ns to 0.11 ns
    measured = simulate(generate(CASES / case, tmp_path), tmp_path)
    assert measured == pytest.approx((rise, fall), abs=1e-9)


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
    assert verilog.C2_PRIMITIVE in text
    assert "`celldefine\nmodule C2_X1 (Y, A, B);\n\n\toutput Y;\n\tinput A, B;\n\n" \
           "\tglint_celem_c2 celem (Y, A, B);\n\n\tspecify\n" in text
    assert text.endswith("\tendspecify\n\nendmodule\n`endcelldefine\n")


@pytest.mark.parametrize("case, wanted", [
    ("c2.lib", {("A", "Y"): "+", ("B", "Y"): "+"}),
    ("negative.lib", {("A", "Y"): "-", ("B", "Y"): "-"}),
    ("mixed_sense.lib", {("A", "Y"): "", ("B", "Y"): "+"}),
])
def test_path_polarity_follows_the_timing_sense(tmp_path, case, wanted):
    assert polarities(generate(CASES / case, tmp_path)) == wanted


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
    code = verilog.main(["--lib", str(CASES / "other_cell.lib"), "--out", str(out)])
    assert code == 1
    assert "no cell C2_X1" in capsys.readouterr().err
    assert not out.exists()


def test_cell_without_a_model_fails(tmp_path, capsys):
    code = verilog.main(["C9_X1", "--lib", str(CASES / "c2.lib"), "--out", str(tmp_path)])
    assert code == 1
    assert "no Verilog model for C9_X1" in capsys.readouterr().err


# ---------------------------------------------------------------- the library's own model

def test_command_writes_the_committed_model(tmp_path):
    out = tmp_path / "verilog"
    print(f"running {verilog.COMMAND} on {TYPICAL}")
    result = subprocess.run([sys.executable, "-m", "glint_celem.views.verilog", "--lib", str(TYPICAL),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "verilog" / "C2_X1.v").read_text()
    assert (out / "C2_X1.v").read_text() == committed, \
        "verilog/C2_X1.v is stale: run make verilog"


def test_committed_delays_are_the_named_table_entries():
    """Each committed delay against the typical Liberty, looked up without the generator."""
    library = parse_liberty(TYPICAL.read_text())
    output = select_pin(select_cell(library, "C2_X1"), "Y")
    delays = specify((ROOT / "verilog" / "C2_X1.v").read_text())
    assert set(delays) == {("A", "Y"), ("B", "Y")}
    for (source, _), (rise, fall) in delays.items():
        timing = [group for group in output.get_groups("timing")
                  if group["related_pin"].value == source]
        assert len(timing) == 1
        for name, written in (("cell_rise", rise), ("cell_fall", fall)):
            table = timing[0].get_group(name)
            slews = list(table.get_array("index_1")[0])
            loads = list(table.get_array("index_2")[0])
            entry = table.get_array("values")[slews.index(0.0966)][loads.index(0.0234)]
            print(f"{source} {name}: table {entry:.6f} ns, Verilog {written:.3f} ns")
            assert written == pytest.approx(entry, abs=0.0005)
