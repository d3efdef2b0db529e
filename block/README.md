# Routed block

The routed block shows that every row cell of glint-celem places, routes and passes the kit's DRC and LVS among the kit's own cells. It is a small structural netlist, `glint_block`, which the OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`) takes through placement, routing and GDS on the ihp-sg13g2 platform.

## Design

The flow's Metal2 tracks lie at x = 0.42 k um and the sites step by 0.48 um. As a cell moves along its row, each pin therefore meets seven different offsets from the Metal2 tracks before the pattern repeats after 3.36 um, which is seven sites. The block holds seven copies of each row cell, one at each of these offsets, so that the router has to find access to every pin at every offset.

Each input of a copy has its own kit driver and each output a kit load, and every driver and load reaches a port. The drivers are inverters, because the flow's timing-driven placement removes buffers that it finds needless and would take a buffer driver out of the netlist. The block holds C2_X1, C2R_X1, C2R_X2, C3_X1, CKG_X1 and CKMUX2_X1, seven copies each, and 105 kit cells around them. The flow adds a buffer at each of the 98 ports.

| instance | cell | connection |
|---|---|---|
| `drive_a_k`, `drive_rn_k`, `drive_gate_k`, `drive_s_k` | sg13g2_inv_1 | ports `a[k]`, `rn[k]`, `gate[k]`, `s[k]` to the row cells |
| `drive_b_k`, `drive_clk_k` | sg13g2_inv_2 | ports `b[k]`, `clk[k]` to the row cells |
| `drive_join_a_k`, `drive_join_c_k` | sg13g2_inv_1 | ports `join_a[k]`, `join_c[k]` to `c3_k` |
| `drive_join_b_k` | sg13g2_inv_2 | port `join_b[k]` to `c3_k` |
| `c2_k` | C2_X1 | A from `drive_a_k`, B from `drive_b_k` |
| `c2r_k` | C2R_X1 | A from `drive_a_k`, B from the B driver three copies on, RN from `drive_rn_k` |
| `c2r2_k` | C2R_X2 | A from `drive_b_k`, B from the A driver two copies on, RN from the next copy's RN driver |
| `c3_k` | C3_X1 | A, B and C from `drive_join_a_k`, `drive_join_b_k` and `drive_join_c_k` |
| `ckg_k` | CKG_X1 | CLK from `drive_clk_k`, GATE from `drive_gate_k` |
| `ckmux2_k` | CKMUX2_X1 | A0 from `drive_clk_k`, A1 from the next copy's clock driver, S from `drive_s_k` |
| `load_k` | sg13g2_nand2_1 | Y of `c2_k` and of the next copy to port `y[k]` |
| `load_r_k` | sg13g2_nor2_1 | Y of `c2r_k` and of `c2_k` to port `z[k]` |
| `load_q_k` | sg13g2_nand2_1 | Y of `c2r2_k` and of `c2r_k` to port `u[k]` |
| `load_g_k` | sg13g2_inv_1 | GCLK of `ckg_k` to port `w[k]` |
| `load_m_k` | sg13g2_inv_1 | X of `ckmux2_k` to port `v[k]` |
| `load_meet_k` | sg13g2_inv_1 | Y of `c3_k` to port `joined[k]` |

| port | direction | width |
|---|---|---|
| `a`, `b`, `rn`, `clk`, `gate`, `s`, `join_a`, `join_b`, `join_c` | input | 7 each |
| `y`, `z`, `u`, `w`, `v`, `joined` | output | 7 each |

The block has no clock. The flow still needs constraints, so `constraint.sdc` defines a virtual clock of 10 ns and budgets 2 ns at each port.

## Running the flow

You build the block from the project's root.

```
make block
```

The target first runs `make gds`, then the whole flow from scratch, and then checks the result. It needs `FLOW_HOME`, the committed `lef/` and `lib/` views and `build/gds/`. It uses every core of the machine unless you give `BLOCK_CORES=N`, and a fixed router seed. On 8 cores the flow took between 76 s and 94 s with C2_X1 alone, and 91 s with four row cells. On 2 cores it took 84 s with four row cells, and 359 s with the six of today while other runs shared the machine. The checks take a few seconds more. The flow keeps its work in `build/block/work` and runs with a home folder of its own in `build/block/home`, so it needs nothing from your home folder and writes nothing into the flow's installation.

| file | contents |
|---|---|
| `build/block/6_final.odb` | the routed database |
| `build/block/6_final.gds` | the final layout, with the kit's cells and ours merged in |
| `build/block/offsets.tsv` | each copy's row, site index, x and offset from the Metal2 tracks in the routed database |
| `build/block/summary.md` | die and core size and cell counts |
| `build/block/flow.log` | the flow's whole output |

The two final files are copied out of the flow's results only when every check passes.

## Checks

`check_block.py` holds the rules of the block that sign-off does not judge. The placement hook calls it after the floorplan and `make block` calls it on the routed database, and any failure stops the build. The final layout, its cell counts and its routing are left to sign-off, as the end of the results describes.

| check | when | rule |
|---|---|---|
| floorplan | after the floorplan | the core is at least 100 um on each side, and each die margin is at least the platform's CORE_MARGIN |
| offsets | after the floorplan, and on the routed database | each row cell has seven copies on whole sites, one at each site index modulo 7 and each at a different Metal2 track offset |
| core | on the routed database | the core is still at least 100 um on each side |

An input that the checks cannot read, such as a missing file, a garbled table or a copy outside every row, fails as well.

## Results

These figures come from `make -o install -o gds block BLOCK_CORES=2` with the six row cells of commit ec3f024, read from `build/block/summary.md` and `build/block/offsets.tsv`.

| figure | value |
|---|---|
| die | 136.32 um by 139.86 um |
| core | 100.80 um by 102.06 um, 210 sites by 27 rows |
| cells without fill | 252 |
| fill cells | 712 |

| cell | rows | site columns | offsets from the Metal2 tracks (um) |
|---|---|---|---|
| C2_X1 | 2 to 20 in steps of 3 | 7 to 55 in steps of 8 | 0.12, 0.18, 0.24, 0.30, 0.36, 0.00, 0.06 |
| C2R_X1 | 3 to 21 in steps of 3 | 7 to 55 in steps of 8 | 0.12, 0.18, 0.24, 0.30, 0.36, 0.00, 0.06 |
| C2R_X2 | 4 to 22 in steps of 3 | 7 to 55 in steps of 8 | 0.12, 0.18, 0.24, 0.30, 0.36, 0.00, 0.06 |
| C3_X1 | 2 to 20 in steps of 3 | 71 to 119 in steps of 8 | 0.18, 0.24, 0.30, 0.36, 0.00, 0.06, 0.12 |
| CKG_X1 | 3 to 21 in steps of 3 | 73 to 121 in steps of 8 | 0.30, 0.36, 0.00, 0.06, 0.12, 0.18, 0.24 |
| CKMUX2_X1 | 4 to 22 in steps of 3 | 74 to 122 in steps of 8 | 0.36, 0.00, 0.06, 0.12, 0.18, 0.24, 0.30 |

Sign-off judges the routed block with the kit's DRC and LVS through the `[routed]` table of `signoff/glint_celem.toml`.

```
signoff run signoff/glint_celem.toml --only routed
```

## Floorplan and placement

`place_cells.tcl` runs after the floorplan. The c-th row cell takes lane c mod 3, and copy j of it goes on row 2 + 3j + lane, in the row's orientation, with the status FIRM, so that the placers leave it there. Along the row the copies step by 8 sites, one more than the seven sites of the track pattern, which sends each copy to the next track offset. The cells of one lane follow one another along its rows. Each starts 8 sites past the last copy of the cell before it, so kit cells find room between them and each copy gets kit cells as neighbours. The script stops the flow when a copy would reach past the end of its row.

The core corners sit on whole sites and rows, because the flow snaps a core that does not and would leave it under 100 um. Each margin between die and core is the platform's CORE_MARGIN of 17.5 um rounded up to that grid. A narrower margin brings the ports too close to the power ring.

The ports lie on the top and bottom edges only. On the left and right edges the Metal1 rails reach the power ring through via stacks that cross Metal3, and a Metal3 port beside one of them gave a spacing violation that detailed routing cleared only after 27 iterations.

Fill uses the kit's sg13g2_fill cells only. The platform's default list also holds sg13g2_decap_4 and sg13g2_decap_8, which break rule M1.b.

## Synthesis

The netlist is already mapped, so `config.mk` hands it to the flow through `SYNTH_NETLIST_FILES`. Yosys then copies it unchanged, and nothing of ours reaches ABC. `config.mk` takes our LEF, Liberty, GDS and dont-use list from `flow/glint_celem.mk`, the same line that a user's design includes. The top README describes that line in its section "Using the cells in your design". The block places every cell that the fragment lists.

## Adding a row cell

When a new row cell is drawn, you make three changes.

1. Add its name to `GLINT_CELEM_CELLS` in `flow/glint_celem.mk`, and to `GLINT_CELEM_DONT_USE` as well if synthesis must not pick it. Its LEF and GDS are then taken from `lef/` and `build/gds/`, and its Liberty must be in `lib/glint_celem_tt.lib`.
2. Add seven copies to `glint_block.v`, each with a kit driver on every input and a kit load on every output that reaches a port. Use inverters or gates as drivers, never buffers.
3. Run `make block` and update the results above from `build/block/summary.md` and `build/block/offsets.tsv`.

The placement hook places the copies of each cell in the list by itself, and the checks count them.

The platform's power grid lands a Via1 to Via4 stack on the rails wherever a TopMetal1 strap crosses them, whatever cell lies below. A row cell therefore keeps its Metal2 and higher metal at least 0.355 um from each rail's centre line. `make gds` stops on a cell that does not and names the shape.

## Files

| file | contents |
|---|---|
| `glint_block.v` | the structural netlist |
| `config.mk` | the flow's configuration, which includes `flow/glint_celem.mk` |
| `constraint.sdc` | the virtual clock and port budgets |
| `place_cells.tcl` | the placement hook |
| `check_block.py` | the checks of the floorplan and the routed database |
| `block.mk` | the `block` target, included from the top Makefile |
