* run at tt, 1.2 V, 25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 25
.param vdd=1.2
.include "/work/main/benches/mtj.sp"
.include cells.spice
.subckt cell BL SL WL VSS ap=0
xj BL nx mtj ap={ap}
xn nx WL SL VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends cell
.subckt refcells BLRP BLRA WLR VSS
xp BLRP VSS WLR VSS cell ap=0
xa BLRA VSS WLR VSS cell ap=1
.ends refcells
.subckt glacol A0 A1 A2 A3 WLEN OP0 OP1 DIN RANGE STB Q IBIAS VDD VSS  ap0=0 ap1=0 ap2=0 ap3=0 ap4=0 ap5=0 ap6=0 ap7=0 ap8=0 ap9=0 ap10=0 ap11=0 ap12=0 ap13=0 ap14=0 ap15=0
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
xbias IBIAS vbn vbp vr1 vr2 vblt vslt vtn VDD VSS bias
xctl A0 A1 A2 A3 WLEN OP0 OP1 DIN RANGE STB  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wlr wlrb sae rd t1 tst tstb t1b clon clonb hrd hrdb ht htb ten tenb rng rngb  wbhb wbl wshb wsl vbn vbp VDD VSS ctrl
xclamp bl blrp blra sn vsn vr1 vr2 rng rngb clon clonb hrd hrdb wlrb vbn vbp VDD VSS clamp
xrm vsn sn clonb vbn vbp VDD VSS refmirror
xlat sn vsn tn vtn rd t1 sae Q VDD VSS latch
xcbl bl tn vblt tst tstb vbn vbp VDD VSS conv_bl
xcsl sl tn vslt vtn tst tstb t1 t1b ht htb ten tenb vbn vbp VDD VSS conv_sl
xwd bl sl wbhb wbl wshb wsl VDD VSS wrdrv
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
cw_bl bl VSS 30f
cw_sl sl VSS 30f
cw_blrp blrp VSS 5f
cw_blra blra VSS 5f
cw_sn sn VSS 5f
cw_vsn vsn VSS 5f
cw_tn tn VSS 5f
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
vdrv vdrv 0 {vdd}
xbuf_a0 a0 a0_src vdrv 0 sg13g2_buf_1
xbuf_a1 a1 a1_src vdrv 0 sg13g2_buf_1
xbuf_a2 a2 a2_src vdrv 0 sg13g2_buf_1
xbuf_a3 a3 a3_src vdrv 0 sg13g2_buf_1
xbuf_wlen wlen wlen_src vdrv 0 sg13g2_buf_1
xbuf_op0 op0 op0_src vdrv 0 sg13g2_buf_1
xbuf_op1 op1 op1_src vdrv 0 sg13g2_buf_1
xbuf_din din din_src vdrv 0 sg13g2_buf_1
xbuf_range range range_src vdrv 0 sg13g2_buf_1
xbuf_stb stb stb_src vdrv 0 sg13g2_buf_1
v_a0 a0_src 0 pwl(0.000n 0 1078.200n 0 1078.400n {vdd} 1101.400n {vdd} 1101.600n 0 1124.600n 0 1124.800n {vdd} 1158.800n {vdd})
v_a1 a1_src 0 pwl(0.000n 0 55.000n 0 55.200n {vdd} 1078.200n {vdd} 1078.400n 0 1101.400n 0 1101.600n {vdd} 1124.600n {vdd} 1124.800n 0 1158.800n 0)
v_a2 a2_src 0 pwl(0.000n 0 1078.200n 0 1078.400n {vdd} 1101.400n {vdd} 1101.600n 0 1124.600n 0 1124.800n {vdd} 1158.800n {vdd})
v_a3 a3_src 0 pwl(0.000n 0 1158.800n 0)
v_wlen wlen_src 0 pwl(0.000n 0 65.000n 0 65.200n {vdd} 77.000n {vdd} 77.200n 0 1088.200n 0 1088.400n {vdd} 1100.200n {vdd} 1100.400n 0 1111.400n 0 1111.600n {vdd} 1123.400n {vdd} 1123.600n 0 1134.600n 0 1134.800n {vdd} 1146.600n {vdd} 1146.800n 0 1158.800n 0)
v_op0 op0_src 0 pwl(0.000n 0 1158.800n 0)
v_op1 op1_src 0 pwl(0.000n 0 1158.800n 0)
v_din din_src 0 pwl(0.000n 0 1158.800n 0)
v_range range_src 0 pwl(0.000n {vdd} 1158.800n {vdd})
v_stb stb_src 0 pwl(0.000n 0 1158.800n 0)
vdd vdd 0 {vdd}
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol ap2=1
xload qb q vdrv 0 sg13g2_buf_1
.option method=gear reltol=1e-4
.tran 50p 1160n 0 50p
.control
save v(vdd) v(wlen) v(q)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(wlen) v(q)
.endc
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
