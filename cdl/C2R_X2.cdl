* C2R_X2 Muller C-element with active-low reset, Y = RN & (AB + Y(A+B))
* C2R_X1 with an output inverter of twice the strength, two fingers of 0.74 um NMOS
* and two of 1.12 um PMOS on either side of one Y drain. Every other device and the
* reason for its size are those of cdl/C2R_X1.cdl.

.SUBCKT C2R_X2 A B RN Y VDD VSS
*.PININFO A:I B:I RN:I Y:O VDD:B VSS:B
* majority pull-down onto the foot f: A-B series, parallel with Y over the pair A, B
MN1 n2 B f VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 n2 A f VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN3 X Y n2 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 X B n1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN5 n1 A f VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* reset foot
MN7 f RN VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
* majority pull-up, the mirror of the pull-down
MP1 p2 B VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP2 p2 A VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP3 X Y p2 VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP4 X B p1 VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP5 p1 A VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
* reset pull-up on X, two fingers
MP7 X RN VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP8 X RN VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* output inverter, two fingers
MN6 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP9 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
