# C3_X1, three-input Muller C-element

C3_X1 waits for three inputs to agree. Its output Y rises once A, B and C are all high, falls once all three are low, and holds its level while they differ. You use it where a pipeline stage joins three handshakes, or where three completion signals must all arrive before the stage acknowledges.

The first stage is an inverting gate on A, B, C and the fed-back Y, which drives the internal node X. A three-high stack of A, B and C pulls X to the opposite rail whenever all three inputs agree. A hold branch, Y in series with A, B and C in parallel, keeps X while the inputs differ. The pull-up mirrors the pull-down, and the output inverter drives Y from X, 16 transistors in all.

## Pins

| pin | direction | function |
|---|---|---|
| A | input | first data input |
| B | input | second data input |
| C | input | third data input |
| Y | output | stored output |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Function

| A | B | C | Y after the inputs settle |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| any other levels | | | Y held |

The three inputs are interchangeable in function, so you may connect them in any order. The Liberty files describe the cell by a statetable on A, B and C with the internal node IQ, and the Verilog model holds the same table in a user-defined primitive.

## Timing

Each arc is timed with its pin as the last input to arrive. The other two inputs are already at the level that lets Y switch, and the pin's edge then moves Y. Every edge of X goes through a three-high stack while the hold branch is off, so the stacks set the delay. The stack PMOS are narrower than a match for the stack NMOS, so Y falls about 0.04 ns later than it rises at tt.

The figures below are read from `lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib`, written by `python3 -m glint_celem.characterise -j 2 --out lib`, at an input slew of 0.0966 ns and a load of 0.0234 pF. The energy is the internal energy of the arc, which leaves out the load's C times VDD squared on a rising output, as `doc/characterisation.md` describes.

| arc | Y rise at tt (ns) | Y fall at tt (ns) | Y rise at ss (ns) | Y fall at ss (ns) |
|---|---|---|---|---|
| A to Y | 0.187 | 0.226 | 0.285 | 0.349 |
| B to Y | 0.191 | 0.229 | 0.289 | 0.349 |
| C to Y | 0.192 | 0.229 | 0.288 | 0.349 |

| arc | energy of Y rise at tt (fJ) | energy of Y fall at tt (fJ) | energy of Y rise at ss (fJ) | energy of Y fall at ss (fJ) |
|---|---|---|---|---|
| A to Y | 5.40 | 13.38 | 4.42 | 10.62 |
| B to Y | 5.82 | 12.90 | 4.73 | 10.24 |
| C to Y | 5.86 | 12.73 | 4.87 | 10.28 |

| figure | tt | ss |
|---|---|---|
| input capacitance of A, B, C (fF) | 4.29, 4.22, 4.53 | 4.13, 4.06, 4.38 |
| leakage, mean of the 14 states (pW) | 160.1 | 646.3 |

The same files give each input's energy in the states that keep Y still, and the leakage of all 14 states, eight input states with each held level of Y.

## Layout

The cell is 9 sites wide (4.32 um by 3.78 um, 16.33 um2). Its eight gates sit in one strip of diffusion, with the parallel devices of B and A on the left, the stack of A, B and C, then Y and the parallel device of C, and the output inverter on the right. The strip needs 4.25 um with the Activ spaces at the cell edges, more than the 3.84 um of 8 sites. The device sizes and the reason for each are in the schematic `cdl/C3_X1.cdl`.

The inputs are horizontal Metal1 pins in the channel between the two networks, A 1.91 um, B 1.71 um and C 1.59 um long, so the router reaches each from several Metal2 tracks. The stack's A gate gives way in the middle of the channel to the B pad beside it, and two poly bridges join its halves to the parallel A gate. The cell joins X of its two networks with one vertical Metal2 strap, which its LEF lists as an obstruction. The strap crosses the C pin near its left end, so the pin's Metal1 runs on over the X pad to the output inverter and keeps 1.19 um clear of the strap.

`doc/kit_comparison.md` does not compare C3_X1 with its kit counterpart yet. The kit loop of nand3_1, or3_1 and two nand2_1 needs a bench of its own, which `signoff/pending` lists.
