* A .SUBCKT line without a name
.subckt
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
