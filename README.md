# glint-celem

glint-celem is a Python package of KLayout PCells that draws the state-holding, clocking and dual-rail cells of a quasi-delay-insensitive (QDI) pipeline for the IHP SG13G2 process. Every cell is a row cell on the kit's CoreSite that abuts the kit's sg13g2_stdcell cells and routes with them. The package also writes each cell's LEF abstract, Liberty timing at the typical and slow corners, Verilog model and hand-written schematic, and, as the library grows, its datasheet.

## Cells

| cell | function | state |
|---|---|---|
| C2_X1 | Muller C-element, Y = AB + Y(A+B) | drawn, clean in DRC, LVS, abutment and LEF checks, characterised at tt and ss, routed in the block |
| C2R_X1 | C2_X1 with active-low reset RN, see `doc/cells/C2R_X1.md` | the same |
| C2R_X2 | C2R_X1 with a double-strength output inverter, see `doc/cells/C2R_X2.md` | the same |
| C3_X1 | three-input Muller C-element, Y = ABC + Y(A+B+C), see `doc/cells/C3_X1.md` | the same |
| CKG_X1 | latch-based clock gate, GCLK = CLK & latched GATE, see `doc/cells/CKG_X1.md` | the same |
| CKMUX2_X1 | glitch-free clock multiplexer, X follows A0 while S is low and A1 while S is high, handed over on the clocks' falling edges, see `doc/cells/CKMUX2_X1.md` | the same |

The cells still to come, and every figure that is not met yet, are listed in `signoff/pending`.

C2_X1 is 8 sites wide (3.84 um, 14.515 um2), 0.62 of the kit-gate C-element built from nand2_1, o21ai_1 and nand2_1 (23.59 um2). Its majority stage is sized for the rising edge of Y, which waits for the internal node X to fall through two NMOS in series. The majority NMOS are as wide as the row below the channel tracks allows, and the output inverter has the kit's X1 sizes. `cdl/C2_X1.cdl` gives each size with its reason, and `doc/kit_comparison.md` the delays against the kit loop. Its inputs A and B are horizontal Metal1 pins 1.28 um and 2.185 um long, so the router reaches them from many Metal2 tracks. The cell joins X of its two networks with one vertical Metal2 strap, which its LEF lists as an obstruction, because the channel between the networks holds no further Metal1 track.

The Liberty files give each arc a default timing group and, where side states differ, groups with `when` conditions, as the kit does. Every input pin has its own energy in the states that keep the output still, CKG_X1's CLK has a minimum pulse width, and CKMUX2_X1 is marked `dont_use` so that synthesis leaves it to clock paths. `doc/characterisation.md` says how each figure is taken.

`doc/kit_comparison.md`, written by `make kit-comparison`, compares each cell with its nearest kit cell for area, delay, whole-cell energy and leakage at both corners: C2_X1, C2R_X1, C2R_X2 and C3_X1 each with a loop of kit gates, which an ngspice run of the kit's cells measures, CKG_X1 with sg13g2_lgcp_1 and CKMUX2_X1 with sg13g2_mux2_1, both read from the kit's Liberty.

The package also registers the KLayout PCell library `glint_celem`. It holds every row cell, so that you can place C2_X1 from KLayout's library browser, and three primitives, `stack`, `dualrail_tree` and `keeper`. Call `glint_celem.library.register()` in KLayout's Python to use them. Each primitive draws its own tap by default, so that it is clean in the kit's DRC when you place it alone. In a script, place them with `glint_celem.library.create_cell(layout, name, parameters)`, which refuses an unknown parameter or a value out of range and names the parameter and the range it takes. The library browser and `Layout.create_cell` draw the clamped value instead, so a width of 3 um comes out at 2 um and a value that is not a number at its default. `Layout.create_cell` also ignores a parameter name it does not know.

## What you need

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout with its Python module, Magic, ngspice, `make` and Python 3.10 or newer. You also need the sign-off command `signoff`, which judges what the project builds. Only a last line of `SIGNOFF PASS` from `signoff run` means that the library is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list, and nothing in that state is released.

## Building and testing

These two commands do all the set-up on a fresh machine. Both install the Python packages they need.

| command | what it does |
|---|---|
| `make` | builds every view from source and runs `signoff run signoff/glint_celem.toml` |
| `make test` | runs the tests |

You can also build single views.

| command | output |
|---|---|
| `make gds` | `build/gds/CELL.gds` |
| `make lef` | `build/lef/CELL.lef`, which must equal the committed `lef/CELL.lef` |
| `make extract` | `build/extracted/CELL.spice`, the netlist with parasitics from `signoff extract` |
| `make lib` | `build/lib/glint_celem_tt.lib` and `glint_celem_ss.lib`, characterised with ngspice on the extracted netlists as `doc/characterisation.md` describes |
| `make verilog` | `build/verilog/CELL.v`, with specify delays from the typical Liberty |
| `make block` | `build/block/6_final.odb` and `.gds`, the routed block described in `block/README.md` |
| `make kit-comparison` | `doc/kit_comparison.md` |
| `make kit-study` | `doc/kit_study.rst`, the row template of `glint_celem/cells/row.py` checked against the kit |
| `make glitch` | the glitch figures of CKMUX2_X1 and the kit's sg13g2_mux2_1 when S switches under steady clocks |
| `make clock-switch` | the narrowest pulse and the largest runt at X of CKMUX2_X1 and the kit's sg13g2_mux2_1 when S switches between two running clocks, once X follows the selected clock at the end of each window. Sign-off runs the same bench on CKMUX2_X1 alone as its `clock_switch` bench |
| `make pcell-sweep` | the 80-point primitive sweep in `build/pcell_sweep`, one run of the kit's DRC deck, ending with `first_pass_clean_pct` |

