* model_timer: sense window of a read in each range, from the equalizer release to SAE
vdd vdd 0 {vdd}
ibias vdd ib 5u
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* pins through kit buffers: row 0, reads at 5 ns (fast) and at 42 ns (low power)
vlo lo 0 0
vwlen wlensrc 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 42n 0 42.1n {vdd} 72n {vdd} 72.1n 0)
vrange rangesrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xba0 a0 lo vdd 0 sg13g2_buf_1
xba1 a1 lo vdd 0 sg13g2_buf_1
xba2 a2 lo vdd 0 sg13g2_buf_1
xba3 a3 lo vdd 0 sg13g2_buf_1
xbwlen wlen wlensrc vdd 0 sg13g2_buf_1
xbop0 op0 lo vdd 0 sg13g2_buf_1
xbop1 op1 lo vdd 0 sg13g2_buf_1
xbdin din lo vdd 0 sg13g2_buf_1
xbrange range rangesrc vdd 0 sg13g2_buf_1
xbstb stb lo vdd 0 sg13g2_buf_1

xdut a0 a1 a2 a3 wlen op0 op1 din range stb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr wlrb sae rd t1 tst tstb t1b clon clonb eqb hrd hrdb ht htb ten tenb rng rngb
+ wbhb wbl wshb wsl vbn vbp vdd 0 ctrl

* the selected row's load: its own cell and fifteen neighbour gates, and the estimated wire
xcell0 0 wl0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnb0 0 wl0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=15
cw_wl0 wl0 0 10f
* the SAE load: the latch's two inverters (estimate)
csae sae 0 5f

.option method=gear reltol=1e-4 noopiter
.tran 10p 72n 0 200p
.control
run
rusage time
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
meas tran eqb_fast when v(eqb)=$&half fall=1
meas tran sae_fast when v(sae)=$&half rise=1
meas tran eqb_lp when v(eqb)=$&half fall=2
meas tran sae_lp when v(sae)=$&half rise=2
let window = 1e9*(sae_fast - eqb_fast)
echo "sense_window_fast_ns = $&window"
let window = 1e9*(sae_lp - eqb_lp)
echo "sense_window_lp_ns = $&window"
.endc
.end
