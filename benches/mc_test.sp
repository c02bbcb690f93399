* mc_test: mismatch, both tests on a clean column and with each short on row 0
.param mtj_mc=1
.param rsup=1e12 rgnd=1e12
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc
.include benches/stim/mc_test.inc

vdd vdd 0 {vdd}
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol ap1=1
xload qb q vdrv 0 sg13g2_buf_1

* defects on row 0
rdefect_sup xdut.xc0.nx vdd {rsup}
rdefect_gnd xdut.xc0.nx 0 {rgnd}

.option method=trap reltol=1e-3 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtnr) v(xdut.vtn)
tran 100p 300n 0 2n
wrdata wave_clean.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtnr)
* VTN from the first word line on, which the TN reference must leave alone
meas tran vtn_hi_clean max v(xdut.vtn) from=44n
meas tran vtn_lo_clean min v(xdut.vtn) from=44n
let vtn_swing_mv = 1000*(vtn_hi_clean - vtn_lo_clean)
echo "vtn_swing_mv = $&vtn_swing_mv"

* A short flags every row of its column, so each short run stops after its own test. alter keeps
* the parsed circuit, where alterparam and reset would expand the deck again.
alter rdefect_sup resistance=200k
tran 100p 158n 0 2n
wrdata wave_sup200k.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtnr)
meas tran vtn_hi_sup max v(xdut.vtn) from=44n
meas tran vtn_lo_sup min v(xdut.vtn) from=44n
let vtn_swing_mv = 1000*(vtn_hi_sup - vtn_lo_sup)
echo "vtn_swing_mv = $&vtn_swing_mv"
alter rdefect_sup resistance=1e12
alter rdefect_gnd resistance=20k
tran 100p 92n 0 2n
wrdata wave_gnd20k.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtnr)
meas tran vtn_hi_gnd max v(xdut.vtn) from=44n
meas tran vtn_lo_gnd min v(xdut.vtn) from=44n
let vtn_swing_mv = 1000*(vtn_hi_gnd - vtn_lo_gnd)
echo "vtn_swing_mv = $&vtn_swing_mv"
alter rdefect_gnd resistance=50k
tran 100p 92n 0 2n
wrdata wave_gnd50k.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtnr)
meas tran vtn_hi_gnd50 max v(xdut.vtn) from=44n
meas tran vtn_lo_gnd50 min v(xdut.vtn) from=44n
let vtn_swing_mv = 1000*(vtn_hi_gnd50 - vtn_lo_gnd50)
echo "vtn_swing_mv = $&vtn_swing_mv"
.endc
.end
