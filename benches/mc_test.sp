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

.option method=gear reltol=1e-4
.tran 100p 315n 0 1n
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtn)
run
wrdata wave_clean.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtn)
alterparam rsup=200k
reset
run
wrdata wave_sup200k.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtn)
alterparam rsup=1e12
alterparam rgnd=20k
reset
run
wrdata wave_gnd20k.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtn)
alterparam rgnd=50k
reset
run
wrdata wave_gnd50k.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.tn) v(xdut.vtn)
.endc
.end
