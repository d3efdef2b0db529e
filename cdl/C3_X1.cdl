* C3_X1 three-input Muller C-element, Y = ABC + Y(A+B+C)
* Inverting stage on A, B, C and the fed-back output Y, then the output inverter.
* Stack devices: every edge of X goes through a three-high stack, while the hold branch
* is off, so the stacks set the cell's delay. The stack NMOS are 0.75 um, 1.5 times the
* 0.50 um two-high stack of C2_X1, which gives the same pull-down. The stack PMOS are
* 0.98 um, the widest Activ that keeps the upper A bridge Gat.d below it and Gat.b above
* the B pad, short of the 1.12 um that would match C2_X1's pull-up.
* Hold devices: the branch of Y over A, B and C in parallel only keeps X while the inputs
* disagree, and it is off whenever the stacks switch X. It takes 0.30 um NMOS, the
* narrowest Activ that holds a contact without a dogbone, and 0.45 um PMOS, so that it
* loads the inputs and Y little and fights the stacks little while an input ramps.

.SUBCKT C3_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* pull-down stack: C at X, then B, then A at VSS
MN1 X C n3 VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN2 n3 B n4 VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN3 n4 A VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
* hold pull-down: Y over A, B and C in parallel
MN4 X Y n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 n2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 n2 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n2 C VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* pull-up stack, the mirror of the pull-down stack
MP1 X C p3 VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP2 p3 B p4 VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP3 p4 A VDD VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
* hold pull-up, the mirror of the hold pull-down
MP4 X Y p2 VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP5 p2 A VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP6 p2 B VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP7 p2 C VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
* output inverter
MN8 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
