# Our cells against the kit's

This page is written by `python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md`. Do not edit it by hand. Change the script or the Liberty files and run the command again.

Each of our cells below does a job that you could also do with the kit's own cells. The page sets each beside its kit counterpart at every corner, so that you can see what our cell costs or saves in area, delay, energy and leakage.

| our cell | function | kit counterpart | kit figures from |
|---|---|---|---|
| C2_X1 | Muller C-element | the kit loop, sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 with the output fed back | the kit's Liberty for the area, an ngspice bench for the rest |
| C2R_X1 | Muller C-element with active-low reset | the kit loop, sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1 and sg13g2_inv_1 with the output fed back | the kit's Liberty for the area, an ngspice bench for the rest |
| C2R_X2 | Muller C-element with active-low reset | the kit loop, sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1 and sg13g2_inv_1 with the output fed back | the kit's Liberty for the area, an ngspice bench for the rest |
| C3_X1 | three-input Muller C-element | the kit loop, sg13g2_nand3_1, sg13g2_or3_1, sg13g2_nand2_1 and sg13g2_nand2_1 with the output fed back | the kit's Liberty for the area, an ngspice bench for the rest |
| CKG_X1 | latch-based clock gate, GCLK = CLK & latched GATE | sg13g2_lgcp_1 | the kit's Liberty |
| CKMUX2_X1 | glitch-free clock multiplexer, X = the clock that S chose, switched while both are low | sg13g2_mux2_1 | the kit's Liberty |

## Operating point

Every delay and energy is taken with the input switching through a slew of 0.0966 ns (20% to 80%) and a load of 0.0234 pF on the output. This is one point of the characterisation grid, and the Verilog models take their specify delays from the same point.

Each setup and hold is taken at a constrained and a related slew of 0.0186 ns, the point of the 4 by 4 constraint grid nearest to 0.0966 ns, where the Verilog models take their limits too. A negative difference there means that our cell asks for less margin than the kit's.

A ratio under 1 means that our cell is smaller, faster or more frugal than the kit's.

## Energy

Each energy that the page reads from Liberty is that of the whole cell, as a power tool that honours `when` adds it up. An input edge costs the output's `rise_power` or `fall_power` entry from that pin when the output follows, plus the pin's own entry for its edge, each from the internal_power group that applies in the state just before the edge. A group with `when` applies where its condition holds, and a group without `when` only where no conditional group of the same pin and related pin holds. A pin where no group applies adds nothing.

The energy per output transition is the mean over the output's rise and fall, and the energy per cycle is the sum over the input's rise and fall. Neither includes the CV² that the supply spends on the output's load, which comes on top for both sides alike. The kit puts part of some cells' energy in groups of their input pins, while our characteriser puts the whole supply energy of an edge that switches the output in the output's group.

An arc with one edge only, such as a reset that only pulls the output low, gives the energy of that one edge.

Both sides of a comparison are taken in the same states, which this table gives.

| cells | figure | input edge | output | levels before the edge |
|---|---|---|---|---|
| C2_X1 and the kit loop | A to Y | A rises | Y rises | A=0, B=1, Y=0 |
| C2_X1 and the kit loop | A to Y | A falls | Y falls | A=1, B=0, Y=1 |
| C2R_X1 and the kit loop | A to Y | A rises | Y rises | A=0, B=1, RN=1, Y=0 |
| C2R_X1 and the kit loop | A to Y | A falls | Y falls | A=1, B=0, RN=1, Y=1 |
| C2R_X1 and the kit loop | RN to Y | RN falls | Y falls | A=1, B=1, RN=1, Y=1 |
| C2R_X2 and the kit loop | A to Y | A rises | Y rises | A=0, B=1, RN=1, Y=0 |
| C2R_X2 and the kit loop | A to Y | A falls | Y falls | A=1, B=0, RN=1, Y=1 |
| C2R_X2 and the kit loop | RN to Y | RN falls | Y falls | A=1, B=1, RN=1, Y=1 |
| C3_X1 and the kit loop | A to Y | A rises | Y rises | A=0, B=1, C=1, Y=0 |
| C3_X1 and the kit loop | A to Y | A falls | Y falls | A=1, B=0, C=0, Y=1 |
| CKG_X1 and sg13g2_lgcp_1 | CLK to GCLK | CLK rises | GCLK rises | CLK=0, GATE=1, GCLK=0 |
| CKG_X1 and sg13g2_lgcp_1 | CLK to GCLK | CLK falls | GCLK falls | CLK=1, GATE=1, GCLK=1 |
| CKG_X1 and sg13g2_lgcp_1 | CLK cycle with GATE high | CLK rises | GCLK rises | CLK=0, GATE=1, GCLK=0 |
| CKG_X1 and sg13g2_lgcp_1 | CLK cycle with GATE high | CLK falls | GCLK falls | CLK=1, GATE=1, GCLK=1 |
| CKG_X1 and sg13g2_lgcp_1 | CLK cycle with GATE low | CLK rises | GCLK holds | CLK=0, GATE=0, GCLK=0 |
| CKG_X1 and sg13g2_lgcp_1 | CLK cycle with GATE low | CLK falls | GCLK holds | CLK=1, GATE=0, GCLK=0 |
| CKMUX2_X1 and sg13g2_mux2_1 | A0 to X | A0 rises | X rises | A0=0, A1=0, S=0, EN0=1, EN1=0, X=0 |
| CKMUX2_X1 and sg13g2_mux2_1 | A0 to X | A0 falls | X falls | A0=1, A1=0, S=0, EN0=1, EN1=0, X=1 |

