* TIEHI: Y = 1 through MP0's drain, so no gate of the block sits on a rail
* MN0 and MP0 hold each other on; the diodes MN1 and MP1 pull NL and Y towards that one state from power-up
.SUBCKT TIEHI Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 NL Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 NL NL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 Y NL VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP1 Y Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
