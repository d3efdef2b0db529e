* Switched capacitor for the characteriser tests, at 1.2 V.
* CA loads the input with 10 fF. A 1 mS conductance from VDD charges Y while A is high,
* and another empties Y into VSS while A is low, so VDD gives CY its C V^2 of 14.4 fJ
* on each rise. The conductances change smoothly over 0.1 V of A, as a transistor's do,
* and never overlap, so that no current crosses from VDD to VSS.
* RL draws V^2/R = 1.2 uW from VDD in every state.
.subckt SWITCH_PROBE A Y VDD VSS
CA A VSS 10f
BU VDD Y I = (V(VDD) - V(Y)) * 1m * 0.5 * (1 + tanh((V(A) - 0.8) / 0.05))
BD Y VSS I = (V(Y) - V(VSS)) * 1m * 0.5 * (1 - tanh((V(A) - 0.4) / 0.05))
CY Y VSS 10f
RL VDD VSS 1.2meg
.ends SWITCH_PROBE
