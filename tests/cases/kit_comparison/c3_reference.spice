* Three-input C-element of ideal switches, a reference for the kit_loop bench's tests.
* Y charges from VDD while A, B and C are all above half the supply and discharges
* while all three are below it, through conductances that grow smoothly from half
* the supply. A keeper a hundred times weaker pulls Y to whichever rail it is nearer,
* so Y holds its level while the inputs differ.
.subckt c3_reference y a b c vdd vss
Bset vdd y I = (v(vdd) - v(y)) * max(0, 2 * v(a) / v(vdd) - 1) * max(0, 2 * v(b) / v(vdd) - 1) * max(0, 2 * v(c) / v(vdd) - 1) / 1000
Bclear y vss I = (v(y) - v(vss)) * max(0, 1 - 2 * v(a) / v(vdd)) * max(0, 1 - 2 * v(b) / v(vdd)) * max(0, 1 - 2 * v(c) / v(vdd)) / 1000
Bkeep_high vdd y I = (v(vdd) - v(y)) * max(0, 2 * v(y) / v(vdd) - 1) / 100000
Bkeep_low y vss I = (v(y) - v(vss)) * max(0, 1 - 2 * v(y) / v(vdd)) / 100000
.ends c3_reference
