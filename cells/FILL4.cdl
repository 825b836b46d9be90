* FILL4: filler, 4 sites
.SUBCKT FILL4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