The characteriser and the benches run as many ngspice processes at once as the machine has cores. Give `JOBS=N` to `make`, or `-j N` to the commands, to run fewer.

GDS files are built and never committed. The committed views in `lef/`, `lib/` and `verilog/` are compared with the rebuilt ones at sign-off. After a change to a cell, run `python3 -m glint_celem.characterise` to refresh `lib/`, then copy the rebuilt LEF and Verilog views into place.

## Using the cells in your design

Your design takes the row cells through their LEF, the typical Liberty and the GDS. The GDS is not committed, so run `make gds` in the glint-celem folder first. Your flow reads it from `build/gds/`.

### OpenROAD-flow-scripts

Add one line to your design's `config.mk`.

```
include /path/to/glint-celem/flow/glint_celem.mk
```

The fragment finds the glint-celem folder from its own path and appends to four of the flow's variables.

| variable | what the fragment adds |
|---|---|
| `ADDITIONAL_LEFS` | `lef/CELL.lef` of every row cell |
| `ADDITIONAL_GDS` | `build/gds/CELL.gds` of every row cell |
| `ADDITIONAL_TYP_LIBS` | `lib/glint_celem_tt.lib` |
| `DONT_USE_CELLS` | the cells that synthesis must not pick, CKMUX2_X1 today |

Entries of your own stay when you set them before the include line, or with `+=` after it. The platform adds its own dont-use cells to `DONT_USE_CELLS` after it reads your configuration, so both lists apply. The ihp-sg13g2 platform reads extra Liberty files from `ADDITIONAL_TYP_LIBS` only. If you give our Liberty in `ADDITIONAL_LIBS` instead, Yosys stops with ``Module `\C2_X1' ... is not part of the design``. The flow reads the typical corner only. The routed block in `block/` takes the cells through the same line.

### Yosys and OpenROAD scripts

In a Yosys script of your own, read our Liberty with `-lib` before your design, so that the row cells in your netlist resolve as black boxes. Then pass both Liberty files to `dfflibmap` and `abc`, and name every dont-use cell with `-dont_use` on both commands. Yosys also honours the `dont_use : true` mark in our Liberty, and `-dont_use` keeps the cell out whatever Liberty file you give. Yosys scripts do not expand environment variables, so write out `$PDK_ROOT` and `/path/to/glint-celem` in full.

```yosys
read_liberty -lib /path/to/glint-celem/lib/glint_celem_tt.lib
read_verilog my_design.v
synth -top my_design
dfflibmap -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib -liberty /path/to/glint-celem/lib/glint_celem_tt.lib -dont_use CKMUX2_X1
abc -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib -liberty /path/to/glint-celem/lib/glint_celem_tt.lib -dont_use CKMUX2_X1
opt_clean
write_verilog -noattr my_design_mapped.v
```

In OpenROAD, read the LEF of every row cell after the kit's LEF, and our Liberty beside the kit's. `set_dont_use` needs a linked design, so call it after `link_design`.

```tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob /path/to/glint-celem/lef/*.lef]] {
  read_lef $lef
}
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty /path/to/glint-celem/lib/glint_celem_tt.lib
read_verilog my_design_mapped.v
link_design my_design
set_dont_use CKMUX2_X1
```

`tests/test_flow.py` runs both scripts as written here on a small design.

## Repository

| path | contents |
|---|---|
| `glint_celem/` | the package: technology access, primitives, cells, views, benches and the kit study |
| `cdl/` | hand-written schematics, one per cell |
| `lef/`, `lib/`, `verilog/` | committed views |
| `block/` | the routed block that places every row cell at seven site offsets |
| `flow/` | `glint_celem.mk`, the Makefile fragment that adds the cells to an OpenROAD-flow-scripts design |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest suite; `tests/cases/` holds inputs written here |
| `doc/` | kit study, kit comparison, characterisation, cell guides and design review |

## Adding a cell

Each module in `glint_celem/cells/` is the one description of its cell. It draws the layout and gives the pins, the statetable or function, the arcs with their side states, the input energy and leakage states, the kit counterpart and whether synthesis may pick the cell. The characteriser, the Liberty and Verilog writers and the kit comparison read everything from it, and the Verilog model's user-defined primitive is written from the statetable or function.

A new cell touches these files. Where a list repeats the module's facts, a test fails until the list agrees.

| file | what you add | test that holds it to the module |
|---|---|---|
| `glint_celem/cells/NAME.py` | layout and description | |
| `glint_celem/cells/__init__.py` | the module in `CELLS` | |
| `cdl/NAME.cdl` | the schematic | sign-off's LVS |
| `signoff/glint_celem.toml` | the cell in `[library] cells` | `tests/test_cell_modules.py` |
| `flow/glint_celem.mk` | the cell, and a dont-use cell in its own list | `tests/test_flow.py` |
| `block/glint_block.v` | seven instances at seven site offsets | the block's offset check |
| `README.md` | a row in the cell table | `tests/test_cell_modules.py` |
| `doc/cells/NAME.md` | the cell's guide | |

Then build the views, copy `lef/`, `lib/` and `verilog/` into place as described above, and remove the cell's row from `signoff/pending`.
