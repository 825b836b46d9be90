* FA_MIR28_X1: S = A ^ B ^ CI, CO = A & B | CI & (A | B), 28-transistor mirror adder
.SUBCKT FA_MIR28_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 NC1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 NC1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 COB CI NC1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 COB A NC2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 NC2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 PC1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 PC1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 COB CI PC1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 COB A PC2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 PC2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 NS1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 NS1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 NS1 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 SB COB NS1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 SB A NS2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN10 NS2 B NS3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 NS3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 PS1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 PS1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP7 PS1 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP8 SB COB PS1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP9 SB A PS2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP10 PS2 B PS3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP11 PS3 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN12 S SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP12 S SB VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN13 CO COB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP13 CO COB VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
