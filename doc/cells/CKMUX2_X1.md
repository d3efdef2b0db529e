# CKMUX2_X1, glitch-free clock multiplexer

CKMUX2_X1 passes one of two clocks to X. S selects A0 while it is low and A1 while it is high. You can move S at any time while both clocks run, and the cell hands X from one clock to the other without a runt and without a pulse shorter than the shorter phase of the two clocks.

Each clock has an enable flip-flop that samples on the clock's own falling edge, so an enable changes only while its clock is low. EN0 takes `!S & !EN1` when A0 falls and EN1 takes `S & !EN0` when A1 falls, so one enable is given only once the other is off. A NAND of each clock with its enable and a NAND of the two results make X.

| stage | devices | job |
|---|---|---|
| select inverter | 2 | SB for the A1 half |
| clock inverter, one per clock | 2 | the inverted clock for the flip-flop |
| clocked NOR, one per clock | 7 | the next enable, `!S & !EN1` or `S & !EN0`, onto the master while the clock is high |
| master and slave latches, one pair per clock | 14 | hold the enable, which moves just after the clock falls |
| NAND of the clock and its enable | 4 each | N0 and N1, which carry the clock |
| output NAND | 8 | X from N0 and N1, two stacks in opposite order so that A0 and A1 see the same path |

The cell has 64 transistors. The flip-flops are static, so the enables hold with the clocks stopped at either level.

## Pins

| pin | direction | function |
|---|---|---|
| A0 | input, clock | clock selected while S is low |
| A1 | input, clock | clock selected while S is high |
| S | input | select, sampled on the falling edges of A0 and A1 |
| X | output, clock | selected clock |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Function

| event | EN0 | EN1 |
|---|---|---|
| A0 falls | `!S & !EN1` | holds |
| A1 falls | holds | `S & !EN0` |
| A0 and A1 fall together | `!S & !EN1` | `S & !EN0` |
| no clock falls | holds | holds |

X is `(A0 & EN0) | (A1 & EN1)`. Once the cell has run, at most one enable is set, so X is A0, A1 or low.

## Switching between clocks

When S rises while X follows A0, the cell switches in three steps.

1. At the next falling edge of A0, EN0 clears. The high phase that A0 was in when S rose reaches X whole, and X stays low from that edge on.
2. At the first falling edge of A1 after EN0 has cleared, EN1 sets. A1 is low then, so X stays low.
3. X follows A1 from its next rising edge, with a whole high phase.

X is low between the two clocks for at least the low phase of A1, and the switch takes at most a period of A0, a period of A1 and the low phase of A1. A falling S hands X back to A0 the same way.

Both clocks must run for a switch to finish. If the old clock has stopped, its enable never clears, and X stays at that clock's last level. If the new clock has stopped, X stays low after the old clock's last falling edge and follows the new clock once it runs.

S is sampled on the falling edge of each clock and must meet the setup and hold of the Liberty against both edges. An S edge inside that window is taken at that falling edge or at the next, and the flip-flop that takes it has the clock's low phase to settle before its enable can reach X.

## Power-up

The cell has no reset, so the enables power up at any level. Within two falling edges of each clock the cell reaches a legal state and then follows the selected clock. Until then X may carry either clock, or both ORed together. Keep the logic that X clocks in reset for the first two cycles of each clock. The Liberty statetable and the Verilog model start with both enables low, and sign-off starts the transistor netlist there through the `start` nets of `signoff/glint_celem.toml`.

## Synthesis

CKMUX2_X1 switches only on falling clock edges and belongs in clock paths. Its Liberty cell carries `dont_use : true`. Place it by instantiation.

## Timing

The Liberty files give the delays from A0 and A1 to X, the setup and hold of S against the falling edge of each clock, and the narrowest high and low pulse of each clock that still moves its enable. S has no arc to X. The table gives the figures at the first point of the constraint grid, 0.0186 ns on both pins, from `lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib`. Each pair is for a rising and a falling S, or for A0 and A1.

| figure | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) |
|---|---|---|
| setup of S against a falling A0, S rising and falling | 172.7 ps, 169.3 ps | 296.4 ps, 274.3 ps |
| hold of S against a falling A0, S rising and falling | -89.5 ps, -44.1 ps | -142.6 ps, -52.6 ps |
| setup of S against a falling A1, S rising and falling | 219.1 ps, 273.5 ps | 360.9 ps, 461.8 ps |
| hold of S against a falling A1, S rising and falling | -93.1 ps, -186.7 ps | -137.7 ps, -303.6 ps |
| narrowest high pulse of A0 and A1 | 186.5 ps, 186.3 ps | 305.6 ps, 304.8 ps |
| narrowest low pulse of A0 and A1 | 146.0 ps, 145.7 ps | 241.4 ps, 240.9 ps |

