* A deck end inside a subcircuit, after which SPICE reads nothing
.subckt INV A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.end
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends INV
