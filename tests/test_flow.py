"""Tests of the flow fragment and of the README's lines for Yosys and OpenROAD"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from glint_celem import tech
from glint_celem.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "flow" / "glint_celem.mk"
CASES = ROOT / "tests" / "cases" / "flow"
PRINTER = CASES / "print_fragment.mk"
OURS = ROOT / "lib" / "glint_celem_tt.lib"
README = ROOT / "README.md"
DESIGN = CASES / "user_case.v"
TOP = "user_case"
KIT_MUXES = ("sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_mux4_1")
FLOW_VARIABLES = ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "DONT_USE_CELLS")
TIMEOUT = 300


class FragmentError(Exception):
    """A fragment that make cannot read"""


def clean_environment(**extra):
    """The caller's environment without the flow's variables, so that only the makefiles set them."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in FLOW_VARIABLES and key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(extra)
    return environment


def read_fragment(fragment=FRAGMENT, cwd=None):
    """The fragment's variables as make sees them, after the entries of a user's own."""
    assert shutil.which("make"), "make not found on PATH"
    names = ("GLINT_CELEM_ROOT", "GLINT_CELEM_CELLS", "GLINT_CELEM_DONT_USE") + FLOW_VARIABLES
    print(f"reading {fragment} through make")
    result = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(PRINTER), f"FRAGMENT={fragment}",
                             *(f"print-{name}" for name in names)],
                            cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT, env=clean_environment())
    if result.returncode != 0:
        raise FragmentError(f"make exited {result.returncode}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        values[name] = value.split()
    if sorted(values) != sorted(names):
        raise FragmentError(f"make printed {sorted(values)}, not {sorted(names)}")
    return values


def library_lists():
    """Row cells and dont-use cells as glint_celem.cells gives them."""
    return sorted(CELLS), sorted(name for name, module in CELLS.items() if getattr(module, "DONT_USE", False))


def fragment_problems(values):
    """Where the fragment's lists differ from the library's."""
    cells, dont_use = library_lists()
    problems = []
    if sorted(values["GLINT_CELEM_CELLS"]) != cells:
        problems.append(f"cells {values['GLINT_CELEM_CELLS']}, library has {cells}")
    if sorted(values["GLINT_CELEM_DONT_USE"]) != dont_use:
        problems.append(f"dont-use cells {values['GLINT_CELEM_DONT_USE']}, library has {dont_use}")
    return problems


def edited_fragment(tmp_path, old, new):
    """A copy of the fragment with one edit."""
    text = FRAGMENT.read_text()
    assert old in text, f"{old!r} not in the fragment"
    copy = tmp_path / "glint_celem.mk"
    copy.write_text(text.replace(old, new, 1))
    print(f"fragment with {old!r} as {new!r}")
    return copy


# Fragment

def test_fragment_lists_the_library():
    values = read_fragment()
    print(f"  cells {values['GLINT_CELEM_CELLS']}, dont-use {values['GLINT_CELEM_DONT_USE']}")
    assert fragment_problems(values) == []


def test_fragment_adds_every_view_after_the_users_own():
    values = read_fragment()
    cells = values["GLINT_CELEM_CELLS"]
    print("checking the views that the fragment adds")
    assert values["GLINT_CELEM_ROOT"] == [str(ROOT)]
    assert values["ADDITIONAL_LEFS"] == ["/user/own.lef"] + [str(ROOT / "lef" / f"{cell}.lef") for cell in cells]
    assert values["ADDITIONAL_GDS"] == ["/user/own.gds"] + [str(ROOT / "build" / "gds" / f"{cell}.gds")
                                                            for cell in cells]
    assert values["ADDITIONAL_TYP_LIBS"] == ["/user/own_typ.lib", str(OURS)]
    assert values["DONT_USE_CELLS"] == ["user_own_cell"] + values["GLINT_CELEM_DONT_USE"]
    missing = [path for path in values["ADDITIONAL_LEFS"][1:] + values["ADDITIONAL_TYP_LIBS"][1:]
               if not Path(path).is_file()]
    assert missing == [], f"committed views missing: {missing}"


def test_fragment_finds_its_root_from_another_folder(tmp_path):
    relative = os.path.relpath(FRAGMENT, tmp_path)
    print(f"including {relative} from {tmp_path}")
    assert read_fragment(relative, cwd=tmp_path)["GLINT_CELEM_ROOT"] == [str(ROOT)]


@pytest.mark.parametrize("old, new", [
    ("GLINT_CELEM_CELLS := C2_X1 ", "GLINT_CELEM_CELLS := "),
    ("GLINT_CELEM_CELLS := C2_X1 ", "GLINT_CELEM_CELLS := C2_X1 C9_X1 "),
    ("GLINT_CELEM_CELLS := C2_X1 ", "GLINT_CELEM_CELLS := C2_X1 C2_X1 "),
    ("GLINT_CELEM_DONT_USE := CKMUX2_X1", "GLINT_CELEM_DONT_USE :="),
    ("GLINT_CELEM_DONT_USE := CKMUX2_X1", "GLINT_CELEM_DONT_USE := CKMUX2_X1 C2_X1"),
])
def test_fragment_that_differs_from_the_library_fails(tmp_path, old, new):
    problems = fragment_problems(read_fragment(edited_fragment(tmp_path, old, new)))
    print(f"  {problems}")
    assert problems


def test_library_with_another_dont_use_cell_fails(monkeypatch):
    print("library that also marks C2_X1 dont-use")
    monkeypatch.setattr(CELLS["C2_X1"], "DONT_USE", True, raising=False)
    problems = fragment_problems(read_fragment())
    print(f"  {problems}")
    assert any(problem.startswith("dont-use cells") for problem in problems)


def test_missing_fragment_cannot_be_read(tmp_path):
    print("missing fragment")
    with pytest.raises(FragmentError):
        read_fragment(tmp_path / "none.mk")


def test_garbled_fragment_cannot_be_read(tmp_path):
    with pytest.raises(FragmentError):
        read_fragment(edited_fragment(tmp_path, "$(GLINT_CELEM_CELLS),", "$(GLINT_CELEM_CELLS,"))


# Block

def test_block_takes_the_fragments_cells():
    print("reading BLOCK_CELLS from the project's Makefile")
    result = subprocess.run(["make", "--no-print-directory", "-s",
                             "--eval", "print-block-cells: ; @echo $(BLOCK_CELLS)", "print-block-cells"],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT, env=clean_environment())
    assert result.returncode == 0, result.stderr
    print(f"  {result.stdout.strip()}")
    assert result.stdout.split() == read_fragment()["GLINT_CELEM_CELLS"]


# OpenROAD-flow-scripts

def flow_home():
    home = os.environ.get("FLOW_HOME")
    assert home and (Path(home) / "Makefile").is_file(), "FLOW_HOME does not name OpenROAD-flow-scripts"
    return Path(home)


def flow_make(config, work, *targets):
    """Run the flow's Makefile on a design configuration; return its exit status and output."""
    (work / "home").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["make", "--no-print-directory", "-f", str(flow_home() / "Makefile"),
                             f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "NUM_CORES=1", *targets],
                            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT, env=clean_environment(HOME=str(work / "home")))
    return result.returncode, result.stdout + result.stderr


