* Glacol sense latch

.subckt latch SN VSN TN VTN RD T1 SAE Q VDD VSS

* control
xsaeb saeb SAE VDD VSS sg13g2_inv_1
xrdb rdb RD VDD VSS sg13g2_inv_1
xt1b t1b T1 VDD VSS sg13g2_inv_1

* tail and pair selects
* Every pair has its own select, so the read pair's offset stays out of a test decision however
* recently SN and VSN were driven. The read select is sized like the test ones.
xtail src saeb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
xselrd srd rdb src VDD sg13_lv_pmos w=8u l=0.13u ng=4
xseltst stst RD src VDD sg13_lv_pmos w=8u l=0.13u ng=4
xselt2 st2 T1 stst VDD sg13_lv_pmos w=8u l=0.13u ng=4
* Test 1 needs no RD term because T1 is low in read
xselt1 st1 t1b src VDD sg13_lv_pmos w=8u l=0.13u ng=4

* input pairs, side a high gives Q = 1
xreada pa SN srd VDD sg13_lv_pmos w=8u l=0.2u ng=4
xreadb pb VSN srd VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest2a pa TN st2 VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest2b pb VTN st2 VDD sg13_lv_pmos w=8u l=0.2u ng=4
* Test 1 swaps the inputs
xtest1a pa VTN st1 VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest1b pb TN st1 VDD sg13_lv_pmos w=8u l=0.2u ng=4

* regeneration
xcpa outa outb pa VDD sg13_lv_pmos w=2u l=0.13u
xcpb outb outa pb VDD sg13_lv_pmos w=2u l=0.13u
xcna outa outb VSS VSS sg13_lv_nmos w=2u l=0.13u
xcnb outb outa VSS VSS sg13_lv_nmos w=2u l=0.13u

* reset
xrsta outa saeb VSS VSS sg13_lv_nmos w=1u l=0.13u
xrstb outb saeb VSS VSS sg13_lv_nmos w=1u l=0.13u
* pa and pb discharge only to a threshold through the cross-coupled pmos, so they are also
* shorted together to clear the last decision. The short runs through srd. In test SN equals
* VSN and the read pair favours neither side, so its source is held level with both and
* loads them alike, never one side alone.
xrstpa pa saeb srd VSS sg13_lv_nmos w=1u l=0.13u
xrstpb srd saeb pb VSS sg13_lv_nmos w=1u l=0.13u
* The test pairs that are not selected have floating sources, which otherwise start above pa and
* pb and kick the side that their lower gate favours, against the selected pair's decision.
xrsts1 st1 saeb pa VSS sg13_lv_nmos w=1u l=0.13u
xrsts2 st2 saeb pb VSS sg13_lv_nmos w=1u l=0.13u

* output latch
xsrq Q outa qb VDD VSS sg13g2_nor2_1
xsrqb qb outb Q VDD VSS sg13g2_nor2_1
.ends latch
