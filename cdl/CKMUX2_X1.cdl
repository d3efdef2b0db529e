* CKMUX2_X1 hazard-free clock multiplexer, X = S ? A1 : A0
* AOI222 on (S, A1), (SB, A0) and the consensus pair (A0, A1), then the output inverter.
* SB comes from the select inverter. The consensus pair keeps Z driven while S switches
* with A0 and A1 at the same level, so X holds.
* Sizes: the AOI222 takes 0.57 um NMOS and 1.00 um PMOS. A wider PMOS slows the rise from A0
* and A1, a narrower one slows the fall from S, and the three PMOS contact rows of the layout
* need at least 0.98 um. The select inverter drives only the two SB gates and takes 0.40 um
* NMOS and 0.60 um PMOS. X falls slowest with A0 and A1 both high, because Z then rises only
* once two series PMOS of the switching data pin turn on together. The output NMOS takes
* 0.96 um instead of 0.74 um to make up for it, the widest that keeps its Activ NW.d below
* the NWell. With the slowest side state of each edge, as in the Liberty, the rise and fall
* of X on the extracted netlist then differ by 7.5% from A0, 2.8% from A1 and 4.7% from S
* (tt, input slew 0.3294 ns, load 0.0648 pF), and by at most 5.4% at ss. The output PMOS
* keeps 1.12 um.

.SUBCKT CKMUX2_X1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* AOI222 pull-down: the consensus pair A0-A1, then S-A1 and SB-A0
MN1 n2 A0 VSS VSS sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN2 Z A1 n2 VSS sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN3 Z A1 n0 VSS sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN4 n0 S VSS VSS sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN5 n1 A0 VSS VSS sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN6 Z SB n1 VSS sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
* AOI222 pull-up: (A0 | SB) in series with (A0 | A1) and (A1 | S)
MP1 q1 A0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 q2 A1 q1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 Z A1 q2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 Z S q2 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP5 q2 A0 q1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP6 q1 SB VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* select inverter
MN7 SB S VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP7 SB S VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* output inverter
MN8 X Z VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP8 X Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
