* First-order low pass for the pulse width tests. With the search's 1 fF load on Y the
* time constant T is 50 kOhm times 2 fF, 100 ps. At a slew of 18.6 ps each ramp lasts
* R = 31 ps, and the falling ramp starts w after the rising one for a pulse of width w.
* After the rising ramp Y = 1 - k exp(-t / T), with k = (T / R) (exp(R / T) - 1) = 1.1723.
* On the falling ramp Y = 1 - s / R + T / R + (Y0 - 1 - T / R) exp(-s / T), s from the ramp's
* start and Y0 the level there. Y peaks where it meets the ramp, so a peak of 90% lies at
* s = 0.1 R and needs Y0 = 1 + T / R - (T / R) exp(0.1 R / T) = 0.8984. Then
* w = T ln(k / (1 - Y0)) = 244.6 ps. RL gives every state a known leakage.
.subckt RC_FILTER A Y VDD VSS
RF A Y 50k
CF Y VSS 1f
RL VDD VSS 1.2meg
.ends RC_FILTER
