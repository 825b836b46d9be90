* TAP: well and substrate ties under VDD and VSS
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
