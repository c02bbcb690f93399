* wrdrv
.subckt wrdrv BL SL WBHB WBL WSHB WSL VDD VSS
xpbl BL WBHB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
xnbl BL WBL VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
xpsl SL WSHB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
xnsl SL WSL VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
.ends wrdrv
