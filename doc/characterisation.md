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

Every run of a search, a pulse width, an arc or an input energy reads its last timepoint, and the deck stops with an error where ngspice ended the run a step or more short of its stop. ngspice keeps the points of a transient that it aborts, and a measure over a window past them need not fail.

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
| CKMUX2_X1 | A0 to X and A1 to X, rise and fall, with the clock's enable set and the other clock and S at each pair of levels | none, its four states of each edge lie within 10% |

The release of RN needs its own arc. Without it a timing tool would never see that Y can rise on the rising edge of RN.

GCLK of CKG_X1 falls from two side states, with GATE still high and with GATE fallen behind the closed latch. The characteriser measures both. At every grid point of both corners they lie within 1.2% in delay and 1.7% in transition, so the arc has its default group alone.

A0 and A1 of CKMUX2_X1 each reach X from four side states, one for each pair of levels of the other clock and S. On the extracted netlist they lie within 1.2% in delay and 4.5% in transition at every grid point of both corners, so each arc has its default group alone. Their energies differ by up to 79% on a falling X and 48% on a rising X, because S and the other clock set what the master of the clock's flip-flop does on each edge. The default group's energy table so moves between states whose delays differ by about 1% from one grid point to the next. The spreads were read from the side state results that `python3 -m glint_celem.characterise -j 8` saved under build/characterise in the run that wrote the committed Liberty files.

A combinational cell carries a Liberty `function`. The characteriser checks each described arc against that function before it runs anything. Every side state must let its edge through with the declared sense, and each level of the other inputs that lets the edge through must have its side state. The leakage states must cover every input state with the output that the function gives. Each side state holds the other inputs at static levels, and its run folder is named after those levels.

A cell with state carries a statetable and a `state_function`. Before it runs anything, the characteriser follows every side state through the statetable from unknown nodes. The output must be known and at the opposite level just before the edge, and the edge must switch it. The same walk holds the captured levels of each setup and hold, the output levels during and after each pulse, and the still output of each input energy state to the description. Each leakage state must hold its nodes, with the output that the `state_function` gives.

## Clock multiplexer

CKMUX2_X1 passes the clock that S chose. Its two enables, EN0 and EN1, are master-slave flip-flops that sample on the falling edge of their own clock, so its statetable has two nodes and falling-edge entries. EN0 takes `!S & !EN1` when A0 falls, EN1 takes `S & !EN0` when A1 falls, and `X = (A0&EN0)|(A1&EN1)`.

The cell has no reset. Its module gives the nodes' levels at power-up, both enables low, and the characteriser fails a cell whose statetable reads edges without them. Sign-off's `start` nets of the cell, in `signoff/glint_celem.toml`, put the schematic's flip-flop nets at those levels, Liberty takes them as state 0, and the Verilog primitives start from them. A test holds the three to each other.

No state of the cell follows from input levels alone, so each side state is written as the clock steps that reach it from any power-up state. S low and a falling A1 clear EN1, and then a falling A0 sets EN0. S high and a falling A0 clear EN0, and then a falling A1 sets EN1. The characteriser walks these steps through the statetable from the power-up levels and starts every run of the cell where they end, instead of simulating them. The inputs start at their levels there, and an `.ic` line puts each flip-flop net of the module's `STATE_NETS` at its level, so that the operating point holds that state and the run lets it go. Every run reads EN0 and EN1 at time zero and stops the deck with an error where either stands more than 10% of VDD from its level. A `.nodeset` guess is not enough here, since ngspice falls back to gmin stepping on some states and then settles a slave in the other state. Cells whose output tells their one node still step their inputs, as below.

| figure | state |
|---|---|
| A0 to X | EN0 set, then A1 and S at each pair of levels |
| A1 to X | EN1 set, then A0 and S at each pair of levels |
| setup and hold of S against the falling A0, S captured low | EN1 cleared by A1, which then stays low |
| setup and hold of S against the falling A0, S captured high | EN1 cleared by A1, which then stays low, and EN0 set by A0, which then rises again |
| setup and hold of S against the falling A1, S captured high | EN0 cleared by A0, which then stays low |
| setup and hold of S against the falling A1, S captured low | EN0 cleared by A0, which then stays low, and EN1 set by A1, which then rises again |
| leakage | every input state with both enables low, EN0 set or EN1 set, the 24 states that the cell reaches from power-up |

The characteriser lists every state that single input moves reach from the power-up levels and fails unless the leakage states are exactly those. Each leakage condition and each input energy condition of CKMUX2_X1 names EN0 and EN1 where it needs them, since X alone does not tell them. OpenSTA reads a `when` that names an internal pin.

