# C2R_X1, Muller C-element with active-low reset

C2R_X1 is the C-element C2_X1 with an active-low reset input RN. While RN is high, the cell works as C2_X1. Its output Y rises once both A and B are high, falls once both are low, and holds its level while they differ. While RN is low, Y is low whatever A and B do.

The first stage is the inverting majority gate of C2_X1 on A, B and the fed-back Y, followed by the output inverter. An NMOS on RN foots the whole pull-down network of the first stage, and a PMOS on RN pulls the internal node X to VDD. RN low therefore cuts the pull-down and holds X high, so Y is low.

## Pins

| pin | direction | function |
|---|---|---|
| A | input | first data input |
| B | input | second data input |
| RN | input | reset, active low |
| Y | output | stored output |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Function

| RN | A | B | Y after the inputs settle |
|---|---|---|---|
| 0 | any | any | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| 1 | 0 | 1 | Y held |
| 1 | 1 | 0 | Y held |

## Releasing the reset

When you release RN while A and B are both high, Y rises. A C-element with both inputs high must store a 1, so this is the cell's correct behaviour and not a glitch. If your pipeline needs Y to stay low after the reset, hold A or B low until RN has risen.

A reset that arrives while A and B are low, or while they differ, leaves Y low when RN is released, because the majority stage then sees its own stored 0.

## Layout

The cell is 9 sites wide (4.32 um by 3.78 um, 16.33 um2), one site more than C2_X1. The reset PMOS is a 0.30 um finger under the VDD diffusion, so the NWell steps down by 0.05 um inside the cell, while the cell's sides keep the row template. The device sizes and the reason for each are in the schematic `cdl/C2R_X1.cdl`.

## Against the kit's cells

`doc/kit_comparison.md` sets C2R_X1 beside a loop of four kit cells, sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1 and sg13g2_inv_1, which does the same job. C2R_X1 takes about half the loop's area. Its clear from RN is slower than the loop's, because RN pulls Y low through the whole first stage and the output inverter, while the loop's inverter on RN drives the a21oi's B1 next to Y.
