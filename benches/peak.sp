* peak: junction current through idle, mode and range changes, clean and with each short
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc
.include benches/stim/peak.inc

vdd vdd 0 {vdd}
xclean a0 a1 a2 a3 wlen op0 op1 din range stb q_clean ib_clean vdd 0 glacol
xsup a0 a1 a2 a3 wlen op0 op1 din range stb q_sup ib_sup vdd 0 glacol
xgnd a0 a1 a2 a3 wlen op0 op1 din range stb q_gnd ib_gnd vdd 0 glacol
iclean vdd ib_clean 5u
isup vdd ib_sup 5u
ignd vdd ib_gnd 5u
xload_clean qb_clean q_clean vdrv 0 sg13g2_buf_1
xload_sup qb_sup q_sup vdrv 0 sg13g2_buf_1
xload_gnd qb_gnd q_gnd vdrv 0 sg13g2_buf_1

* a 200 kOhm supply short and a 20 kOhm ground short, each in its own column
rdefect_sup xsup.xc5.nx vdd 200k
rdefect_gnd xgnd.xc5.nx 0 20k

* pacer of the low-power strobe windows (benches/stimulus.py), 450 MHz for gear and reltol 1e-3: steps of
* 0.18 ns on average and 0.21 ns at most in a scratch deck, and measure.py fails a run over 0.3 ns
.param pace_mhz=450
.option method=gear reltol=1e-3 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 100p 1711n 0 1n
.control
save v(vdd) v(wlen) v(q_clean) v(q_sup) v(q_gnd) v(xclean.xc0.xj.imon) v(xclean.xc1.xj.imon) v(xclean.xc2.xj.imon) v(xclean.xc3.xj.imon) v(xclean.xc4.xj.imon) v(xclean.xc5.xj.imon) v(xclean.xc6.xj.imon) v(xclean.xc7.xj.imon) v(xclean.xc8.xj.imon) v(xclean.xc9.xj.imon) v(xclean.xc10.xj.imon) v(xclean.xc11.xj.imon) v(xclean.xc12.xj.imon) v(xclean.xc13.xj.imon) v(xclean.xc14.xj.imon) v(xclean.xc15.xj.imon) v(xsup.xc0.xj.imon) v(xsup.xc1.xj.imon) v(xsup.xc2.xj.imon) v(xsup.xc3.xj.imon) v(xsup.xc4.xj.imon) v(xsup.xc5.xj.imon) v(xsup.xc6.xj.imon) v(xsup.xc7.xj.imon) v(xsup.xc8.xj.imon) v(xsup.xc9.xj.imon) v(xsup.xc10.xj.imon) v(xsup.xc11.xj.imon) v(xsup.xc12.xj.imon) v(xsup.xc13.xj.imon) v(xsup.xc14.xj.imon) v(xsup.xc15.xj.imon) v(xgnd.xc0.xj.imon) v(xgnd.xc1.xj.imon) v(xgnd.xc2.xj.imon) v(xgnd.xc3.xj.imon) v(xgnd.xc4.xj.imon) v(xgnd.xc5.xj.imon) v(xgnd.xc6.xj.imon) v(xgnd.xc7.xj.imon) v(xgnd.xc8.xj.imon) v(xgnd.xc9.xj.imon) v(xgnd.xc10.xj.imon) v(xgnd.xc11.xj.imon) v(xgnd.xc12.xj.imon) v(xgnd.xc13.xj.imon) v(xgnd.xc14.xj.imon) v(xgnd.xc15.xj.imon) v(xclean.xref.xp.xj.imon) v(xclean.xref.xa.xj.imon) v(xsup.xref.xp.xj.imon) v(xsup.xref.xa.xj.imon) v(xgnd.xref.xp.xj.imon) v(xgnd.xref.xa.xj.imon)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(wlen) v(q_clean) v(q_sup) v(q_gnd) v(xclean.xc0.xj.imon) v(xclean.xc1.xj.imon) v(xclean.xc2.xj.imon) v(xclean.xc3.xj.imon) v(xclean.xc4.xj.imon) v(xclean.xc5.xj.imon) v(xclean.xc6.xj.imon) v(xclean.xc7.xj.imon) v(xclean.xc8.xj.imon) v(xclean.xc9.xj.imon) v(xclean.xc10.xj.imon) v(xclean.xc11.xj.imon) v(xclean.xc12.xj.imon) v(xclean.xc13.xj.imon) v(xclean.xc14.xj.imon) v(xclean.xc15.xj.imon) v(xsup.xc0.xj.imon) v(xsup.xc1.xj.imon) v(xsup.xc2.xj.imon) v(xsup.xc3.xj.imon) v(xsup.xc4.xj.imon) v(xsup.xc5.xj.imon) v(xsup.xc6.xj.imon) v(xsup.xc7.xj.imon) v(xsup.xc8.xj.imon) v(xsup.xc9.xj.imon) v(xsup.xc10.xj.imon) v(xsup.xc11.xj.imon) v(xsup.xc12.xj.imon) v(xsup.xc13.xj.imon) v(xsup.xc14.xj.imon) v(xsup.xc15.xj.imon) v(xgnd.xc0.xj.imon) v(xgnd.xc1.xj.imon) v(xgnd.xc2.xj.imon) v(xgnd.xc3.xj.imon) v(xgnd.xc4.xj.imon) v(xgnd.xc5.xj.imon) v(xgnd.xc6.xj.imon) v(xgnd.xc7.xj.imon) v(xgnd.xc8.xj.imon) v(xgnd.xc9.xj.imon) v(xgnd.xc10.xj.imon) v(xgnd.xc11.xj.imon) v(xgnd.xc12.xj.imon) v(xgnd.xc13.xj.imon) v(xgnd.xc14.xj.imon) v(xgnd.xc15.xj.imon) v(xclean.xref.xp.xj.imon) v(xclean.xref.xa.xj.imon) v(xsup.xref.xp.xj.imon) v(xsup.xref.xa.xj.imon) v(xgnd.xref.xp.xj.imon) v(xgnd.xref.xa.xj.imon)
.endc
.end
