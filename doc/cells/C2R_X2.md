# C2R_X2, Muller C-element with active-low reset and double output

C2R_X2 is C2R_X1 with an output inverter of twice the strength. Use it where Y drives a long net or many gates. It has the same pins, function, reset behaviour and timing arcs as C2R_X1, so `doc/cells/C2R_X1.md` applies to it in full, and only its drive and size differ.

The output inverter has two fingers of 0.74 um NMOS and two of 1.12 um PMOS on either side of one Y drain. The majority stage, the foot and the two reset fingers are those of C2R_X1, and `cdl/C2R_X2.cdl` lists every device.

## Pins

| pin | direction | function |
|---|---|---|
| A | input | first data input |
| B | input | second data input |
| RN | input | reset, active low |
| Y | output | stored output |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Timing

The table compares the two cells at an input slew of 0.0966 ns and a load of 0.0234 pF, from `python3 -m glint_celem.characterise -j 2 --out lib`. Each figure is the slowest side state of its edge. At larger loads C2R_X2 gains more, and the Liberty files give the whole grid.

| arc | C2R_X1 tt (ps) | C2R_X2 tt (ps) | C2R_X1 ss (ps) | C2R_X2 ss (ps) |
|---|---|---|---|---|
| RN fall to Y fall, the clear | 152.4 | 129.6 | 223.9 | 184.0 |
| RN rise to Y rise, the release | 241.1 | 223.2 | 373.4 | 346.8 |
| A to Y rise | 227.4 | 209.8 | 350.5 | 324.1 |
| A to Y fall | 219.9 | 211.0 | 338.1 | 320.7 |
| B to Y rise | 229.3 | 211.9 | 351.8 | 325.9 |
| B to Y fall | 222.2 | 213.4 | 338.0 | 320.9 |

## Layout

The cell is 11 sites wide (5.28 um by 3.78 um, 19.96 um2), one site more than C2R_X1. Its drawing is C2R_X1's with the second output finger and a VDD and VSS source column at the right end, and the poly stub from X reaches across the Y drain to both output gates. In 10 sites the strip would need 5.05 um with its margins, against the 4.80 um that 10 sites hold.

Neither reset cell has a kit counterpart in `doc/kit_comparison.md` yet, because the kit comparison measures one loop of kit gates, the plain C-element of C2_X1.
