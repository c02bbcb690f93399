* clamp_loop: clamp OTA loop gain at the read operating point, both ranges
.include analog/cell.sp
.include analog/refcells.sp
.include analog/bias.sp

.param rng=1 crep=1 cvg=1e-21
vdd vdd 0 {vdd}
ibias vdd ib 5u
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* read with WLEN high: cell and references on, holds off
vhi hi 0 {vdd}
vrngsrc rngsrc 0 {rng*vdd}
xbwl wl0 hi vdd 0 sg13g2_buf_4
xbwlr wlr hi vdd 0 sg13g2_buf_2
xbwlrb wlrb hi vdd 0 sg13g2_inv_1
xbclon clon hi vdd 0 sg13g2_buf_1
xbclonb clonb hi vdd 0 sg13g2_inv_1
xbhrd hrd hi vdd 0 sg13g2_inv_1
xbhrdb hrdb hi vdd 0 sg13g2_buf_1
xbrng rng rngsrc vdd 0 sg13g2_buf_1
xbrngb rngb rngsrc vdd 0 sg13g2_inv_1

* column: one P cell read, fifteen idle
xc0 bl 0 wl0 0 cell ap=0
xc1 bl 0 0 0 cell
xc2 bl 0 0 0 cell
xc3 bl 0 0 0 cell
xc4 bl 0 0 0 cell
xc5 bl 0 0 0 cell
xc6 bl 0 0 0 cell
xc7 bl 0 0 0 cell
xc8 bl 0 0 0 cell
xc9 bl 0 0 0 cell
xc10 bl 0 0 0 cell
xc11 bl 0 0 0 cell
xc12 bl 0 0 0 cell
xc13 bl 0 0 0 cell
xc14 bl 0 0 0 cell
xc15 bl 0 0 0 cell
xref blrp blra wlr 0 refcells
* estimated wire load
cbl bl 0 60f

xclamp bl blrp blra sn vsn vr1 vr2 rng rngb clon clonb hrd hrdb wlrb vbn vbp vdd 0 clamp
xrm vsn sn clonb vbn vbp vdd 0 refmirror
* SN held at its trip point
vbal sn vsn 0

* The loop runs from VG through the replica source (vrep) to the OTA input, both inside the
* clamp. Each run holds one of the two nodes by AC through 1 F, which leaves the DC operating
* point alone, and the loop gain is the product of the two paths.
cinjrep xclamp.vrep injrep {crep}
vinjrep injrep 0 dc 0 ac 1
cinjvg xclamp.vg injvg {cvg}
vinjvg injvg 0 dc 0 ac 1

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
let vg_head = v(vdd) - v(xclamp.vg)
echo "vg_headroom_v = $&vg_head"

* fast range
ac dec 20 1k 10g
alterparam crep=1e-21
alterparam cvg=1
reset
ac dec 20 1k 10g
let loop = -ac1.v(xclamp.vg) * v(xclamp.vrep)
let mag = abs(loop)
let ph = 180 / pi * cph(loop)
let mag_db = db(loop)
wrdata loop_fast.txt mag_db ph
let fc = -1
meas ac fc when mag=1 fall=1
if fc > 0
  meas ac phc find ph at=$&fc
  let pm = 180 + phc
  echo "pm_fast_deg = $&pm"
end

* low-power range
alterparam rng=0
alterparam crep=1
alterparam cvg=1e-21
reset
ac dec 20 1k 10g
alterparam crep=1e-21
alterparam cvg=1
reset
ac dec 20 1k 10g
let loop = -ac3.v(xclamp.vg) * v(xclamp.vrep)
let mag = abs(loop)
let ph = 180 / pi * cph(loop)
let mag_db = db(loop)
wrdata loop_lp.txt mag_db ph
let fc = -1
meas ac fc when mag=1 fall=1
if fc > 0
  meas ac phc find ph at=$&fc
  let pm = 180 + phc
  echo "pm_lp_deg = $&pm"
end
.endc
.end