def flow_variables(config, work, *names):
    print(f"reading {', '.join(names)} of {config.name} through the flow")
    code, output = flow_make(config, work, *(f"print-{name}" for name in names))
    assert code == 0, output[-2000:]
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    assert sorted(values) == sorted(names), output[-2000:]
    return values


def test_flow_keeps_the_platforms_dont_use_cells(tmp_path):
    plain = flow_variables(CASES / "plain_config.mk", tmp_path, "DONT_USE_CELLS")["DONT_USE_CELLS"]
    user = flow_variables(CASES / "user_config.mk", tmp_path, "DONT_USE_CELLS")["DONT_USE_CELLS"]
    block = flow_variables(ROOT / "block" / "config.mk", tmp_path, "DONT_USE_CELLS")["DONT_USE_CELLS"]
    ours = read_fragment()["GLINT_CELEM_DONT_USE"]
    print(f"  platform {plain}, with the fragment {user}, block {block}")
    assert plain, "the platform sets no DONT_USE_CELLS"
    assert user == ours + plain
    assert block == ours + plain


def test_flow_reads_our_views(tmp_path):
    values = flow_variables(CASES / "user_config.mk", tmp_path, "LIB_FILES", "ADDITIONAL_LEFS", "GDS_FILES")
    fragment = read_fragment()
    print(f"  LIB_FILES {values['LIB_FILES']}")
    assert str(OURS) in values["LIB_FILES"]
    assert values["ADDITIONAL_LEFS"] == ["/user/own.lef"] + fragment["ADDITIONAL_LEFS"][1:]
    assert all(path in values["GDS_FILES"] for path in fragment["ADDITIONAL_GDS"][1:])


