* ctrl_check: word-line delay, sense timer delays and mode logic levels of ctrl

vdd vdd 0 {vdd}

* bias from diodes until the bias block is in the column
ibn vdd vbn 5u
xdn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1
ibp vbp 0 5u
xdp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* inputs through kit buffers
vdrv vdrv 0 {vdd}
xbuf_a0 a0 a0_src vdrv 0 sg13g2_buf_1
xbuf_a1 a1 a1_src vdrv 0 sg13g2_buf_1
xbuf_a2 a2 a2_src vdrv 0 sg13g2_buf_1
xbuf_a3 a3 a3_src vdrv 0 sg13g2_buf_1
xbuf_wlen wlen wlen_src vdrv 0 sg13g2_buf_1
xbuf_op0 op0 op0_src vdrv 0 sg13g2_buf_1
xbuf_op1 op1 op1_src vdrv 0 sg13g2_buf_1
xbuf_din din din_src vdrv 0 sg13g2_buf_1
xbuf_range range range_src vdrv 0 sg13g2_buf_1
xbuf_stb stb stb_src vdrv 0 sg13g2_buf_1
va0 a0_src 0 pwl 0 0 41n 0 41.1n {vdd} 54n {vdd} 54.1n 0 67n 0 67.1n {vdd} 80n {vdd} 80.1n 0 93n 0 93.1n {vdd} 106n {vdd} 106.1n 0 119n 0 119.1n {vdd} 132n {vdd} 132.1n 0 145n 0 145.1n {vdd} 158n {vdd} 158.1n 0 171n 0 171.1n {vdd} 184n {vdd} 184.1n 0 197n 0 197.1n {vdd} 210n {vdd} 210.1n 0 223n 0 223.1n {vdd} 293n {vdd} 293.1n 0 398n 0 398.1n {vdd} 488n {vdd} 488.1n 0 553n 0 553.1n {vdd}
va1 a1_src 0 pwl 0 0 54n 0 54.1n {vdd} 80n {vdd} 80.1n 0 106n 0 106.1n {vdd} 132n {vdd} 132.1n 0 158n 0 158.1n {vdd} 184n {vdd} 184.1n 0 210n 0 210.1n {vdd} 238n {vdd} 238.1n 0 293n 0 293.1n {vdd} 488n {vdd} 488.1n 0 553n 0 553.1n {vdd}
va2 a2_src 0 pwl 0 0 80n 0 80.1n {vdd} 132n {vdd} 132.1n 0 184n 0 184.1n {vdd} 293n {vdd} 293.1n 0 398n 0 398.1n {vdd} 488n {vdd} 488.1n 0
va3 a3_src 0 pwl 0 0 132n 0 132.1n {vdd} 238n {vdd} 238.1n 0 293n 0 293.1n {vdd} 488n {vdd} 488.1n 0
vwlen wlen_src 0 pwl 0 0 30n 0 30.1n {vdd} 33n {vdd} 33.1n 0 43n 0 43.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 59n {vdd} 59.1n 0 69n 0 69.1n {vdd} 72n {vdd} 72.1n 0 82n 0 82.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 98n {vdd} 98.1n 0 108n 0 108.1n {vdd} 111n {vdd} 111.1n 0 121n 0 121.1n {vdd} 124n {vdd} 124.1n 0 134n 0 134.1n {vdd} 137n {vdd} 137.1n 0 147n 0 147.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 163n {vdd} 163.1n 0 173n 0 173.1n {vdd} 176n {vdd} 176.1n 0 186n 0 186.1n {vdd} 189n {vdd} 189.1n 0 199n 0 199.1n {vdd} 202n {vdd} 202.1n 0 212n 0 212.1n {vdd} 215n {vdd} 215.1n 0 225n 0 225.1n {vdd} 228n {vdd} 228.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 295n 0 295.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 375n {vdd} 375.1n 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0 445n 0 445.1n {vdd} 465n {vdd} 465.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0 555n 0 555.1n {vdd} 595n {vdd} 595.1n 0
vop0 op0_src 0 pwl 0 0 378n 0 378.1n {vdd} 468n {vdd} 468.1n 0 533n 0 533.1n {vdd} 598n {vdd} 598.1n 0
vop1 op1_src 0 pwl 0 0 468n 0 468.1n {vdd} 598n {vdd} 598.1n 0
vdin din_src 0 pwl 0 0 378n 0 378.1n {vdd} 422n {vdd} 422.1n 0
vrange range_src 0 pwl 0 {vdd} 272n {vdd} 272.1n 0
vstb stb_src 0 pwl 0 0 515n 0 515.1n {vdd} 525n {vdd} 525.1n 0 580n 0 580.1n {vdd} 590n {vdd} 590.1n 0

