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
