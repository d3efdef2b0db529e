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
| transient step | a tenth of the fastest edge of the run, at most 10 ps |

Each deck covers one cell, corner, edge and side state, and sweeps the whole grid inside ngspice. A grid point runs first with a step of a tenth of its input slew. Where the output edge turns out faster than ten such steps, the point runs again with a tenth of the output edge. Each deck runs in its own folder with one ngspice thread, and as many decks run at once as the machine has cores.

## Arcs

An arc is measured from the state that lets the output switch. For a C-element, the other input already sits at the level that lets Y follow, and Y starts from the opposite stored level. Where more than one side state lets an edge through, the characteriser measures each of them and keeps the slowest, because a timing tool takes the table as the worst case of its `when` condition.

| cell | arcs |
|---|---|
| C2_X1 | A to Y and B to Y, rise and fall |
| C2R_X1 | A to Y and B to Y with RN high; RN to Y as a clear arc (Y falls when RN falls from a stored high); RN to Y as `combinational_rise` (Y rises when RN is released while A and B are high) |
| CKG_X1 | CLK to GCLK, rise and fall, with the latched GATE high; setup and hold of GATE against the rising edge of CLK |
| CKMUX2_X1 | A0 to X and A1 to X with S selecting the pin and the other data pin at either level; S to X as one `non_unate` group, whose rise table keeps the slower of the two S edges that raise X and whose fall table the slower of the two that lower it |

The release of RN needs its own arc. Without it a timing tool would never see that Y can rise on the rising edge of RN.

A combinational cell such as CKMUX2_X1 carries a Liberty `function`. The characteriser checks each described arc against that function before it runs anything. Every side state must let its edge through with the declared sense, and each level of the other inputs that lets the edge through must have its side state. The leakage states must cover every input state with the output that the function gives. Each side state holds the other inputs at static levels, and its run folder is named after those levels.

## Setup and hold

The characteriser finds the setup and hold of CKG_X1 by bisection inside one ngspice deck for each grid point. The search window reaches 0.5 ns plus half of both ramps on either side of the clock edge, and the bisection halves it 12 times, a fixed count. GCLK drives 1 fF during the search.

A trial counts as a capture of a high GATE when GCLK stays above 50% of VDD from 1.1 times its reference delay after the clock edge until the run closes. The reference delay is that of GCLK with GATE held high. A trial counts as a capture of a low GATE when GCLK stays below 50% of VDD from the clock edge on.

## Capacitance, energy and leakage

| figure | how it is taken |
|---|---|
| pin capacitance | the charge that the input source delivers over the pin's swing, for the rising and the falling edge |
| internal energy | the charge drawn from VDD over the arc's window, times VDD, less the leakage over the window and less the load's C times VDD squared on a rising output |
| leakage | the power from every source in each input state, and in each held state of a state-holding cell |

The leakage includes the gate leakage that the input sources feed, because sign-off re-simulates it so. The operating point of a held state starts from `.nodeset` values on the storage nodes, so that ngspice settles in the state that the `when` condition names.
