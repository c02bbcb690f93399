* Glacol column: sixteen cells, references, read and test periphery

.subckt glacol A0 A1 A2 A3 WLEN OP0 OP1 DIN RANGE STB Q IBIAS VDD VSS
+ ap0=0 ap1=0 ap2=0 ap3=0 ap4=0 ap5=0 ap6=0 ap7=0 ap8=0 ap9=0 ap10=0 ap11=0 ap12=0 ap13=0 ap14=0 ap15=0

* cells, junction start state from apN
xc0 bl sl wl0 VSS cell ap={ap0}
xc1 bl sl wl1 VSS cell ap={ap1}
xc2 bl sl wl2 VSS cell ap={ap2}
xc3 bl sl wl3 VSS cell ap={ap3}
xc4 bl sl wl4 VSS cell ap={ap4}
xc5 bl sl wl5 VSS cell ap={ap5}
xc6 bl sl wl6 VSS cell ap={ap6}
xc7 bl sl wl7 VSS cell ap={ap7}
xc8 bl sl wl8 VSS cell ap={ap8}
xc9 bl sl wl9 VSS cell ap={ap9}
xc10 bl sl wl10 VSS cell ap={ap10}
xc11 bl sl wl11 VSS cell ap={ap11}
xc12 bl sl wl12 VSS cell ap={ap12}
xc13 bl sl wl13 VSS cell ap={ap13}
xc14 bl sl wl14 VSS cell ap={ap14}
xc15 bl sl wl15 VSS cell ap={ap15}
xref blrp blra wlr VSS refcells

* bias and control
xbias IBIAS vbn vbp vr1 vr2 vblt vslt vtn VDD VSS bias
xctl A0 A1 A2 A3 WLEN OP0 OP1 DIN RANGE STB
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr wlrb sae rd t1 tst tstb t1b clon clonb eqb hrd hrdb ht htb ten tenb rng rngb
+ wbhb wbl wshb wsl vbn vbp VDD VSS ctrl

* read path
xclamp bl blrp blra sn vsn vr1 vr2 rng rngb clon clonb hrd hrdb wlrb vbn vbp VDD VSS clamp
xrm vsn sn eqb vbn vbp VDD VSS refmirror
xlat sn vsn tn vtnr rd t1 sae Q VDD VSS latch

* test path and write driver
xcbl bl tn vblt tst tstb ht vbn vbp VDD VSS conv_bl
xcsl sl tn vslt tst tstb htb t1b ten tenb vbn vbp VDD VSS conv_sl
xtnr vtn tn vtnr tst tstb vbn vbp VDD VSS tnref
xwd bl sl wbhb wbl wshb wsl VDD VSS wrdrv

* neighbour columns on each word line, one access gate each
xnb0 VSS wl0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb1 VSS wl1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb2 VSS wl2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb3 VSS wl3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb4 VSS wl4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb5 VSS wl5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb6 VSS wl6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb7 VSS wl7 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb8 VSS wl8 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb9 VSS wl9 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb10 VSS wl10 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb11 VSS wl11 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb12 VSS wl12 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb13 VSS wl13 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb14 VSS wl14 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xnb15 VSS wl15 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=15

* estimated wire loads on the nets between blocks (the drawn blocks bring their own)
cw_bl bl VSS 30f
cw_sl sl VSS 30f
cw_blrp blrp VSS 5f
cw_blra blra VSS 5f
cw_sn sn VSS 5f
cw_vsn vsn VSS 5f
cw_tn tn VSS 5f
cw_vtnr vtnr VSS 5f
cw_wlr wlr VSS 10f
cw_wl0 wl0 VSS 10f
cw_wl1 wl1 VSS 10f
cw_wl2 wl2 VSS 10f
cw_wl3 wl3 VSS 10f
cw_wl4 wl4 VSS 10f
cw_wl5 wl5 VSS 10f
cw_wl6 wl6 VSS 10f
cw_wl7 wl7 VSS 10f
cw_wl8 wl8 VSS 10f
cw_wl9 wl9 VSS 10f
cw_wl10 wl10 VSS 10f
cw_wl11 wl11 VSS 10f
cw_wl12 wl12 VSS 10f
cw_wl13 wl13 VSS 10f
cw_wl14 wl14 VSS 10f
cw_wl15 wl15 VSS 10f
.ends glacol
