* Glacol SL conveyor: regulated NMOS sink with a regulated-cascode copy, and ITH

.subckt conv_sl SL TN VSLT TST TSTB HTB T1B TEN TENB VBN VBP VDD VSS

* enable: amplifier tails switched at their drains, copy cascode parked at VSS
xsk k TSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Outside test the sink's gate waits at its standing level on a quarter-size diode, so the
* amplifier has only a small step to make when TST rises.
xpsrc fp VBP VDD VDD sg13_lv_pmos w=1u l=2u
xpdio fp fp VSS VSS sg13_lv_nmos w=6u l=2u
xsf f TSTB fp VSS sg13_lv_nmos w=1u l=0.13u

* SL sink and its copy, moderate inversion for 0.2 V of headroom, area for 1.5 % copy sigma
xmd SL f VSS VSS sg13_lv_nmos w=24u l=2u
xmc dc f VSS VSS sg13_lv_nmos w=24u l=2u

* standing load, 5 uA into SL and a matched one into the copy, both only in test
* It keeps the sink conducting with no cell current and lifts SL from VSS after a read or a write.
xsss ss TSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xrs1 ss SL VSS rppd w=0.5u l=385u
xscs cs TSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xrs2 cs dc VSS rppd w=0.5u l=385u

* dummy cell, about a P cell's 17 uA, into SL and the copy while the word line is low in test
xds ds HTB VDD VDD sg13_lv_pmos w=2u l=0.13u
xrds ds SL VSS rppd w=0.5u l=111u
xdsc dsc HTB VDD VDD sg13_lv_pmos w=2u l=0.13u
xrdsc dsc dc VSS rppd w=0.5u l=111u

* copy cascode
xcc TN k dc VSS sg13_lv_nmos w=10u l=0.3u

* SL amplifier: f = A (SL - VSLT)
* Tails switched at the drain, so turning them on kicks VBP through an overlap only
xt1 vt1 VBP VDD VDD sg13_lv_pmos w=16u l=2u
xsen1 s1 TSTB vt1 VDD sg13_lv_pmos w=2u l=0.13u
xi1p d1 SL s1 VDD sg13_lv_pmos w=8u l=1u
xi1n f VSLT s1 VDD sg13_lv_pmos w=8u l=1u
* Short, wide loads keep the output device saturated with f near 0.13 V, where the sink sits at
* ff_hot with little current; at w=2u l=4u SL fell 100 mV below VSLT there.
xl1d d1 d1 foot VSS sg13_lv_nmos w=4u l=1u
xl1o f d1 foot VSS sg13_lv_nmos w=4u l=1u

* Miller compensation across the sink, nulling resistance near 1/gm of the sink at its standing current
* Switched with TST, so SL is not slowed after a read or a write. Outside test the far plate
* waits at VSLT, so it lifts SL towards VSLT when a test starts and costs the tap no charge.
xcm f cm cap_cmim w=32u l=32u
xrz cm cz VSS rppd w=0.5u l=12u
xswz cz TST SL VSS sg13_lv_nmos w=4u l=0.13u
xpz cz TSTB VSLT VSS sg13_lv_nmos w=0.5u l=0.13u

* matched network on the copy, so TN sees the cell current while the loop settles
xcmc f cmc cap_cmim w=32u l=32u
xrzc cmc czc VSS rppd w=0.5u l=12u
xswzc czc TST dc VSS sg13_lv_nmos w=4u l=0.13u
xpzc czc TSTB VSLT VSS sg13_lv_nmos w=0.5u l=0.13u
xcd dc VSS cap_cmim w=8u l=8u

* cascode amplifier: k = A (SL - dc)
xt2 vt2 VBP VDD VDD sg13_lv_pmos w=4u l=2u
xsen2 s2 TSTB vt2 VDD sg13_lv_pmos w=2u l=0.13u
xi2p d2 SL s2 VDD sg13_lv_pmos w=4u l=1u
xi2n k dc s2 VDD sg13_lv_pmos w=4u l=1u
xl2d d2 d2 foot VSS sg13_lv_nmos w=2u l=4u
xl2o k d2 foot VSS sg13_lv_nmos w=2u l=4u

* Footer of both amplifiers' loads. With the tails off and the footer open no path is left
* from the parked gates to VSS.
xfoot foot TST VSS VSS sg13_lv_nmos w=4u l=0.13u

* ITH, 2 uA into TN in Test 1 and out of TN in Test 2, both only while TEN
xth1 n1 VBP VDD VDD sg13_lv_pmos w=1.6u l=2u
xth1e n2 TENB n1 VDD sg13_lv_pmos w=1u l=0.13u
xth1t TN T1B n2 VDD sg13_lv_pmos w=1u l=0.13u
xth2t TN T1B n3 VSS sg13_lv_nmos w=1u l=0.13u
xth2e n3 TEN n4 VSS sg13_lv_nmos w=1u l=0.13u
* The NMOS copy sits behind two switches at a low drain voltage, and at 0.8u it gave 9 to 20 % less
* than Test 1's PMOS copy. 0.93u matches the two at tt and leaves 5 % at ss_cold (model bench).
xth2 n4 VBN VSS VSS sg13_lv_nmos w=0.93u l=2u

.ends conv_sl
