* Glacol reference mirror

.subckt refmirror VSN SN EQB VBN VBP VDD VSS

* cascode bias
xbsrc vcp VBN VSS VSS sg13_lv_nmos w=0.4u l=2u
* long diode sets the mains' VSD to about 0.2 V
xbdio vcp vcp VDD VDD sg13_lv_pmos w=0.5u l=4u

* diode side, two units
xmain1 x1 VSN VDD VDD sg13_lv_pmos w=6u l=1u
xcasc1 VSN vcp x1 VDD sg13_lv_pmos w=8u l=0.5u
xmain2 x2 VSN VDD VDD sg13_lv_pmos w=6u l=1u
xcasc2 VSN vcp x2 VDD sg13_lv_pmos w=8u l=0.5u

* output unit
* It is never switched off. A gated unit starts each read with its inner nodes discharged and
* lets SN fall by 0.25 V before it conducts. Between reads its current returns to VSN through
* the equalizer.
xmain3 x3 VSN VDD VDD sg13_lv_pmos w=6u l=1u
xcasc3 SN vcp x3 VDD sg13_lv_pmos w=8u l=0.5u

* SN equalizer, on while EQB is high: between reads, and for the first ns of a read (ctrl delays EQB)
* It carries the output unit's current between reads, so the NMOS is wide for VSN near 0.45 V at 1.08 V
xclon clon EQB VDD VSS sg13g2_inv_1
xeqn SN EQB VSN VSS sg13_lv_nmos w=8u l=0.13u ng=2
xeqp SN clon VSN VDD sg13_lv_pmos w=4u l=0.13u
.ends refmirror
