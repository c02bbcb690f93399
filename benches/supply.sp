* supply: a read every microsecond in each range, IBIAS included
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc
.include benches/stim/supply.inc

vdd vdd 0 {vdd}
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol ap2=1
xload qb q vdrv 0 sg13g2_buf_1

.option method=gear reltol=1e-3 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 100p 3600n 0 5n
.control
save i(vdd)
run
meas tran lp_avg avg i(vdd) from=530n to=1530n
meas tran fast_avg avg i(vdd) from=2530n to=3530n
let idd_lp_ua = -lp_avg*1e6
let idd_fast_ua = -fast_avg*1e6
echo "idd_lp_ua = $&idd_lp_ua"
echo "idd_fast_ua = $&idd_fast_ua"
.endc
.end
