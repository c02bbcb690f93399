* conveyor_loop: BL and SL conveyor loop gain at the test operating points
* The junctions keep their states (mtj_hold): with their switching integrators live, the operating
* point with the cell on was not found at ff_wcs, nor at ff_hot with the BL network open.
.param mtj_hold=1
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp

.param wl=0 op0=0 rsup=1e12
vdd vdd 0 {vdd}
ibias vdd ib 5u

* pins through kit buffers: row 0, Test 1 (op0 0) or Test 2 (op0 1), word line on or off
vlo lo 0 0
vhi hi 0 {vdd}
ewl wlsrc 0 hi 0 {wl}
eop0 op0src 0 hi 0 {op0}
xba0 a0 lo vdd 0 sg13g2_buf_1
xba1 a1 lo vdd 0 sg13g2_buf_1
xba2 a2 lo vdd 0 sg13g2_buf_1
xba3 a3 lo vdd 0 sg13g2_buf_1
xbwlen wlen wlsrc vdd 0 sg13g2_buf_1
xbop0 op0 op0src vdd 0 sg13g2_buf_1
xbop1 op1 hi vdd 0 sg13g2_buf_1
xbdin din lo vdd 0 sg13g2_buf_1
xbrange range hi vdd 0 sg13g2_buf_1
xbstb stb lo vdd 0 sg13g2_buf_1
xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol
xload qb q vdd 0 sg13g2_buf_1

* 200 kOhm supply short on an unselected row: it takes most of the BL standing current at idle
rdefect_sup xdut.xc5.nx vdd {rsup}

* Each ac starts from an empty plot, so an analysis that fails leaves no vectors to measure and
* its state is not counted; the margins print only when all eight loops crossed.
* Each half of a loop is measured with the other end held by AC through 1 F, which leaves the
* operating point alone; the loop gain is the product of the two halves.
cinjbl xdut.bl injbl 1e-21
vinjbl injbl 0 dc 0 ac 1
cinjg xdut.xcbl.g injg 1e-21
vinjg injg 0 dc 0 ac 1
cinjsl xdut.sl injsl 1e-21
vinjsl injsl 0 dc 0 ac 1
cinjf xdut.xcsl.f injf 1e-21
vinjf injf 0 dc 0 ac 1

.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.control
let pm_bl = 360
let pm_sl = 360
let crossed = 0
* states: Test 1 idle and with the cell on, Test 2 with the cell on, and Test 1 idle with the short
* (the idle point does not depend on the test)
compose state_wl values 0 1 1 0
compose state_op0 values 0 0 1 0
compose state_rsup values 1e12 1e12 1e12 200k
foreach state 0 1 2 3
  let wlv = state_wl[$state]
  let opv = state_op0[$state]
  let rsv = state_rsup[$state]
  * altered in place, because reset would expand the deck again
  alter ewl gain = $&wlv
  alter eop0 gain = $&opv
  alter rdefect_sup resistance = $&rsv

  * BL loop
  alter cinjbl = 1
  setplot new
  ac dec 20 10k 10g
  set first = $curplot
  let half1 = v(xdut.xcbl.g)
  alter cinjbl = 1e-21
  alter cinjg = 1
  setplot new
  ac dec 20 10k 10g
  let loop = -{$first}.half1 * v(xdut.bl)
  let mag = abs(loop)
  let ph = 180 / pi * cph(loop)
  let fc = -1
  meas ac fc when mag=1 fall=1
  if fc > 0
    meas ac phc find ph at=$&fc
    let pm = 180 + phc - 360*floor((180 + phc + 180)/360)
    echo "state $state bl: crossover $&fc Hz, margin $&pm deg"
    if pm < pm_bl
      let pm_bl = pm
    end
    let crossed = crossed + 1
  end

  * SL loop
  alter cinjg = 1e-21
  alter cinjsl = 1
  setplot new
  ac dec 20 10k 10g
  set first = $curplot
  let half1 = v(xdut.xcsl.f)
  alter cinjsl = 1e-21
  alter cinjf = 1
  setplot new
  ac dec 20 10k 10g
  let loop = -{$first}.half1 * v(xdut.sl)
  let mag = abs(loop)
  let ph = 180 / pi * cph(loop)
  let fc = -1
  meas ac fc when mag=1 fall=1
  if fc > 0
    meas ac phc find ph at=$&fc
    let pm = 180 + phc - 360*floor((180 + phc + 180)/360)
    echo "state $state sl: crossover $&fc Hz, margin $&pm deg"
    if pm < pm_sl
      let pm_sl = pm
    end
    let crossed = crossed + 1
  end
  alter cinjf = 1e-21
end
if crossed = 8
  echo "pm_bl_deg = $&pm_bl"
  echo "pm_sl_deg = $&pm_sl"
end
.endc
.end
