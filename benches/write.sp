* write: P to AP in a 20 ns pulse on row 3, then the same row driven towards P
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc
.include benches/stim/write.inc

vdd vdd 0 {vdd}
ibias vdd ib 5u
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol
xload qb q vdrv 0 sg13g2_buf_1

.option method=gear reltol=1e-3 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.tran 50p 120n 0 500p
.control
save v(vdd) v(wlen) v(xdut.xc3.xj.d) v(xdut.xc3.xj.imon)
run
let half = v(vdd)[0]/2
meas tran p2ap_ua max v(xdut.xc3.xj.imon) from=35n to=76n
meas tran switched when v(xdut.xc3.xj.d)=0.5 rise=1
meas tran enable when v(wlen)=$&half rise=1
if switched > enable
  let t_switch_ns = (switched - enable)*1e9
  echo "t_switch_ns = $&t_switch_ns"
  meas tran ap2p_peak min v(xdut.xc3.xj.imon) from=76n to=117n
  let ap2p_ua = -ap2p_peak
  echo "ap2p_ua = $&ap2p_ua"
end
.endc
.end
