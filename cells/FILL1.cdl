* FILL1: filler, 1 site
.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
