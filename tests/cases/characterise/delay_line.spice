* Ideal delay line for the characteriser tests: Y repeats A 50 ps later with the same slew.
* A matched lossless line delays A, and an ideal buffer drives Y whatever the load.
* The resistor across the supply gives every state a known leakage.
.subckt DELAY_LINE A Y VDD VSS
T1 A VSS D VSS Z0=50 TD=50p
RT D VSS 50
EY Y VSS D VSS 1
RL VDD VSS 1.2meg
.ends DELAY_LINE
