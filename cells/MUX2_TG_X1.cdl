* MUX2_TG_X1: Y = S ? D1 : D0, transmission gates
.SUBCKT MUX2_TG_X1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN0 SN S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 SN S VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 Y SN D0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 Y S D0 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Y S D1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 Y SN D1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
