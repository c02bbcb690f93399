* powerup: the first reads and tests after a 2 us supply ramp and after a 20 ns one
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc
* the walk ramps vdd, and vdd_fast with ibias_fast, and sets tstop
.include benches/stim/powerup.inc

* 2 us ramp, bias on from the start
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol ap2=1
xload qb q vdrv 0 sg13g2_buf_1

* 20 ns ramp, as at a boot from a gated supply: pin drivers and load on the same supply
xfdrv_a0 fa0 a0_src vdd_fast 0 sg13g2_inv_1
xfdrv_a1 fa1 a1_src vdd_fast 0 sg13g2_inv_1
xfdrv_a2 fa2 a2_src vdd_fast 0 sg13g2_inv_1
xfdrv_a3 fa3 a3_src vdd_fast 0 sg13g2_inv_1
xfdrv_wlen fwlen wlen_src vdd_fast 0 sg13g2_inv_1
xfdrv_op0 fop0 op0_src vdd_fast 0 sg13g2_inv_1
xfdrv_op1 fop1 op1_src vdd_fast 0 sg13g2_inv_1
xfdrv_din fdin din_src vdd_fast 0 sg13g2_inv_1
xfdrv_range frange range_src vdd_fast 0 sg13g2_inv_1
xfdrv_stb fstb stb_src vdd_fast 0 sg13g2_inv_1
xfast fa0 fa1 fa2 fa3 fwlen fop0 fop1 fdin frange fstb q_fast ib_fast vdd_fast 0 glacol ap2=1
xfload qbf q_fast vdd_fast 0 sg13g2_buf_1

* pacer over the operations (benches/stimulus.py), 50 MHz for gear and reltol 1e-4: steps of 0.86 ns at
* most there at every corner (signoff sim, schematic), and measure.py fails a run over 1 ns
.param pace_mhz=50

.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 100p {tstop} 0 10n
.control
save v(vdd) v(wlen) v(q) v(vdd_fast) v(q_fast)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(wlen) v(q) v(vdd_fast) v(q_fast)
.endc
.end
