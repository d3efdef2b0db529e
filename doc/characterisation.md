# Characterisation

The Liberty files in `lib/` hold every characterised cell of the library at the two corners of the specification. `python3 -m glint_celem.characterise` writes them from ngspice runs of the netlists that `signoff extract` writes from the layout, so the tables include the wiring capacitance of each cell. `make lib` writes the same files into `build/lib/`, and sign-off compares the two copies.

## Corners

| corner | models | VDD | temperature | library |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | `lib/glint_celem_tt.lib` |
| ss | mos_ss | 1.08 V | 125 C | `lib/glint_celem_ss.lib` |

The characteriser reads these points from the specification, so it never runs a corner that sign-off does not judge.

## Tables

| item | value |
|---|---|
| input slew index | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns, as the kit |
| load index | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF, as the kit |
| constraint index | 0.0186, 0.51636, 1.263, 2.5074 ns on both axes, as the kit |
| delay threshold | 50% of VDD |
| slew thresholds | 20% and 80% of VDD |
| input waveform | a straight ramp, so a slew s runs from 0 to 100% in s / 0.6 |
| transient step | at most 10 ps, and a tenth of each measured edge near that edge; a tenth of the fastest known edge throughout a search trial or an input energy run |

Each arc deck covers one cell, corner, edge and side state, and sweeps the whole grid inside ngspice. Each deck runs in its own folder with one ngspice thread. As many decks run at once as the machine has cores, or as `-j N` gives.

## Transient step

One step rule serves every deck of the characteriser and of the kit-loop and glitch benches. It lives in `glint_celem/step_rule.py`.

Every step is at most 10 ps, which keeps the energy of a long settling tail within 0.1 fJ. Near an edge that a deck measures, a row of ngspice breakpoints a tenth of that edge apart keeps the steps no longer than that. A second source in the deck holds 0 V and has its PWL corners at those breakpoints. ngspice also keeps a breakpoint at every corner of a PWL input ramp. A fast input edge so no longer sets the step of the whole run, and ngspice's own error control follows the waveforms in between.

| deck | windows of breakpoints |
|---|---|
| arc | the input ramp; then, where the output edge is faster than 100 ps, a second run with a window from five output edges before its first crossing to one after its second, which takes in the inner stages |
| pin capacitance | each ramp of the pin |
| kit-loop edges | each measured input ramp; then, where an edge of Y is faster than 100 ps, a second run with a window over each measured edge of Y |
| kit-loop function | none, since the run only reads Y at the end of each step |
| glitch | each ramp of S and the seven slews after its start |

A search trial, for setup, hold or pulse width, decides whether the cell captures, and that decision turns on how fast a latch resolves. Such a trial takes a tenth of the fastest edge that it knows over its whole run. For setup and hold that includes the output's edge in the grid point's reference run. An input energy deck measures inner nodes whose edges no window can be placed on, so it takes a tenth of the pin's slew throughout.

The rule is checked against a run with a 1 ps step at the fastest and the slowest grid points of the C2_X1 A arc, where delay and transition agree within 0.5%. The same check on CKG_X1's setup and hold is in the tests with their figures. ngspice must read every deck without a warning, and the run log check stops at any warning that it does not name.

## Arcs

An arc is measured from the state that lets the output switch. For a C-element, the other input already sits at the level that lets Y follow, and Y starts from the opposite stored level. Where more than one side state lets an edge through, the characteriser measures each of them.

The default timing group of an arc takes, at each grid point, the delay, the transition and the energy of the side state that is slowest by delay there. The three figures always come from one state, because a timing tool reads the group as the worst case of its conditions and sign-off re-simulates the group in that state. A group that took its delay from one state and its transition from another would show neither state.

Where two side states of one edge differ by more than 10% of the smaller value in delay or in transition at any grid point of either corner, each level of the other inputs also gets a timing group and an internal_power group of its own, with `when` and `sdf_cond`, beside the default group. Each such group holds the edges that its state has, with that state's tables, and the sense that its state gives. The kit writes sg13g2_mux2_1 the same way. The characteriser decides the split over all the corners of one run and writes the same groups into each corner's file, so that a timing tool that reads both files as corners of one analysis finds every group at both. Characterise the corners together for that reason.

| cell | arcs | groups of their own |
|---|---|---|
| C2_X1 | A to Y and B to Y, rise and fall | none, each edge has one side state |
| C2R_X1 | A to Y and B to Y with RN high; RN to Y as a clear arc (Y falls when RN falls from a stored high); RN to Y as `combinational_rise` (Y rises when RN is released while A and B are high) | none |
| C2R_X2 | those of C2R_X1 | the clear arc, by the levels of A and B |
| CKG_X1 | CLK to GCLK, rise and fall, with the latched GATE high; setup and hold of GATE against the rising edge of CLK | none, its two fall states lie within 2% of each other |
| CKMUX2_X1 | A0 to X and A1 to X with S selecting the pin and the other data pin at either level; S to X as a `non_unate` arc | all three, by the levels of the other two pins; S gets a `positive_unate` group for A0 low and A1 high and a `negative_unate` one for A0 high and A1 low |

The release of RN needs its own arc. Without it a timing tool would never see that Y can rise on the rising edge of RN.

GCLK of CKG_X1 falls from two side states, with GATE still high and with GATE fallen behind the closed latch. The characteriser measures both. At every grid point of both corners they lie within 1.2% in delay and 1.7% in transition, so the arc has its default group alone.

