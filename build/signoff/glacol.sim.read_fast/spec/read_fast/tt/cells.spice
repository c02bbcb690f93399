* The cells of bench read_fast
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends sg13g2_buf_1

* bias
.subckt bias IBIAS VBN VBP VR1 VR2 VBLT VSLT VTN VDD VSS
xdn nd VBN VSS VSS sg13_lv_nmos w=2u l=2u
xrd nd VBN VSS rppd w=2u l=0.5u
xri1 IBIAS ni VSS rppd w=0.5u l=77.8u
xri2 ni nd VSS rppd w=0.5u l=77.8u
xmn nc VBN VSS VSS sg13_lv_nmos w=2u l=2u
xmc VBP IBIAS nc VSS sg13_lv_nmos w=2u l=1u
xdp VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u
xmp VBLT VBP VDD VDD sg13_lv_pmos w=4u l=2u
xr8 VBLT t7 VSS rppd w=0.5u l=19.43u
xr7 t7 VTN VSS rppd w=0.5u l=19.43u
xr6 VTN t5 VSS rppd w=0.5u l=19.43u
xr5 t5 VR2 VSS rppd w=0.5u l=19.43u
xr4 VR2 t3 VSS rppd w=0.5u l=19.43u
xr3 t3 VR1 VSS rppd w=0.5u l=19.43u
xr2 VR1 t1 VSS rppd w=0.5u l=19.43u
xr1 t1 VSS VSS rppd w=0.5u l=19.43u
xrs VR2 VSLT VSS rppd w=2u l=0.5u
.ends bias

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

* clamp
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt clamp BL BLRP BLRA SN VSN VR1 VR2 RNG RNGB CLON CLONB HRD HRDB WLRB VBN VBP VDD VSS
xselr1 VR1 RNGB vrd VSS sg13_lv_nmos w=1u l=0.13u
xselr2 VR2 RNG vrd VSS sg13_lv_nmos w=1u l=0.13u
xcvrd vrd VSS cap_cmim w=11.5u l=11.5u
xtail tail VBP VDD VDD sg13_lv_pmos w=1.6u l=2u
xin1 fold1 vrd tail tail sg13_lv_pmos w=4u l=0.5u ng=2
xin2 fold2 vrep tail tail sg13_lv_pmos w=4u l=0.5u ng=2
xsink1 fold1 VBN VSS VSS sg13_lv_nmos w=0.8u l=2u
xsink2 fold2 VBN VSS VSS sg13_lv_nmos w=0.8u l=2u
xcas1 out1 vcn fold1 VSS sg13_lv_nmos w=2u l=0.5u
xcas2 VG vcn fold2 VSS sg13_lv_nmos w=2u l=0.5u
xload1 out1 out1 VDD VDD sg13_lv_pmos w=1u l=1u
xload2 VG out1 VDD VDD sg13_lv_pmos w=1u l=1u
xvcnsrc vcn VBP VDD VDD sg13_lv_pmos w=0.4u l=2u
xvcndio vcn vcn VSS VSS sg13_lv_nmos w=0.5u l=2u
xrepdio repd repd VDD VDD sg13_lv_pmos w=1u l=1u
xrep repd VG vrep VSS sg13_lv_nmos w=1.2u l=0.5u
xrrep vrep VSS VSS rppd w=0.5u l=178u
xcvg VG VSS cap_cmim w=26u l=26u
xclbl cdrain VG BL VSS sg13_lv_nmos w=10.8u l=0.5u ng=9
xclrp pdrain VG BLRP VSS sg13_lv_nmos w=10.8u l=0.5u ng=9
xclra adrain VG BLRA VSS sg13_lv_nmos w=10.8u l=0.5u ng=9
xwlr wlr WLRB VDD VSS sg13g2_inv_1
xswbl SN CLON cdrain VSS sg13_lv_nmos w=2u l=0.13u
xswrp VSN wlr pdrain VSS sg13_lv_nmos w=2u l=0.13u
xswra VSN wlr adrain VSS sg13_lv_nmos w=2u l=0.13u
xhbl BL HRD vrd VSS sg13_lv_nmos w=1u l=0.13u
xhrp BLRP WLRB vrd VSS sg13_lv_nmos w=1u l=0.13u
xhra BLRA WLRB vrd VSS sg13_lv_nmos w=1u l=0.13u
.ends clamp

* refmirror
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt refmirror VSN SN CLONB VBN VBP VDD VSS
xbsrc vcp VBN VSS VSS sg13_lv_nmos w=0.4u l=2u
xbdio vcp vcp VDD VDD sg13_lv_pmos w=0.5u l=4u
xmain1 x1 VSN VDD VDD sg13_lv_pmos w=6u l=1u
xcasc1 VSN vcp x1 VDD sg13_lv_pmos w=8u l=0.5u
xmain2 x2 VSN VDD VDD sg13_lv_pmos w=6u l=1u
xcasc2 VSN vcp x2 VDD sg13_lv_pmos w=8u l=0.5u
xmain3 x3 VSN VDD VDD sg13_lv_pmos w=6u l=1u
xcasc3 SN vcp x3 VDD sg13_lv_pmos w=8u l=0.5u
xclon clon CLONB VDD VSS sg13g2_inv_1
xeqn SN CLONB VSN VSS sg13_lv_nmos w=8u l=0.13u ng=2
xeqp SN clon VSN VDD sg13_lv_pmos w=4u l=0.13u
.ends refmirror

* latch
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_nor2_1