## C2_X1 and the kit loop

C2_X1 is the library's Muller C-element. Its output Y rises when A and B are both high, falls when both are low, and holds while they differ.

You can build the same function from three of the kit's cells, with the output fed back into the second gate. This page calls that circuit the kit loop.

| instance | kit cell | connections | function |
|---|---|---|---|
| nand_a | sg13g2_nand2_1 | A = A, B = B, Y = n1 | n1 = !(A & B) |
| o21ai | sg13g2_o21ai_1 | A1 = A, A2 = B, B1 = Y, Y = n2 | n2 = !((A \| B) & Y) |
| nand_y | sg13g2_nand2_1 | A = n1, B = n2, Y = Y | Y = !(n1 & n2) |

The delays and the energy are those of A switching, while B already sits at the level that lets Y switch.

### Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C.

| figure | C2_X1 | kit loop | C2_X1 / kit loop |
|---|---|---|---|
| area (um2) | 14.5152 | 23.5872 | 0.62 |
| A to Y rise delay (ns) | 0.1638 | 0.1706 | 0.96 |
| A to Y fall delay (ns) | 0.2440 | 0.2855 | 0.85 |
| A to Y whole-cell energy per output transition (fJ) | 11.39 | 16.00 | 0.71 |
| leakage (pW) | 206.1 | 240.5 | 0.86 |

### Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C.

| figure | C2_X1 | kit loop | C2_X1 / kit loop |
|---|---|---|---|
| area (um2) | 14.5152 | 23.5872 | 0.62 |
| A to Y rise delay (ns) | 0.2406 | 0.2504 | 0.96 |
| A to Y fall delay (ns) | 0.3718 | 0.4398 | 0.85 |
| A to Y whole-cell energy per output transition (fJ) | 9.27 | 12.74 | 0.73 |
| leakage (pW) | 720.5 | 1307.7 | 0.55 |

### Where the figures come from

C2_X1's figures are read from our Liberty files (`lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib`). The kit loop's area is read from the kit's Liberty files (`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`). The kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs of the bench `glint_celem.benches.kit_loop`, which instantiates the three cells from the kit's `sg13g2_stdcell.spice`.

| figure | C2_X1 | kit loop |
|---|---|---|
| area | `area` of C2_X1 | sum of the `area` of nand2_1, o21ai_1 and nand2_1 |
| A to Y delay | `cell_rise` and `cell_fall` of the arc from A at the operating point | ngspice transient, 50% of A to 50% of Y |
| whole-cell energy per output transition | Y's and A's internal_power entries at the operating point, as the section on energy describes | ngspice transient, the mean of the two edges' supply energy after the load's CV² is taken off the rising edge |
| leakage | `cell_leakage_power`, the mean over the six held states | ngspice operating point, the power from VDD alone, the mean over the same six held states |

At tt our figure also holds the gate current of the inputs held high, which the kit loop's figure leaves out, so the tt leakage ratio overstates our cell's leakage against the loop.

The bench drives A with a straight ramp of the named slew over 20% to 80%, so the ramp runs from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A with B high, and the fall of Y on the falling edge of A with B low. It integrates the current of the VDD source from each edge of A to the next edge of the sequence. Each run uses the corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.

The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on the netlist extracted from the layout. The nand2_1 check below shows the schematic 5% to 8% faster than the kit's own tables, so expect the kit loop's delays to be optimistic by a similar share.

## C2R_X1 and the kit loop

C2R_X1 is the library's Muller C-element with active-low reset. While RN is high, its output Y follows A and B as that of C2_X1 does. While RN is low, Y is low whatever A and B do.

You can build the same function from four of the kit's cells. The loop of C2_X1 takes sg13g2_a21oi_1 in place of its output nand2_1, and sg13g2_inv_1 turns RN into reset on the a21oi's B1, so that RN low pulls Y low whatever n1 and n2 hold. With RN high, reset is low and the a21oi is the nand of n1 and n2. In the sections of the C-elements with reset, the kit loop is that circuit.

