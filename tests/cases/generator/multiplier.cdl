* m=2 on a device is refused, so every device is drawn once
.SUBCKT MULT A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u m=2
MP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
