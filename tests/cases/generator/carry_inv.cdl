* CARRY_INV: CO = !CI, a cell with the template's carry pins and nothing else
.SUBCKT CARRY_INV CI CO VDD VSS
*.PININFO CI:I CO:O VDD:B VSS:B
MN0 CO CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 CO CI VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