xdut a0 a1 a2 a3 wlen op0 op1 din range stb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr wlrb sae rd t1 tst tstb t1b clon clonb eqb hrd hrdb ht htb ten tenb rng rngb
+ wbhb wbl wshb wsl vbn vbp vdd 0 ctrl

* word-line loads: own cell, fifteen neighbour gates
xcell0 0 wl0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb0 0 wl0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell1 0 wl1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb1 0 wl1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell2 0 wl2 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb2 0 wl2 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell3 0 wl3 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb3 0 wl3 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell4 0 wl4 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb4 0 wl4 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell5 0 wl5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb5 0 wl5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell6 0 wl6 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb6 0 wl6 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell7 0 wl7 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb7 0 wl7 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell8 0 wl8 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb8 0 wl8 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell9 0 wl9 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb9 0 wl9 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell10 0 wl10 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb10 0 wl10 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell11 0 wl11 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb11 0 wl11 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell12 0 wl12 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb12 0 wl12 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell13 0 wl13 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb13 0 wl13 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell14 0 wl14 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb14 0 wl14 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
xcell15 0 wl15 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb15 0 wl15 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
* estimated wire load
cw_wl0 wl0 0 10f
cw_wl1 wl1 0 10f
cw_wl2 wl2 0 10f
cw_wl3 wl3 0 10f
cw_wl4 wl4 0 10f
cw_wl5 wl5 0 10f
cw_wl6 wl6 0 10f
cw_wl7 wl7 0 10f
cw_wl8 wl8 0 10f
cw_wl9 wl9 0 10f
cw_wl10 wl10 0 10f
cw_wl11 wl11 0 10f
cw_wl12 wl12 0 10f
cw_wl13 wl13 0 10f
cw_wl14 wl14 0 10f
cw_wl15 wl15 0 10f
* estimated wire load, reference cells and the other blocks' switches
cw_wlr wlr 0 10f
xref0 0 wlr 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=2
cw_rd rd 0 5f
cw_t1 t1 0 5f
cw_tst tst 0 5f
cw_tstb tstb 0 5f
cw_t1b t1b 0 5f
cw_clon clon 0 5f
cw_clonb clonb 0 5f
cw_hrd hrd 0 5f
cw_hrdb hrdb 0 5f
cw_ht ht 0 5f
cw_htb htb 0 5f
cw_ten ten 0 5f
cw_tenb tenb 0 5f
cw_rng rng 0 5f
cw_rngb rngb 0 5f
cw_wlrb wlrb 0 5f
cw_wbhb wbhb 0 5f
cw_wbl wbl 0 5f
cw_wshb wshb 0 5f
cw_wsl wsl 0 5f
cw_sae sae 0 5f

.option method=gear reltol=1e-4
.tran 100p 630n 0 100p
.control
save v(vdd) v(wlen) v(sae) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rd) v(t1) v(tst) v(tstb) v(t1b) v(clon) v(clonb) v(eqb) v(hrd) v(hrdb) v(ht) v(htb) v(ten) v(tenb) v(rng) v(rngb) v(wlr) v(wlrb) v(wbhb) v(wbl) v(wshb) v(wsl)
run
let vsup = v(vdd)[0]
let half = vsup/2

* word line delay, every row of the sweep
let t_wl = 0
let k = 0
while k < 16
  let got = -1
  let tw = (30 + 13*k - 1)*1e-9
  meas tran t_en when v(wlen)=half rise=1 from=$&tw
  meas tran got when v(wl$&k)=half rise=1 from=$&tw
  if got > t_en
    if got - t_en > t_wl
      let t_wl = got - t_en
    end
  else
    let t_wl = 1
  end
  let k = k + 1
end

