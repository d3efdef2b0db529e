* CKMUX2_X1 glitch-free clock multiplexer, X = (A0 & EN0) | (A1 & EN1)
* Each clock has an enable flip-flop that samples on the clock's own falling edge, so that an
* enable only changes while its clock is low. EN0 takes !S & !EN1 from A0 and EN1 takes S & !EN0
* from A1, so that an enable is given only once the other one is off. A hand-over ends the old
* clock's high phase, holds X low and passes the new clock from its next rising edge.
* Each flip-flop is static master-slave with one local clock inverter. The master is a clocked
* NOR, transparent while the clock is high, with M as its storage node and a clocked feedback
* inverter from MB while the clock is low. The slave is a transmission gate from MB to SL while
* the clock is low, the inverter from SL to EN and a clocked feedback inverter from EN while the
* clock is high.
* Sizes: the flip-flop devices take 0.30 um, the narrowest Activ that holds a contact, which
* keeps the clock and select loads small. The three PMOS in series of each clocked NOR take
* 0.50 um. At 0.30 um, or with the middle one at the kit's narrowest 0.15 um, the master at ss
* needs a clock pulse of 0.33 to 0.38 ns to take a rising D, against 0.23 ns at 0.50 um.
* The clock path, the NAND into N0 or N1 and the NAND into X, takes the widest NMOS that the
* row holds and 0.89 um PMOS, the widest whose gate pads still fit on the channel tracks.

.SUBCKT CKMUX2_X1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN1 SB S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 SB S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* A0 clock inverter
MN2 A0B A0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 A0B A0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* N0 = NAND(A0, EN0), A0 next to N0 so that the stack node already sits at VSS when A0 rises.
* The PMOS on EN0 only holds N0 high while A0 is high and EN0 low, and stays narrow.
MN3 N0 A0 nd0 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN4 nd0 EN0 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP3 N0 A0 VDD VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MP4 N0 EN0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master input, NOR(S, EN1) onto M0 while A0 is high, clock devices next to M0
MN5 M0 A0 ns0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 ns0 S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 M0 A0 ne0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 ne0 EN1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 M0 A0B pc0 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP6 pc0 EN1 pe0 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP7 pe0 S VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master inverter
MN9 MB0 M0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP8 MB0 M0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master feedback, MB0 onto M0 while A0 is low
MN10 M0 A0B mfn0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN11 mfn0 MB0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP9 M0 A0 mfp0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP10 mfp0 MB0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave transmission gate, MB0 onto SL0 while A0 is low
MN12 MB0 A0B SL0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 MB0 A0 SL0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave feedback, EN0 onto SL0 while A0 is high
MN13 SL0 A0 sfn0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN14 sfn0 EN0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 SL0 A0B sfp0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP13 sfp0 EN0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave inverter
MN15 EN0 SL0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP14 EN0 SL0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* A1 clock inverter
MN16 A1B A1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 A1B A1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* N1 = NAND(A1, EN1)
MN17 N1 A1 nd1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN18 nd1 EN1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP16 N1 A1 VDD VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MP17 N1 EN1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master input, NOR(SB, EN0) onto M1 while A1 is high
MN19 M1 A1 ns1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN20 ns1 SB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN21 M1 A1 ne1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN22 ne1 EN0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP18 M1 A1B pc1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP19 pc1 EN0 pe1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP20 pe1 SB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master inverter
MN23 MB1 M1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP21 MB1 M1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master feedback, MB1 onto M1 while A1 is low
MN24 M1 A1B mfn1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN25 mfn1 MB1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP22 M1 A1 mfp1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP23 mfp1 MB1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave transmission gate, MB1 onto SL1 while A1 is low
MN26 MB1 A1B SL1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP24 MB1 A1 SL1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave feedback, EN1 onto SL1 while A1 is high
MN27 SL1 A1 sfn1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN28 sfn1 EN1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP25 SL1 A1B sfp1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP26 sfp1 EN1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave inverter
MN29 EN1 SL1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP27 EN1 SL1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* X = NAND(N0, N1) as two NMOS stacks in opposite order, so that A0 and A1 see the same path
MN30 X N0 xs0 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN31 xs0 N1 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN32 X N1 xs1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN33 xs1 N0 VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP28 X N0 VDD VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MP29 X N0 VDD VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MP30 X N1 VDD VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MP31 X N1 VDD VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
.ENDS
