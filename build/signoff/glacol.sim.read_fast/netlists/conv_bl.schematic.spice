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
