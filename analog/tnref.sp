* Glacol TN reference: VTN buffer and the TN termination

.subckt tnref VTN TN VTNR TST TSTB VBN VBP VDD VSS

* enables, 25 uA through xsen and xcut with about 10 mV across each
* vt is pulled to VSS outside test, so the PMOS side stops at once when TST falls instead
* of emptying vt into VTNB and the ladder.
xsen vt TSTB VDD VDD sg13_lv_pmos w=4u l=0.13u
xpv vt TSTB VSS VSS sg13_lv_nmos w=1u l=0.13u
xcut ms TST VSS VSS sg13_lv_nmos w=4u l=0.13u
xfs fs TST fm VSS sg13_lv_nmos w=1u l=0.13u

* local PMOS bias, 1.2 uA from VBN at the density of the VBP diode, so pb parks at VBP
* The VBN copy is split around its switch, which keeps both halves' drains near VSS and their
* kick into VBN small. The diode is 2u wide because a 1u PMOS sits about 20 mV off VBP.
xfn pb VBN fs VSS sg13_lv_nmos w=1u l=2u
xfm fm VBN VSS VSS sg13_lv_nmos w=1u l=2u
xdl pb pb vt VDD sg13_lv_pmos w=2u l=4u

* pb decoupling, so the pull-up keeps its current through the enable edges
* The 14 fF to TSTB takes back the channel charge that the step on vt couples into pb.
xcb pb VDD cap_cmim w=18u l=18u
xck pb TSTB cap_cmim w=3u l=3u

* input stage, 2.8 uA tail, PMOS pair because VTN is 0.3 V
* The l=1u tail follows the l=4u diode within 5 % over the corners. The pair is small and in
* weak inversion to keep its channel charge off VTN. The l=2u mirror holds the offset sigma
* to about 3 mV.
xt s pb vt VDD sg13_lv_pmos w=1.2u l=1u
xina da VTNB s VDD sg13_lv_pmos w=4u l=0.5u
xinb x VTN s VDD sg13_lv_pmos w=4u l=0.5u
xmd da da ms VSS sg13_lv_nmos w=1u l=2u
xmo x da ms VSS sg13_lv_nmos w=1u l=2u

* output stage, 21 uA pull-up, 17.7 uA at ss_cold to source 15 uA
* The sink's gate sits near VBN at zero load, which is where x parks. Both devices are short
* to keep the gates on pb and x small.
xcs VTNB x ms VSS sg13_lv_nmos w=3.5u l=0.5u
xpu VTNB pb vt VDD sg13_lv_pmos w=5.5u l=0.5u

* Miller compensation, 60 fF for a 60 MHz crossover
* 25 kOhm keeps the zero in the left half-plane when a 15 uA source load starves the sink.
xrz VTNB cz VSS rppd w=0.5u l=48u
xcc cz x cap_cmim w=6.3u l=6.3u

* parks outside test
* x and da park through weak PMOS on TST, which open before xcut closes and close after it
* opens, so the swing of ms never reaches VBN. pb parks at VBP the same way. VTNB, and TN
* through the termination, wait at VTN.
xpx x TST VBN VDD sg13_lv_pmos w=0.5u l=0.13u
xpd da TST VBN VDD sg13_lv_pmos w=0.5u l=0.13u
xpb pb TST VBP VDD sg13_lv_pmos w=0.5u l=0.13u
xpo VTNB TSTB VTN VSS sg13_lv_nmos w=0.5u l=0.13u

* VTN decoupling, 0.5 pF
* Without it the pair's channel charge moves VTN and VBLT by 35 to 50 mV at each TST edge.
xcv VTN VSS cap_cmim w=18u l=18u

* termination, 20 kOhm at tt
xrt TN VTNB VSS rppd w=1u l=77u

* latch reference, a matched resistor and about TN's capacitance
* The latch's kickback then moves TN and VTNR alike, where a stiff reference would take
* it all on TN, always upwards. The MIMs swamp the 40 fF or so of copy diffusion that TN
* carries beyond VTNR, which otherwise turned the kickback into a 60 mV split at ss_cold.
xrr VTNR VTNB VSS rppd w=1u l=77u
xct TN VSS cap_cmim w=14u l=14u
xcr VTNR VSS cap_cmim w=15u l=15u

.ends tnref
