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
