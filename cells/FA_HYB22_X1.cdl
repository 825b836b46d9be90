* FA_HYB22_X1: S = A ^ B ^ CI, CO = A & B | CI & (A | B), 22-transistor hybrid adder, outputs not restored
.SUBCKT FA_HYB22_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* INVERTERS
MINAN AN A VSS VSS sg13_lv_nmos w=0.875u l=0.13u ng=1 m=1
MINAP AN A VDD VDD sg13_lv_pmos w=1.295u l=0.13u ng=1 m=1
MINCN CIN CI VSS VSS sg13_lv_nmos w=0.625u l=0.13u ng=1 m=1
MINCP CIN CI VDD VDD sg13_lv_pmos w=0.925u l=0.13u ng=1 m=1
* MODULE 1, AND-OR
MTG1N AND A B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MTG1P AND AN B VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 AND AN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 OR AN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MTG2N OR AN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MTG2P OR A B VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* MODULE 2, CARRY MUX
MTG3N CO CIN AND VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MTG3P CO CI AND VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MTG4N CO CI OR VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MTG4P CO CIN OR VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* MODULE 3, X = A ^ B
MTG5N X AN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MTG5P X A B VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP3 X B A VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MN3 X B AN VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
* MODULE 4, S = X ^ CI
MTG6N S CIN X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MTG6P S CI X VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP4 S X CI VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MN4 S X CIN VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
.ENDS