## Setup and hold

The characteriser finds the setup and hold of CKG_X1 for one edge of GATE over the whole 4 by 4 grid in one ngspice deck, point after point along rows of GATE slew. It finds those of S against each falling clock of CKMUX2_X1 the same way. The search window reaches 0.5 ns plus half of both ramps on either side of the clock edge, and its resolution is the window halved 12 times. The output drives 1 fF during the search.

The first point is bisected over its whole window, 12 halvings. Each later point starts a warm search from a guess. Along the first row the guess is the point before, or the line through the two before. In later rows it is the point above, moved by the change between the two rows in the column before, or the point above alone in the first column. The trial at the guess tells which side the boundary lies on. The search then steps away from the guess by 8 resolutions, doubling the step each time, until a trial on the other side brackets the boundary, and halves the bracket until it is no wider than the resolution. A boundary outside the window fails the run, as it does for the first point.

Near its boundary a trial's capture need not change only once with the skew, because a latch that is nearly balanced resolves late and its outcome turns on small numerical differences. Where it changes more than once, a warm search and a bisection of the whole window can stop at different changes. At slow clock edges such a band is about 15 ps wide. At tt, with 0.51636 ns on GATE and 2.5074 ns on CLK, a rising GATE is captured at a setup of 105 ps, missed at 110 ps and captured again at 115 ps.

The reference run holds the pin, and the corners of its flat PWL edge lie a second past the run. At a slow clock edge of CKMUX2_X1, corners inside the run met the slave as it flipped, and ngspice found no timestep there. A trial that ngspice ends short for that reason runs once more with a step 3% shorter, which moves the timepoints off the corner, and a second short run stops the deck.

A trial counts as a capture of a high GATE when GCLK stays above 50% of VDD from 1.1 times its reference delay after the clock edge until the run closes. The reference delay is that of GCLK with GATE held high. A trial counts as a capture of a low GATE when GCLK stays below 50% of VDD from the clock edge on.

X of CKMUX2_X1 would show what an enable took only in the clock's next high phase, while the enable itself moves just after the falling edge. A check of S is therefore judged on the enable that the clock loads, which the module names with `shows`, in place of X.

The Liberty groups of S carry no `when`, so each figure must hold in every state in which the check applies. A capture that moves the enable needs S to settle earlier and to stay longer than one that leaves the enable where it stands, because the flip-flop then has to overturn the level that its slave holds. Each captured level of S therefore starts from the state in which its capture moves the enable, which the module gives with `states`. The capture counts when the enable crosses 50% of VDD towards the captured level within 1.1 times its reference delay after the clock edge and stays there until the run closes. The reference delay is that of the same enable edge with S held at the captured level, and the run closes 1 ns after the later of the two searched edges. The characteriser stops a check whose enable already stands at the captured level before the edge.

| check | S captured | enable before the clock falls | enable after the clock falls |
|---|---|---|---|
| against the falling A0 | low | EN0 clear | EN0 set |
| against the falling A0 | high | EN0 set | EN0 clear |
| against the falling A1 | low | EN1 set | EN1 clear |
| against the falling A1 | high | EN1 clear | EN1 set |

Where a check has a side state on a cell that steps, every trial first takes the inputs through its steps, one each 0.85 ns with ramps of the fastest slew, 0.0186 ns, and then moves S to its level before the search in one more step. The search starts 0.85 ns after that. CKMUX2_X1 starts held instead, with S at its level before the search, and its flip-flop nets at the levels that go with that S.

Sign-off's arcs check does not simulate the setups, holds and high pulse widths of CKMUX2_X1, nor the high pulse width of CKG_X1's CLK, because no input sequence that it allows shows them. `tests/test_clock_cell_timing.py` checks each of them at the first grid point at tt with a second simulation that shares no code with the characteriser. Its CKMUX2_X1 bench starts at A0 and A1 high and clears the other enable with a falling clock. A falling edge of the checked clock then clears its enable for a capture that sets it, and sets it for a capture that clears it. The bench moves S and the clock as the check says, and reads the enable and X in the clock's next high phase. It counts a capture as the characteriser does, with the enable's delay measured in a run of its own with S held. S moved 10 ps beyond each setup or hold of the typical Liberty must be captured, and S moved 10 ps short of it must not. For the four checks that clear an enable, S moved 10 ps beyond the figure must also keep an enable clear that was clear before the edge, and the figures that the characteriser found from a clear enable, kept in `tests/cases/clock_cell_timing/`, must fail. A high pulse of A0, A1 or CKG_X1's CLK 10 ps wider than its Liberty width must move the enable or GCLK, and one of half that width must not.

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

