* latch_check: sense latch decisions near VSN and VTN
vdd vdd 0 {vdd}

* Twelve decisions, 10 ns apart, with Q expected to toggle on each one:
* read with VSN at 0.4 V, then Test 2 and Test 1 with VTN at 0.35 V.
* In the tests SN stands 30 mV off VSN against each answer. The read pair is deselected there,
* and a read pair left on the tail turns the 10 mV decisions.
.param tcase=10n
vsnsrc snsrc 0 pwl(0 0 5n 0 5.2n 0.41 15n 0.41 15.2n 0.39 25n 0.39 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0
+ 45.2n 0.37 55n 0.37 55.2n 0.43 65n 0.43 65.2n 0.37 75n 0.37 75.2n 0.43 85n 0.43
+ 85.2n 0.37 95n 0.37 95.2n 0.43 105n 0.43 105.2n 0.37 115n 0.37 115.2n 0.43)
vtnsrc tnsrc 0 pwl(0 0.35 45n 0.35 45.2n 0.36 55n 0.36 55.2n 0.34 65n 0.34 65.2n {vdd} 75n {vdd} 75.2n 0
+ 85n 0 85.2n 0.34 95n 0.34 95.2n 0.36 105n 0.36 105.2n 0 115n 0 115.2n {vdd})
vvsn vsnref 0 0.4
vvtn vtnref 0 0.35

* source impedance and estimated wire load on each input
rsn snsrc sn 20k
rvsn vsnref vsn 20k
rtn tnsrc tn 20k
rvtn vtnref vtn 20k
csn sn 0 40f
cvsn vsn 0 40f
ctn tn 0 40f
cvtn vtn 0 40f

* controls through kit buffers
vrd rdsrc 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
vt1 t1src 0 pwl(0 0 85n 0 85.2n {vdd})
vsae saesrc 0 pulse(0 {vdd} 1n 100p 100p 3n {tcase})
xbrd rd rdsrc vdd 0 sg13g2_buf_1
xbt1 t1 t1src vdd 0 sg13g2_buf_1
xbsae sae saesrc vdd 0 sg13g2_buf_1

xdut sn vsn tn vtn rd t1 sae q vdd 0 latch
xload qout q vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 10p 125n 0 20p
.control
save v(vdd) v(sae) v(q)
run
meas tran vsup find v(vdd) at=1n
let vhalf = vsup / 2
* case 0 sets Q low, cases 1 to 12 expect 1, 0, 1, ...
let errors = 0
let worst = 0
let decided = 0
let k = 1
while k <= 12
  let tstart = k * 10n
  let tcheck = tstart + 4n
  meas tran qend find v(q) at=$&tcheck
  let want = k % 2
  if (qend > vhalf) ne (want > 0.5)
    let errors = errors + 1
  else
    meas tran tdec trig v(sae) val=$&vhalf rise=1 td=$&tstart targ v(q) val=$&vhalf cross=1 td=$&tstart
    if tdec > worst
      let worst = tdec
    end
    let decided = decided + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
if decided > 0
  let tns = worst * 1e9
  echo "t_decide_ns = $&tns"
end
.endc
.end
