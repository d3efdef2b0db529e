"""Tests of the routed block's checks"""

import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "block" / "check_block.py"
spec = importlib.util.spec_from_file_location("check_block", SCRIPT)
check_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_block)

CELL = "C2_X1"


def copies(sites, cell=CELL):
    """Records of one cell at the given site indices, with phases from a 0.42 um track pitch."""
    return [
        {
            "instance": f"c2_{index}",
            "cell": cell,
            "row": 2 + 3 * index,
            "site": site,
            "x_um": 17.76 + 0.48 * site,
            "track_phase_um": round((17.76 + 0.48 * site) % 0.42, 3),
        }
        for index, site in enumerate(sites)
    ]


SEVEN = [7, 36, 65, 94, 123, 152, 181]


# Site offsets

def test_seven_offsets_pass():
    print("seven copies at seven offsets")
    assert check_block.check_offsets(copies(SEVEN), [CELL]) == []


@pytest.mark.parametrize("sites", [SEVEN[:6], SEVEN + [210]])
def test_copy_count_past_seven_fails(sites):
    print(f"{len(sites)} copies")
    problems = check_block.check_offsets(copies(sites), [CELL])
    assert any("copies" in problem for problem in problems)


@pytest.mark.parametrize("repeat", [(0, 1), (1, 0)])
def test_shared_offset_fails_in_both_orders(repeat):
    sites = list(SEVEN)
    sites[repeat[0]] = sites[repeat[1]] + 7
    print(f"sites {sites}")
    problems = check_block.check_offsets(copies(sites), [CELL])
    assert any("modulo 7" in problem for problem in problems)


def test_site_off_grid_fails():
    records = copies(SEVEN)
    records[3]["site"] = 94.5
    print("one copy half a site off")
    problems = check_block.check_offsets(records, [CELL])
    assert any("off the site grid" in problem for problem in problems)


def test_shared_track_phase_fails():
    records = copies(SEVEN)
    records[1]["track_phase_um"] = records[0]["track_phase_um"]
    print("seven site offsets with two equal track phases")
    problems = check_block.check_offsets(records, [CELL])
    assert any("track phases" in problem for problem in problems)


def test_missing_cell_fails():
    print("no copy of a listed cell")
    problems = check_block.check_offsets(copies(SEVEN), [CELL, "C3_X1"])
    assert any(problem.startswith("C3_X1: 0 copies") for problem in problems)


def test_unlisted_cell_fails():
    print("a copy of an unlisted cell")
    problems = check_block.check_offsets(copies(SEVEN) + copies([7], "C3_X1"), [CELL])
    assert any("not a row cell" in problem for problem in problems)


# Offset tables

def test_table_round_trip(tmp_path):
    print("write and read an offset table")
    table = tmp_path / "offsets.tsv"
    check_block.write_offsets(table, copies(SEVEN), "test")
    records = check_block.read_offsets(table)
    assert [record["site"] for record in records] == SEVEN
    assert check_block.main(["offsets", str(table), "--cells", CELL]) == 0


def test_table_with_shared_offset_exits_one(tmp_path):
    print("a table that fails")
    table = tmp_path / "offsets.tsv"
    check_block.write_offsets(table, copies(SEVEN[:6] + [SEVEN[0] + 7]), "test")
    assert check_block.main(["offsets", str(table), "--cells", CELL]) == 1


@pytest.mark.parametrize("text", [
    "",
    "instance\tcell\n",
    "\t".join(check_block.COLUMNS) + "\nc2_0\tC2_X1\t2\t7\t21.12\n",
    "\t".join(check_block.COLUMNS) + "\nc2_0\tC2_X1\ttwo\t7\t21.12\t0.12\n",
])
def test_garbled_table_cannot_be_checked(tmp_path, text):
    print(f"garbled table {text!r}")
    table = tmp_path / "offsets.tsv"
    table.write_text(text)
    with pytest.raises(check_block.CheckError):
        check_block.read_offsets(table)
    assert check_block.main(["offsets", str(table), "--cells", CELL]) == 2


def test_missing_table_cannot_be_checked(tmp_path):
    print("missing table")
    assert check_block.main(["offsets", str(tmp_path / "none.tsv"), "--cells", CELL]) == 2


# Floorplan

DIE = [0, 0, 136.32, 139.86]
CORE = [17.76, 18.9, 118.56, 120.96]


def test_floorplan_passes():
    print("the block's floorplan")
    assert check_block.check_core(CORE) == []
    assert check_block.check_margins(DIE, CORE, [17.5]) == []


