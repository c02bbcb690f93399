* column run: one column with its own self-test sequencer, for the column and column_full benches
* benches/columns.py runs this deck once a column (clean, supply short, ground short), puts the run's
* walk from benches/stim in place of the walk line below, and sets tstop and the short's rsup or rgnd.
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive_seq.inc

* junctions start P unless the walk sets their states; no short unless the run closes one
.param ap0=0 ap1=0 ap2=0 ap3=0 ap4=0 ap5=0 ap6=0 ap7=0 ap8=0 ap9=0 ap10=0 ap11=0 ap12=0 ap13=0 ap14=0 ap15=0
.param rsup=1e12 rgnd=1e12
.param tstop=100n
* pacer of the low-power strobe windows (benches/stimulus.py), 250 MHz for trap and reltol 1e-4: steps of
* 0.18 ns on average and 0.24 ns at most in a scratch deck, and measure.py fails a run over 0.3 ns
.param pace_mhz=250
* walk

vdd vdd 0 {vdd}
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol
+ ap0={ap0} ap1={ap1} ap2={ap2} ap3={ap3} ap4={ap4} ap5={ap5} ap6={ap6} ap7={ap7}
+ ap8={ap8} ap9={ap9} ap10={ap10} ap11={ap11} ap12={ap12} ap13={ap13} ap14={ap14} ap15={ap15}
xload qb q vdrv 0 sg13g2_buf_1

.option method=trap reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 100p {tstop} 0 1n
.control
* XSPICE devices would lower trtol to 1 for the whole circuit, so xtrtol keeps the default of 7.
set xtrtol=7
save v(vdd) v(wlen) v(q)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(wlen) v(q)
.endc
.end