A hold below zero lets S change before the clock edge. Setup and hold are counted on the enable that the edge loads. Each check starts with that enable at the other level from the one that S gives it, so the edge must move the enable, and the figure also holds where the enable already stands at that level. The enable must reach the captured level within 1.1 times its delay with S held, so each window is a little wider than the band in which the flip-flop takes the wrong level. `doc/characterisation.md` says how each figure is searched, and `doc/kit_comparison.md` sets the delays from A0 against sg13g2_mux2_1.

## Switching between running clocks

The clock switch bench measures what a switch between running clocks leaves at X. A0 runs with a period of 2 ns and A1 with a period of 3 ns, both with a high phase of half the period and edges of 0.0966 ns (20% to 80% of VDD). X drives 0.0234 pF, the operating point of the kit comparison. Both clocks rise together at the start of their common period of 6 ns.

The bench runs 16 copies of the cell on the same two clocks, each with its own S. The S edges of the copies lie 0.375 ns apart, starting 0.1875 ns into the common period, so that no S edge meets a clock edge head on. S rises two common periods after the clocks start, which hands X from A0 to A1, and falls three common periods later, which hands X back. By the first S edge each clock has run two cycles, in which a multiplexer without reset settles from power-up.

Each S edge has a window that opens 3 ns before it, one period of the slower clock, and closes 12.5 ns after it. A multiplexer that sequences the switch ends the old clock's phase at a falling edge of the old clock and starts the new clock after a falling edge of the new one, so X may wait up to a period of the old clock, a period of the new clock and the new clock's low phase before it carries the new clock. That is 6.5 ns from A0 to A1 and 6 ns back. The window holds this wait, one more period of the new clock and a margin of one period of the slower clock for the enables and the delay of X. Within the window the bench takes the narrowest high pulse and the narrowest low pulse at X, each between two successive crossings of half of VDD.

At the end of each window X must follow the clock that S selects. Its last two rising edges in the window must lie one period of that clock apart, and each must lie within 0.5 ns of a rising edge of that clock. A following X lags its clock by the clock-to-X delay, about 0.3 ns at most at ss, while X on the other clock or on an inverted clock is off by 1 ns or more in period or in place. If X sticks, stays on the old clock or takes the wrong one, the bench stops with an error, so such a cell cannot show clean pulses.

In the same window the bench also takes the largest runt, a swing of X toward half of VDD that turns back before it gets there. Within each stretch where X stays on one side of half of VDD, the height of a runt is how far its peak stands above the higher of two levels, the lowest point of X before the peak and the lowest point after it in that stretch. A high stretch is measured the same way down from VDD, and the bench gives the height as a share of VDD. An ordinary edge only moves one way inside a stretch, so it adds nothing. A swing that reaches half of VDD ends the stretch and counts as a pulse instead. The bench stops with an error if X does not come within 10% of VDD of both rails in a span, so a runt of 0 always comes from a rail that X held.

The table gives the narrowest pulse and the largest runt over all 32 S edges, each with the level at X, the S edge and its time into the common period. The kit's sg13g2_mux2_1 runs in the same bench.

| corner | cell | narrowest pulse | made by | largest runt | made by |
|---|---|---|---|---|---|
| tt (mos_tt, 1.2 V, 25 C) | CKMUX2_X1 | 0.998 ns, low | S rise at 2.4375 ns | 0.002 of VDD, low | S fall at 5.8125 ns |
| tt (mos_tt, 1.2 V, 25 C) | sg13g2_mux2_1 | 0.073 ns, high | S fall at 2.8125 ns | 0.319 of VDD, low | S rise at 2.0625 ns |
| ss (mos_ss, 1.08 V, 125 C) | CKMUX2_X1 | 0.997 ns, high | S rise at 2.0625 ns | 0.003 of VDD, low | S fall at 5.8125 ns |
| ss (mos_ss, 1.08 V, 125 C) | sg13g2_mux2_1 | 0.104 ns, low | S fall at 4.6875 ns | 0.435 of VDD, high | S rise at 3.1875 ns |

