* model_conveyors: line levels, copy operating points and ITH of both conveyors in test
vdd vdd 0 {vdd}
ibias vdd ib 5u
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* mode pins through kit buffers: test with the word line high (dummy cells off), Test 1, ITH on
vhi hi 0 {vdd}
vlo lo 0 0
et1b t1bsrc 0 hi 0 0
eten tensrc 0 hi 0 1
xbtst tst hi vdd 0 sg13g2_buf_1
xbtstb tstb lo vdd 0 sg13g2_buf_1
xbht ht lo vdd 0 sg13g2_buf_1
xbhtb htb hi vdd 0 sg13g2_buf_1
xbt1b t1b t1bsrc vdd 0 sg13g2_buf_1
xbten ten tensrc vdd 0 sg13g2_buf_1
xbtenb tenb tensrc vdd 0 sg13g2_inv_1

xbl bl tnb vblt tst tstb ht vbn vbp vdd 0 conv_bl
xsl sl tns vslt tst tstb htb t1b ten tenb vbn vbp vdd 0 conv_sl

* each copy into its own holder at VTN
ebl hb 0 vtn 0 1
vcb hb tnb 0
esl hs 0 vtn 0 1
vcs hs tns 0

* cell current out of BL and into SL
ibl bl 0 0
isl vdd sl 0

.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter
.control
set wr_singlescale
set wr_vecnames
save v(bl) v(sl) v(vblt) v(vslt) v(vtn) i(vcb) i(vcs)
+ @n.xbl.xmd.nsg13_lv_pmos[gm] @n.xbl.xmd.nsg13_lv_pmos[ids]
+ @n.xbl.xmc.nsg13_lv_pmos[gm] @n.xbl.xmc.nsg13_lv_pmos[ids] @n.xbl.xmc.nsg13_lv_pmos[gds]
+ @n.xsl.xmd.nsg13_lv_nmos[gm] @n.xsl.xmd.nsg13_lv_nmos[ids]
+ @n.xsl.xmc.nsg13_lv_nmos[gm] @n.xsl.xmc.nsg13_lv_nmos[ids] @n.xsl.xmc.nsg13_lv_nmos[gds]
* BL's sweep ends at 80 uA, twice the most that a 1 kOhm ground short draws through a P cell. With
* the SL sink drawn wide (the planted fault) the solver lost the point at 92.5 uA at ss_cold.
dc ibl -40u 80u 1u
wrdata model_bl.txt v(bl) v(vblt) i(vcb) @n.xbl.xmd.nsg13_lv_pmos[gm] @n.xbl.xmd.nsg13_lv_pmos[ids] @n.xbl.xmc.nsg13_lv_pmos[gm] @n.xbl.xmc.nsg13_lv_pmos[ids] @n.xbl.xmc.nsg13_lv_pmos[gds]
dc isl -40u 400u 2u
wrdata model_sl.txt v(sl) v(vslt) i(vcs) @n.xsl.xmd.nsg13_lv_nmos[gm] @n.xsl.xmd.nsg13_lv_nmos[ids] @n.xsl.xmc.nsg13_lv_nmos[gm] @n.xsl.xmc.nsg13_lv_nmos[ids] @n.xsl.xmc.nsg13_lv_nmos[gds]

* ITH: holder current at no line current with ITH off, in Test 1 and in Test 2
alter eten gain = 0
op
echo "holder_sl_off = $&i(vcs)"
alter eten gain = 1
op
echo "holder_sl_test1 = $&i(vcs)"
echo "ith1_gm = $&@n.xsl.xth1.nsg13_lv_pmos[gm]"
echo "ith1_ids = $&@n.xsl.xth1.nsg13_lv_pmos[ids]"
echo "vbp_gm = $&@n.xbias.xdp.nsg13_lv_pmos[gm]"
echo "vbp_ids = $&@n.xbias.xdp.nsg13_lv_pmos[ids]"
echo "vbn_gm = $&@n.xbias.xdn.nsg13_lv_nmos[gm]"
echo "vbn_ids = $&@n.xbias.xdn.nsg13_lv_nmos[ids]"
echo "vbn_copy_gm = $&@n.xbias.xmn.nsg13_lv_nmos[gm]"
echo "vbn_copy_ids = $&@n.xbias.xmn.nsg13_lv_nmos[ids]"
alter et1b gain = 1
op
echo "holder_sl_test2 = $&i(vcs)"
echo "ith2_gm = $&@n.xsl.xth2.nsg13_lv_nmos[gm]"
echo "ith2_ids = $&@n.xsl.xth2.nsg13_lv_nmos[ids]"

.endc
.end
