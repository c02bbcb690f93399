* Glacol write driver, one half bridge on BL and one on SL

.subckt wrdrv BL SL WBHB WBL WSHB WSL VDD VSS

* BL bridge
* 100 uA P to AP at ss_cold with under 15 mV across it
xpbl BL WBHB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
* BL low for the reverse current (DIN 0) and in write idle
xnbl BL WBL VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2

* SL bridge
xpsl SL WSHB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
* also holds SL in read, about 80 Ohm, so 25 uA adds 2 mV
xnsl SL WSL VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4

.ends wrdrv