`python3 -m glint_celem.benches.clock_switch -j 3` made these figures on the cells of commit 56ffc64, from the extracted netlist build/extracted/CKMUX2_X1.spice, with the corners of signoff/glint_celem.limits.toml. `make clock-switch` runs the same bench, and CI runs it after the glitch bench and prints the figures of the commit under test in its log.

Sign-off runs the bench on CKMUX2_X1 alone, as the bench `clock_switch` of `signoff/glint_celem.toml`, through `python3 -m glint_celem.benches.clock_switch --signoff`. For each corner, signoff gives the models, the temperature and the netlist from `signoff extract` in its SIGNOFF_ variables, and the bench prints its figures without a prefix. The rows ckmux2_narrowest_pulse and ckmux2_largest_runt judge `narrowest_pulse_ns` and `largest_runt_frac`. The bench also prints the narrowest high and low pulse, the phases of the two worst S edges and `largest_lag_ns`, the largest lag of X behind the selected clock at the end of a window. It stops with an error when a variable is missing or empty, when the netlist lacks the cell and when a simulation fails.

CKMUX2_X1 meets both rows. Its narrowest pulse is a whole phase of the faster clock, 1.0 ns, less the difference between the delays of X's rising and falling edges, and its largest runt is a bump of a few millivolts while X holds a rail. The kit's sg13g2_mux2_1 follows S at once, so it passes on pulses shorter than either half period of 1.0 ns and 1.5 ns, and at other phases the pulse that S cuts short turns back before it reaches half of VDD. A flip-flop downstream may or may not take such a runt for a clock edge.

## Glitch figures

The glitch bench switches S up and down once with straight ramps of 0.0186 ns (20% to 80% of VDD), the fastest slew of the characterisation grid, while X drives 1 fF, the lightest load of the grid. Before the S edges, both clocks of each copy fall in turn with S low, A1 first and then A0 0.9 ns later, which sets EN0. One copy then raises A0 and A1 again, and the bench takes the deepest dip of X below VDD. The other copy keeps both low, and the bench takes the highest bump of X above VSS. Each figure is the larger one over the two S edges, as a share of VDD. The kit's sg13g2_mux2_1 runs in the same bench beside it, where the falling clocks change nothing.

| corner | A0 and A1 | CKMUX2_X1 | sg13g2_mux2_1 |
|---|---|---|---|
| tt (mos_tt, 1.2 V, 25 C) | both high, dip | 0.0067 | 0.0048 |
| tt (mos_tt, 1.2 V, 25 C) | both low, bump | 0.0058 | 0.0030 |
| ss (mos_ss, 1.08 V, 125 C) | both high, dip | 0.0097 | 0.0049 |
| ss (mos_ss, 1.08 V, 125 C) | both low, bump | 0.0087 | 0.0031 |

`make glitch` made these figures on the cells and the bench of commit 56ffc64, from the extracted netlist build/extracted/CKMUX2_X1.spice that `signoff extract` writes, with the corners of signoff/glint_celem.limits.toml. CI runs the same bench after the tests and prints the figures of the commit under test in its log.

Both cells keep X within 1% of VDD of its level. S reaches X of CKMUX2_X1 only through a falling clock edge, so with the clocks still an S edge moves no enable, and what reaches X is coupling alone.

## Layout

The cell is 47 sites wide (22.56 um by 3.78 um, 85.28 um2), 4.7 times the kit's sg13g2_mux2_1 (10 sites, 18.14 um2), which has no enables and 12 transistors. The row height, and not the device widths, sets the width, since the 64 devices stand on 37 gate columns, each a contacted pitch from the next so that every gate pad has room beside its neighbours.

One enable half, with the clock inverter, the clocked NOR, the master, the slave and the NAND of the clock and its enable, is drawn once and mirrored for A1. The output NAND and the select inverter sit between the halves. EN0 and EN1 cross the cell on two Metal3 lines over the second and fourth channel tracks, each reached through a Via2 on a Metal2 strap of its flip-flop and of the other half's clocked NOR. The lines stay off the rails because the flow lands a Via1 to Via4 stack on a rail wherever a power strap crosses it, whatever cell lies below. A Metal2 line along a rail would meet that stack's pad and short its enable to VDD or VSS. `make gds` refuses any row cell whose Metal2 or higher metal comes within 0.355 um of a rail's centre line, the pad's 0.145 um and one Metal2 space. The LEF lists every Metal2 and Metal3 shape and every Via1 and Via2 cut as an obstruction. A0 and A1 are 1.02 um of Metal1 and S is 2.04 um. The device sizes and the reason for each are in the schematic `cdl/CKMUX2_X1.cdl`.
