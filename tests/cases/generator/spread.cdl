* SPREAD: a pair of columns whose bands take different gates, and a pair of aligned
* columns with no contact between them, for the placer's spreading of spare width
.SUBCKT SPREAD Z S SN T TN A B Y VDD VSS
*.PININFO Z:O S:I SN:I T:I TN:I A:I B:I Y:O VDD:B VSS:B
MN0 Z S N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 N1 T VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Z SN P1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP1 P1 TN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Y A N2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 N2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 Y A P2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP3 P2 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
