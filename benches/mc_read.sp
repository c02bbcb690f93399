* mc_read: junction and device mismatch, P and AP read in both ranges
.param mtj_mc=1
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc
.include benches/stim/mc_read.inc

vdd vdd 0 {vdd}
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol ap2=1
xload qb q vdrv 0 sg13g2_buf_1

* pacer of the low-power strobe windows (benches/stimulus.py), 250 MHz for trap and reltol 1e-4: steps of
* 0.18 ns on average and 0.24 ns at most in a scratch deck, and measure.py fails a run over 0.3 ns
.param pace_mhz=250
.option method=trap reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 100p 198n 0 1n
.control
save v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.sn) v(xdut.vsn)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(wlen) v(q) v(xdut.sae) v(xdut.sn) v(xdut.vsn)
.endc
.end
