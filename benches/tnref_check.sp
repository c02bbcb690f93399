* Glacol tnref check: VTNB regulation, settling after TST rises, loop phase margin, supply current

.param ton=0
vdd vdd 0 {vdd}
ibias vdd ib 5u
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* TST rises at 100 ns, and ton=1 holds it high for the DC and AC runs
vtst tst_in 0 pulse({ton*vdd} {vdd} 100n 100p 100p 1 2)
xbtst tst tst_in vdd 0 sg13g2_buf_1
xbtstb tstb tst_in vdd 0 sg13g2_inv_1

* the block on its own supply
vblk vblk 0 {vdd}
xdut vtn tn vtnr tst tstb vbn vbp vblk 0 tnref

* estimated loads: TN wiring with the latch's test gates, the latch's reference gates on VTNR
ctn tn 0 120f
cvtnr vtnr 0 20f

* Each half of the loop is measured with the other end held by AC through 1 F, which leaves the
* operating point alone; the loop gain is the product of the two halves. The Miller capacitor
* bridges the two nodes, so this is an estimate: it reads 95 degrees at tt, where a 0 V source in
* series with the pair's gate, since removed from the block, read 83 degrees.
.param cout=1e-21 cx=1e-21
cinjout xdut.vtnb injout {cout}
vinjout injout 0 dc 0 ac 1
cinjx xdut.x injx {cx}
vinjx injx 0 dc 0 ac 1

* copy difference into TN
itn 0 tn dc 0

.option method=gear reltol=1e-4
.control
save v(vtn) v(xdut.vtnb) v(tst) i(vblk)
tran 10p 500n 0 100p
let err = abs(v(xdut.vtnb) - v(vtn))
meas tran iblk_off avg i(vblk) from=50n to=95n
meas tran iblk_on avg i(vblk) from=450n to=500n
let idd_off = -1e6*iblk_off
let idd_on = -1e6*iblk_on
echo "idd_off_ua = $&idd_off"
echo "idd_on_ua = $&idd_on"

* settling, only when VTNB ends inside the window
let t_rise = -1
let t_in = -1
let half = vecmax(v(tst))/2
meas tran t_rise when v(tst)=$&half rise=1
meas tran t_in when err=5m cross=last
if t_rise > 0 & t_in > t_rise & err[length(err)-1] < 5m
  let settle = 1e9*(t_in - t_rise)
  echo "settle_ns = $&settle"
end

* regulation over the copy difference
alterparam ton=1
reset
dc itn -15u 15u 0.5u
if length(v(xdut.vtnb)) = 61
  let vtnb_err = 1000*vecmax(abs(v(xdut.vtnb) - v(vtn)))
  echo "vtnb_error_mv = $&vtnb_err"
end

* loop gain
alterparam cout=1
reset
ac dec 20 1k 10g
set first = $curplot
let half1 = v(xdut.x)
alterparam cout=1e-21
alterparam cx=1
reset
ac dec 20 1k 10g
let loop = -{$first}.half1 * v(xdut.vtnb)
let mag = abs(loop)
let ph = 180/pi*cph(loop)
let fc = -1
meas ac fc when mag=1 fall=1
if fc > 0
  meas ac phc find ph at=$&fc
  let pm = 180 + phc - 360*floor((180 + phc + 180)/360)
  echo "pm_deg = $&pm"
end
.endc
.end
