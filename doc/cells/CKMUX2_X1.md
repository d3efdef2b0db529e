# CKMUX2_X1, hazard-free clock multiplexer

CKMUX2_X1 selects one of two clocks. X follows A0 while S is low and A1 while S is high.

The first stage is a multiplexer with stacks of two devices, where SB comes from an inverter on S. In each stack the select device sits at the supply and the data device at the stage's output Z. The output inverter turns Z into X = S ? A1 : A0.

| network | stacks | consensus device | consensus pair |
|---|---|---|---|
| pull-down (NMOS) | SB with A0, S with A1 | A1, beside SB | A1 with A0 |
| pull-up (PMOS) | S with A0, SB with A1 | A0, beside SB | A0 with A1 |

Each consensus device shares its stack with a data device, so the pair forms the consensus term A0·A1 of the multiplexer in both networks. It adds nothing to the logic function, but it keeps the first stage driven while S changes with A0 and A1 at the same level, so X does not glitch then. The cell has 14 transistors: 10 in the first stage and 2 in each inverter. Every edge from A0, A1 and S is at least as fast as in the kit's sg13g2_mux2_1 at both corners, and `doc/kit_comparison.md` gives the figures.

## Pins

| pin | direction | function |
|---|---|---|
| A0 | input, clock | clock selected while S is low |
| A1 | input, clock | clock selected while S is high |
| S | input | select |
| X | output, clock | selected clock |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Function

| S | A0 | A1 | X |
|---|---|---|---|
| 0 | 0 | any | 0 |
| 0 | 1 | any | 1 |
| 1 | any | 0 | 0 |
| 1 | any | 1 | 1 |

## Synthesis

The function of CKMUX2_X1 is a plain multiplexer, so a synthesis tool would map data multiplexers onto it. Its Liberty cell carries `dont_use : true`. Place it by instantiation in clock paths.

The arc from S has a timing group for each level of A0 and A1 that lets S through, beside the default `non_unate` group. With A0 low and A1 high X follows S, and with A0 high and A1 low X follows its inverse. The two states differ in delay, so hold and early-clock analysis read the faster one from its own group.

## Switching the select

You can switch S while A0 and A1 are at the same level, both high or both low. X then keeps that level through the whole S edge, because the consensus pair holds the first stage whichever select device is turning off.

The cell does not sequence a switch between two running clocks. If you switch S while A0 and A1 differ, X moves from one clock to the other at once, and the part of a pulse that remains can be shorter than either clock's high or low phase. To change clocks without such a short pulse, stop both clocks at the same level while S switches, or use a sequenced clock switch.

## Switching between running clocks

The clock switch bench measures what a switch between running clocks leaves at X. A0 runs with a period of 2 ns and A1 with a period of 3 ns, both with a high phase of half the period and edges of 0.0966 ns (20% to 80% of VDD). X drives 0.0234 pF, the operating point of the kit comparison. Both clocks rise together at the start of their common period of 6 ns.

The bench runs 16 copies of the cell on the same two clocks, each with its own S. The S edges of the copies lie 0.375 ns apart, starting 0.1875 ns into the common period, so that no S edge meets a clock edge head on. S rises two common periods after the clocks start, which hands X from A0 to A1, and falls three common periods later, which hands X back. By the first S edge each clock has run two cycles, in which a multiplexer without reset settles from power-up.

Each S edge has a window that opens 3 ns before it, one period of the slower clock, and closes 12.5 ns after it. A multiplexer that sequences the switch ends the old clock's phase at a falling edge of the old clock and starts the new clock after a falling edge of the new one, so X may wait up to a period of the old clock, a period of the new clock and the new clock's low phase before it carries the new clock. That is 6.5 ns from A0 to A1 and 6 ns back. The window holds this wait, one more period of the new clock and a margin of one period of the slower clock for the enables and the delay of X. Within the window the bench takes the narrowest high pulse and the narrowest low pulse at X, each between two successive crossings of half of VDD.

At the end of each window X must follow the clock that S selects. Its last two rising edges in the window must lie one period of that clock apart, and each must lie within 0.5 ns of a rising edge of that clock. A following X lags its clock by the clock-to-X delay, about 0.3 ns at most at ss, while X on the other clock or on an inverted clock is off by 1 ns or more in period or in place. If X sticks, stays on the old clock or takes the wrong one, the bench stops with an error, so such a cell cannot show clean pulses.

In the same window the bench also takes the largest runt, a swing of X toward half of VDD that turns back before it gets there. Within each stretch where X stays on one side of half of VDD, the height of a runt is how far its peak stands above the higher of two levels, the lowest point of X before the peak and the lowest point after it in that stretch. A high stretch is measured the same way down from VDD, and the bench gives the height as a share of VDD. An ordinary edge only moves one way inside a stretch, so it adds nothing. A swing that reaches half of VDD ends the stretch and counts as a pulse instead. The bench stops with an error if X does not come within 10% of VDD of both rails in a span, so a runt of 0 always comes from a rail that X held.

The table gives the narrowest pulse and the largest runt over all 32 S edges, each with the level at X, the S edge and its time into the common period. The kit's sg13g2_mux2_1 runs in the same bench.

