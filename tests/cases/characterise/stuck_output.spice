* Cell whose output never leaves VSS, for the characteriser tests: every output crossing fails.
.subckt STUCK_OUTPUT A Y VDD VSS
CA A VSS 10f
RY Y VSS 1k
RL VDD VSS 1.2meg
.ends STUCK_OUTPUT
