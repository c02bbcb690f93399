* ctrl
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt xdrv X XB EN P Q VDD VSS
xn1 XB EN n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2 n1 P n2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3 n2 Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xp1 XB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp2 XB P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp3 XB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp X XB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
xn X XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends xdrv

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_nand2_1

.subckt wldrv WL X XB YB VDD VSS
xp WL YB X VDD sg13_lv_pmos w=6u l=0.13u ng=2
xny WL YB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnx WL XB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends wldrv

.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_nor2_1

.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
XP0 net14 A1 VDD VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y A2 net14 VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN0 net1 A2 VSS VSS sg13_lv_nmos w=740.00n l=150.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net1 A1 VSS VSS sg13_lv_nmos w=740.00n l=150.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B1 net1 VSS sg13_lv_nmos w=740.00n l=150.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_o21ai_1

.subckt sg13g2_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
.ends sg13g2_inv_2

.subckt sg13g2_nor3_1 Y A B C VDD VSS
XP2 Y C net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net2 B net3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net3 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
XN2 Y C VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
.ends sg13g2_nor3_1

.subckt sg13g2_nand3_1 Y A B C VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net2 B net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_nand3_1

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
XN0 Y B1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net1 A2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y A1 net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP2 Y B1 net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net2 A2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net2 A1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_a21oi_1

.subckt ctrl A0 A1 A2 A3 WLEN OP0 OP1 DIN RANGE STB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLRB SAE RD T1 TST TSTB T1B CLON CLONB HRD HRDB HT HTB TEN TENB RNG RNGB WBHB WBL WSHB WSL VBN VBP VDD VSS
xia0 A0B A0 VDD VSS sg13g2_inv_1
xia1 A1B A1 VDD VSS sg13g2_inv_1
xia2 A2B A2 VDD VSS sg13g2_inv_1
xia3 A3B A3 VDD VSS sg13g2_inv_1
xpx0 X0 XB0 WLEN A1B A0B VDD VSS xdrv
xpx1 X1 XB1 WLEN A1B A0 VDD VSS xdrv
xpx2 X2 XB2 WLEN A1 A0B VDD VSS xdrv
xpx3 X3 XB3 WLEN A1 A0 VDD VSS xdrv
xpy0 YB0 A3B A2B VDD VSS sg13g2_nand2_1
xpy1 YB1 A3B A2 VDD VSS sg13g2_nand2_1
xpy2 YB2 A3 A2B VDD VSS sg13g2_nand2_1
xpy3 YB3 A3 A2 VDD VSS sg13g2_nand2_1
xwl0 WL0 X0 XB0 YB0 VDD VSS wldrv
xwl1 WL1 X1 XB1 YB0 VDD VSS wldrv
xwl2 WL2 X2 XB2 YB0 VDD VSS wldrv
xwl3 WL3 X3 XB3 YB0 VDD VSS wldrv
xwl4 WL4 X0 XB0 YB1 VDD VSS wldrv
xwl5 WL5 X1 XB1 YB1 VDD VSS wldrv
xwl6 WL6 X2 XB2 YB1 VDD VSS wldrv
xwl7 WL7 X3 XB3 YB1 VDD VSS wldrv
xwl8 WL8 X0 XB0 YB2 VDD VSS wldrv
xwl9 WL9 X1 XB1 YB2 VDD VSS wldrv
xwl10 WL10 X2 XB2 YB2 VDD VSS wldrv
xwl11 WL11 X3 XB3 YB2 VDD VSS wldrv
xwl12 WL12 X0 XB0 YB3 VDD VSS wldrv
xwl13 WL13 X1 XB1 YB3 VDD VSS wldrv
xwl14 WL14 X2 XB2 YB3 VDD VSS wldrv
xwl15 WL15 X3 XB3 YB3 VDD VSS wldrv
xiop0 OP0B OP0 VDD VSS sg13g2_inv_1
xtstb TSTB OP1 VDD VSS sg13g2_inv_1
xtst TST TSTB VDD VSS sg13g2_inv_1
xrd RD OP0 OP1 VDD VSS sg13g2_nor2_1
xt1b T1B OP1 OP0B VDD VSS sg13g2_nand2_1
xt1 T1 T1B VDD VSS sg13g2_inv_1
xwrb WRB TSTB OP0 VDD VSS sg13g2_nand2_1
xwr WR WRB VDD VSS sg13g2_inv_1
xrngb RNGB RANGE VDD VSS sg13g2_inv_1
xrng RNG RNGB VDD VSS sg13g2_inv_1
xwlrb WLRB RNG WLEN RD VDD VSS sg13g2_o21ai_1
xwlr WLR WLRB VDD VSS sg13g2_inv_2
xclonb CLONB RD WLEN VDD VSS sg13g2_nand2_1
xclon CLON CLONB VDD VSS sg13g2_inv_1
xhrd HRD OP0 OP1 WLEN VDD VSS sg13g2_nor3_1
xhrdb HRDB HRD VDD VSS sg13g2_inv_1
xht HT TSTB WLEN VDD VSS sg13g2_nor2_1
xhtb HTB HT VDD VSS sg13g2_inv_1
xtenb TENB TST WLEN VDD VSS sg13g2_nand2_1
xten TEN TENB VDD VSS sg13g2_inv_1
xidin DINB DIN VDD VSS sg13g2_inv_1
xwbhb WBHB WR WLEN DIN VDD VSS sg13g2_nand3_1
xwbl WBL WLEN DIN WRB VDD VSS sg13g2_a21oi_1
xwshb WSHB WR WLEN DINB VDD VSS sg13g2_nand3_1
xwslb WSLB WR WSHB RD VDD VSS sg13g2_a21oi_1
xwsl WSL WSLB VDD VSS sg13g2_inv_1
xtpre RAMP CLON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xtlp1 RAMP VBN TL1 VSS sg13_lv_nmos w=2u l=2u ng=1
xtlp2 TL1 VBN TL2 VSS sg13_lv_nmos w=2u l=2u ng=1
xtlp3 TL2 VBN TL3 VSS sg13_lv_nmos w=2u l=2u ng=1
xtlp4 TL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xtfs RAMP RNG TAILF VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtfc TAILF VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xtc RAMP VSS cap_cmim w=5.2u l=5.2u
xtinv FIRE RAMP VDD VSS sg13g2_inv_1
xsaeb SAEB TST STB FIRE VDD VSS sg13g2_a21oi_1
xsae SAE SAEB VDD VSS sg13g2_inv_2
.ends ctrl
