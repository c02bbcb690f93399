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
