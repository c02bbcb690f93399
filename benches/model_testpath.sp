* model_testpath: noise at the latch input and the TN termination in Test 1, good cell
vdd vdd 0 {vdd}
ibias vdd ib 5u ac 1
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* mode pins through kit buffers: Test 1 with the word line high, ITH on, SAE low
vhi hi 0 {vdd}
vlo lo 0 0
xbtst tst hi vdd 0 sg13g2_buf_1
xbtstb tstb lo vdd 0 sg13g2_buf_1
xbht ht lo vdd 0 sg13g2_buf_1
xbhtb htb hi vdd 0 sg13g2_buf_1
xbt1 t1 hi vdd 0 sg13g2_buf_1
xbt1b t1b lo vdd 0 sg13g2_buf_1
xbten ten hi vdd 0 sg13g2_buf_1
xbtenb tenb lo vdd 0 sg13g2_buf_1
xbrd rd lo vdd 0 sg13g2_buf_1
xbsae sae lo vdd 0 sg13g2_buf_1

xbl bl tn vblt tst tstb ht vbn vbp vdd 0 conv_bl
xsl sl tn vslt tst tstb htb t1b ten tenb vbn vbp vdd 0 conv_sl
xtnr vtn tn vtnr tst tstb vbn vbp vdd 0 tnref
xlat vsnl vsnl tn vtnr rd t1 sae q vdd 0 latch
xload qb q vdd 0 sg13g2_buf_1
vsnl vsnl 0 0.6

* a good cell's current through BL and SL, and a probe current into TN for the termination
ibl bl 0 18u
isl vdd sl 18u
itn 0 tn 0

.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter
.control
set wr_singlescale
set wr_vecnames
noise v(tn, vtnr) ibias dec 10 1k 10g
setplot previous
wrdata model_tn_noise.txt onoise_spectrum
op
let split = v(tn) - v(vtnr)
echo "tn_split_v = $&split"
echo "vtnr_v = $&v(vtnr)"
alter itn dc = 1u
op
let split = v(tn) - v(vtnr)
echo "tn_split_probe_v = $&split"
.endc
.end