| instance | kit cell | connections | function |
|---|---|---|---|
| nand_a | sg13g2_nand2_1 | A = A, B = B, Y = n1 | n1 = !(A & B) |
| o21ai | sg13g2_o21ai_1 | A1 = A, A2 = B, B1 = Y, Y = n2 | n2 = !((A \| B) & Y) |
| a21oi | sg13g2_a21oi_1 | A1 = n1, A2 = n2, B1 = reset, Y = Y | Y = !((n1 & n2) \| reset) |
| inv_rn | sg13g2_inv_1 | A = RN, Y = reset | reset = !RN |

The A delays and energy are those of A switching with RN high, while B already sits at the level that lets Y switch. The RN figures are those of RN falling while A and B are high, so that Y falls from high. That arc has no rising edge, so its energy is that of the one edge.

### Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C.

| figure | C2R_X1 | kit loop | C2R_X1 / kit loop |
|---|---|---|---|
| area (um2) | 18.1440 | 30.8448 | 0.59 |
| A to Y rise delay (ns) | 0.2276 | 0.2708 | 0.84 |
| A to Y fall delay (ns) | 0.2201 | 0.2970 | 0.74 |
| A to Y whole-cell energy per output transition (fJ) | 12.21 | 17.43 | 0.70 |
| RN to Y fall delay (ns) | 0.1524 | 0.1370 | 1.11 |
| RN to Y whole-cell energy of the output's fall (fJ) | 18.76 | 15.98 | 1.17 |
| leakage (pW) | 211.9 | 291.4 | 0.73 |

### Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C.

| figure | C2R_X1 | kit loop | C2R_X1 / kit loop |
|---|---|---|---|
| area (um2) | 18.1440 | 30.8448 | 0.59 |
| A to Y rise delay (ns) | 0.3509 | 0.4084 | 0.86 |
| A to Y fall delay (ns) | 0.3385 | 0.4586 | 0.74 |
| A to Y whole-cell energy per output transition (fJ) | 9.91 | 13.86 | 0.71 |
| RN to Y fall delay (ns) | 0.2239 | 0.2023 | 1.11 |
| RN to Y whole-cell energy of the output's fall (fJ) | 14.79 | 12.50 | 1.18 |
| leakage (pW) | 858.3 | 1526.5 | 0.56 |

### Where the figures come from

C2R_X1's figures are read from our Liberty files (`lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib`). The kit loop's area is read from the kit's Liberty files (`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`). The kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs of the bench `glint_celem.benches.kit_loop`, which instantiates the four cells from the kit's `sg13g2_stdcell.spice`.

| figure | C2R_X1 | kit loop |
|---|---|---|
| area | `area` of C2R_X1 | sum of the `area` of nand2_1, o21ai_1, a21oi_1 and inv_1 |
| A to Y delay | `cell_rise` and `cell_fall` of the arc from A at the operating point | ngspice transient, 50% of A to 50% of Y |
| RN to Y delay | the largest `cell_fall` of the timing groups from RN at the operating point | ngspice transient, 50% of RN to 50% of Y |
| whole-cell energy per output transition | Y's and the switching pin's internal_power entries at the operating point, as the section on energy describes | ngspice transient, the mean of the two edges' supply energy after the load's CV² is taken off the rising edge, or the supply energy of the one edge of an arc that has no rising edge |
| leakage | `cell_leakage_power`, the mean over the ten held states | ngspice operating point, the power from VDD alone, the mean over the same ten held states |

At tt our figure also holds the gate current of the inputs held high, which the kit loop's figure leaves out, so the tt leakage ratio overstates our cell's leakage against the loop.

The bench drives A and RN with a straight ramp of the named slew over 20% to 80%, so the ramp runs from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A with B and RN high, the fall of Y on the falling edge of A with B low and RN high, and the fall of Y on the falling edge of RN with A and B high. It integrates the current of the VDD source from each edge of A and RN to the next edge of the sequence. Each run uses the corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.

The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on the netlist extracted from the layout. The nand2_1 check below shows the schematic 5% to 8% faster than the kit's own tables, so expect the kit loop's delays to be optimistic by a similar share.

## C2R_X2 and the kit loop

C2R_X2 is C2R_X1 with an output inverter of twice the drive. While RN is high, its output Y follows A and B as that of C2_X1 does. While RN is low, Y is low whatever A and B do.

You can build the same function from four of the kit's cells. The loop of C2_X1 takes sg13g2_a21oi_1 in place of its output nand2_1, and sg13g2_inv_1 turns RN into reset on the a21oi's B1, so that RN low pulls Y low whatever n1 and n2 hold. With RN high, reset is low and the a21oi is the nand of n1 and n2. In the sections of the C-elements with reset, the kit loop is that circuit.