| corner | cell | narrowest pulse | made by | largest runt | made by |
|---|---|---|---|---|---|
| tt (mos_tt, 1.2 V, 25 C) | CKMUX2_X1 | 0.086 ns, high | S fall at 2.8125 ns | 0.469 of VDD, low | S rise at 2.0625 ns |
| tt (mos_tt, 1.2 V, 25 C) | sg13g2_mux2_1 | 0.073 ns, high | S fall at 2.8125 ns | 0.319 of VDD, low | S rise at 2.0625 ns |
| ss (mos_ss, 1.08 V, 125 C) | CKMUX2_X1 | 0.092 ns, low | S rise at 3.1875 ns | 0.204 of VDD, low | S rise at 2.0625 ns |
| ss (mos_ss, 1.08 V, 125 C) | sg13g2_mux2_1 | 0.104 ns, low | S fall at 4.6875 ns | 0.435 of VDD, high | S rise at 3.1875 ns |

`python3 -m glint_celem.benches.clock_switch -j 2` made these figures on the cells of commit a842ddf, from the extracted netlist build/extracted/CKMUX2_X1.spice, with the corners of signoff/glint_celem.limits.toml. `make clock-switch` runs the same bench, and CI runs it after the glitch bench and prints the figures of the commit under test in its log.

Sign-off runs the bench on CKMUX2_X1 alone, as the bench `clock_switch` of `signoff/glint_celem.toml`, through `python3 -m glint_celem.benches.clock_switch --signoff`. For each corner, signoff gives the models, the temperature and the netlist from `signoff extract` in its SIGNOFF_ variables, and the bench prints its figures without a prefix. The rows ckmux2_narrowest_pulse and ckmux2_largest_runt judge `narrowest_pulse_ns` and `largest_runt_frac`. The bench also prints the narrowest high and low pulse, the phases of the two worst S edges and `largest_lag_ns`, the largest lag of X behind the selected clock at the end of a window. It stops with an error when a variable is missing or empty, when the netlist lacks the cell and when a simulation fails.

Neither cell waits for the clocks, so both pass on pulses shorter than either half period of 1.0 ns and 1.5 ns. At other phases the pulse that S cuts short turns back before it reaches half of VDD. At tt the S rise 2.0625 ns into the period lifts X of CKMUX2_X1 from the low rail to almost half of VDD and back. A flip-flop downstream may or may not take such a runt for a clock edge. The clocks must stop at one level while S switches. If they cannot stop, use a sequenced clock switch instead of CKMUX2_X1.

## Glitch figures

The glitch bench switches S up and down once with straight ramps of 0.0186 ns (20% to 80% of VDD), the fastest slew of the characterisation grid, while X drives 1 fF, the lightest load of the grid. One copy of the cell has A0 and A1 both high, and the bench takes the deepest dip of X below VDD. Another copy has both low, and the bench takes the highest bump of X above VSS. Each figure is the larger one over the two S edges, as a share of VDD. The kit's sg13g2_mux2_1 runs in the same bench beside it.

| corner | A0 and A1 | CKMUX2_X1 | sg13g2_mux2_1 |
|---|---|---|---|
| tt (mos_tt, 1.2 V, 25 C) | both high, dip | 0.0058 | 0.0048 |
| tt (mos_tt, 1.2 V, 25 C) | both low, bump | 0.0035 | 0.0030 |
| ss (mos_ss, 1.08 V, 125 C) | both high, dip | 0.0063 | 0.0049 |
| ss (mos_ss, 1.08 V, 125 C) | both low, bump | 0.0039 | 0.0031 |

`make glitch` made these figures on the cells of commit a842ddf, from the extracted netlist build/extracted/CKMUX2_X1.spice that `signoff extract` writes, with the corners of signoff/glint_celem.limits.toml. CI runs the same bench after the tests and prints the figures of the commit under test in its log.

Both cells keep X within 1% of VDD of its level. In CKMUX2_X1 the excursion that remains is the S edge itself, which couples into the first stage through the gate capacitance of the select devices.

The kit's cell stays as clean in this bench for another reason. In sg13g2_mux2_1 every A0 and A1 device is in series with a select device in both networks, so with A0 and A1 at the same level nothing drives its first stage the wrong way. While S and its inverse are both low or both high during a select edge, nothing drives that stage at all, and it holds its level on its own capacitance. CKMUX2_X1 drives the stage through the whole edge.

## Layout

The cell is 11 sites wide (5.28 um by 3.78 um, 19.96 um2), one site more than the kit's sg13g2_mux2_1 (10 sites, 18.14 um2), which has no consensus term and 12 transistors.

The first stage and the select inverter share one strip of seven gates, with the output inverter in a strip of its own at the right edge. SB and S stand at the ends of the stage, and the data devices between them. A0 is a full gate column. A1 is split into a PMOS gate between SB and A0 and an NMOS gate between A0 and S, so that the stacks of each network meet in one Z drain beside A0. The consensus devices share one short column at the left end, A1 over the NMOS and A0 over the PMOS, and Metal1 links join their drains to the inner node of each SB stack. Every diffusion of the strip is a contact pitch long, so each gate pad has a gap of its own in the channel. S reaches the select inverter through a poly pad across the supply gap between them.

The stage, select and output devices take the widest Activ that the row holds. The NMOS Activ ends NW.d below the NWell and the PMOS Activ NW.c inside it. Two Metal2 straps join the NMOS and PMOS drains of Z and of SB, and a third carries SB across A0 into its gate pad. The LEF lists them as obstructions. Each input pin offers at least 1.17 um of Metal1 along its Via1 row. The device sizes and the reason for each are in the schematic `cdl/CKMUX2_X1.cdl`.
