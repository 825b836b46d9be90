* BUF_X2: Y = A, an INV_X1 stage into two output fingers
.SUBCKT BUF_X2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 Y AN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y AN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 Y AN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2 Y AN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
