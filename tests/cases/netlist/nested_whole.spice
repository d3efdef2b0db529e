* Two subcircuits, one inside the other, each with its .ENDS, and a deck end after them
.subckt BUF A Y VDD VSS
.subckt INV A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
XI1 A M VDD VSS INV
XI2 M Y VDD VSS INV
.ends BUF
.end
