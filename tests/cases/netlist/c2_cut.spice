* C2_X1 cut short after the output pull-up, without its output pull-down and its .ENDS, for the
* tests of the .SUBCKT and .ENDS pairing check.
.SUBCKT C2_X1 A B Y
+ VDD VSS

* Pull-up and pull-down stacks
XP1 n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 YB B n1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN2 YB B n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN1 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* Keeper, with a commented-out end that the check must pass over
* .ENDS C2_X1
XPK YB Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XNK YB Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* Output inverter
XPO Y YB VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u ng=1 m=1