| instance | kit cell | connections | function |
|---|---|---|---|
| nand_a | sg13g2_nand2_1 | A = A, B = B, Y = n1 | n1 = !(A & B) |
| o21ai | sg13g2_o21ai_1 | A1 = A, A2 = B, B1 = Y, Y = n2 | n2 = !((A \| B) & Y) |
| a21oi | sg13g2_a21oi_1 | A1 = n1, A2 = n2, B1 = reset, Y = Y | Y = !((n1 & n2) \| reset) |
| inv_rn | sg13g2_inv_1 | A = RN, Y = reset | reset = !RN |

The A delays and energy are those of A switching with RN high, while B already sits at the level that lets Y switch. The RN figures are those of RN falling while A and B are high, so that Y falls from high. That arc has no rising edge, so its energy is that of the one edge.

### Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C.

| figure | C2R_X2 | kit loop | C2R_X2 / kit loop |
|---|---|---|---|
| area (um2) | 19.9584 | 30.8448 | 0.65 |
| A to Y rise delay (ns) | 0.2100 | 0.2708 | 0.78 |
| A to Y fall delay (ns) | 0.2112 | 0.2970 | 0.71 |
| A to Y whole-cell energy per output transition (fJ) | 15.07 | 17.43 | 0.86 |
| RN to Y fall delay (ns) | 0.1295 | 0.1370 | 0.95 |
| RN to Y whole-cell energy of the output's fall (fJ) | 21.83 | 15.98 | 1.37 |
| leakage (pW) | 278.1 | 291.4 | 0.95 |

### Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C.

| figure | C2R_X2 | kit loop | C2R_X2 / kit loop |
|---|---|---|---|
| area (um2) | 19.9584 | 30.8448 | 0.65 |
| A to Y rise delay (ns) | 0.3245 | 0.4084 | 0.79 |
| A to Y fall delay (ns) | 0.3211 | 0.4586 | 0.70 |
| A to Y whole-cell energy per output transition (fJ) | 12.14 | 13.86 | 0.88 |
| RN to Y fall delay (ns) | 0.1840 | 0.2023 | 0.91 |
| RN to Y whole-cell energy of the output's fall (fJ) | 17.32 | 12.50 | 1.39 |
| leakage (pW) | 1230.3 | 1526.5 | 0.81 |

### Where the figures come from

C2R_X2's figures are read from our Liberty files (`lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib`). The kit loop's area is read from the kit's Liberty files (`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`). The kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs of the bench `glint_celem.benches.kit_loop`, which instantiates the four cells from the kit's `sg13g2_stdcell.spice`.

| figure | C2R_X2 | kit loop |
|---|---|---|
| area | `area` of C2R_X2 | sum of the `area` of nand2_1, o21ai_1, a21oi_1 and inv_1 |
| A to Y delay | `cell_rise` and `cell_fall` of the arc from A at the operating point | ngspice transient, 50% of A to 50% of Y |
| RN to Y delay | the largest `cell_fall` of the timing groups from RN at the operating point | ngspice transient, 50% of RN to 50% of Y |
| whole-cell energy per output transition | Y's and the switching pin's internal_power entries at the operating point, as the section on energy describes | ngspice transient, the mean of the two edges' supply energy after the load's CV² is taken off the rising edge, or the supply energy of the one edge of an arc that has no rising edge |
| leakage | `cell_leakage_power`, the mean over the ten held states | ngspice operating point, the power from VDD alone, the mean over the same ten held states |

At tt our figure also holds the gate current of the inputs held high, which the kit loop's figure leaves out, so the tt leakage ratio overstates our cell's leakage against the loop.

The bench drives A and RN with a straight ramp of the named slew over 20% to 80%, so the ramp runs from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A with B and RN high, the fall of Y on the falling edge of A with B low and RN high, and the fall of Y on the falling edge of RN with A and B high. It integrates the current of the VDD source from each edge of A and RN to the next edge of the sequence. Each run uses the corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.

The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on the netlist extracted from the layout. The nand2_1 check below shows the schematic 5% to 8% faster than the kit's own tables, so expect the kit loop's delays to be optimistic by a similar share.

## C3_X1 and the kit loop

C3_X1 is the library's three-input Muller C-element. Its output Y rises when A, B and C are all high, falls when all three are low, and holds otherwise.

You can build the same function from four of the kit's cells. sg13g2_nand3_1 gives n1, which goes low when all three inputs are high. sg13g2_or3_1 gives any, which stays high while any input is high, and a sg13g2_nand2_1 of any and Y gives n2, which holds Y high until all three inputs are low. In the section of C3_X1, the kit loop is that circuit.