def test_flow_ignores_additional_libs(tmp_path):
    print("the platform leaves ADDITIONAL_LIBS out of LIB_FILES")
    values = flow_variables(CASES / "libs_config.mk", tmp_path, "LIB_FILES")
    assert str(OURS) not in values["LIB_FILES"]


def netlist_types(netlist, folder):
    """Cell types of the top module of a mapped netlist, read back through Yosys."""
    assert shutil.which("yosys"), "yosys not found on PATH"
    kit = tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    script = folder / "read_back.ys"
    script.write_text(f"read_liberty -lib {kit}\nread_liberty -lib {OURS}\nread_verilog {netlist}\n"
                      f"write_json {folder / 'read_back.json'}\n")
    result = subprocess.run(["yosys", "-q", "-s", str(script)], stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"yosys cannot read {netlist}: {result.stdout[-1000:]}{result.stderr[-1000:]}"
    cells = json.loads((folder / "read_back.json").read_text())["modules"][TOP]["cells"]
    return [cell["type"] for cell in cells.values()]


def flow_synthesis(config, work):
    """Run the flow's Yosys step; return its exit status, output and the mapped cell types."""
    netlist = work / "results" / "ihp-sg13g2" / TOP / "base" / "1_2_yosys.v"
    print(f"running the flow's Yosys step on {config.name}")
    code, output = flow_make(config, work, str(netlist))
    types = netlist_types(netlist, work) if code == 0 else []
    print(f"  make exited {code}, cells {sorted(set(types))}")
    return code, output, types


def test_flow_synthesis_keeps_the_row_cell(tmp_path):
    code, output, types = flow_synthesis(CASES / "user_config.mk", tmp_path)
    assert code == 0, output[-2000:]
    assert types.count("C2_X1") == 1
    assert "CKMUX2_X1" not in types
    assert not [kind for kind in types if kind.startswith("$")]


def test_flow_synthesis_with_additional_libs_fails(tmp_path):
    code, output, _ = flow_synthesis(CASES / "libs_config.mk", tmp_path)
    assert code != 0 and "is not part of the design" in output


# README lines

def readme_block(language):
    """The README's fenced block of a language in "Using the cells in your design"."""
    text = README.read_text()
    assert "\n## Using the cells in your design\n" in text, "README has no section on using the cells"
    section = text.split("\n## Using the cells in your design\n", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(rf"^```{language}\n(.*?)^```$", section, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1, f"README has {len(blocks)} {language} blocks in the section"
    return blocks[0]


def readme_script(language, ours=OURS):
    """The README's lines with the folders of this machine, our Liberty as given, and the case design."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    text = readme_block(language).replace("/path/to/glint-celem/lib/glint_celem_tt.lib", str(ours))
    text = text.replace("/path/to/glint-celem", str(ROOT)).replace("my_design", TOP)
    if language == "yosys":
        text = text.replace("$PDK_ROOT", pdk_root)
    return text


def unmarked_liberty(folder):
    """A copy of our Liberty without its dont_use marks."""
    body = OURS.read_text()
    assert "dont_use : true;" in body, "our typical Liberty marks no cell dont_use"
    copy = folder / "unmarked.lib"
    copy.write_text(body.replace("dont_use : true;", ""))
    return copy


def run_yosys(folder, script):
    """Run the script on the case design; return Yosys's exit status, log and the top's cell types."""
    assert shutil.which("yosys"), "yosys not found on PATH"
    shutil.copy(DESIGN, folder / DESIGN.name)
    (folder / "map.ys").write_text(script + "write_json netlist.json\n")
    log = folder / "yosys.log"

    # Run with a short TMPDIR, because abc hangs with a long one where TERM is unset or dumb
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", "map.ys"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT, env=dict(os.environ, TMPDIR="/tmp"))
    types = []
    if result.returncode == 0:
        types = [cell["type"] for cell in
                 json.loads((folder / "netlist.json").read_text())["modules"][TOP]["cells"].values()]
    print(f"  yosys exited {result.returncode}, cells {sorted(types)}")
    return result.returncode, (log.read_text() if log.is_file() else "") + result.stderr, types


def avoid_kit_muxes(script):
    """Keep the kit's multiplexers out of abc, so that only the dont-use setting keeps CKMUX2_X1 out."""
    avoided = "".join(f" -dont_use {name}" for name in KIT_MUXES)
    return re.sub(r"^(abc .*)$", rf"\1{avoided}", script, count=1, flags=re.MULTILINE)


def test_readme_yosys_lines_map_a_design(tmp_path):
    print("running the README's Yosys lines")
    code, log, types = run_yosys(tmp_path, readme_script("yosys"))
    assert code == 0, log[-2000:]
    assert types.count("C2_X1") == 1
    assert "CKMUX2_X1" not in types
    assert not [kind for kind in types if kind.startswith("$")]
    assert (tmp_path / f"{TOP}_mapped.v").is_file()


def test_readme_yosys_lines_keep_an_unmarked_clock_multiplexer_out(tmp_path):
    print("running the README's Yosys lines with an unmarked Liberty and no kit multiplexers")
    script = avoid_kit_muxes(readme_script("yosys", unmarked_liberty(tmp_path)))
    code, log, types = run_yosys(tmp_path, script)
    assert code == 0, log[-2000:]
    assert "CKMUX2_X1" not in types


@pytest.mark.xfail(strict=True, reason="listed miss: CKMUX2_X1 is sequential, with a statetable, and ABC maps no combinational logic onto it, so "
                   "the copy without dont_use does not take it either; the mark stays for tools that read statetables")
def test_yosys_without_dont_use_takes_the_clock_multiplexer(tmp_path):
    print("the same without -dont_use CKMUX2_X1")
    script = avoid_kit_muxes(readme_script("yosys", unmarked_liberty(tmp_path)))
    assert script.count(" -dont_use CKMUX2_X1") == 2
    code, log, types = run_yosys(tmp_path, script.replace(" -dont_use CKMUX2_X1", ""))
    assert code == 0, log[-2000:]
    assert "CKMUX2_X1" in types


def test_yosys_without_our_liberty_fails(tmp_path):
    print("the README's Yosys lines without read_liberty -lib")
    script = readme_script("yosys")
    lines = [line for line in script.splitlines(keepends=True) if not line.startswith("read_liberty -lib")]
    assert len(lines) == len(script.splitlines()) - 1
    code, log, _ = run_yosys(tmp_path, "".join(lines))
    assert code != 0 and "is not part of the design" in log


def run_openroad(folder, script):
    """Run the Yosys lines, then the OpenROAD lines and a report; return each row cell's dont-use flag and master."""
    assert shutil.which("openroad"), "openroad not found on PATH"
    code, log, _ = run_yosys(folder, readme_script("yosys"))
    assert code == 0, log[-2000:]
    report = "\n".join([
        "foreach cell {" + " ".join(sorted(CELLS)) + "} {",
        '  set master [[ord::get_db] findMaster $cell]',
        '  puts "MASTER $cell [expr { $master ne {NULL} && $master ne {} }]"',
        "}",
        "puts DONT_USE_BEGIN",
        "report_dont_use",
        "puts DONT_USE_END",
    ])
    (folder / "load.tcl").write_text(script + report + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", "load.tcl"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    print(f"  openroad exited {result.returncode}")
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    lines = result.stdout.splitlines()
    masters = {}
    for line in lines:
        if line.startswith("MASTER "):
            _, cell, found = line.split()
            masters[cell] = found == "1"
    assert sorted(masters) == sorted(CELLS), result.stdout[-2000:]
    assert "DONT_USE_BEGIN" in lines and "DONT_USE_END" in lines, result.stdout[-2000:]
    reported = lines[lines.index("DONT_USE_BEGIN") + 1:lines.index("DONT_USE_END")]
    assert reported and reported[0] == "Don't Use Cells:", f"report_dont_use printed {reported[:3]}"
    avoided = {line.strip() for line in reported[1:]}
    flags = {cell: (cell in avoided, found) for cell, found in masters.items()}
    print(f"  {flags}")
    return flags


def test_readme_openroad_lines_load_every_cell(tmp_path):
    print("running the README's OpenROAD lines")
    flags = run_openroad(tmp_path, readme_script("tcl"))
    _, dont_use = library_lists()
    assert all(found for _, found in flags.values())
    assert sorted(cell for cell, (marked, _) in flags.items() if marked) == dont_use


def test_readme_openroad_lines_mark_an_unmarked_clock_multiplexer(tmp_path):
    print("running the README's OpenROAD lines with an unmarked Liberty")
    flags = run_openroad(tmp_path, readme_script("tcl", unmarked_liberty(tmp_path)))
    assert flags["CKMUX2_X1"][0]


def test_openroad_without_set_dont_use_leaves_it_unmarked(tmp_path):
    print("the same without set_dont_use")
    script = readme_script("tcl", unmarked_liberty(tmp_path))
    assert "set_dont_use CKMUX2_X1\n" in script
    flags = run_openroad(tmp_path, script.replace("set_dont_use CKMUX2_X1\n", ""))
    assert not flags["CKMUX2_X1"][0]
