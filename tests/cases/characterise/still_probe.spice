* Input energy probes for the characteriser tests, at 1.2 V.
* A conductance from VDD charges CN while A is high, and another empties CN into VSS
* while A is low, so VDD gives CN its C V^2 of 14.4 fJ when A rises and nothing when A
* falls. Y stays low through RY whatever A does. RL draws 1.2 uW from VDD in every state.
* STILL_PROBE switches CN through 1 mS, a 10 ps time constant, and STILL_PROBE_SLOW
* through 0.25 mS, 40 ps, nearer an inner node of a cell.
.subckt STILL_PROBE A Y VDD VSS
CA A VSS 10f
BU VDD N I = (V(VDD) - V(N)) * 1m * 0.5 * (1 + tanh((V(A) - 0.8) / 0.05))
BD N VSS I = (V(N) - V(VSS)) * 1m * 0.5 * (1 - tanh((V(A) - 0.4) / 0.05))
CN N VSS 10f
RY Y VSS 1k
RL VDD VSS 1.2meg
.ends STILL_PROBE

.subckt STILL_PROBE_SLOW A Y VDD VSS
CA A VSS 10f
BU VDD N I = (V(VDD) - V(N)) * 0.25m * 0.5 * (1 + tanh((V(A) - 0.8) / 0.05))
BD N VSS I = (V(N) - V(VSS)) * 0.25m * 0.5 * (1 - tanh((V(A) - 0.4) / 0.05))
CN N VSS 10f
RY Y VSS 1k
RL VDD VSS 1.2meg
.ends STILL_PROBE_SLOW
