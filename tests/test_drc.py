"""Kit DRC runner, marker reports and the primitive sweep"""

import re
import shutil
import time
from pathlib import Path

import klayout.db as db
import pytest

from glint_celem import tech
from glint_celem.benches import drc, pcell_sweep
from test_primitives import EXPECTED_MARKS, LONE_SHEET

CASES = Path(__file__).parent / "cases" / "drc"
PLANTED_INSTANCE = "default_keeper"
PLANTED_RULE = "M1.b"
PLANTED_GAP = 0.1

PASSED_LINES = [
    ("INFO", "=" * 40),
    ("INFO", "✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅"),
]

# Figure lines as signoff reads them from a bench command
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def violation_lines(rules):
    return [
        ("ERROR", "=" * 40),
        ("ERROR", "❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌"),
        ("ERROR", f"Violated rules are : {set(rules)!r}"),
    ]


def report_rules(label, markers):
    print(f"{label}: {len(markers)} marker(s) "
          f"({pcell_sweep.describe(pcell_sweep.rule_counts(markers))})")


# Real deck run

def plant_spacing_error(path, boxes):
    """Draw two Metal1 boxes PLANTED_GAP apart in the margin of PLANTED_INSTANCE."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(pcell_sweep.SHEET_NAME)
    metal1 = layout.layer(*tech.layer("Metal1"))
    box = dict(boxes)[PLANTED_INSTANCE]
    left = box.left + pcell_sweep.MARGIN / 10
    bottom = box.bottom + pcell_sweep.MARGIN
    lower = db.DBox(left, bottom, left + 0.3, bottom + 0.4)
    upper = db.DBox(left, lower.top + PLANTED_GAP, left + 0.3, lower.top + PLANTED_GAP + 0.4)
    for rectangle in (lower, upper):
        assert box.contains(rectangle.p1) and box.contains(rectangle.p2)
        top.shapes(metal1).insert(rectangle)
    layout.write(str(path))
    return lower, upper


@pytest.fixture(scope="module")
def planted_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted_sheet")
    gds = folder / "planted.gds"
    print(f"planted sheet: copy of the lone sheet, {len(LONE_SHEET)} instances")
    boxes = pcell_sweep.place_sheet(LONE_SHEET, gds)
    lower, upper = plant_spacing_error(gds, boxes)
    print(f"planted sheet: Metal1 {lower} and {upper} in {PLANTED_INSTANCE}, "
          f"{PLANTED_GAP} um apart against M1_b = {tech.rule('M1_b')} um")
    start = time.monotonic()
    markers = drc.run_drc(gds, folder / "deck", topcell=pcell_sweep.SHEET_NAME, cores=1)
    print(f"planted sheet: deck took {time.monotonic() - start:.1f} s")
    return markers, boxes


def test_planted_error_goes_to_its_instance(planted_run):
    markers, boxes = planted_run
    assert PLANTED_GAP < tech.rule("M1_b")
    report_rules("planted sheet", markers)
    by_instance, stray = drc.assign_markers(markers, boxes)
    for name, owned in by_instance.items():
        report_rules(f"planted sheet {name}", owned)
    assert stray == []
    expected = dict(EXPECTED_MARKS)
    expected[PLANTED_INSTANCE] = expected.get(PLANTED_INSTANCE, set()) | {PLANTED_RULE}
    found = {name: {marker.rule for marker in owned} for name, owned in by_instance.items()}
    assert found == {name: expected.get(name, set()) for name, _, _ in LONE_SHEET}


# Runner set-up and failures

def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="exited with status 1") as caught:
        drc.run_drc(tmp_path / "absent.gds", tmp_path / "run")
    print(f"missing GDS: {caught.value}")


def test_time_out_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("probe")
    top.shapes(layout.layer(*tech.layer("Metal1"))).insert(db.DBox(0, 0, 0.1, 2.0))
    layout.write(str(tmp_path / "probe.gds"))
    with pytest.raises(drc.DrcError, match="did not finish") as caught:
        drc.run_drc(tmp_path / "probe.gds", tmp_path / "run", timeout=1)
    print(f"time-out: {caught.value}")


def test_missing_python_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(drc.DrcError, match="cannot start") as caught:
        drc.run_drc(tmp_path / "absent.gds", tmp_path / "run")
    print(f"missing python: {caught.value}")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="nokit") as caught:
        drc.run_drc(tmp_path / "absent.gds", tmp_path / "run", kit="nokit")
    print(f"kit nokit: {caught.value}")


def test_used_run_folder_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.lyrdb").write_text("")
    with pytest.raises(drc.DrcError, match="not empty"):
        drc.run_drc(tmp_path / "absent.gds", tmp_path / "run")
    print("used run folder: refused")


@pytest.mark.parametrize("cores", [0, -1, "2"])
def test_bad_core_count_fails(tmp_path, cores):
    with pytest.raises(drc.DrcError, match="cores"):
        drc.run_drc(tmp_path / "absent.gds", tmp_path / "run", cores=cores)
    print(f"cores={cores!r}: refused")


# Report database

def test_values_case_reads_every_kind():
    markers = drc.read_report(CASES / "values.lyrdb", top_cell="sheet")
    for marker in markers:
        print(f"values case: {marker.rule} {marker.box_text()}")
    assert [marker.rule for marker in markers] == [
        "M1.a", "M1.a", "M1.a", "M1.b", "M1.b.notch", "M1.b", "M1.a"]
    assert [marker.bbox() for marker in markers] == [
        db.DBox(1, 2, 3, 4),
        db.DBox(0, 0, 3, 3),
        db.DBox(30, 0, 30.155, 2),
        db.DBox(5, 1, 6, 1.1),
        db.DBox(-1.5, -2, -1, -2),
        db.DBox(0, 9.9, 4, 10.1),
        db.DBox(7, 6, 9.5, 8),
    ]
    assert markers[1].shapes[0].holes() == 1
    assert markers[0].description == "5.16. M1.a : Min. Metal1 width : 0.16 um"
    assert markers[4].description == "Metal1 notch"


def test_valid_empty_report_gives_no_marker():
    assert drc.read_report(CASES / "empty.lyrdb", top_cell="sheet") == []
    print("empty case: no marker")


@pytest.mark.parametrize("case, message", [
    ("cut_off.lyrdb", "cannot read report database .*no element found"),
    ("not_xml.lyrdb", "cannot read report database .*unknown format"),
    ("bad_value.lyrdb", "cannot read report database .*real number"),
    ("absent.lyrdb", "cannot read report database .*Unable to open"),
    ("float_value.lyrdb", "not geometry"),
    ("no_geometry.lyrdb", "no geometry"),
    ("no_top_cell.lyrdb", "names no top cell"),
    ("subcell.lyrdb", "not in the top cell"),
])
def test_garbled_report_fails(case, message):
    with pytest.raises(drc.DrcError, match=message) as caught:
        drc.read_report(CASES / case)
    print(f"{case}: {caught.value}")


def test_report_of_another_top_cell_fails():
    with pytest.raises(drc.DrcError, match="checked top cell 'sheet', not 'other'") as caught:
        drc.read_report(CASES / "empty.lyrdb", top_cell="other")
    print(f"other top cell: {caught.value}")


# Run folder checks

def make_run_folder(folder, lines, report=None):
    folder.mkdir()
    stamp = time.strftime("%d-%b-%Y %H:%M:%S")
    text = "".join(f"{stamp} | {level:<7} | {message}\n" for level, message in lines)
    (folder / time.strftime("drc_run_%Y_%m_%d_%H_%M_%S.log")).write_text(text)
    if report:
        shutil.copy(CASES / report, folder / "sheet_sheet_full.lyrdb")
    return folder


def test_run_with_violations_returns_markers(tmp_path):
    folder = make_run_folder(tmp_path / "run",
                             violation_lines({"M1.a", "M1.b", "M1.b.notch"}), "values.lyrdb")
    markers = drc.read_run(folder, 1, top_cell="sheet")
    report_rules("run folder with violations", markers)
    assert len(markers) == 7


def test_clean_run_folder_returns_nothing(tmp_path):
    folder = make_run_folder(tmp_path / "run", PASSED_LINES, "empty.lyrdb")
    assert drc.read_run(folder, 0, top_cell="sheet") == []
    print("clean run folder: no marker")


@pytest.mark.parametrize("lines, report, status, message", [
    (PASSED_LINES, None, 0, "no report database"),
    (PASSED_LINES, "cut_off.lyrdb", 0, "cannot read report database"),
    (PASSED_LINES, "not_xml.lyrdb", 0, "cannot read report database"),
    ([("ERROR", "metal1 generated an exception: klayout failed")] + PASSED_LINES,
     "empty.lyrdb", 0, "stopped with an error"),
    (PASSED_LINES, "values.lyrdb", 0, "says clean"),
    ([("INFO", "Running IHP-SG13G2 main checks")], "empty.lyrdb", 0, "no pass verdict"),
    (violation_lines({"M1.a"}), "values.lyrdb", 1, "names rules"),
    (violation_lines({"M1.a"}), "empty.lyrdb", 1, "names rules"),
    ([("ERROR", "Layout has multiple topcells. Please specify one using --topcell.")],
     None, 1, "exited with status 1"),
    (violation_lines({"M1.a"}), "values.lyrdb", 2, "exited with status 2"),
    (PASSED_LINES, "empty.lyrdb", 1, "exited with status 1"),
])
def test_bad_run_folder_fails(tmp_path, lines, report, status, message):
    folder = make_run_folder(tmp_path / "run", lines, report)
    with pytest.raises(drc.DrcError, match=message) as caught:
        drc.read_run(folder, status)
    print(f"run folder, status {status}: {caught.value}")


def test_run_folder_without_log_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "empty.lyrdb", folder / "sheet_sheet_full.lyrdb")
    with pytest.raises(drc.DrcError, match="no run_drc.py log"):
        drc.read_run(folder, 0)
    print("run folder without log: refused")


def test_run_folder_without_log_reports_exit_status(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(drc.DrcError, match="exited with status 2") as caught:
        drc.read_run(folder, 2, "run_drc.py: error: the following arguments are required: --path")
    print(f"run folder without log, status 2: {caught.value}")


def test_run_folder_with_two_reports_fails(tmp_path):
    folder = make_run_folder(tmp_path / "run", PASSED_LINES, "empty.lyrdb")
    shutil.copy(CASES / "empty.lyrdb", folder / "sheet_sheet_main.lyrdb")
    with pytest.raises(drc.DrcError, match="several report databases"):
        drc.read_run(folder, 0)
    print("run folder with two reports: refused")


# Marker assignment

def box_marker(rule, *boxes):
    return drc.Marker(rule, "", tuple(db.DBox(*box) for box in boxes))


def test_marker_outside_every_instance_is_stray():
    instances = [("a", db.DBox(0, 0, 10, 10)), ("b", (20, 0, 30, 10))]
    inside = box_marker("M1.b", (21, 1, 22, 2))
    outside = box_marker("M1.b", (12, 1, 13, 2))
    by_instance, stray = drc.assign_markers([inside, outside], instances)
    print(f"outside marker: {[item.text() for item in stray]}")
    assert by_instance == {"a": [], "b": [inside]}
    assert stray == [drc.Stray(outside, ())]
    assert "in no instance" in stray[0].text()


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_marker_in_two_overlapping_instances_is_stray(order):
    boxes = {"a": db.DBox(0, 0, 10, 10), "b": db.DBox(5, 0, 15, 10)}
    instances = [(name, boxes[name]) for name in order]
    shared = box_marker("M1.a", (6, 1, 7, 2))
    only_b = box_marker("M1.a", (12, 1, 13, 2))
    by_instance, stray = drc.assign_markers([shared, only_b], instances)
    print(f"overlap, instances in order {order}: {[item.text() for item in stray]}")
    assert [item.marker for item in stray] == [shared]
    assert sorted(stray[0].owners) == ["a", "b"]
    assert by_instance == {"a": [], "b": [only_b]}


def test_marker_on_instance_edge_belongs_and_one_nm_past_is_stray():
    instances = [("a", (0, 0, 10, 10))]
    on_edge = box_marker("M1.a", (9.8, 0, 10, 2))
    past_edge = box_marker("M1.a", (9.8, 0, 10.001, 2))
    by_instance, stray = drc.assign_markers([on_edge, past_edge], instances)
    print(f"edge: {len(by_instance['a'])} assigned, {len(stray)} stray")
    assert by_instance["a"] == [on_edge]
    assert [item.marker for item in stray] == [past_edge]


def test_marker_box_spans_all_shapes_in_either_order():
    first, second = (0, 0, 1, 1), (5, -2, 6, 3)
    for shapes in ((first, second), (second, first)):
        assert box_marker("M1.b", *shapes).bbox() == db.DBox(0, -2, 6, 3)
    print("marker box: same in both shape orders")


@pytest.mark.parametrize("instances", [
    [("a", (0, 0, 10)), ("b", (0, 0, 1, 1))],
    [("a", (10, 0, 0, 10))],
    [("a", db.DBox())],
    [("a", (0, 0, 1, 1)), ("a", (2, 0, 3, 1))],
])
def test_garbled_instance_list_fails(instances):
    with pytest.raises(ValueError) as caught:
        drc.assign_markers([], instances)
    print(f"instances {instances!r}: {caught.value}")


# Sweep figure

def ten_points():
    return [(f"point_{index}", "stack", {}) for index in range(10)]


def instance_marker(index, rule="M1.b"):
    """A marker near the origin of the index-th instance of a sheet."""
    row, column = divmod(index, pcell_sweep.COLUMNS)
    x, y = column * pcell_sweep.PITCH, row * pcell_sweep.PITCH
    return box_marker(rule, (x + 0.1, y + 0.1, x + 0.2, y + 0.2))


def figure_lines(output):
    return [match.groups() for match in map(FIGURE_LINE.match, output.splitlines()) if match]


@pytest.mark.parametrize("marked, share", [([3], 90.0), ([3, 7], 80.0), ([], 100.0)])
def test_summary_gives_the_clean_share(capsys, marked, share):
    points = ten_points()
    instances = [(name, (index * 30.0, 0.0, index * 30.0 + 5.0, 5.0))
                 for index, (name, _, _) in enumerate(points)]
    markers = [box_marker("M1.b", (index * 30.0 + 1, 1, index * 30.0 + 2, 2)) for index in marked]
    by_instance, stray = drc.assign_markers(markers, instances)
    figure = pcell_sweep.summarise(points, by_instance, stray)
    output = capsys.readouterr().out
    with capsys.disabled():
        print(f"{len(marked)} of 10 marked: {pcell_sweep.FIGURE_NAME} = {figure}")
    assert figure == share
    assert figure_lines(output) == [(pcell_sweep.FIGURE_NAME, str(share))]
    assert output.splitlines()[-1] == f"{pcell_sweep.FIGURE_NAME} = {share}"
    for index in marked:
        assert f"miss point_{index}: M1.b x1" in output


def test_stray_marker_or_empty_sheet_fails_the_share():
    stray = [drc.Stray(box_marker("M1.b", (12, 1, 13, 2)), ())]
    with pytest.raises(pcell_sweep.SweepError, match="no instance or in several") as caught:
        pcell_sweep.clean_share({"a": []}, stray)
    print(f"stray: {caught.value}")
    with pytest.raises(pcell_sweep.SweepError, match="no instance"):
        pcell_sweep.clean_share({}, [])


def fake_deck(monkeypatch, markers=None, error=None):
    """Replace the deck run of the sweep with a fixed outcome."""
    calls = []

    def run(gds, run_dir, topcell=None, cores=1):
        calls.append((Path(gds), topcell, cores))
        if error:
            raise drc.DrcError(error)
        return markers

    monkeypatch.setattr(pcell_sweep, "sweep_points", ten_points)
    monkeypatch.setattr(pcell_sweep.drc, "run_drc", run)
    return calls


def test_command_exits_zero_whatever_the_share(monkeypatch, capsys, tmp_path):
    calls = fake_deck(monkeypatch, [instance_marker(4)])
    code = pcell_sweep.main(["--run-dir", str(tmp_path / "sweep"), "--cores", "2"])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(f"one of ten marked: exit {code}, figures {figure_lines(output)}")
    assert code == 0
    assert calls == [(tmp_path / "sweep" / "pcell_sweep.gds", pcell_sweep.SHEET_NAME, 2)]
    assert figure_lines(output) == [("first_pass_clean_pct", "90.0")]
    assert "pcell_sweep: miss point_4: M1.b x1" in output
    assert drc.NO_DENSITY_NOTE in output


@pytest.mark.parametrize("markers, error, message", [
    ([instance_marker(4), box_marker("M1.b", (15, 15, 16, 16))], None, "lies in no instance"),
    (None, "run_drc.py exited with status 2", "exited with status 2"),
])
def test_command_fails_on_stray_marker_or_deck_error(monkeypatch, capsys, tmp_path,
                                                     markers, error, message):
    fake_deck(monkeypatch, markers, error)
    code = pcell_sweep.main(["--run-dir", str(tmp_path / "sweep")])
    captured = capsys.readouterr()
    with capsys.disabled():
        print(f"failed sweep: exit {code}, {captured.err.strip()}")
    assert code != 0
    assert message in captured.out + captured.err
    assert figure_lines(captured.out) == []


def test_command_uses_the_signoff_bench_folder(monkeypatch, capsys, tmp_path):
    calls = fake_deck(monkeypatch, [])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pcell_sweep.main([]) == 0
    capsys.readouterr()
    print(f"under signoff: sheet at {calls[0][0]}")
    assert calls[0][0] == tmp_path / "pcell_sweep" / "pcell_sweep.gds"


# Stand-in judgement of the sweep figure

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "glint_celem.limits.toml"
SWEEP_CASES = Path(__file__).parent / "cases" / "pcell_sweep"


def test_minimum_comes_from_the_specification():
    minimum = pcell_sweep.spec_minimum(LIMITS)
    print(f"{pcell_sweep.SPEC_ROW}: min {minimum}")
    assert minimum == 90.0


@pytest.mark.parametrize("share, met", [(90.0, True), (89.99, False), (100.0, True), (0.0, False)])
def test_judgement_at_the_limit(capsys, share, met):
    assert pcell_sweep.judge(share, 90.0) is met
    output = capsys.readouterr().out
    with capsys.disabled():
        print(f"share {share}: {output.strip()}")
    assert ("met" if met else "missed") in output


@pytest.mark.parametrize("case, message", [
    ("nothing.limits.toml", "not found"),
    ("cut_off.limits.toml", "cannot read"),
    ("wrong_figure.limits.toml", "judges"),
    ("no_min.limits.toml", "no numeric min"),
])
def test_bad_limits_file_fails(case, message):
    with pytest.raises(pcell_sweep.SweepError, match=message) as caught:
        pcell_sweep.spec_minimum(SWEEP_CASES / case)
    print(f"{case}: {caught.value}")


def test_limits_file_without_the_row_fails(tmp_path):
    path = tmp_path / "other.limits.toml"
    path.write_text('[[spec]]\nname = "c2_area"\nfigure = "C2_X1.area_um2"\nmax = 12.97\n')
    with pytest.raises(pcell_sweep.SweepError, match="0 \\[\\[spec\\]\\] rows") as caught:
        pcell_sweep.spec_minimum(path)
    print(f"no row: {caught.value}")


@pytest.mark.parametrize("marked, code", [([], 0), ([4], 0), ([4, 7], 1)])
def test_judged_command_exits_one_below_the_minimum(monkeypatch, capsys, tmp_path, marked, code):
    fake_deck(monkeypatch, [instance_marker(index) for index in marked])
    result = pcell_sweep.main(["--run-dir", str(tmp_path / "sweep"), "--judge", str(LIMITS)])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(f"{len(marked)} of ten marked under --judge: exit {result}")
    assert result == code
    assert figure_lines(output) == [("first_pass_clean_pct", str(100.0 - 10.0 * len(marked)))]


def test_judged_command_stops_on_a_bad_limits_file_before_the_deck(monkeypatch, capsys, tmp_path):
    calls = fake_deck(monkeypatch, [])
    result = pcell_sweep.main(["--run-dir", str(tmp_path / "sweep"),
                               "--judge", str(SWEEP_CASES / "no_min.limits.toml")])
    captured = capsys.readouterr()
    print(f"bad limits file: exit {result}, deck runs {len(calls)}")
    assert result == 1 and calls == []
    assert "no numeric min" in captured.err
