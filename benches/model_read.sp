* model_read: read currents, clamp and mirror sensitivities and sense-node noise in each range
.param mtj_hold=1
.include analog/cell.sp
.include analog/refcells.sp
vdd vdd 0 {vdd}
ibias vdd ib 5u
xbias ib vbn vbp vr1 vr2 vblt vslt vtn vdd 0 bias

* pins through kit buffers: a read with WLEN high, fast range, the P cell selected
vhi hi 0 {vdd}
vlo lo 0 0
erng rngsrc 0 hi 0 1
ewlp wlpsrc 0 hi 0 1
ewla wlasrc 0 hi 0 0
xbrng rng rngsrc vdd 0 sg13g2_buf_1
xbrngb rngb rngsrc vdd 0 sg13g2_inv_1
xbclon clon hi vdd 0 sg13g2_buf_1
xbclonb clonb lo vdd 0 sg13g2_buf_1
xbhrd hrd lo vdd 0 sg13g2_buf_1
xbhrdb hrdb hi vdd 0 sg13g2_buf_1
xbwlrb wlrb lo vdd 0 sg13g2_buf_1
xbwlr wlr hi vdd 0 sg13g2_buf_1
xbeqb eqb lo vdd 0 sg13g2_buf_1
xbwlp wlp wlpsrc vdd 0 sg13g2_buf_1
xbwla wla wlasrc vdd 0 sg13g2_buf_1
xbwbhb wbhb hi vdd 0 sg13g2_buf_1
xbwbl wbl lo vdd 0 sg13g2_buf_1
xbwshb wshb hi vdd 0 sg13g2_buf_1
xbwsl wsl hi vdd 0 sg13g2_buf_1

xclamp bl blrp blra sn vsn vr1 vr2 rng rngb clon clonb hrd hrdb wlrb vbn vbp vdd 0 clamp
xrm vsn sn eqb vbn vbp vdd 0 refmirror
xwd bl sl wbhb wbl wshb wsl vdd 0 wrdrv

* a P and an AP cell on BL and the reference cells, each leg through an ammeter
vcell bl blc 0
xcp blc sl wlp 0 cell ap=0
xca blc sl wla 0 cell ap=1
vrefp blrp blrpc 0
vrefa blra blrac 0
xref blrpc blrac wlr 0 refcells

* SN held at VSN; the holder carries I_cell - I_ref, which the latch would integrate
esn snh 0 vsn 0 1
vsnhold snh sn dc 0 ac 1
hnoise nout 0 vsnhold 1

* about 1 uA drawn from each leg, for its clamp's transconductance
rpbl bl 0 1e12
rprp blrp 0 1e12
rpra blra 0 1e12

.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter
.control
set wr_singlescale
set wr_vecnames
* range 1 fast, 0 low power; state 0 P, 1 AP
foreach range 1 0
  alter erng gain = $range
  foreach state 0 1
    let pgain = 1 - $state
    alter ewlp gain = $&pgain
    alter ewla gain = $state
    op
    echo "read_{$range}_{$state}_cell = $&i(vcell)"
    echo "read_{$range}_{$state}_refp = $&i(vrefp)"
    echo "read_{$range}_{$state}_refa = $&i(vrefa)"
    echo "read_{$range}_{$state}_hold = $&i(vsnhold)"
    echo "read_{$range}_{$state}_bl = $&v(bl)"
    echo "read_{$range}_{$state}_blrp = $&v(blrp)"
    echo "read_{$range}_{$state}_blra = $&v(blra)"
    echo "read_{$range}_{$state}_vsn = $&v(vsn)"
    noise v(nout) vsnhold dec 10 1k 10g
    setplot previous
    wrdata model_sn_noise_{$range}_{$state}.txt onoise_spectrum
    alter rpbl resistance = 200k
    alter rprp resistance = 200k
    alter rpra resistance = 200k
    op
    echo "read_{$range}_{$state}_pert_cell = $&i(vcell)"
    echo "read_{$range}_{$state}_pert_refp = $&i(vrefp)"
    echo "read_{$range}_{$state}_pert_refa = $&i(vrefa)"
    echo "read_{$range}_{$state}_pert_bl = $&v(bl)"
    echo "read_{$range}_{$state}_pert_blrp = $&v(blrp)"
    echo "read_{$range}_{$state}_pert_blra = $&v(blra)"
    echo "read_{$range}_{$state}_pert_vsn = $&v(vsn)"
    echo "read_{$range}_{$state}_pert_res_bl = $&@rpbl[i]"
    echo "read_{$range}_{$state}_pert_res_blrp = $&@rprp[i]"
    echo "read_{$range}_{$state}_pert_res_blra = $&@rpra[i]"
    alter rpbl resistance = 1e12
    alter rprp resistance = 1e12
    alter rpra resistance = 1e12
  end

  * SN capacitance, from the holder's current at 100 MHz with its 1 V of AC
  ac lin 1 100meg 100meg
  let admittance = imag(i(vsnhold))
  echo "read_{$range}_sn_admittance = $&admittance"
end
.endc
.end
