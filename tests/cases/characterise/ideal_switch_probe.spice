* Switched capacitor with ideal switches for the characteriser tests, at 1.2 V.
* As switch_probe.spice, but S1 and S2 switch at once when A passes 0.6 V, so the
* supply current jumps from nothing to 1.2 mA within one time step.
.subckt IDEAL_SWITCH_PROBE A Y VDD VSS
CA A VSS 10f
S1 VDD Y A VSS pullup
S2 Y VSS VSS A pulldown
CY Y VSS 10f
RL VDD VSS 1.2meg
.model pullup sw vt=0.6 vh=0 ron=1k roff=1e12
.model pulldown sw vt=-0.6 vh=0 ron=1k roff=1e12
.ends IDEAL_SWITCH_PROBE
