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