A0 and A1 of CKMUX2_X1 each have a `min_pulse_width` group with the narrowest pulses that still move the clock's enable. A high pulse loads the master and a low pulse passes it to the slave. Each run starts held at the state before the pulse. X shows a new enable only while the clock is high, so after a high pulse the clock rises again one step later, and the level after the pulse is judged 1 ns after that rise. The swing during the pulse is judged until that rise. The rows of A1 are those of A0 with S the other way round.

| A0 pulse | state before it | X during | X after |
|---|---|---|---|
| high | A0 low, both enables low, S low | low | high, once A0 rises again |
| high | A0 low, EN0 set, S high | high | low, once A0 rises again |
| low | A0 high, both enables low, the master loaded with S low | low | high |
| low | A0 high, EN0 set, the master loaded with S high | low | low |

## Capacitance, energy and leakage

| figure | how it is taken |
|---|---|
| pin capacitance | the charge that the input source delivers over the pin's swing, for the rising and the falling edge |
| internal energy of an arc | the charge drawn from VDD over the arc's window, times VDD, less the leakage over the window and less the load's C times VDD squared on a rising output; nothing is taken off a falling output |
| internal energy of an input pin | the same, over one edge of the pin in a state that keeps the output still, with 1 fF on the output |
| leakage | the power from every source in each input state, and in each held state of a state-holding cell |

An arc's internal energy is the whole energy that the supply spends on a transition of the output, the switching input's share included. The kit splits the same total differently. It takes part of it off the arc and puts it in a group of the input pin that applies on every edge of that pin.

Every input pin has `internal_power` groups of its own, with `rise_power` and `fall_power` by the pin's slew. Each group holds one state in which the pin moves and the output stays still, and its `when` names that state, so a tool that honours `when` never adds it to an edge that switches the output. The characteriser fails a run in which the output moves by more than 10% of VDD, or whose `when` does not hold. A pin's rising energy can be negative, where the rising gate pushes charge back into VDD through its overlap capacitance, and its rise and fall then add up to the energy of the cycle. With GATE low, CKG_X1's CLK pin takes 16.31 fJ over a CLK cycle at a 0.0186 ns slew in `lib/glint_celem_tt.lib`.

An input energy run whose second edge moves a node, such as A0 of CKMUX2_X1 falling with S and both enables low, takes off the leakage of the state that the edge leaves from there on.

The leakage includes the power that every input held high delivers. That is the gate tunnelling current of the devices that the input drives, and sign-off re-simulates it so. At tt it is a large share of the whole. The characteriser's leakage runs at tt find about 30 pW for each high input against a mean of 130 to 180 pW from VDD, so the cells' tt figures lie 8 to 24% above VDD's share alone. CKMUX2_X1, with its two flip-flops, draws a mean of about 560 pW from VDD at tt on its schematic. At ss the subthreshold current of 125 C swamps it, and the two agree within 1%. The operating point of a held state starts from `.nodeset` values on the storage nodes, so that ngspice settles in the state that the `when` condition names. Each such net's level is a function of the inputs and the nodes. The master of a CKMUX2_X1 flip-flop holds the enable while its clock is low and the enable's next value while the clock is high. The operating point of all 24 states solves without gmin stepping only when the master nets start at that level, and with gmin stepping the slaves settle at the master's level instead of the nodeset.

## Cells for instantiation only

CKMUX2_X1 switches only on falling clock edges and belongs in clock paths. Its Liberty cell carries `dont_use : true`, and it reaches a netlist by instantiation only. A0 and A1 carry `clock : true`, as every input that clocks a check or has a pulse width does.

## Verilog of a cell with edges

The Verilog model holds each node of a statetable with edges in a sequential primitive of its own, with a row for every edge of every input that the node reads. EN0 reads A0, S and EN1, and EN1 reads A1, S and EN0. An edge from a level to x is read both ways, so a clock that moves from 1 to x may have fallen, and the enable becomes unknown unless both readings agree. A move from x to a level reads as no edge, since Liberty starts the statetable with the inputs at their first levels and no edge. The enables so keep their power-up levels while the inputs take their first levels at time zero. Later in a run, a clock that goes from 0 to x and back to 0 also leaves its enable as it was, although the x could hide a pulse. The model has `$setuphold` of S against `negedge A0` and `negedge A1`.

## Cost

The characteriser prints, for each corner, its decks, their transients, the CPU time that the decks used and the wall time. Last it prints the summed deck CPU time and half of it, the characterisation time that a machine with two cores would take. `.ci/run` repeats these lines, so every run of CI measures the budget.
