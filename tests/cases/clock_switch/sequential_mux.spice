* Made-up sequential clock multiplexers for the tests of glint_celem.benches.clock_switch.
* Each clock has an enable flip-flop that takes its input on the clock's falling edge, and
* X = A0 EN0 + A1 EN1. EN0 takes !S & !EN1 and EN1 takes S & !EN0, so a hand-over waits for a
* falling edge of the old clock and then one of the new clock. Each enable reaches X a delay
* after the falling edge, 0.1 ns in SEQUENTIAL_MUX, by when its clock has reached the low rail.

* Flip-flop on the falling edge of CLK, with a master that follows D while CLK is above half of
* VDD and a slave that follows the master while CLK is below it. Q follows the slave after delay.
.subckt FALLING_FLOP D CLK Q VDD VSS params: delay=100p
BHIGH HIGH VSS V = v(CLK) / v(VDD)
BLOW LOW VSS V = 1 - v(CLK) / v(VDD)
SMASTER D M HIGH VSS HALF_ON
CM M VSS 10f
BM MB VSS V = v(M)
SSLAVE MB SL LOW VSS HALF_ON
CSL SL VSS 10f
BSL SLB VSS V = v(SL)
TQ SLB VSS Q VSS Z0=50 TD={delay}
RQ Q VSS 50
.model HALF_ON SW(VT=0.5 VH=0.01 RON=100 ROFF=1e12)
.ends FALLING_FLOP

.subckt SEQUENTIAL_MUX A0 A1 S X VDD VSS params: delay=100p
BD0 D0 VSS V = v(VDD) * pwl(v(S) / v(VDD), -1, 1, 0.49, 1, 0.51, 0, 2, 0) * pwl(v(EN1) / v(VDD), -1, 1, 0.49, 1, 0.51, 0, 2, 0)
BD1 D1 VSS V = v(VDD) * pwl(v(S) / v(VDD), -1, 0, 0.49, 0, 0.51, 1, 2, 1) * pwl(v(EN0) / v(VDD), -1, 1, 0.49, 1, 0.51, 0, 2, 0)
XF0 D0 A0 EN0 VDD VSS FALLING_FLOP delay={delay}
XF1 D1 A1 EN1 VDD VSS FALLING_FLOP delay={delay}
BX X VSS V = (v(A0) * v(EN0) + v(A1) * v(EN1)) / v(VDD)
.ends SEQUENTIAL_MUX

* Each enable comes 0.6 ns after its falling edge, within the faster clock's low phase of 1 ns.
* After an S rise 5.0625 ns into the common period, EN0 turns off 0.6 ns after the A0 fall at
* 7 ns, too late for the A1 fall at 7.5 ns, so EN1 waits for the next one at 10.5 ns and the
* hand-over takes 6.9375 ns, longer than the 6.5 ns of a cell whose enables take no time.
.subckt SLOW_ENABLE A0 A1 S X VDD VSS
XMUX A0 A1 S X VDD VSS SEQUENTIAL_MUX delay=600p
.ends SLOW_ENABLE

* SEQUENTIAL_MUX under the name of our cell, for the sign-off mode
.subckt CKMUX2_X1 A0 A1 S X VDD VSS
XMUX A0 A1 S X VDD VSS SEQUENTIAL_MUX
.ends CKMUX2_X1
