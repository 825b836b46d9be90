* FILL2: filler, 2 sites
.SUBCKT FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
