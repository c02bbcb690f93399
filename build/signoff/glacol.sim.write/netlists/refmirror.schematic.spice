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
xeqn SN CLONB VSN VSS sg13_lv_nmos w=4u l=0.13u
xeqp SN clon VSN VDD sg13_lv_pmos w=4u l=0.13u
.ends refmirror
