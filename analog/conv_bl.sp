* Glacol BL conveyor: regulated PMOS source with a regulated-cascode copy into TN

.subckt conv_bl BL TN VBLT TST TSTB HT VBN VBP VDD VSS

* enable: driver and copy headers, amplifier tails switched at their drains, copy cascode parked at VSS
xhd sd TSTB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xhc sc TSTB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xsh h TSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Outside test the headers cut the driver and its copy, and the gate waits at its standing level
* on a one-eighth diode, so a test opens with the loop already near its idle point.
xgsrc gp VBN VSS VSS sg13_lv_nmos w=0.5u l=2u
xgdio gp gp VDD VDD sg13_lv_pmos w=1u l=2u
xsg g TSTB gp VSS sg13_lv_nmos w=1u l=0.13u

* BL driver and its copy, for a cell plus the standing load (about 28 uA) with the gate near 0.3 V at ss_cold
xmd BL g sd VDD sg13_lv_pmos w=8u l=2u
xmc c g sc VDD sg13_lv_pmos w=8u l=2u

* Miller compensation across the driver, nulling resistance above 1/gm of the driver
* Switched with TST, so BL carries no extra capacitance in a read. Outside test the far plate
* waits at VBLT, so it lifts BL towards VBLT when a test starts and costs the tap no charge.
xcm g cm cap_cmim w=26u l=26u
xrz cm cz VSS rppd w=0.5u l=48u
xswz cz TST BL VSS sg13_lv_nmos w=10u l=0.13u
xpz cz TSTB VBLT VSS sg13_lv_nmos w=0.5u l=0.13u

* matched network on the copy
* The Miller current leaves the driver without reaching the cell. The same network from the gate
* to the copy node, held at BL by the cascode, takes the same current from the copy, so TN sees
* the cell current while the loop settles. The MIM brings the copy node near BL's capacitance.
xcmc g cmc cap_cmim w=26u l=26u
xrzc cmc czc VSS rppd w=0.5u l=48u
xswzc czc TST c VSS sg13_lv_nmos w=10u l=0.13u
xpzc czc TSTB VBLT VSS sg13_lv_nmos w=0.5u l=0.13u
xcc2 c VSS cap_cmim w=8u l=8u

* standing load, 9 uA on BL and a matched one on the copy
* It must exceed the 4.6 uA (ff_hot) that a 200 kOhm supply short pushes into BL through its
* junction with the word line low, or BL floats above VBLT between tests, because the driver can
* only source. It also sets the BL pole at the idle point.
* The switches sit at VSS, where they get full gate drive at ss_cold, and the copy has its own,
* so both resistors see the same switch.
xrs1 BL bs VSS rppd w=0.5u l=86u
xbss bs TST VSS VSS sg13_lv_nmos w=1u l=0.13u
xrs2 c cs VSS rppd w=0.5u l=86u
xbcs cs TST VSS VSS sg13_lv_nmos w=1u l=0.13u

* dummy cell, about a P cell's 17 uA, on BL and the copy while the word line is low in test
* The driver then carries nearly the same current across both word-line edges, so BL does not
* overshoot when a cell turns off, which it could only undo through the standing load.
xrdl BL dl VSS rppd w=0.5u l=45u
xdl dl HT VSS VSS sg13_lv_nmos w=2u l=0.13u
xrdlc c dlc VSS rppd w=0.5u l=45u
xdlc dlc HT VSS VSS sg13_lv_nmos w=2u l=0.13u

* copy cascode; NMOS because a PMOS gate would have to sit below VSS with its source at 0.4 V
* Wide, so its gate stays below the amplifier's ceiling with TN high at ss_cold.
xcc c h TN VSS sg13_lv_nmos w=20u l=0.3u

* BL amplifier: g = A (BL - VBLT), PMOS pair because BL sits at 0.4 V
xt1 vt1 VBP VDD VDD sg13_lv_pmos w=16u l=2u
xsen1 s1 TSTB vt1 VDD sg13_lv_pmos w=2u l=0.13u
xi1p d1 BL s1 VDD sg13_lv_pmos w=8u l=1u
xi1n g VBLT s1 VDD sg13_lv_pmos w=8u l=1u
xl1d d1 d1 foot VSS sg13_lv_nmos w=2u l=4u
xl1o g d1 foot VSS sg13_lv_nmos w=2u l=4u

* cascode amplifier: h = A (c - BL)
xt2 vt2 VBP VDD VDD sg13_lv_pmos w=4u l=2u
xsen2 s2 TSTB vt2 VDD sg13_lv_pmos w=2u l=0.13u
xi2p d2 c s2 VDD sg13_lv_pmos w=4u l=1u
xi2n h BL s2 VDD sg13_lv_pmos w=4u l=1u
xl2d d2 d2 foot VSS sg13_lv_nmos w=2u l=4u
xl2o h d2 foot VSS sg13_lv_nmos w=2u l=4u

* Footer of both amplifiers' loads, so that no path is left from the parked gates to VSS
xfoot foot TST VSS VSS sg13_lv_nmos w=4u l=0.13u

.ends conv_bl
