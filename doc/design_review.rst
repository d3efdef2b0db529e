Design review findings
======================

The plan of glint-celem was read by three reviewers before any design work, each hunting one kind of failure: ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification later added two cases on the dual-rail gates, and a review of the plan for the third group of cells added findings of its own. This page keeps every finding with the fix that the plan took and the test or run that covers it. Where the part that brings the test is not built yet, the last column names that part, and the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| id | severity | failing case                                     | fix                                                | covering test or run                                 |
+====+==========+==================================================+====================================================+======================================================+
| R1 | high     | The kit's DRC deck runs the global density rules | The lone check and the PCell sweep run the deck    | ``tests/test_drc.py``: a copy of the lone primitive  |
|    |          | by default. A sheet of kit inverters fails       | with ``--no_density`` and say so in every report.  | sheet with one planted spacing error reports exactly |
|    |          | AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c    | A marker in no instance or in several fails the    | that instance, and a marker outside every instance   |
|    |          | with sheet-sized markers, so every sweep point   | sweep.                                             | or in two instances fails. The sweep bench           |
|    |          | reads as a miss.                                 |                                                    | ``glint_celem.benches.pcell_sweep`` prints           |
|    |          |                                                  |                                                    | ``first_pass_clean_pct`` and fails on such a marker. |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R2 | high     | A primitive without a tap fails LU.b when placed | Each primitive has a ``tap`` parameter, on by      | ``tests/test_primitives.py``: a lone NMOS stack gets |
|    |          | alone, and a device under 0.30 um has no room    | default. Cells turn it off because their rail taps | LU.b with the tap off and no marker with it on, and  |
|    |          | for a contact.                                   | serve. Narrow devices get their Activ widened at   | W = 0.15 um is clean.                                |
|    |          |                                                  | the contacts.                                      |                                                      |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R3 | high     | CI on two cores overruns its budget, and a 20 ps | The synthesis case leaves the landing job. The     | ``.ci/run`` prints the core count and the time of    |
|    |          | transient step puts the fastest slew 4% off.     | transient step is a tenth of the fastest edge, at  | each step, and ``make lib`` the transient count.     |
|    |          |                                                  | most 10 ps. Each landing prints its step times.    | ``tests/test_characterise.py`` checks the step rule  |
|    |          |                                                  |                                                    | against a 1 ps run of a C2_X1 arc at the fastest     |
|    |          |                                                  |                                                    | grid point.                                          |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R4 | medium   | A planted fault without a build step leaves the  | Every fault entry has ``build = "make gds"`` and   | Two planted faults, ckmux2_swap_select_data and      |
|    |          | healthy layout in the copy, and a bench that     | remakes the views its check reads. The VCHK2 bench | ckg_swap_enable_clock, swap a select or enable pin   |
|    |          | crashes on a missing crossing is no catch.       | prints 20 ns when Y never crosses.                 | with a data or clock pin in both the layout and the  |
|    |          |                                                  |                                                    | schematic. Each [[fault]] entry rebuilds the GDS     |
|    |          |                                                  |                                                    | with make gds, and signoff run reports both caught   |
|    |          |                                                  |                                                    | on logic. The VCHK2 stuck-open fault and its bench   |
|    |          |                                                  |                                                    | come with VCHK2_X1 and are listed as pending.        |
|    |          |                                                  |                                                    |                                                      |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R5 | medium   | OpenSTA breaks the kit C-element loop at the     | The timing script reads a loop-free copy with the  | Comes with the synthesis case.                       |
|    |          | wrong gate and times the falling output 39%      | named pins cut and their load restored, and stops  |                                                      |
|    |          | short.                                           | when a loop edge remains.                          |                                                      |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R6 | medium   | A C-element written with ``function : "IQ"``     | Every statetable cell writes its output with       | ``tests/test_synthesis.py`` runs Yosys and ABC on a  |
|    |          | stops ABC with "cannot find var IQ".             | ``state_function``, and ABC gets our state-holding | small XOR with the kit's and our typical Liberty and |
|    |          |                                                  | cells as ``dont_use``.                             | C2_X1 as dont_use. It exits 0 and the netlist holds  |
|    |          |                                                  |                                                    | no cell of ours. Sign-off's liberty and logic checks |
|    |          |                                                  |                                                    | read the same file.                                  |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R7 | low      | A validity-checker bench that drives only T      | The bench drives T and then F. The NOR-branch row  | Comes with VCHK2_X1 and its fault bench.             |
|    |          | cannot see the NOR devices on F.                 | binds, the all-device row is a stretch row, and    |                                                      |
|    |          |                                                  | the six hold-branch devices are listed as misses.  |                                                      |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| R8 | low      | Metal2 tracks at 0.42 um against 0.48 um sites   | Input pins offer at least 0.57 um of Metal1 across | The kit study computes the width and finds that 0.57 |
|    |          | leave a narrow pin without on-track access at    | their Via1 row where the cell's width allows.      | um holds at one alignment and 0.625 um at any. The   |
|    |          | four of seven offsets.                           |                                                    | C2_X1 input pins are 1.28 um (A) and 2.185 um (B)    |
|    |          |                                                  |                                                    | long. The routed block (``make block``) places C2_X1 |
|    |          |                                                  |                                                    | at seven site offsets, routes with no detailed-      |
|    |          |                                                  |                                                    | routing violation and passes sign-off's routed       |
|    |          |                                                  |                                                    | check.                                               |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+

