* CKG_X1 latch-based clock gate, GCLK = CLK & Q
* Q holds GATE through a latch that is transparent while CLK is low. S is the storage
* node, so Q follows GATE while CLK is low and holds while CLK is high. The latch closes
* on CLKB and CLKBB, which follow CLK through one and two inverters, so that both halves
* of the input stage close together and GATE keeps its whole drive up to the edge.

.SUBCKT CKG_X1 CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
* clock inverter, skewed low so that CLKB falls early in a slow CLK edge and hold stays short
MN1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* CLKB inverter, PMOS wider than NMOS so that CLKBB rises soon after CLKB falls and the
* pull-up half closes early, which keeps the hold of a falling GATE short
MN2 CLKBB CLKB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 CLKBB CLKB VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* clocked input inverter, on while CLK is low. GATE sits next to S in both stacks, so the
* node between them is already at the rail when GATE moves. The NMOS is as wide as the
* row allows, since the rising GATE sets the setup time. The PMOS sets the setup of a
* falling GATE and balances the two at slow GATE edges.
MN3 n1 CLKB VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN4 S GATE n1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP3 p1 CLKBB VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP4 S GATE p1 VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
* clocked feedback inverter, on while CLK is high, at the narrowest width since it only holds S
MN5 S CLKBB n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 n2 Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 S CLKB p2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 p2 Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* forward inverter, S to the latch output Q, skewed for a fast rising Q
MN7 Q S VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP7 Q S VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
* NAND2 of CLK and Q, Q next to the output so that a late Q reaches GCLKB at once. The
* NMOS stack is fast enough for the rising GCLK and no wider, since a stronger stack pulls
* GCLKB down ahead of a late falling Q in a slow CLK edge. The PMOS on Q only holds GCLKB
* high while CLK is high and Q low, and stays narrow to keep Q light.
MN8 GCLKB Q n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 n3 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 GCLKB CLK VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP9 GCLKB Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* output inverter, two fingers each way, 1.8 and 1.7 times the kit's single finger
MN10 GCLK GCLKB VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MN11 GCLK GCLKB VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MP10 GCLK GCLKB VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP11 GCLK GCLKB VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
.ENDS
