* INV_X1 with a lost line break on line 9
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Cw0 A VDD 0.1f
Cw1 A VSS 0.1f
Cw2 Y VDD 0.1f
Cw3 Y VSS 0.1f
Cw4 A Y 0.2fCw5 VDD VSS 0.1f
.ends INV_X1
