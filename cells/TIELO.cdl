* TIELO: Y = 0 through MN0's drain, so no gate of the block sits on a rail
* MP0 and MN0 hold each other on; the diodes MP1 and MN1 pull NH and Y towards that one state from power-up
.SUBCKT TIELO Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 Y NH VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 Y Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 NH Y VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP1 NH NH VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