| instance | kit cell | connections | function |
|---|---|---|---|
| nand3 | sg13g2_nand3_1 | A = A, B = B, C = C, Y = n1 | n1 = !(A & B & C) |
| or3 | sg13g2_or3_1 | A = A, B = B, C = C, X = any | any = A \| B \| C |
| nand_any | sg13g2_nand2_1 | A = any, B = Y, Y = n2 | n2 = !(any & Y) |
| nand_y | sg13g2_nand2_1 | A = n1, B = n2, Y = Y | Y = !(n1 & n2) |

The delays and the energy are those of A switching, while B and C already sit at the level that lets Y switch.

### Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C.

| figure | C3_X1 | kit loop | C3_X1 / kit loop |
|---|---|---|---|
| area (um2) | 16.3296 | 36.2880 | 0.45 |
| A to Y rise delay (ns) | 0.1873 | 0.1973 | 0.95 |
| A to Y fall delay (ns) | 0.2260 | 0.3472 | 0.65 |
| A to Y whole-cell energy per output transition (fJ) | 9.40 | 20.95 | 0.45 |
| leakage (pW) | 160.1 | 337.5 | 0.47 |

### Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C.

| figure | C3_X1 | kit loop | C3_X1 / kit loop |
|---|---|---|---|
| area (um2) | 16.3296 | 36.2880 | 0.45 |
| A to Y rise delay (ns) | 0.2853 | 0.2968 | 0.96 |
| A to Y fall delay (ns) | 0.3491 | 0.5445 | 0.64 |
| A to Y whole-cell energy per output transition (fJ) | 7.53 | 16.64 | 0.45 |
| leakage (pW) | 646.3 | 1789.2 | 0.36 |

### Where the figures come from

C3_X1's figures are read from our Liberty files (`lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib`). The kit loop's area is read from the kit's Liberty files (`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`). The kit has no Liberty cell for the loop, so its delays, energy and leakage come from ngspice runs of the bench `glint_celem.benches.kit_loop`, which instantiates the four cells from the kit's `sg13g2_stdcell.spice`.

| figure | C3_X1 | kit loop |
|---|---|---|
| area | `area` of C3_X1 | sum of the `area` of nand3_1, or3_1, nand2_1 and nand2_1 |
| A to Y delay | `cell_rise` and `cell_fall` of the arc from A at the operating point | ngspice transient, 50% of A to 50% of Y |
| whole-cell energy per output transition | Y's and A's internal_power entries at the operating point, as the section on energy describes | ngspice transient, the mean of the two edges' supply energy after the load's CV² is taken off the rising edge |
| leakage | `cell_leakage_power`, the mean over the fourteen held states | ngspice operating point, the power from VDD alone, the mean over the same fourteen held states |

At tt our figure also holds the gate current of the inputs held high, which the kit loop's figure leaves out, so the tt leakage ratio overstates our cell's leakage against the loop.

The bench drives A with a straight ramp of the named slew over 20% to 80%, so the ramp runs from 0 to 100% in the slew divided by 0.6. It measures the rise of Y on the rising edge of A with B and C high, and the fall of Y on the falling edge of A with B and C low. It integrates the current of the VDD source from each edge of A to the next edge of the sequence. Each run uses the corner's models, the kit's `.spiceinit`, one ngspice thread and its own run folder.

The kit's SPICE netlist is a schematic without wiring, while our Liberty is characterised on the netlist extracted from the layout. The nand2_1 check below shows the schematic 5% to 8% faster than the kit's own tables, so expect the kit loop's delays to be optimistic by a similar share.

## Checks of the kit-loop bench

Sign-off does not simulate the kit loops again, so the command checks the bench itself. The page is only written when every check is within its limit.

### Function of each loop

Before any run, the command reads the `function` of each kit cell from the kit's Liberty, works out the loop's Y from every state of the inputs and either stored level, and stops unless Y follows our cell's statetable in every one. The bench then runs each loop through every state that the statetable holds, switches each input from there in turn, and stops unless Y sits at the statetable's level at the end of every step. A loop that does not hold, or switches when it should hold, stops the command.

### Measurements

Each kind of measurement is compared once with a second simulation or a hand calculation.