Cases of the second reading
---------------------------

The second reading found two cases by reading the plan and the specification. Each was checked with the shortest run that shows it. Both concern parts that are not built yet, so their rules stand in the pending rows of those parts until they are.

+----+-----------------------------------------------------+-----------------------------------------------------+------------------------------------------------------+
| id | case                                                | finding                                             | rule for the part, and where it is covered           |
+====+=====================================================+=====================================================+======================================================+
| S1 | The plan models DRAND2_X1 as Y_T = EN & A_T & B_T,  | The case holds. The schematic deck                  | The Verilog and Liberty models of DRAND2_X1 and      |
|    | so its output returns to neutral as soon as the     | ``tests/cases/sabl_hold/drand2_hold.sp`` (tt,       | DRXOR2_X1 hold Y_T and Y_F until EN falls, with a    |
|    | inputs do. The circuit holds its output while EN    | 25 C) keeps the asserted output at 1.200 V through  | statetable and ``state_function``, rising and        |
|    | stays high, so gate-level simulation would show a   | a 5 ns neutral window for the AND and the XOR, in   | falling arcs from EN, and rise-only arcs from the    |
|    | return to neutral that the silicon never makes.     | both data cases. It falls 110 to 113 ps after EN    | data pins. The held state is dynamic, because        |
|    |                                                     | falls. Its README gives every figure.               | nothing drives the low sense node in that window,    |
|    |                                                     |                                                     | so the cell's datasheet must give a longest          |
|    |                                                     |                                                     | evaluate time measured on the cell. Covered when     |
|    |                                                     |                                                     | the cells are built.                                 |
+----+-----------------------------------------------------+-----------------------------------------------------+------------------------------------------------------+
| S2 | The balance rows do not fix the output load or the  | The case holds by arithmetic. An equal load C on    | The balance bench runs on the netlist that           |
|    | netlist. NED is the charge spread over the largest  | each output adds C times VDD to every cycle's       | ``signoff extract`` writes, with an equal 1 fF load  |
|    | charge, so an equal load on each output dilutes it. | charge, since one output rises per cycle. A spread  | on each output, the lowest load of the table index,  |
|    |                                                     | of 16 to 20 fF of switched capacitance gives NED    | and drives the kit's and2_1 and xor2_1 with the same |
|    |                                                     | 4/20 = 20% unloaded, 4/70 = 5.7% with 50 fF and     | load. Covered when the bench is built.               |
|    |                                                     | 1.3% with 300 fF, so the 10% row and the 2% stretch |                                                      |
|    |                                                     | row could pass with the same imbalance. A schematic |                                                      |
|    |                                                     | deck would also hide any mismatch between the       |                                                      |
|    |                                                     | routed rails.                                       |                                                      |
+----+-----------------------------------------------------+-----------------------------------------------------+------------------------------------------------------+

Findings of the third group's review
------------------------------------

Before the third group of cells was planned in detail, one reviewer read the revised plan, the specification, the pending list and the issues that carry the work, and hunted failures between the parts. This section keeps each finding as its part lands.

