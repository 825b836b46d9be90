* deliberately garbled: the nMOS line has lost its bulk node and model
.SUBCKT BAD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
