* Made-up clock multiplexers for the tests of glint_celem.benches.clock_switch.
* X is A0 while S is below half of VDD and A1 while S is above it, and moves from one to the
* other while S passes from 49% to 51% of VDD, so X switches clocks the moment S crosses half
* of VDD. A matched lossless line delays S by 20 ps in SWITCH_LATE and both clocks by 20 ps in
* SWITCH_EARLY. RUNT_ON_A0 adds a runt to X at each S edge while X follows A0. NEVER_SWITCHES
* keeps X on A0 and WRONG_CLOCK puts X on the clock that S does not select.

.subckt IDEAL_MUX A0 A1 S X VDD VSS
BX X VSS V = v(A0) + (v(A1) - v(A0)) * pwl(v(S) / v(VDD), -1, 0, 0.49, 0, 0.51, 1, 2, 1)
.ends IDEAL_MUX

* S reaches the multiplexer 20 ps late
.subckt SWITCH_LATE A0 A1 S X VDD VSS
TS S VSS SD VSS Z0=50 TD=20p
RS SD VSS 50
XMUX A0 A1 SD X VDD VSS IDEAL_MUX
.ends SWITCH_LATE

* A0 and A1 reach the multiplexer 20 ps late
.subckt SWITCH_EARLY A0 A1 S X VDD VSS
TA0 A0 VSS A0D VSS Z0=50 TD=20p
RA0 A0D VSS 50
TA1 A1 VSS A1D VSS Z0=50 TD=20p
RA1 A1D VSS 50
XMUX A0D A1D S X VDD VSS IDEAL_MUX
.ends SWITCH_EARLY

* X swings toward half of VDD while S lies between 5% and 35% of VDD and stays there while S lies
* between 10% and 30%. The swing rises to 30% of VDD from the low rail and falls to 80% of VDD from
* the high rail. S passes that range before X leaves A0 when S rises and after X returns to A0
* when S falls, so the runt always sits on A0's level.
.subckt RUNT_ON_A0 A0 A1 S X VDD VSS
XMUX A0 A1 S M VDD VSS IDEAL_MUX
BX X VSS V = v(M) + pwl(v(S) / v(VDD), -1, 0, 0.05, 0, 0.1, 1, 0.3, 1, 0.35, 0, 2, 0) * (0.3 * v(VDD) - 0.5 * v(M))
.ends RUNT_ON_A0

* X stays low whatever the inputs
.subckt STUCK_LOW A0 A1 S X VDD VSS
RX X VSS 1
.ends STUCK_LOW

* X follows A0 whatever S does
.subckt NEVER_SWITCHES A0 A1 S X VDD VSS
XMUX A0 A1 VSS X VDD VSS IDEAL_MUX
.ends NEVER_SWITCHES

* X follows A1 while S is low and A0 while S is high
.subckt WRONG_CLOCK A0 A1 S X VDD VSS
XMUX A1 A0 S X VDD VSS IDEAL_MUX
.ends WRONG_CLOCK
