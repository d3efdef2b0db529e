* Made-up multiplexers with known glitches, for the tests of glint_celem.benches.glitch.
* X follows A0, and while S passes between 30% and 70% of VDD it moves by a flat-topped
* pulse whose height is a set share of VDD: one value for each level of A0 and each edge of S.
* A negative share moves X down. The pulse ramps in from 20% and out to 80% of VDD on S.
* SD lags S by a 10 ps RC, so S lies above SD while it rises and below SD while it falls.

.subckt GLITCH_SHAPE A0 S X VDD VSS high_rise=0 high_fall=0 low_rise=0 low_fall=0
RD S SD 1k
CD SD VSS 10f
BX X VSS V = v(A0) + v(VDD) * pwl(v(S) / v(VDD), 0, 0, 0.2, 0, 0.3, 1, 0.7, 1, 0.8, 0, 1, 0)
+ * (v(A0) > v(VDD) / 2 ? (v(S) > v(SD) ? high_rise : high_fall) : (v(S) > v(SD) ? low_rise : low_fall))
.ends GLITCH_SHAPE

* The larger dip and the larger bump come at the S rise
.subckt GLITCH_RISE A0 A1 S X VDD VSS
XSHAPE A0 S X VDD VSS GLITCH_SHAPE high_rise=-0.20 high_fall=-0.08 low_rise=0.12 low_fall=0.04
.ends GLITCH_RISE

* The larger dip and the larger bump come at the S fall
.subckt GLITCH_FALL A0 A1 S X VDD VSS
XSHAPE A0 S X VDD VSS GLITCH_SHAPE high_rise=-0.08 high_fall=-0.20 low_rise=0.04 low_fall=0.12
.ends GLITCH_FALL

* X overshoots past the rail at the S rise, by more than it glitches at the S fall
.subckt GLITCH_OVERSHOOT_RISE A0 A1 S X VDD VSS
XSHAPE A0 S X VDD VSS GLITCH_SHAPE high_rise=0.30 high_fall=-0.10 low_rise=-0.25 low_fall=0.06
.ends GLITCH_OVERSHOOT_RISE

* X overshoots past the rail at the S fall, by more than it glitches at the S rise
.subckt GLITCH_OVERSHOOT_FALL A0 A1 S X VDD VSS
XSHAPE A0 S X VDD VSS GLITCH_SHAPE high_rise=-0.10 high_fall=0.30 low_rise=0.06 low_fall=-0.25
.ends GLITCH_OVERSHOOT_FALL

* X stays low whatever the inputs
.subckt STUCK_LOW A0 A1 S X VDD VSS
RX X VSS 1
.ends STUCK_LOW

* S is missing from the ports
.subckt NO_SELECT A0 A1 X VDD VSS
RX X A0 1
.ends NO_SELECT