* unselected rows: each row outside its own sweep slot and outside row 5, 10, 15, 0, 3 reads
let wl_off = 0
let k = 0
while k < 16
  let own = (time gt (30 + 13*k - 1.5)*1e-9) * (time lt (30 + 13*k + 4)*1e-9)
  let keep = 1 - own
  if k = 5
    let keep = keep * (1 - (time gt 238n) * (time lt 272n))
  end
  if k = 10
    let keep = keep * (1 - (time gt 293n) * (time lt 377n))
  end
  if k = 15
    let keep = keep * (1 - (time gt 398n) * (time lt 467n))
  end
  if k = 0
    let keep = keep * (1 - (time gt 488n) * (time lt 532n))
  end
  if k = 3
    let keep = keep * (1 - (time gt 553n) * (time lt 597n))
  end
  let peak = vecmax(v(wl$&k) * keep)
  if peak > wl_off
    let wl_off = peak
  end
  let k = k + 1
end

* sense timer, both reads of each range
let t_fast = 0
let t_lp = 0
let got = -1
meas tran t_en when v(wlen)=half rise=1 from=239n
meas tran got when v(sae)=half rise=1 from=239n
if got - t_en > t_fast
  let t_fast = got - t_en
end
let got = -1
meas tran t_en when v(wlen)=half rise=1 from=259n
meas tran got when v(sae)=half rise=1 from=259n
if got - t_en > t_fast
  let t_fast = got - t_en
end
let got = -1
meas tran t_en when v(wlen)=half rise=1 from=294n
meas tran got when v(sae)=half rise=1 from=294n
if got - t_en > t_lp
  let t_lp = got - t_en
end
let got = -1
meas tran t_en when v(wlen)=half rise=1 from=339n
meas tran got when v(sae)=half rise=1 from=339n
if got - t_en > t_lp
  let t_lp = got - t_en
end

* mode outputs at the sample times
compose tsample values 25n 249n 292n 328n 398n 418n 443n 463n 488n 505n 520n 553n 570n 585n 625n
compose want_rd values 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1
compose want_t1 values 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0
compose want_tst values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0
compose want_tstb values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1
compose want_t1b values 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1
compose want_clon values 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0
compose want_clonb values 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1
compose want_eqb values 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1
compose want_hrd values 1 0 1 0 0 0 0 0 0 0 0 0 0 0 1
compose want_hrdb values 0 1 0 1 1 1 1 1 1 1 1 1 1 1 0
compose want_ht values 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0
compose want_htb values 1 1 1 1 1 1 1 1 0 1 1 0 1 1 1
compose want_ten values 0 0 0 0 0 0 0 0 0 1 1 0 1 1 0
compose want_tenb values 1 1 1 1 1 1 1 1 1 0 0 1 0 0 1
compose want_rng values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_rngb values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1
compose want_wlr values 1 1 0 1 0 0 0 0 0 0 0 0 0 0 0
compose want_wlrb values 0 0 1 0 1 1 1 1 1 1 1 1 1 1 1
compose want_wbhb values 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1
compose want_wbl values 0 0 0 0 1 0 1 1 0 0 0 0 0 0 0
compose want_wshb values 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1
compose want_wsl values 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1
compose want_sae values 0 1 0 1 0 0 0 0 0 0 1 0 0 1 0
let errors = 0
foreach name rd t1 tst tstb t1b clon clonb eqb hrd hrdb ht htb ten tenb rng rngb wlr wlrb wbhb wbl wshb wsl sae
  let wanted = want_$name
  let i = 0
  while i < length(tsample)
    let want = wanted[$&i]
    let ts = tsample[$&i]
    let got = -1
    meas tran got find v($name) at=$&ts
    if abs(got - want*vsup) > 0.2*vsup
      let errors = errors + 1
      echo "wrong $name at $&ts: $&got"
    end
    let i = i + 1
  end
end

* the SN equalizer's release after CLON rises, in the first fast-range read
let got = -1
meas tran t_en when v(clon)=half rise=1
meas tran got when v(eqb)=half fall=1
let t_eq_ns = (got - t_en)*1e9
echo "t_eq_ns = $&t_eq_ns"
let t_wl_ns = t_wl*1e9
let t_sae_fast_ns = t_fast*1e9
let t_sae_lp_ns = t_lp*1e9
let wl_off_mv = wl_off*1e3
echo "t_wl_ns = $&t_wl_ns"
echo "t_sae_fast_ns = $&t_sae_fast_ns"
echo "t_sae_lp_ns = $&t_sae_lp_ns"
echo "wl_off_mv = $&wl_off_mv"
echo "errors = $&errors"
.endc
.end
