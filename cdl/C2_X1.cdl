* C2_X1 Muller C-element, Y = AB + Y(A+B)
* Inverting majority stage on A, B and the fed-back output Y, then the output inverter.

.SUBCKT C2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* majority pull-down: A-B series, parallel with Y over the pair A, B
* Y rises only after X falls through the A-B series pair, so these are 0.95 um, the widest
* NMOS row that leaves the A, Y and B tracks room below the p2 strap.
MN1 n2 B VSS VSS sg13_lv_nmos m=1 w=950.00n l=130.00n ng=1
MN2 n2 A VSS VSS sg13_lv_nmos m=1 w=950.00n l=130.00n ng=1
MN3 X Y n2 VSS sg13_lv_nmos m=1 w=950.00n l=130.00n ng=1
MN4 X A n1 VSS sg13_lv_nmos m=1 w=950.00n l=130.00n ng=1
MN5 n1 B VSS VSS sg13_lv_nmos m=1 w=950.00n l=130.00n ng=1
* majority pull-up, the mirror of the pull-down
* 0.69 um is all the height that the B poly contacts leave the PMOS row. The row is narrower
* than the NMOS one because the falling edge of Y has time to spare, and p2 hangs on X through
* MP3 while Y is low, so a narrow p2 also speeds the rising edge.
MP1 p2 B VDD VDD sg13_lv_pmos m=1 w=690.00n l=130.00n ng=1
MP2 p2 A VDD VDD sg13_lv_pmos m=1 w=690.00n l=130.00n ng=1
MP3 X Y p2 VDD sg13_lv_pmos m=1 w=690.00n l=130.00n ng=1
MP4 X A p1 VDD sg13_lv_pmos m=1 w=690.00n l=130.00n ng=1
MP5 p1 B VDD VDD sg13_lv_pmos m=1 w=690.00n l=130.00n ng=1
* output inverter at the kit's X1 sizes, those of sg13g2_inv_1
MN6 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
