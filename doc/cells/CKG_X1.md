# CKG_X1, latch-based clock gate

CKG_X1 gates a clock with an enable. A latch holds GATE while CLK is high and is transparent while CLK is low, and the output is the AND of CLK and the latch output. GCLK therefore carries whole clock pulses only. A change of GATE while CLK is high waits until CLK falls, so it can neither cut a pulse short nor start one.

The cell has an internal CLK inverter, a clocked inverter from GATE into the storage node, a feedback inverter and a clocked feedback inverter, then a NAND2 of CLK and the latch output and the output inverter, 18 transistors in all.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input, clock | clock to be gated |
| GATE | input | enable, sampled on the rising edge of CLK |
| GCLK | output | gated clock |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Function

| CLK | GATE | latch output | GCLK |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | any | held | held latch output |

## Timing

GATE must be stable for the setup time before the rising edge of CLK and for the hold time after it. The Liberty files `lib/glint_celem_tt.lib` and `lib/glint_celem_ss.lib` give both on a 4 by 4 grid of GATE and CLK slews. Synthesis and timing tools read the cell as `clock_gating_integrated_cell : "latch_posedge"`.

CLK has a minimum pulse width, high and low, which the Liberty files give by CLK slew. The low pulse is the longer one, because it is the only time that the latch is open and it must last until the latch has taken a new GATE. At tt and a 0.0186 ns CLK slew, `lib/glint_celem_tt.lib` gives 0.092 ns high and 0.114 ns low.

The fall of GCLK has timing groups for each level of GATE beside the default group. With GATE held high, the enabled gate's usual case, the falling edge of GCLK is slower at slow CLK edges than with GATE fallen, and the group with `when : "GATE"` shows it.

The setup time for a falling GATE grows with the CLK slew. At tt with a 0.0186 ns GATE slew, `lib/glint_celem_tt.lib` gives 0.123 ns with a 0.0186 ns CLK slew and 0.619 ns with a 2.5074 ns CLK slew, while the kit's sg13g2_lgcp_1 needs less at slow CLK edges. The clocked pull-up of the input stage is gated by CLK itself, so it weakens early in a slow CLK ramp, and the 0.30 um devices add to that. Drive CLK with the sharp edges of a clock net and the setup stays near its lowest value.

## Layout

The cell is 11 sites wide (5.28 um by 3.78 um, 19.96 um2), against 15 sites (27.22 um2) for the kit's sg13g2_lgcp_1. All devices but the output inverter are 0.30 um wide, the narrowest Activ that holds a contact. The storage node and the latch output each cross the cell on a short Metal2 strap, which the LEF lists as an obstruction.
