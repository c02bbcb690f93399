* column_full: sixteen rows written, read in both ranges and tested, in three columns
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive_seq.inc
.include benches/stim/column_full.inc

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
rdefect_sup xsup.xc9.nx vdd 200k
rdefect_gnd xgnd.xc9.nx 0 20k

.option method=trap reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 100p 3913n 0 1n
.control
* The sequencer is compiled here, so the run always has the RTL of the tree it runs in. XSPICE
* devices would lower trtol to 1 for the whole circuit, so xtrtol keeps the default of 7.
shell rm -f seq.vvp sequencer.txt
shell iverilog -g2012 -o seq.vvp $ROOT/benches/seq_cosim.sv $ROOT/rtl/glacol_seq.sv
set xtrtol=7
save v(vdd) v(wlen) v(q_clean) v(q_sup) v(q_gnd)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(wlen) v(q_clean) v(q_sup) v(q_gnd)
.endc
.end
