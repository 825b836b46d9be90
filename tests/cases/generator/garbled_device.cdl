* deliberately garbled: the nMOS line has a width with no value
.SUBCKT BAD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w= l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
