* Glacol BL conveyor: regulated PMOS source with a regulated-cascode copy into TN

.subckt conv_bl BL TN VBLT TST TSTB VBN VBP VDD VSS

* enable: amplifier tails switched, driver gate parked at VDD, copy cascode parked at VSS
xsen vt TSTB VDD VDD sg13_lv_pmos w=4u l=0.13u
xsg g TST VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsh h TSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* BL driver and its copy, strong inversion so the gate stays low at ff_hot
xmd BL g VDD VDD sg13_lv_pmos w=4u l=4u
xmc c g VDD VDD sg13_lv_pmos w=4u l=4u

* standing load, 2 uA on BL and a matched one on the copy
* It keeps the driver conducting with no cell current, so its gate stays inside the
* amplifier's output range and BL stays regulated while the word line is low.
xbss bs TST BL VSS sg13_lv_nmos w=1u l=0.13u
xrs1 bs VSS VSS rppd w=0.5u l=389u
xrs2 c VSS VSS rppd w=0.5u l=389u

* copy cascode; NMOS because a PMOS gate would have to sit below VSS with its source at 0.4 V
xcc c h TN VSS sg13_lv_nmos w=10u l=0.3u

* BL amplifier: g = A (BL - VBLT), PMOS pair because BL sits at 0.4 V
xt1 s1 VBP vt VDD sg13_lv_pmos w=8u l=2u
xi1p d1 BL s1 VDD sg13_lv_pmos w=8u l=1u
xi1n g VBLT s1 VDD sg13_lv_pmos w=8u l=1u
xl1d d1 d1 VSS VSS sg13_lv_nmos w=2u l=4u
xl1o g d1 VSS VSS sg13_lv_nmos w=2u l=4u

* cascode amplifier: h = A (c - BL)
xt2 s2 VBP vt VDD sg13_lv_pmos w=4u l=2u
xi2p d2 c s2 VDD sg13_lv_pmos w=4u l=1u
xi2n h BL s2 VDD sg13_lv_pmos w=4u l=1u
xl2d d2 d2 VSS VSS sg13_lv_nmos w=2u l=4u
xl2o h d2 VSS VSS sg13_lv_nmos w=2u l=4u

.ends conv_bl