| corner | measurement | bench | reference | reference from | difference | limit |
|---|---|---|---|---|---|---|
| tt | nand2_1 A to Y rise delay | 0.1187 ns | 0.1295 ns | cell_rise in sg13g2_stdcell_typ_1p20V_25C.lib | -8.32% | 10% |
| tt | nand2_1 A to Y fall delay | 0.1523 ns | 0.1656 ns | cell_fall in sg13g2_stdcell_typ_1p20V_25C.lib | -8.05% | 10% |
| tt | supply energy charging 23.4 fF | 33.691 fJ | 33.696 fJ | CV² | -0.01% | 1% |
| tt | supply energy discharging 23.4 fF, over CV² | 0.000 fJ | 0.000 fJ | none drawn | +0.00% | 1% |
| tt | leakage current of 1 Mohm | 1.2000 uA | 1.2000 uA | V/R | +0.00% | 1% |
| ss | nand2_1 A to Y rise delay | 0.1646 ns | 0.1753 ns | cell_rise in sg13g2_stdcell_slow_1p08V_125C.lib | -6.07% | 10% |
| ss | nand2_1 A to Y fall delay | 0.2288 ns | 0.2409 ns | cell_fall in sg13g2_stdcell_slow_1p08V_125C.lib | -5.06% | 10% |
| ss | supply energy charging 23.4 fF | 27.290 fJ | 27.294 fJ | CV² | -0.01% | 1% |
| ss | supply energy discharging 23.4 fF, over CV² | 0.000 fJ | 0.000 fJ | none drawn | +0.00% | 1% |
| ss | leakage current of 1 Mohm | 1.0800 uA | 1.0800 uA | V/R | +0.00% | 1% |

The nand2_1 run is the delay measurement on one lone kit cell at the same slew and load. Each of its delays is at least 18% away from the other edge's table entry, more than the limit, so a swapped edge would show. The capacitor run replaces the subject with a bare load that a smooth conductance charges from VDD while A is high, and the resistor run puts a resistor across the supply in the leakage bench.

### Loops against the kit's Liberty

Each loop's figures are also summed from the kit's own tables, as a timing tool adds up a path. The sum follows the edge from gate to gate. Each gate switches after the delay of its arc in the timing group that applies, at the slew that the gate before it passes on and at the load of the input pins on its output, with the load of the bench on Y. A value between two points of a table takes the straight line between them.

| corner | cell | measurement | bench | sum over the kit's Liberty | difference | limit |
|---|---|---|---|---|---|---|
| tt | C2_X1 | A to Y rise delay | 0.1706 ns | 0.1720 ns | -0.84% | 10% |
| tt | C2_X1 | A to Y fall delay | 0.2855 ns | 0.2762 ns | +3.35% | 10% |
| tt | C2_X1 | whole-cell energy of the whole run | 36.44 fJ | 30.53 fJ | +19.35% | 30% |
| tt | C2_X1 | leakage, mean over the six held states | 240.5 pW | 308.6 pW | -22.06% | 30% |
| tt | C2R_X1 | A to Y rise delay | 0.2708 ns | 0.2711 ns | -0.09% | 10% |
| tt | C2R_X1 | A to Y fall delay | 0.2970 ns | 0.2875 ns | +3.30% | 10% |
| tt | C2R_X1 | RN to Y fall delay | 0.1370 ns | 0.1387 ns | -1.22% | 10% |
| tt | C2R_X1 | whole-cell energy of the whole run | 78.14 fJ | 70.94 fJ | +10.15% | 30% |
| tt | C2R_X1 | leakage, mean over the ten held states | 291.4 pW | 377.9 pW | -22.89% | 30% |
| tt | C2R_X2 | A to Y rise delay | 0.2708 ns | 0.2711 ns | -0.09% | 10% |
| tt | C2R_X2 | A to Y fall delay | 0.2970 ns | 0.2875 ns | +3.30% | 10% |
| tt | C2R_X2 | RN to Y fall delay | 0.1370 ns | 0.1387 ns | -1.22% | 10% |
| tt | C2R_X2 | whole-cell energy of the whole run | 78.14 fJ | 70.94 fJ | +10.15% | 30% |
| tt | C2R_X2 | leakage, mean over the ten held states | 291.4 pW | 377.9 pW | -22.89% | 30% |
| tt | C3_X1 | A to Y rise delay | 0.1973 ns | 0.2010 ns | -1.85% | 10% |
| tt | C3_X1 | A to Y fall delay | 0.3472 ns | 0.3428 ns | +1.30% | 10% |
| tt | C3_X1 | whole-cell energy of the whole run | 53.90 fJ | 50.53 fJ | +6.65% | 30% |
| tt | C3_X1 | leakage, mean over the fourteen held states | 337.5 pW | 404.7 pW | -16.59% | 30% |
| ss | C2_X1 | A to Y rise delay | 0.2504 ns | 0.2538 ns | -1.36% | 10% |
| ss | C2_X1 | A to Y fall delay | 0.4398 ns | 0.4181 ns | +5.19% | 10% |
| ss | C2_X1 | whole-cell energy of the whole run | 29.31 fJ | 24.09 fJ | +21.65% | 30% |
| ss | C2_X1 | leakage, mean over the six held states | 1307.7 pW | 1328.2 pW | -1.54% | 30% |
| ss | C2R_X1 | A to Y rise delay | 0.4084 ns | 0.4096 ns | -0.30% | 10% |
| ss | C2R_X1 | A to Y fall delay | 0.4586 ns | 0.4359 ns | +5.22% | 10% |
| ss | C2R_X1 | RN to Y fall delay | 0.2023 ns | 0.2075 ns | -2.50% | 10% |
| ss | C2R_X1 | whole-cell energy of the whole run | 62.71 fJ | 55.58 fJ | +12.82% | 30% |
| ss | C2R_X1 | leakage, mean over the ten held states | 1526.5 pW | 1551.8 pW | -1.63% | 30% |
| ss | C2R_X2 | A to Y rise delay | 0.4084 ns | 0.4096 ns | -0.30% | 10% |
| ss | C2R_X2 | A to Y fall delay | 0.4586 ns | 0.4359 ns | +5.22% | 10% |
| ss | C2R_X2 | RN to Y fall delay | 0.2023 ns | 0.2075 ns | -2.50% | 10% |
| ss | C2R_X2 | whole-cell energy of the whole run | 62.71 fJ | 55.58 fJ | +12.82% | 30% |
| ss | C2R_X2 | leakage, mean over the ten held states | 1526.5 pW | 1551.8 pW | -1.63% | 30% |
| ss | C3_X1 | A to Y rise delay | 0.2968 ns | 0.2990 ns | -0.74% | 10% |
| ss | C3_X1 | A to Y fall delay | 0.5445 ns | 0.5341 ns | +1.95% | 10% |
| ss | C3_X1 | whole-cell energy of the whole run | 43.50 fJ | 39.95 fJ | +8.90% | 30% |
| ss | C3_X1 | leakage, mean over the fourteen held states | 1789.2 pW | 1814.4 pW | -1.39% | 30% |

