* An .ENDS that stands on a continuation line, so it is a parameter of the device above
.subckt INV A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
+ .ends INV
