* CKMUX2_X1 hazard-free clock multiplexer, X = S ? A1 : A0
* First stage with stacks of two, then the output inverter. SB comes from the select inverter.
* Pull-down: SB-A0 and S-A1, with A1C beside SB, so that A1C-A0 is the consensus pair.
* Pull-up: S-A0 and SB-A1, with A0C beside SB, so that A0C-A1 is the consensus pair.
* The consensus pairs keep Z driven while S switches with A0 and A1 at the same level, so X holds.
* Sizes: the select and data devices take 0.96 um NMOS and 1.24 um PMOS, the widest that keep
* their Activ NW.d below and NW.c inside the NWell. A narrower select device slows every data
* edge, since it conducts in series with the switching data device. The consensus devices only
* hold Z, so they take 0.30 um, the narrowest Activ that holds a contact, which keeps the load
* on n0 and p1 small. The output inverter takes the widest single fingers, 0.96 um and 1.24 um.
* The select inverter drives the two SB gates and the SB route back over the stage. It takes
* 0.64 um and 1.00 um, which keeps the edges from S faster than in sg13g2_mux2_1 at both corners.

.SUBCKT CKMUX2_X1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* pull-down: SB-A0, S-A1 and the consensus device A1C beside SB
MN1 n0 SB VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN2 Z A0 n0 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN3 n1 S VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN4 Z A1 n1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN5 n0 A1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* pull-up: S-A0, SB-A1 and the consensus device A0C beside SB
MP1 p0 S VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP2 Z A0 p0 VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP3 p1 SB VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP4 Z A1 p1 VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP5 p1 A0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* select inverter
MN6 SB S VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP6 SB S VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* output inverter
MN7 X Z VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP7 X Z VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
.ENDS
