"""Tests of the routed block's checks"""

import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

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


# Routed database

# Build a small database in OpenROAD's Python and run offsets_from_block on it. The
# database units are 1000 per micron, while a new block keeps DEF units of 100, so a
# check that took the DEF units would place every copy ten times too far.
DATABASE_SCRIPT = '''\
# Written by tests/test_block.py
import importlib.util
import json
import sys

import odb

check_path, case = sys.argv[1], json.loads(sys.argv[2])

spec = importlib.util.spec_from_file_location("check_block", check_path)
check_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_block)

# Build the tech, a site and the masters
database = odb.dbDatabase.create()
database.setDbuPerMicron(1000)
tech = odb.dbTech.create(database, "tech")
layer = odb.dbTechLayer.create(tech, case["layer"], "ROUTING")
library = odb.dbLib.create(database, "cells", tech, "/")
site = odb.dbSite.create(library, "CoreSite")
site.setWidth(480)
site.setHeight(3780)
masters = {}
for name in sorted({inst[1] for inst in case["insts"]}):
    master = odb.dbMaster.create(library, name)
    master.setWidth(3840)
    master.setHeight(3780)
    master.setType("CORE")
    master.setFrozen()
    masters[name] = master

# Build the block, its rows and its track grid
chip = odb.dbChip.create(database, tech)
block = odb.dbBlock.create(chip, "glint_block")
for index, (x, y, count) in enumerate(case["rows"]):
    odb.dbRow.create(block, f"ROW_{index}", site, x, y, "R0", "HORIZONTAL", count, 480)
if case["tracks"]:
    origin, count, step = case["tracks"]
    odb.dbTrackGrid.create(block, layer).addGridPatternX(origin, count, step)

# Place the instances
for name, master, x, y in case["insts"]:
    inst = odb.dbInst.create(block, masters[master], name)
    inst.setLocation(x, y)
    inst.setPlacementStatus("FIRM")

# Run the check
print(f"offsets_from_block on {len(case['insts'])} instances in {len(case['rows'])} rows")
try:
    records = check_block.offsets_from_block(block, case["cells"])
except check_block.CheckError as error:
    print("RESULT " + json.dumps({"error": str(error)}))
else:
    problems = check_block.check_offsets(records, case["cells"])
    print("RESULT " + json.dumps({"records": records, "problems": problems}))
'''

ROW_X = 17760
ROW_Y = 18900
ROW_HEIGHT = 3780
ROW_SITES = 210
SITE_WIDTH = 480
TRACK_ORIGIN = 140
TRACK_PITCH = 420


def database_case(sites=SEVEN, layer="Metal2", tracks=(TRACK_ORIGIN, 300, TRACK_PITCH), extra=()):
    """Seven rows with copy j of C2_X1 on row j at sites[j], and a kit inverter off the rows."""
    insts = [[f"c2_{index}", CELL, ROW_X + SITE_WIDTH * site, ROW_Y + ROW_HEIGHT * index]
             for index, site in enumerate(sites)]
    insts.append(["drive_a_0", "sg13g2_inv_1", 1000, 1000])
    insts.extend(extra)
    return {
        "layer": layer,
        "tracks": list(tracks) if tracks else None,
        "rows": [[ROW_X, ROW_Y + ROW_HEIGHT * index, ROW_SITES] for index in range(7)],
        "insts": insts,
        "cells": [CELL],
    }


def run_database_case(tmp_path, case):
    assert shutil.which("openroad"), "openroad not found on PATH"
    script = tmp_path / "database_case.py"
    script.write_text(DATABASE_SCRIPT)
    result = subprocess.run(["openroad", "-python", "-exit", str(script), str(SCRIPT), json.dumps(case)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    lines = [line for line in result.stdout.splitlines() if line.startswith("RESULT ")]
    assert result.returncode == 0 and len(lines) == 1, \
        f"openroad exited {result.returncode}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    outcome = json.loads(lines[0][len("RESULT "):])
    print(f"  {outcome.get('error') or outcome['problems'] or 'pass'}")
    return outcome


def expected_phase(site):
    return ((ROW_X + SITE_WIDTH * site - TRACK_ORIGIN) % TRACK_PITCH) / 1000


def test_database_with_seven_offsets_passes(tmp_path):
    print("database with seven copies at seven offsets and a kit cell off the rows")
    outcome = run_database_case(tmp_path, database_case())
    assert outcome["problems"] == []
    records = outcome["records"]
    assert [record["instance"] for record in records] == [f"c2_{index}" for index in range(7)]
    assert [record["row"] for record in records] == list(range(7))
    assert [record["site"] for record in records] == SEVEN
    assert [record["x_um"] for record in records] == [(ROW_X + SITE_WIDTH * site) / 1000 for site in SEVEN]
    assert [round(record["track_phase_um"], 3) for record in records] == \
        [round(expected_phase(site), 3) for site in SEVEN]


def test_database_copy_on_the_last_site_passes(tmp_path):
    print("database with the last copy on the row's last site")
    sites = SEVEN[:6] + [ROW_SITES - 1]
    outcome = run_database_case(tmp_path, database_case(sites))
    assert outcome["problems"] == [] and outcome["records"][6]["site"] == ROW_SITES - 1


@pytest.mark.parametrize("repeat", [(0, 1), (1, 0)])
def test_database_with_shared_offset_fails_in_both_orders(tmp_path, repeat):
    sites = list(SEVEN)
    sites[repeat[0]] = sites[repeat[1]] + 7
    print(f"database with sites {sites}")
    problems = run_database_case(tmp_path, database_case(sites))["problems"]
    assert any("modulo 7" in problem for problem in problems)
    assert any("track phases" in problem for problem in problems)


@pytest.mark.parametrize("where, x, y", [
    ("between two rows", ROW_X + SITE_WIDTH * 50, ROW_Y + ROW_HEIGHT // 2),
    ("one site before the row", ROW_X - SITE_WIDTH, ROW_Y),
    ("just past the row's end", ROW_X + SITE_WIDTH * ROW_SITES, ROW_Y),
    ("below every row", ROW_X + SITE_WIDTH * 50, ROW_Y - ROW_HEIGHT),
])
def test_database_instance_outside_every_row_cannot_be_checked(tmp_path, where, x, y):
    print(f"database with a copy {where}")
    outcome = run_database_case(tmp_path, database_case(extra=[["c2_stray", CELL, x, y]]))
    assert "lies in 0 rows" in outcome.get("error", "")


@pytest.mark.parametrize("case, message", [
    (dict(layer="Metal3"), "no Metal2 track grid"),
    (dict(tracks=None), "no Metal2 track grid"),
    (dict(tracks=(TRACK_ORIGIN, 1, TRACK_PITCH)), "has 1 tracks"),
])
def test_database_without_metal2_tracks_cannot_be_checked(tmp_path, case, message):
    print(f"database with {case}")
    outcome = run_database_case(tmp_path, database_case(**case))
    assert message in outcome.get("error", "")


def test_missing_database_cannot_be_checked(tmp_path):
    print("routed check of a missing database")
    assert shutil.which("openroad"), "openroad not found on PATH"
    result = subprocess.run(["openroad", "-python", "-exit", str(SCRIPT), "routed",
                             "--odb", str(tmp_path / "none.odb"), "--cells", CELL,
                             "--table", str(tmp_path / "offsets.tsv"), "--summary", str(tmp_path / "summary.md")],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    print(f"  openroad exited {result.returncode}")
    assert "cannot check" in result.stdout and not (tmp_path / "offsets.tsv").exists()