Each delay of a loop lies nearer the sum for its own edge of Y than the sum for the opposite edge from the same pin, by at least 6% of the sum, so a swapped edge would show. For an arc with one edge only, the opposite edge is that of the pin switching back.

The kit books a gate's internal energy to the rise and the fall of its output in other shares than the supply current shows, so the energy is summed over the whole run of the edge bench, from the start state back to it, where every net rises as often as it falls. The load's CV² is taken off each rise of Y on both sides. The leakage sum adds the `leakage_power` entry of each gate for the state that it holds. The kit's energy tables, and its leakage at typ, sit further from a simulation of its own schematic than its delay tables do, so these two checks take a limit of 30%. That still shows a factor of 2 either way.

## CKG_X1 and sg13g2_lgcp_1

CKG_X1 and sg13g2_lgcp_1 are both latch-based clock gates. A latch that is transparent while CLK is low holds GATE, and GCLK is CLK ANDed with the latch output, so GCLK carries whole clock pulses only. Both Liberty cells are `latch_posedge` clock-gating cells with the same pins, so their tables describe the same arcs and checks. The page shows the CLK to GCLK arc, the energy of a whole CLK cycle with GATE high and with GATE low, and the setup and hold of GATE against the rising edge of CLK. A gate that holds GCLK low still sees every CLK edge, so the cycle with GATE low is what a stopped clock still costs. GCLK falls with CLK from two side states, with GATE still high or with GATE fallen while the latch was closed. The fall delay is the slower of the two, and the energy is that of the state with GATE still high.

### Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C.

| figure | CKG_X1 | sg13g2_lgcp_1 | CKG_X1 / sg13g2_lgcp_1 |
|---|---|---|---|
| area (um2) | 27.2160 | 27.2160 | 1.00 |
| CLK to GCLK rise delay (ns) | 0.1437 | 0.1746 | 0.82 |
| CLK to GCLK fall delay (ns) | 0.1280 | 0.1544 | 0.83 |
| CLK to GCLK whole-cell energy per output transition (fJ) | 17.49 | 14.86 | 1.18 |
| whole-cell energy per CLK cycle with GATE high (fJ) | 34.98 | 29.73 | 1.18 |
| whole-cell energy per CLK cycle with GATE low (fJ) | 15.81 | 15.46 | 1.02 |
| leakage (pW) | 364.0 | 389.7 | 0.93 |

| check | CKG_X1 | sg13g2_lgcp_1 | CKG_X1 less sg13g2_lgcp_1 |
|---|---|---|---|
| GATE setup before CLK rises (ns) | 0.0599 | 0.0745 | -0.0146 |
| GATE hold after CLK rises (ns) | 0.0088 | -0.0197 | +0.0285 |

### Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C.

