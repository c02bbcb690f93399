* Glacol sense latch

.subckt latch SN VSN TN VTN RD T1 SAE Q VDD VSS

* control
xsaeb saeb SAE VDD VSS sg13g2_inv_1
xt1b t1b T1 VDD VSS sg13g2_inv_1

* tail
xtail src saeb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4

* input pairs, side a high gives Q = 1
* The read pair is never deselected. In test SN is equalized to VSN, which floats up with the
* reference cells off, so this pair carries little current and no differential.
xreada pa SN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xreadb pb VSN src VDD sg13_lv_pmos w=8u l=0.2u ng=4

* The test pairs are deselected at their drains. A pair left with a floating source and its
* gates low would short pa to pb through its two channels.
xtest2a d2a TN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest2b d2b VTN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xsel2a e2a T1 d2a VDD sg13_lv_pmos w=4u l=0.13u
xsel2b e2b T1 d2b VDD sg13_lv_pmos w=4u l=0.13u
xsel2c pa RD e2a VDD sg13_lv_pmos w=4u l=0.13u
xsel2d pb RD e2b VDD sg13_lv_pmos w=4u l=0.13u

* Test 1 swaps the inputs, and needs no RD term because T1 is low in read
xtest1a d1a VTN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xtest1b d1b TN src VDD sg13_lv_pmos w=8u l=0.2u ng=4
xsel1a pa t1b d1a VDD sg13_lv_pmos w=4u l=0.13u
xsel1b pb t1b d1b VDD sg13_lv_pmos w=4u l=0.13u

* regeneration
xcpa outa outb pa VDD sg13_lv_pmos w=2u l=0.13u
xcpb outb outa pb VDD sg13_lv_pmos w=2u l=0.13u
xcna outa outb VSS VSS sg13_lv_nmos w=2u l=0.13u
xcnb outb outa VSS VSS sg13_lv_nmos w=2u l=0.13u

* reset, pa and pb discharge through the cross-coupled pmos
xrsta outa saeb VSS VSS sg13_lv_nmos w=1u l=0.13u
xrstb outb saeb VSS VSS sg13_lv_nmos w=1u l=0.13u

* output latch
xsrq Q outa qb VDD VSS sg13g2_nor2_1
xsrqb qb outb Q VDD VSS sg13g2_nor2_1
.ends latch
