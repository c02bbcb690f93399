* Glacol control: row decoder, mode logic, idle holds and sense timer

* column driver
* XB is active low and drives the row pull-downs, X is the strong active-high source of the row PMOS.
.subckt xdrv X XB EN P Q VDD VSS
* NAND3 on the WLEN path, three times the kit cell's pull-down
xn1 XB EN n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2 n1 P n2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3 n2 Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xp1 XB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp2 XB P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp3 XB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* feeds one selected row (about 75 fF) through its row PMOS
xp X XB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
xn X XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends xdrv

* one word-line driver
* Each row is a PMOS passing X(i) while YB(j) is low and two NMOS holding it low otherwise.
* The XB pull-down keeps a row of a selected YB group at VSS while its X is low, where the PMOS alone would leave it near |Vtp|.
.subckt wldrv WL X XB YB VDD VSS
xp WL YB X VDD sg13_lv_pmos w=6u l=0.13u ng=2
xny WL YB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnx WL XB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends wldrv

.subckt ctrl A0 A1 A2 A3 WLEN OP0 OP1 DIN RANGE STB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLRB SAE RD T1 TST TSTB T1B CLON CLONB EQB
+ HRD HRDB HT HTB TEN TENB RNG RNGB WBHB WBL WSHB WSL VBN VBP VDD VSS

* address complements
xia0 A0B A0 VDD VSS sg13g2_inv_1
xia1 A1B A1 VDD VSS sg13g2_inv_1
xia2 A2B A2 VDD VSS sg13g2_inv_1
xia3 A3B A3 VDD VSS sg13g2_inv_1

* column predecode A1 A0, gated by WLEN
xpx0 X0 XB0 WLEN A1B A0B VDD VSS xdrv
xpx1 X1 XB1 WLEN A1B A0 VDD VSS xdrv
xpx2 X2 XB2 WLEN A1 A0B VDD VSS xdrv
xpx3 X3 XB3 WLEN A1 A0 VDD VSS xdrv

* row predecode A3 A2, static
xpy0 YB0 A3B A2B VDD VSS sg13g2_nand2_1
xpy1 YB1 A3B A2 VDD VSS sg13g2_nand2_1
xpy2 YB2 A3 A2B VDD VSS sg13g2_nand2_1
xpy3 YB3 A3 A2 VDD VSS sg13g2_nand2_1

* word-line drivers, WL(4j+i) = X(i) & !YB(j)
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

* mode decode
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

* reference word line
xwlrb WLRB RNG WLEN RD VDD VSS sg13g2_o21ai_1
xwlr WLR WLRB VDD VSS sg13g2_inv_2

* idle holds and enables
xclonb CLONB RD WLEN VDD VSS sg13g2_nand2_1
xclon CLON CLONB VDD VSS sg13g2_inv_1
* SN equalizer enable: CLONB delayed by two kit delay cells, 0.58 to 0.86 ns at the crossings
* (ctrl_check t_eq_ns, schematic).
* The cell leg's drain, idle at the BL level, shares its charge with SN when CLON rises; with the
* equalizer still on, VSN's diode side restores SN before the split starts. Released with CLON,
* the extracted core's SN fell 0.27 V and an AP read at ff_hot strobed 46 mV on the wrong side.
xeqd1 eqd1 CLONB VDD VSS sg13g2_dlygate4sd3_1
xeqd2 EQB eqd1 VDD VSS sg13g2_dlygate4sd3_1
xhrd HRD OP0 OP1 WLEN VDD VSS sg13g2_nor3_1
xhrdb HRDB HRD VDD VSS sg13g2_inv_1
xht HT TSTB WLEN VDD VSS sg13g2_nor2_1
xhtb HTB HT VDD VSS sg13g2_inv_1
xtenb TENB TST WLEN VDD VSS sg13g2_nand2_1
xten TEN TENB VDD VSS sg13g2_inv_1

* write driver controls
xidin DINB DIN VDD VSS sg13g2_inv_1
xwbhb WBHB WR WLEN DIN VDD VSS sg13g2_nand3_1
xwbl WBL WLEN DIN WRB VDD VSS sg13g2_a21oi_1
xwshb WSHB WR WLEN DINB VDD VSS sg13g2_nand3_1
xwslb WSLB WR WSHB RD VDD VSS sg13g2_a21oi_1
xwsl WSL WSLB VDD VSS sg13g2_inv_1

* sense timer
* RAMP is held at VDD while CLON is low and is discharged by VBN copies while CLON is high.
* The delay is C*(VDD - trip)/I, and a higher VDD raises both the trip and the swing, so it moves
* only about 20 % over the corners.
* The copies are never switched, so they draw 1.25 uA (6.25 uA in the fast range) through the
* precharge device at idle. Switching them on and off moved their channel charge onto VBN, which
* the analog blocks share, by well over 100 mV.
xtpre RAMP CLON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* low-power range, 1.25 uA from four unit copies in series, because a single narrow copy
* moved 13 % over the corners
xtlp1 RAMP VBN TL1 VSS sg13_lv_nmos w=2u l=2u ng=1
xtlp2 TL1 VBN TL2 VSS sg13_lv_nmos w=2u l=2u ng=1
xtlp3 TL2 VBN TL3 VSS sg13_lv_nmos w=2u l=2u ng=1
xtlp4 TL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* fast range adds one unit copy, 5 uA
xtfs RAMP RNG TAILF VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtfc TAILF VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* 41 fF for 25 ns at 1.25 uA over about 0.55 V of swing
xtc RAMP VSS cap_cmim w=5.2u l=5.2u
xtinv FIRE RAMP VDD VSS sg13g2_inv_1
xsaeb SAEB TST STB FIRE VDD VSS sg13g2_a21oi_1
xsae SAE SAEB VDD VSS sg13g2_inv_2

.ends ctrl