.subckt latch SN VSN TN VTN RD T1 SAE Q VDD VSS
xsaeb saeb SAE VDD VSS sg13g2_inv_1
xt1b t1b T1 VDD VSS sg13g2_inv_1
xtail src saeb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
xseltst stst RD src VDD sg13_lv_pmos w=8u l=0.13u ng=2
xselt2 st2 T1 stst VDD sg13_lv_pmos w=8u l=0.13u ng=2
xselt1 st1 t1b src VDD sg13_lv_pmos w=8u l=0.13u ng=2
xreada pa SN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xreadb pb VSN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest2a pa TN st2 VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest2b pb VTN st2 VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest1a pa VTN st1 VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest1b pb TN st1 VDD sg13_lv_pmos w=8u l=0.2u ng=4
xcpa outa outb pa VDD sg13_lv_pmos w=2u l=0.13u
xcpb outb outa pb VDD sg13_lv_pmos w=2u l=0.13u
xcna outa outb VSS VSS sg13_lv_nmos w=2u l=0.13u
xcnb outb outa VSS VSS sg13_lv_nmos w=2u l=0.13u
xrsta outa saeb VSS VSS sg13_lv_nmos w=1u l=0.13u
xrstb outb saeb VSS VSS sg13_lv_nmos w=1u l=0.13u
xrstp pa saeb pb VSS sg13_lv_nmos w=1u l=0.13u
xsrq Q outa qb VDD VSS sg13g2_nor2_1
xsrqb qb outb Q VDD VSS sg13g2_nor2_1
.ends latch

* conv_bl
.subckt conv_bl BL TN VBLT TST TSTB VBN VBP VDD VSS
xsen vt TSTB VDD VDD sg13_lv_pmos w=4u l=0.13u
xsg g TST VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsh h TSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmd BL g VDD VDD sg13_lv_pmos w=4u l=4u
xmc c g VDD VDD sg13_lv_pmos w=4u l=4u
xbss bs TST BL VSS sg13_lv_nmos w=1u l=0.13u
xrs1 bs VSS VSS rppd w=0.5u l=389u
xrs2 c VSS VSS rppd w=0.5u l=389u
xcc c h TN VSS sg13_lv_nmos w=10u l=0.3u
xt1 s1 VBP vt VDD sg13_lv_pmos w=8u l=2u
xi1p d1 BL s1 VDD sg13_lv_pmos w=8u l=1u
xi1n g VBLT s1 VDD sg13_lv_pmos w=8u l=1u
xl1d d1 d1 VSS VSS sg13_lv_nmos w=2u l=4u
xl1o g d1 VSS VSS sg13_lv_nmos w=2u l=4u
xt2 s2 VBP vt VDD sg13_lv_pmos w=4u l=2u
xi2p d2 c s2 VDD sg13_lv_pmos w=4u l=1u
xi2n h BL s2 VDD sg13_lv_pmos w=4u l=1u
xl2d d2 d2 VSS VSS sg13_lv_nmos w=2u l=4u
xl2o h d2 VSS VSS sg13_lv_nmos w=2u l=4u
.ends conv_bl

* conv_sl
.subckt conv_sl SL TN VSLT VTN TST TSTB T1 T1B HT HTB TEN TENB VBN VBP VDD VSS
xsen vt TSTB VDD VDD sg13_lv_pmos w=4u l=0.13u
xsf f TSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsk k TSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmd SL f VSS VSS sg13_lv_nmos w=24u l=2u
xmc dc f VSS VSS sg13_lv_nmos w=24u l=2u
xsss ss TSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xrs1 ss SL VSS rppd w=0.5u l=972u
xrs2 VDD dc VSS rppd w=0.5u l=972u
xcc TN k dc VSS sg13_lv_nmos w=10u l=0.3u
xt1 s1 VBP vt VDD sg13_lv_pmos w=8u l=2u
xi1p d1 SL s1 VDD sg13_lv_pmos w=8u l=1u
xi1n f VSLT s1 VDD sg13_lv_pmos w=8u l=1u
xl1d d1 d1 VSS VSS sg13_lv_nmos w=2u l=4u
xl1o f d1 VSS VSS sg13_lv_nmos w=2u l=4u
xt2 s2 VBP vt VDD sg13_lv_pmos w=4u l=2u
xi2p d2 SL s2 VDD sg13_lv_pmos w=4u l=1u
xi2n k dc s2 VDD sg13_lv_pmos w=4u l=1u
xl2d d2 d2 VSS VSS sg13_lv_nmos w=2u l=4u
xl2o k d2 VSS VSS sg13_lv_nmos w=2u l=4u
xpsl SL HT VSLT VSS sg13_lv_nmos w=1u l=0.13u
xptn TN HT VTN VSS sg13_lv_nmos w=1u l=0.13u
xth1 n1 VBP VDD VDD sg13_lv_pmos w=1.6u l=2u
xth1e n2 TENB n1 VDD sg13_lv_pmos w=1u l=0.13u
xth1t TN T1B n2 VDD sg13_lv_pmos w=1u l=0.13u
xth2t TN T1B n3 VSS sg13_lv_nmos w=1u l=0.13u
xth2e n3 TEN n4 VSS sg13_lv_nmos w=1u l=0.13u
xth2 n4 VBN VSS VSS sg13_lv_nmos w=0.8u l=2u
.ends conv_sl

* wrdrv
.subckt wrdrv BL SL WBHB WBL WSHB WSL VDD VSS
xpbl BL WBHB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
xnbl BL WBL VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
xpsl SL WSHB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
xnsl SL WSL VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
.ends wrdrv