A combinational cell such as CKMUX2_X1 carries a Liberty `function`. The characteriser checks each described arc against that function before it runs anything. Every side state must let its edge through with the declared sense, and each level of the other inputs that lets the edge through must have its side state. The leakage states must cover every input state with the output that the function gives. Each side state holds the other inputs at static levels, and its run folder is named after those levels.

## Setup and hold

The characteriser finds the setup and hold of CKG_X1 for one edge of GATE over the whole 4 by 4 grid in one ngspice deck, point after point along rows of GATE slew. The search window reaches 0.5 ns plus half of both ramps on either side of the clock edge, and its resolution is the window halved 12 times. GCLK drives 1 fF during the search.

The first point is bisected over its whole window, 12 halvings. Each later point starts a warm search from a guess. Along the first row the guess is the point before, or the line through the two before. In later rows it is the point above, moved by the change between the two rows in the column before, or the point above alone in the first column. The trial at the guess tells which side the boundary lies on. The search then steps away from the guess by 8 resolutions, doubling the step each time, until a trial on the other side brackets the boundary, and halves the bracket until it is no wider than the resolution. A boundary outside the window fails the run, as it does for the first point.

Near its boundary a trial's capture need not change only once with the skew, because a latch that is nearly balanced resolves late and its outcome turns on small numerical differences. Where it changes more than once, a warm search and a bisection of the whole window can stop at different changes. At slow clock edges such a band is about 15 ps wide. At tt, with 0.51636 ns on GATE and 2.5074 ns on CLK, a rising GATE is captured at a setup of 105 ps, missed at 110 ps and captured again at 115 ps.

A trial counts as a capture of a high GATE when GCLK stays above 50% of VDD from 1.1 times its reference delay after the clock edge until the run closes. The reference delay is that of GCLK with GATE held high. A trial counts as a capture of a low GATE when GCLK stays below 50% of VDD from the clock edge on.

## Pulse width

CKG_X1's CLK pin has a `min_pulse_width` group, as the kit writes sg13g2_lgcp_1. The `rise_constraint` is the narrowest high pulse and the `fall_constraint` the narrowest low pulse, on the four constraint slews of CLK, measured from one 50% crossing of CLK to the next.

Both edges of a pulse are straight ramps of the slew. A pulse narrower than its ramp turns before it reaches the rail, where the falling ramp meets the rising one, and its top is then a flat a thousandth of the ramp long. The characteriser searches each width between no pulse and one that clears its ramps by 1 ns, to 12 halvings of that window, with 1 fF on GCLK. One deck holds the four slews of a state, the first bisected whole and the others searched warm from the widths before them. A trial passes when GCLK comes within 10% of VDD of the level that it has during the pulse, and is within 10% of VDD of the level that it has after the pulse when the run closes, 1 ns after the pulse ends. Each width is the widest over these states of the enabled gate.

| pulse | state before it | GCLK during | GCLK after |
|---|---|---|---|
| high | CLK low, GATE high | high | low |
| low | CLK high, GATE high, latch high | low | high |
| low | CLK high, GATE risen behind the closed latch | low | high |
| low | CLK high, GATE fallen behind the closed latch | low | low |

A low pulse is the only time that the latch is open, so the last two rows make it long enough for the latch to take a new GATE.

## Capacitance, energy and leakage

| figure | how it is taken |
|---|---|
| pin capacitance | the charge that the input source delivers over the pin's swing, for the rising and the falling edge |
| internal energy of an arc | the charge drawn from VDD over the arc's window, times VDD, less the leakage over the window and less the load's C times VDD squared on a rising output; nothing is taken off a falling output |
| internal energy of an input pin | the same, over one edge of the pin in a state that keeps the output still, with 1 fF on the output |
| leakage | the power from every source in each input state, and in each held state of a state-holding cell |

An arc's internal energy is the whole energy that the supply spends on a transition of the output, the switching input's share included. The kit splits the same total differently. It takes part of it off the arc and puts it in a group of the input pin that applies on every edge of that pin.

Every input pin has `internal_power` groups of its own, with `rise_power` and `fall_power` by the pin's slew. Each group holds one state in which the pin moves and the output stays still, and its `when` names that state, so a tool that honours `when` never adds it to an edge that switches the output. The characteriser fails a run in which the output moves by more than 10% of VDD, or whose `when` does not hold. A pin's rising energy can be negative, where the rising gate pushes charge back into VDD through its overlap capacitance, and its rise and fall then add up to the energy of the cycle. With GATE low, CKG_X1's CLK pin takes 16.31 fJ over a CLK cycle at a 0.0186 ns slew in `lib/glint_celem_tt.lib`.

The leakage includes the power that every input held high delivers. That is the gate tunnelling current of the devices that the input drives, and sign-off re-simulates it so. At tt it is a large share of the whole. The characteriser's leakage runs at tt find about 30 pW for each high input against a mean of 130 to 180 pW from VDD, so the cells' tt figures lie 8 to 24% above VDD's share alone. At ss the subthreshold current of 125 C swamps it, and the two agree within 1%. The operating point of a held state starts from `.nodeset` values on the storage nodes, so that ngspice settles in the state that the `when` condition names.

## Cells for instantiation only

CKMUX2_X1's function is a plain multiplexer, so a synthesis tool would map data multiplexers onto it. Its Liberty cell carries `dont_use : true`, and it reaches a netlist by instantiation only.

## Cost

The characteriser prints, for each corner, its decks, their transients, the CPU time that the decks used and the wall time. Last it prints the summed deck CPU time and half of it, the characterisation time that a machine with two cores would take. `.ci/run` repeats these lines, so every run of CI measures the budget.
