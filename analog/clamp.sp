* Glacol bit-line clamp

.subckt clamp BL BLRP BLRA SN VSN VR1 VR2 RNG RNGB CLON CLONB HRD HRDB WLRB VBN VBP VDD VSS

* clamp level select
xselr1 VR1 RNGB vrd VSS sg13_lv_nmos w=1u l=0.13u
xselr2 VR2 RNG vrd VSS sg13_lv_nmos w=1u l=0.13u
* Filters the charge that the holds return to the taps, small enough to follow a range change in 20 ns
xcvrd vrd VSS cap_cmim w=11.5u l=11.5u

* OTA input pair and tail
xtail tail VBP VDD VDD sg13_lv_pmos w=1.6u l=2u
* pair in its own well, so the tail keeps its headroom with inputs at 0.1 V
xin1 fold1 vrd tail tail sg13_lv_pmos w=4u l=0.5u ng=2
xin2 fold2 vrep tail tail sg13_lv_pmos w=4u l=0.5u ng=2

* folding sinks and cascodes
xsink1 fold1 VBN VSS VSS sg13_lv_nmos w=0.8u l=2u ng=2
xsink2 fold2 VBN VSS VSS sg13_lv_nmos w=0.8u l=2u ng=2
xcas1 out1 vcn fold1 VSS sg13_lv_nmos w=2u l=0.5u
xcas2 VG vcn fold2 VSS sg13_lv_nmos w=2u l=0.5u

* load mirror
xload1 out1 out1 VDD VDD sg13_lv_pmos w=1u l=1u
xload2 VG out1 VDD VDD sg13_lv_pmos w=1u l=1u

* cascode bias
xvcnsrc vcn VBP VDD VDD sg13_lv_pmos w=0.4u l=2u
* VGS above the cascodes' by about their sinks' saturation voltage
xvcndio vcn vcn VSS VSS sg13_lv_nmos w=0.5u l=2u

* replica leg
* one ninth of a clamp, loaded by nine times the cell's P resistance
* Its drain sits near VSN on a diode at the mirror's density, because DIBL would otherwise pull VG low
xrepdio repd repd VDD VDD sg13_lv_pmos w=1u l=1u
xrep repd VG vrep VSS sg13_lv_nmos w=1.2u l=0.5u
xrrep vrep VSS VSS rppd w=0.5u l=178u

* Holds VG through the clamps' drain steps at every word-line edge
xcvg VG VSS cap_cmim w=26u l=26u
* Steps VG by the two ranges' difference (0.15 V) when RNG switches; the 1.3 MHz loop alone needs 300 ns
xcrng VG RNG cap_cmim w=10u l=10u

* clamps, nine fingers each like the replica, kept small for little charge on SN at CLON
xclbl cdrain VG BL VSS sg13_lv_nmos w=10.8u l=0.5u ng=9
xclrp pdrain VG BLRP VSS sg13_lv_nmos w=10.8u l=0.5u ng=9
xclra adrain VG BLRA VSS sg13_lv_nmos w=10.8u l=0.5u ng=9

* drain switches
xwlr wlr WLRB VDD VSS sg13g2_inv_1
xswbl SN CLON cdrain VSS sg13_lv_nmos w=2u l=0.13u
xswrp VSN wlr pdrain VSS sg13_lv_nmos w=2u l=0.13u
xswra VSN wlr adrain VSS sg13_lv_nmos w=2u l=0.13u

* idle holds
* BL waits at VSS between reads, because a supply short's junction current returned to vrd lifted
* the fast-range tap (40 kOhm) and VG with it. The clamp charges BL at CLON while the delayed SN
* equalizer still ties SN to VSN.
xhbl BL HRD VSS VSS sg13_lv_nmos w=1u l=0.13u
xhrp BLRP WLRB vrd VSS sg13_lv_nmos w=1u l=0.13u
xhra BLRA WLRB vrd VSS sg13_lv_nmos w=1u l=0.13u
.ends clamp
