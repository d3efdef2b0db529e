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

## Timing

While the foot is off, the reset PMOS alone charges X, so its width sets how fast RN clears Y. The clear arc has to stay within 1.2 times the RN to Y delay of the kit-gate C-element with reset, nand2_1 and o21ai_1 into a21oi_1 with inv_1 on RN, which the kit loop bench measures at 133 ps at tt. That bound is 160 ps at tt. The A and B arcs must not become slower than they were.

The reset PMOS was one 0.30 um finger in 9 sites. It is now two 0.75 um fingers on either side of one X drain, in 10 sites. The fingers add their drains and gate overlap to X, so the majority stage and the foot grew as well, to the widths that the schematic `cdl/C2R_X1.cdl` gives. The table gives the delays at an input slew of 0.0966 ns and a load of 0.0234 pF. The figures before the change are those of `lib/` at commit 072b936, and the figures after it come from `python3 -m glint_celem.characterise -j 2 --out lib` on this layout. Each is the slowest side state of its edge.

| arc | tt before (ps) | tt now (ps) | ss before (ps) | ss now (ps) |
|---|---|---|---|---|
| RN fall to Y fall, the clear | 278.9 | 152.4 | 427.3 | 223.9 |
| RN rise to Y rise, the release | 247.3 | 241.1 | 382.8 | 373.4 |
| A to Y rise | 233.4 | 227.4 | 361.3 | 350.5 |
| A to Y fall | 222.8 | 219.9 | 342.2 | 338.1 |
| B to Y rise | 234.8 | 229.3 | 362.2 | 351.8 |
| B to Y fall | 224.8 | 222.2 | 341.6 | 338.0 |

The speed costs input load. RN now drives 2.40 um of gate instead of 0.99 um, and A and B drive the wider majority devices. The same two runs give these pin capacitances at tt.

| pin | before (fF) | now (fF) |
|---|---|---|
| A | 4.17 | 4.64 |
| B | 4.19 | 4.81 |
| RN | 2.18 | 4.18 |

## Layout

The cell is 10 sites wide (4.80 um by 3.78 um, 18.14 um2), one site more than before and two more than C2_X1. The old finger hung below the VDD diffusion between the A and RN gates, and its width was the gap between them. In 9 sites that gap was already as wide as the strip allows, 4.31 um of Activ and margins in the 4.32 um cell, so the finger could not grow past about 0.32 um. The two fingers now sit on the RN gate and on a second RN gate that has no NMOS under it. The strip then needs 4.54 um with its margins, more than 9 sites hold.

The RN pin lies on the B track, right of B, where a poly bar joins the two RN gates. This leaves the A track free above the foot, which rises past it. The NWell keeps the row template's edge across the whole cell. The device sizes and the reason for each are in the schematic `cdl/C2R_X1.cdl`.

C2R_X2 is the same cell with an output inverter of twice the strength, see `doc/cells/C2R_X2.md`.

## Against the kit's cells

`doc/kit_comparison.md` sets C2R_X1 beside a loop of four kit cells, sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1 and sg13g2_inv_1, which does the same job. C2R_X1 takes well under the loop's area. Its clear from RN is still a little slower than the loop's, because RN pulls Y low through the first stage and the output inverter, while the loop's inverter on RN drives the a21oi's B1 next to Y. The two reset PMOS fingers keep it within 1.2 times the loop's delay, and the page gives both at each corner.
