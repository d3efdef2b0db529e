* Gate current probe for the leakage convention, at 1.2 V. Y repeats A through an ideal
* buffer. RA stands for the gate current that a high input feeds, 1.2 uW from A while it
* is high, and RL draws 1.2 uW from VDD in every state.
.subckt GATE_PROBE A Y VDD VSS
EY Y VSS A VSS 1
RA A VSS 1.2meg
RL VDD VSS 1.2meg
.ends GATE_PROBE
