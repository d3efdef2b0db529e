# CKG_X1, latch-based clock gate

CKG_X1 gates a clock with an enable. A latch holds GATE while CLK is high and is transparent while CLK is low, and the output is the AND of CLK and the latch output. GCLK therefore carries whole clock pulses only. A change of GATE while CLK is high waits until CLK falls, so it can neither cut a pulse short nor start one.

The cell has a CLK inverter that makes CLKB and a second inverter that makes CLKBB from CLKB. A clocked inverter drives GATE into the storage node S while CLK is low. Its NMOS half is switched by CLKB and its PMOS half by CLKBB, so both halves close together after the rising CLK. A forward inverter makes the latch output Q from S, and a clocked feedback inverter on CLKBB and CLKB drives S from Q while CLK is high. A NAND2 of CLK and Q makes GCLKB, and an output inverter of two fingers drives GCLK, 22 transistors in all. `cdl/CKG_X1.cdl` gives each size and the reason for it.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input, clock | clock to be gated |
| GATE | input | enable, sampled on the rising edge of CLK |
| GCLK | output | gated clock |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Function

| CLK | GATE | latch output | GCLK |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | any | held | held latch output |

## Timing

GATE must be stable for the setup time before the rising edge of CLK and for the hold time after it. The Liberty files `lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib` give both on a 4 by 4 grid of GATE and CLK slews. Synthesis and timing tools read the cell as `clock_gating_integrated_cell : "latch_posedge"`.

The setup time is short because GATE keeps its whole drive up to the clock edge. In both stacks of the input stage the GATE device sits next to S, so the node between the two devices already sits at the rail when GATE moves, and the latch closes only once CLKB and CLKBB have switched. The NAND2 takes Q next to its output, so a Q that settles late still reaches GCLKB at once. Every setup entry of the grid lies below the one of the kit's sg13g2_lgcp_1 at both corners. The table gives the figures at a 0.0186 ns slew on GATE and CLK.

| figure | corner | CKG_X1 | sg13g2_lgcp_1 |
|---|---|---|---|
| setup of a rising GATE (ns) | tt | 0.0599 | 0.0745 |
| setup of a falling GATE (ns) | tt | 0.0119 | 0.0549 |
| setup of a rising GATE (ns) | ss | 0.0936 | 0.1198 |
| setup of a falling GATE (ns) | ss | 0.0176 | 0.0877 |

The hold time grows with the CLK slew, because in a slow CLK edge the latch closes only when CLKB and CLKBB have switched. The CLK inverter and the CLKB inverter are skewed so that they switch early in such an edge. The table gives the larger hold of the two GATE edges at tt with a 0.0186 ns GATE slew. It lies 26 to 50 ps above the kit's.

| CLK slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| CKG_X1 hold (ns) | 0.009 | 0.128 | 0.180 | 0.197 |
| sg13g2_lgcp_1 hold (ns) | -0.020 | 0.079 | 0.130 | 0.171 |

The CLK to GCLK delays lie below the kit's at both corners. The table gives them at an input slew of 0.0966 ns with 0.0234 pF, and at 0.3294 ns with 0.0648 pF.

| figure | corner | CKG_X1 | sg13g2_lgcp_1 |
|---|---|---|---|
| CLK to GCLK rise, fall (ps), 0.0966 ns, 0.0234 pF | tt | 143.7, 128.0 | 174.6, 154.4 |
| CLK to GCLK rise, fall (ps), 0.3294 ns, 0.0648 pF | tt | 272.2, 250.5 | 345.4, 308.5 |
| CLK to GCLK rise, fall (ps), 0.0966 ns, 0.0234 pF | ss | 214.0, 182.1 | 255.9, 224.3 |
| CLK to GCLK rise, fall (ps), 0.3294 ns, 0.0648 pF | ss | 397.7, 360.3 | 514.2, 465.8 |

GCLK falls alike with GATE held high and with GATE fallen behind the closed latch, within 2% over the whole grid, so the Liberty files give the CLK arc one timing group.

CLK has a minimum pulse width, high and low, which the Liberty files give by CLK slew. The low pulse is the longer one, because it is the only time that the latch is open and it must last until the latch has taken a new GATE. At tt and a 0.0186 ns CLK slew, `lib/glint_celem_tt.lib` gives 0.071 ns high and 0.146 ns low.

A stopped clock still switches the two clock inverters and the clocked devices of the latch. With GATE low, a CLK cycle costs 15.8 fJ at tt, against 15.5 fJ for the kit's cell, as `doc/kit_comparison.md` shows.

## Layout

The cell is 15 sites wide (7.20 um by 3.78 um, 27.22 um2), as wide as the kit's sg13g2_lgcp_1. From the left it holds the CLK inverter, the two output fingers and the NAND2, then after a diffusion break the forward inverter, the latch and the CLKB inverter. The two feedback devices on Q sit in half columns, the PMOS left of the latch and the NMOS right of it. Every other column then carries one net in both rows, and neither clock of the latch crosses the other.

Four Metal2 straps join drains that Metal1 tracks pass between. The straps of S, Q and GCLKB are obstructions in the LEF. GCLK has two Metal1 drain columns, one in each row, and both are pin. The LEF gives its strap with the pin.

The CLK pin is a horizontal Metal1 bar 0.26 um tall between two tracks, wide enough that a Via1 lands on it with its enclosure and needs no Metal1 patch toward them. A 0.16 um bar there left the router of the block without an access point on CLK.