| figure | CKG_X1 | sg13g2_lgcp_1 | CKG_X1 / sg13g2_lgcp_1 |
|---|---|---|---|
| area (um2) | 27.2160 | 27.2160 | 1.00 |
| CLK to GCLK rise delay (ns) | 0.2140 | 0.2559 | 0.84 |
| CLK to GCLK fall delay (ns) | 0.1821 | 0.2243 | 0.81 |
| CLK to GCLK whole-cell energy per output transition (fJ) | 14.16 | 11.93 | 1.19 |
| whole-cell energy per CLK cycle with GATE high (fJ) | 28.32 | 23.85 | 1.19 |
| whole-cell energy per CLK cycle with GATE low (fJ) | 12.78 | 12.01 | 1.06 |
| leakage (pW) | 1749.0 | 1819.5 | 0.96 |

| check | CKG_X1 | sg13g2_lgcp_1 | CKG_X1 less sg13g2_lgcp_1 |
|---|---|---|---|
| GATE setup before CLK rises (ns) | 0.0936 | 0.1198 | -0.0262 |
| GATE hold after CLK rises (ns) | 0.0150 | -0.0303 | +0.0454 |

## CKMUX2_X1 and sg13g2_mux2_1

CKMUX2_X1 and sg13g2_mux2_1 have the same pins, and both pass A0 to X while S is low. sg13g2_mux2_1 is a plain multiplexer, so X follows S at once. CKMUX2_X1 keeps an enable flip-flop for each clock, EN0 and EN1, that moves only on the falling edge of its own clock, so X changes from one clock to the other while both are low. The page shows the arc from A0 with EN0 set, the clock path while S is low. The arc from A1 is its mirror and is left off, and S has no arc to X in CKMUX2_X1, since it reaches X only through a falling clock edge.

### Results at tt

Corner tt uses the models mos_tt at 1.2 V and 25 C.

| figure | CKMUX2_X1 | sg13g2_mux2_1 | CKMUX2_X1 / sg13g2_mux2_1 |
|---|---|---|---|
| area (um2) | 85.2768 | 18.1440 | 4.70 |
| A0 to X rise delay (ns) | 0.1445 | 0.1826 | 0.79 |
| A0 to X fall delay (ns) | 0.1477 | 0.2043 | 0.72 |
| A0 to X whole-cell energy per output transition (fJ) | 18.59 | 8.80 | 2.11 |
| leakage (pW) | 583.9 | 246.3 | 2.37 |

### Results at ss

Corner ss uses the models mos_ss at 1.08 V and 125 C.

| figure | CKMUX2_X1 | sg13g2_mux2_1 | CKMUX2_X1 / sg13g2_mux2_1 |
|---|---|---|---|
| area (um2) | 85.2768 | 18.1440 | 4.70 |
| A0 to X rise delay (ns) | 0.2098 | 0.2685 | 0.78 |
| A0 to X fall delay (ns) | 0.2136 | 0.3023 | 0.71 |
| A0 to X whole-cell energy per output transition (fJ) | 15.17 | 6.70 | 2.26 |
| leakage (pW) | 2664.7 | 1057.0 | 2.52 |

## Where the clock cells' figures come from

Both sides of these pairs are read from Liberty files, ours from `lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib` and the kit's from `sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`. No bench runs for them.

| figure | read from, on both sides |
|---|---|
| area | `area` |
| delay | the largest `cell_rise` and the largest `cell_fall` of the output's timing groups from the pin, at the operating point |
| whole-cell energy | the output's and the switching pin's internal_power entries at the operating point, as the section on energy describes |
| leakage | `cell_leakage_power`, which each side averages over its own set of states |
| setup and hold | the larger of `rise_constraint` and `fall_constraint` in the pin's `setup_rising` or `hold_rising` group against the related pin, at the constraint point |

Where a cell holds more than one timing group for an arc, the delay is the largest entry, the worst case over the groups' conditions. sg13g2_mux2_1 holds three timing groups for S, one for each `when` condition and one without.

The kit's tables come from the kit's own characterisation. Ours for CKG_X1 and CKMUX2_X1 come from ngspice runs with a straight input ramp on the netlist that `signoff extract` writes from our layout. Sign-off re-simulated a copy of the kit's inverter with a straight ramp and found the kit's own tables up to 7.8% off, on a rise delay at 300 fF. A difference of that size between one of our figures and the kit's, a ratio within 7.8% of 1, is within the spread of the two methods and does not by itself show that either cell is better.

## Running it again

You need ngspice and the kit under `$PDK_ROOT/ihp-sg13g2`. The command reads the corners from `signoff/glint_celem.limits.toml` and keeps every deck and log of the kit loops under `build/kit_comparison/CORNER/RUN/`.

```
python3 -m glint_celem.kit_comparison --out doc/kit_comparison.md
```

To compare only some of the cells, give `--cell NAME` once for each. With `--cell CKG_X1 --cell CKMUX2_X1` the command reads Liberty files only and runs no ngspice. The command writes no page when a cell is missing on either side, when a table lacks the named point, when no internal_power group of the output applies to an edge or two groups of one pin apply at once, or when a check of the bench is out of its limit.
