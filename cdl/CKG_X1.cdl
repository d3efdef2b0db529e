* CKG_X1 latch-based clock gate, GCLK = CLK & Q
* Q holds GATE through a latch that is transparent while CLK is low. S is the storage
* node, so Q follows GATE while CLK is low and holds while CLK is high.

.SUBCKT CKG_X1 CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
* clock inverter
MN1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* clocked input inverter, on while CLK is low
MN2 n1 GATE VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 S CLKB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 p1 GATE VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 S CLK p1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* clocked feedback inverter, on while CLK is high
MN4 S CLK n2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 n2 Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 S CLKB p2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 p2 Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* feedback inverter, S to the latch output Q
MN6 Q S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 Q S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* NAND2 of CLK and Q, CLK next to the output
MN7 GCLKB CLK n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 n3 Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 GCLKB CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP8 GCLKB Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* output inverter
MN9 GCLK GCLKB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 GCLK GCLKB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