+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| id | severity | failing case                                     | fix                                                | covering test or run                                 |
+====+==========+==================================================+====================================================+======================================================+
| T4 | high     | A default timing group that takes its delay from | Each timing group takes its delay, transition and  | ``tests/test_liberty_groups.py``: the CKG_X1 CLK     |
|    |          | one side state and its transition from another   | energy from one side state, the slowest by delay   | fall keeps delay, transition and energy of the       |
|    |          | fails sign-off's arcs check, which re-simulates  | at each grid point. Side states of one edge that   | slower state with the states in both orders; the     |
|    |          | a group in its slowest state and compares both   | differ by more than 10% in delay or transition at  | split rule just either side of 10% for delay and for |
|    |          | tables there. CKG_X1's GCLK fall with GATE held  | any grid point get ``when`` groups of their own    | transition. ``signoff run --only liberty,arcs``      |
|    |          | high is 16 to 38% slower in transition than the  | beside the default group. Sign-off re-simulates    | passes with the new groups. The redrawn CKG_X1's     |
|    |          | table shows.                                     | the ``when`` groups, the pulse width and each      | two fall states lie within 2% of each other, so its  |
|    |          |                                                  | pin's energy, so the project writes no check of    | CLK arc keeps the default group alone.               |
|    |          |                                                  | its own for them.                                  |                                                      |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+
| T5 | high     | Eleven cells at tt and ss need about 48 minutes  | One step rule for every deck: breakpoints a tenth  | ``tests/test_step_rule.py``: the rule against a 1 ps |
|    |          | of characterisation on two cores, which leaves   | of a measured edge apart near that edge, 10 ps     | run at the fastest and slowest points of an arc, and |
|    |          | CI no room for the block, the tests and          | elsewhere, and a tenth of the fastest known edge   | of a setup and a hold; each edge's window with two   |
|    |          | sign-off, and setup and hold decks are half of   | through a search trial. Setup and hold search the  | edges in both orders; a warm search against a cold   |
|    |          | the deck time.                                   | whole grid in one deck, each point after the first | one with the answer outside the first bracket; a     |
|    |          |                                                  | from a guess. ngspice warnings stop a run. The     | log with an unnamed warning. ``.ci/run`` prints the  |
|    |          |                                                  | characteriser and the benches take ``-j N``, and   | summed deck CPU time and the 2-core projection of    |
|    |          |                                                  | ``.ci/run`` prints the cost of each corner.        | every landing.                                       |
+----+----------+--------------------------------------------------+----------------------------------------------------+------------------------------------------------------+

Faults found after landing
--------------------------

Each fault below was found in a landed part and mended at its cause.

+------+------------------------------------------+--------------------------------------+--------------------------------------+
| id   | fault                                    | fix                                  | covering test or run                 |
+======+==========================================+======================================+======================================+
| F1   | C2R_X2's clear arc had when groups at tt | The characteriser splits an arc over | tests/test_two_corners.py            |
|      | only, so OpenSTA timed ss with tt        | both corners.                        |                                      |
|      | tables.                                  |                                      |                                      |
+------+------------------------------------------+--------------------------------------+--------------------------------------+
| F2   | The kit comparison's tt leakage ratios   | The page names each side's count.    | none, text only                      |
|      | set our whole leakage against the kit    |                                      |                                      |
|      | loops' VDD power alone.                  |                                      |                                      |
+------+------------------------------------------+--------------------------------------+--------------------------------------+
| F3   | CKMUX2_X1 had no enable sequencing, so   | Each clock has an enable flip-flop   | clock_switch bench in sign-off       |
|      | an S edge between running clocks left    | that moves only while that clock is  |                                      |
|      | 0.09 ns pulses and runts at X.           | low.                                 |                                      |
+------+------------------------------------------+--------------------------------------+--------------------------------------+
| F4   | CKMUX2_X1's Liberty took the checks of   | Each captured level of S starts      | tests/test_clock_cell_timing.py      |
|      | S that clear an enable with that enable  | where its capture moves the enable.  |                                      |
|      | already clear, so it understated them by |                                      |                                      |
|      | 34 to 422 ps.                            |                                      |                                      |
+------+------------------------------------------+--------------------------------------+--------------------------------------+
