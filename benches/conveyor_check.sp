* Glacol conveyor check: BL and SL regulation and copy accuracy from 0 to 25 uA

vdd vdd 0 {vdd}
ibias vdd ibias dc 5u
xbias ibias vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* mode inputs through kit buffers: Test 2 with ITH and presets off
vtst tst_in 0 dc {vdd}
vtstbin tstb_in 0 dc 0
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xbtst tst tst_in vdd 0 sg13g2_buf_1
xbtstb tstb tstb_in vdd 0 sg13g2_buf_1
xbt1 t1 low_in vdd 0 sg13g2_buf_1
xbt1b t1b high_in vdd 0 sg13g2_buf_1
xbht ht low_in vdd 0 sg13g2_buf_1
xbhtb htb high_in vdd 0 sg13g2_buf_1
xbten ten low_in vdd 0 sg13g2_buf_1
xbtenb tenb high_in vdd 0 sg13g2_buf_1

* conveyors, each copy into its own holder at VTN
* each conveyor on its own supply net, to read its current outside test
vsupbl vdd vddbl dc 0
vsupsl vdd vddsl dc 0
xbl bl tnb vblt tst tstb ht vbn vbp vddbl 0 conv_bl
xsl sl tns vslt tst tstb htb t1b ten tenb vbn vbp vddsl 0 conv_sl
ebl hb 0 vtn 0 1
vcb hb tnb dc 0
esl hs 0 vtn 0 1
vcs tns hs dc 0

* line loads
ibl bl 0 dc 0
isl vdd sl dc 0

.control
dc ibl 0 25u 0.5u
if length(v(bl)) = 51
  let bl_err = 1000*vecmax(abs(v(bl) - v(vblt)))
  let bl_copy = 100*(-i(vcb)[36] - 18u)/18u
  echo "bl_error_mv = $&bl_err"
  echo "bl_copy_error_pct = $&bl_copy"
end
dc isl 0 25u 0.5u
if length(v(sl)) = 51
  let sl_err = 1000*vecmax(abs(v(sl) - v(vslt)))
  let sl_copy = 100*(-i(vcs)[36] - 18u)/18u
  echo "sl_error_mv = $&sl_err"
  echo "sl_copy_error_pct = $&sl_copy"
end
* outside test (TST low, TSTB high, the other mode pins as in a read) each conveyor's supply
* current, which the supply rows count
op
let vsup = v(vdd)
alter @vtst[dc] = 0
alter @vtstbin[dc] = $&vsup
op
let bl_idle = 1e6*i(vsupbl)
let sl_idle = 1e6*i(vsupsl)
echo "bl_idle_ua = $&bl_idle"
echo "sl_idle_ua = $&sl_idle"
.endc