@pytest.mark.parametrize("core, axis", [
    ([17.76, 18.9, 117.755, 120.96], "width"),
    ([17.76, 18.9, 118.56, 118.895], "height"),
])
def test_core_just_under_100_um_fails(core, axis):
    print(f"core {axis} 5 nm under 100 um")
    problems = check_block.check_core(core)
    assert len(problems) == 1 and axis in problems[0]


def test_core_of_exactly_100_um_passes():
    print("core of 100 um by 100 um")
    assert check_block.check_core([17.5, 17.5, 117.5, 117.5]) == []


@pytest.mark.parametrize("side, core", [
    ("bottom", [17.76, 17.495, 118.56, 120.96]),
    ("top", [17.76, 18.9, 118.56, 122.365]),
    ("left", [17.495, 18.9, 118.56, 120.96]),
    ("right", [17.76, 18.9, 118.825, 120.96]),
])
def test_margin_just_under_core_margin_fails(side, core):
    print(f"{side} margin 5 nm under 17.5 um")
    problems = check_block.check_margins(DIE, core, [17.5])
    assert len(problems) == 1 and problems[0].startswith(side)


@pytest.mark.parametrize("margin, failing", [
    ([18.0, 17.5, 17.5, 17.5], "bottom"),
    ([17.5, 17.5, 17.5, 18.0], "right"),
])
def test_four_margins_apply_in_order(margin, failing):
    print(f"margins {margin}")
    problems = check_block.check_margins([0, 0, 135.0, 135.0], [17.6, 17.6, 117.4, 117.4], margin)
    assert len(problems) == 1 and problems[0].startswith(failing)


@pytest.mark.parametrize("arguments", [
    (DIE[:3], CORE, [17.5]),
    (DIE, CORE, [17.5, 17.5]),
])
def test_garbled_floorplan_cannot_be_checked(arguments):
    print(f"garbled floorplan {arguments}")
    with pytest.raises(check_block.CheckError):
        check_block.check_margins(*arguments)


# Routing report

def write_metrics(path, value):
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 5,
                                check_block.VIOLATION_METRIC: value}))
    return path


@pytest.mark.parametrize("value", [0, 1])
def test_violation_count_is_read(tmp_path, value):
    print(f"{value} violations")
    assert check_block.route_violations(write_metrics(tmp_path / "route.json", value)) == value


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 5}),
    json.dumps({check_block.VIOLATION_METRIC: "0"}),
    json.dumps({check_block.VIOLATION_METRIC: -1}),
    json.dumps({check_block.VIOLATION_METRIC: False}),
    json.dumps([0]),
])
def test_garbled_metrics_cannot_be_checked(tmp_path, text):
    print(f"garbled metrics {text!r}")
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(check_block.CheckError):
        check_block.route_violations(path)


def test_missing_metrics_cannot_be_checked(tmp_path):
    print("missing metrics")
    with pytest.raises(check_block.CheckError):
        check_block.route_violations(tmp_path / "none.json")


# Final layout

def write_block_gds(path, count, drawn=True, tops=1):
    """Write a top cell with count instances of C2_X1, itself empty unless drawn."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    if drawn:
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 3840, 3780))
    top = layout.create_cell("glint_block")
    for index in range(count):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(20000 * index, 0))))
    for index in range(tops - 1):
        layout.create_cell(f"stray_{index}").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("count", [6, 7, 8])
def test_gds_instances_are_counted(tmp_path, count):
    print(f"GDS with {count} instances")
    counts, empty = check_block.count_gds_instances(write_block_gds(tmp_path / "b.gds", count), [CELL])
    assert counts == {CELL: count} and empty == []


def test_empty_cell_in_gds_is_found(tmp_path):
    print("GDS whose C2_X1 has no shapes")
    _, empty = check_block.count_gds_instances(write_block_gds(tmp_path / "b.gds", 7, drawn=False), [CELL])
    assert empty == [CELL]


def test_two_top_cells_cannot_be_checked(tmp_path):
    print("GDS with two top cells")
    with pytest.raises(check_block.CheckError):
        check_block.count_gds_instances(write_block_gds(tmp_path / "b.gds", 7, tops=2), [CELL])


def test_garbled_gds_cannot_be_checked(tmp_path):
    print("garbled GDS")
    path = tmp_path / "b.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(check_block.CheckError):
        check_block.count_gds_instances(path, [CELL])


def test_missing_gds_cannot_be_checked(tmp_path):
    print("missing GDS")
    with pytest.raises(check_block.CheckError):
        check_block.count_gds_instances(tmp_path / "none.gds", [CELL])
