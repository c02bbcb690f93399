* Glacol bias: diodes for VBN and VBP, rppd reference ladder

.subckt bias IBIAS VBN VBP VR1 VR2 VBLT VSLT VTN VDD VSS

* NMOS reference diode on the bench current
* The 80 kOhm above it lifts IBIAS about one VGS over VBN, which biases the cascode
* of the unit copy and keeps that copy's drain near VBN at every corner.
xdn nd VBN VSS VSS sg13_lv_nmos w=2u l=2u
xrd nd VBN VSS rppd w=2u l=0.5u
xri1 IBIAS ni VSS rppd w=0.5u l=77.8u
xri2 ni nd VSS rppd w=0.5u l=77.8u

* PMOS reference diode, fed by a cascoded NMOS unit copy
xmn nc VBN VSS VSS sg13_lv_nmos w=2u l=2u
xmc VBP IBIAS nc VSS sg13_lv_nmos w=2u l=1u
xdp VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u

* ladder feed, one PMOS unit (5 uA)
* Its gate is filtered (400 ns), because the test amplifiers' tails kick VBP by about 20 mV
* when TST rises and every tap would follow for 50 ns.
xrf VBP vbpf VSS rppd w=0.5u l=385u
xcf vbpf VDD cap_cmim w=36u l=36u
xmp VBLT vbpf VDD VDD sg13_lv_pmos w=4u l=2u

* ladder, eight 10 kOhm units of 0.05 V
xr8 VBLT t7 VSS rppd w=0.5u l=19.43u
xr7 t7 VTN VSS rppd w=0.5u l=19.43u
xr6 VTN t5 VSS rppd w=0.5u l=19.43u
xr5 t5 VR2 VSS rppd w=0.5u l=19.43u
xr4 VR2 t3 VSS rppd w=0.5u l=19.43u
xr3 t3 VR1 VSS rppd w=0.5u l=19.43u
xr2 VR1 t1 VSS rppd w=0.5u l=19.43u
xr1 t1 VSS VSS rppd w=0.5u l=19.43u
xrs VR2 VSLT VSS rppd w=2u l=0.5u


* decoupling
* The mode switches kick the shared gates and taps, which are 20 to 60 kOhm nodes.
xcbn VBN VSS cap_cmim w=26u l=26u
xcbp VBP VDD cap_cmim w=26u l=26u

.ends bias
