# C2_X1 against the kit-gate C-element

This page is written by `python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md`. Do not edit it by hand. Change the script or the Liberty files and run the command again.

## The two circuits

C2_X1 is the library's Muller C-element. Its output Y rises when A and B are both high, falls when both are low, and holds while they differ.

You can build the same function from three of the kit's cells, with the output fed back into the second gate. This page calls that circuit the kit loop.

| instance | kit cell | connections | function |
|---|---|---|---|
| nand_a | sg13g2_nand2_1 | A = A, B = B, Y = n1 | n1 = !(A & B) |
| o21ai | sg13g2_o21ai_1 | A1 = A, A2 = B, B1 = Y, Y = n2 | n2 = !((A | B) & Y) |
| nand_y | sg13g2_nand2_1 | A = n1, B = n2, Y = Y | Y = !(n1 & n2) |

## Operating point

Every delay and energy is taken with A switching through an input slew of 0.0966 ns (20% to 80%) and a load of 0.0234 pF on Y, while B already sits at the level that lets Y switch. This is one point of the characterisation grid, and the Verilog models take their specify delays from the same point.

## Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C. A ratio under 1 means that C2_X1 is smaller, faster or more frugal than the kit loop.

| figure | C2_X1 | kit loop | C2_X1 / kit loop |
|---|---|---|---|
| area (um2) | 14.5152 | 23.5872 | 0.62 |
| A to Y rise delay (ns) | 0.1968 | 0.1705 | 1.15 |
| A to Y fall delay (ns) | 0.2099 | 0.2855 | 0.74 |
| energy per output transition (fJ) | 9.98 | 15.96 | 0.63 |
| leakage (pW) | 156.4 | 240.5 | 0.65 |

## Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C. A ratio under 1 means that C2_X1 is smaller, faster or more frugal than the kit loop.

| figure | C2_X1 | kit loop | C2_X1 / kit loop |
|---|---|---|---|
| area (um2) | 14.5152 | 23.5872 | 0.62 |
| A to Y rise delay (ns) | 0.2965 | 0.2503 | 1.18 |
| A to Y fall delay (ns) | 0.3174 | 0.4398 | 0.72 |
| energy per output transition (fJ) | 8.12 | 12.73 | 0.64 |
| leakage (pW) | 659.9 | 1307.7 | 0.50 |

## Where each figure comes from

C2_X1's figures are read from our Liberty files (`lib/glint_celem_tt.lib`, `lib/glint_celem_ss.lib`). The kit loop's area is read from the kit's Liberty files (`sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib`). The kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs of the bench `glint_celem.benches.kit_loop`, which instantiates the three cells from the kit's `sg13g2_stdcell.spice`.

| figure | C2_X1 | kit loop |
|---|---|---|
| area | `area` of C2_X1 | sum of the `area` of nand2_1, o21ai_1 and nand2_1 |
| A to Y delay | `cell_rise` and `cell_fall` of the arc from A at the operating point | ngspice transient, 50% of A to 50% of Y |
| energy per output transition | mean of `rise_power` and `fall_power` of the arc from A at the operating point | ngspice transient, the mean of the two edges' supply energy after the load's CV² is taken off the rising edge |
| leakage | `cell_leakage_power`, the mean over the six held states | ngspice operating point, the mean over the same six held states |

The energy is the cell's own share. The energy that the supply spends on the load, CV² for each rise of Y, comes on top for both circuits alike.

The bench drives A with a straight ramp of the named slew over 20% to 80%, so the ramp runs from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A with B high, and the fall of Y on the falling edge of A with B low. It integrates the current of the VDD source from each edge of A to the next edge of the sequence. Each run uses the corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.

The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on the netlist extracted from the layout. The nand2_1 check below shows the schematic 5% to 8% faster than the kit's own tables, so expect the kit loop's delays to be optimistic by a similar share.

## Checks of the bench

Sign-off does not simulate the kit loop again, so each kind of measurement is compared once with a second simulation or a hand calculation. The page is only written when every check is within its limit.

| corner | measurement | bench | reference | reference from | difference | limit |
|---|---|---|---|---|---|---|
| tt | nand2_1 A to Y rise delay | 0.1187 ns | 0.1295 ns | cell_rise in sg13g2_stdcell_typ_1p20V_25C.lib | -8.36% | 10% |
| tt | nand2_1 A to Y fall delay | 0.1522 ns | 0.1656 ns | cell_fall in sg13g2_stdcell_typ_1p20V_25C.lib | -8.08% | 10% |
| tt | supply energy charging 23.4 fF | 33.750 fJ | 33.696 fJ | CV² | +0.16% | 1% |
| tt | supply energy discharging 23.4 fF, over CV² | 0.000 fJ | 0.000 fJ | none drawn | +0.00% | 1% |
| tt | leakage current of 1 Mohm | 1.2000 uA | 1.2000 uA | V/R | +0.00% | 1% |
| ss | nand2_1 A to Y rise delay | 0.1645 ns | 0.1753 ns | cell_rise in sg13g2_stdcell_slow_1p08V_125C.lib | -6.12% | 10% |
| ss | nand2_1 A to Y fall delay | 0.2287 ns | 0.2409 ns | cell_fall in sg13g2_stdcell_slow_1p08V_125C.lib | -5.08% | 10% |
| ss | supply energy charging 23.4 fF | 27.337 fJ | 27.294 fJ | CV² | +0.16% | 1% |
| ss | supply energy discharging 23.4 fF, over CV² | 0.000 fJ | 0.000 fJ | none drawn | +0.00% | 1% |
| ss | leakage current of 1 Mohm | 1.0800 uA | 1.0800 uA | V/R | +0.00% | 1% |

The nand2_1 run is the delay measurement on one lone kit cell at the same slew and load. Each of its delays is at least 18% away from the other edge's table entry, more than the limit, so a swapped edge would show. The capacitor run replaces the subject with a bare load that a smooth conductance charges from VDD while A is high, and the resistor run puts a resistor across the supply in the leakage bench.

## Running it again

You need ngspice and the kit under `$PDK_ROOT/ihp-sg13g2`. The command reads the corners from `signoff/glint_celem.limits.toml` and keeps every deck and log under `build/kit_comparison/CORNER/RUN/`.

```
python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md
```
