* core_read: fast-range reads of an AP and a P cell through the read core alone
.include analog/cell.sp
.include analog/refcells.sp
.include analog/bias.sp

vdd vdd 0 {vdd}
ibias vdd ib 5u
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* walk: AP on row 0, P on row 1, AP on row 0, 20 ns reads 10 ns apart
* SAE follows each word line by 5.1 ns, the shortest delay the column's sense timer gives over
* the corners (ff_hot), so every read here settles for no longer than it does in the column.
vwlen wlen_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0
+ 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
vrow0 wl0_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
vrow1 wl1_src 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
vsae sae_src 0 pwl(0 0 10.1n 0 10.2n {vdd} 25n {vdd} 25.1n 0 40.1n 0 40.2n {vdd} 55n {vdd}
+ 55.1n 0 70.1n 0 70.2n {vdd} 85n {vdd} 85.1n 0)

* control edges from kit cells, as the column's mode logic gives them in a fast-range read
vhi hi 0 {vdd}
xbwl0 wl0 wl0_src vdd 0 sg13g2_buf_4
xbwl1 wl1 wl1_src vdd 0 sg13g2_buf_4
xbwlr wlr wlen_src vdd 0 sg13g2_buf_2
xbwlrb wlrb wlen_src vdd 0 sg13g2_inv_1
xbclon clon wlen_src vdd 0 sg13g2_buf_1
xbclonb clonb wlen_src vdd 0 sg13g2_inv_1
* the SN equalizer's release, delayed as the column's mode logic delays it
xbeqd1 eqd1 clonb vdd 0 sg13g2_dlygate4sd3_1
xbeqd2 eqb eqd1 vdd 0 sg13g2_dlygate4sd3_1
xbhrd hrd wlen_src vdd 0 sg13g2_inv_1
xbhrdb hrdb wlen_src vdd 0 sg13g2_buf_1
xbsae sae sae_src vdd 0 sg13g2_buf_2
xbrng rng hi vdd 0 sg13g2_buf_1
xbrngb rngb hi vdd 0 sg13g2_inv_1
xbrd rd hi vdd 0 sg13g2_buf_1
xbt1 t1 0 vdd 0 sg13g2_buf_1

* column: AP on row 0, P on row 1, fourteen idle
xc0 bl 0 wl0 0 cell ap=1
xc1 bl 0 wl1 0 cell ap=0
xc2 bl 0 0 0 cell
xc3 bl 0 0 0 cell
xc4 bl 0 0 0 cell
xc5 bl 0 0 0 cell
xc6 bl 0 0 0 cell
xc7 bl 0 0 0 cell
xc8 bl 0 0 0 cell
xc9 bl 0 0 0 cell
xc10 bl 0 0 0 cell
xc11 bl 0 0 0 cell
xc12 bl 0 0 0 cell
xc13 bl 0 0 0 cell
xc14 bl 0 0 0 cell
xc15 bl 0 0 0 cell
xref blrp blra wlr 0 refcells

* estimated wire loads between the blocks, as in the column
cw_bl bl 0 30f
cw_blrp blrp 0 5f
cw_blra blra 0 5f
cw_sn sn 0 5f
cw_vsn vsn 0 5f

* the read core, with the latch's test inputs parked on VTN
xclamp bl blrp blra sn vsn vr1 vr2 rng rngb clon clonb hrd hrdb wlrb vbn vbp vdd 0 clamp
xrm vsn sn eqb vbn vbp vdd 0 refmirror
xlat sn vsn vtn vtn rd t1 sae q vdd 0 latch
xload qb q vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 10p 95n 0 50p
.control
run
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2

* data at the end of each read
meas tran q_ap1 find v(q) at=24.5n
meas tran q_p find v(q) at=54.5n
meas tran q_ap2 find v(q) at=84.5n
let errors = 0
if q_ap1 < half
  let errors = errors + 1
end
if q_p > half
  let errors = errors + 1
end
if q_ap2 < half
  let errors = errors + 1
end
echo "errors = $&errors"

* access from the word-line enable to Q, P after AP and AP after P
meas tran access_p trig v(wlen_src) val=$&half rise=2 targ v(q) val=$&half fall=1 td=35n
meas tran access_ap trig v(wlen_src) val=$&half rise=3 targ v(q) val=$&half rise=1 td=65n
if errors = 0
  let access_p_ns = access_p * 1e9
  let access_ap_ns = access_ap * 1e9
  let access_ns = access_p_ns
  if access_ap_ns > access_ns
    let access_ns = access_ap_ns
  end
  echo "access_p_ns = $&access_p_ns"
  echo "access_ap_ns = $&access_ap_ns"
  echo "access_ns = $&access_ns"
end
.endc
.end
