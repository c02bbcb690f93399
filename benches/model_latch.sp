* model_latch: input-referred noise of the sense latch with its tail on and its outputs held
vdd vdd 0 {vdd}

* inputs at the levels the column gives them (the model sets VSN of a fast read and VTNR of a
* test from its other benches), SN and TN through the AC source of the noise analysis
.param sn_level=0.6 tn_level=0.3
vsnl vsnl 0 {sn_level}
vsn sn vsnl dc 0 ac 1
vvsn vsn 0 {sn_level}
vtnl tnl 0 {tn_level}
vtn tn tnl dc 0 ac 1
vvtn vtn 0 {tn_level}

* controls through kit buffers: SAE high, read (RD high) or Test 1 (RD low, T1 high)
vhi hi 0 {vdd}
erd rdsrc 0 hi 0 1
et1 t1src 0 hi 0 0
xbrd rd rdsrc vdd 0 sg13g2_buf_1
xbt1 t1 t1src vdd 0 sg13g2_buf_1
xbsae sae hi vdd 0 sg13g2_buf_1

xdut sn vsn tn vtn rd t1 sae q vdd 0 latch
xload qb q vdd 0 sg13g2_buf_1

* Both outputs held at their reset level, so the stage stays at the start of its integration
* and has an operating point; the output is the difference of the two held currents.
vouta xdut.outa 0 0
voutb xdut.outb 0 0
hnoise nout 0 poly(2) vouta voutb 0 1 -1

* One finger (2u x 0.2u) of a read and of a Test 1 input device, its terminals copied from the
* held latch, gives the pair's own gm/ID. The held latch's gain is not that pair's gm, because
* in test the read pair shares the tail and the idle Test 2 pair hangs on pa and pb.
efgr fgr 0 sn 0 1
efsr fsr 0 xdut.src 0 1
efdr fdr 0 xdut.pa 0 1
xfread fdr fgr fsr vdd sg13_lv_pmos w=2u l=0.2u
efgt fgt 0 vtn 0 1
efst fst 0 xdut.st1 0 1
efdt fdt 0 xdut.pa 0 1
xftest fdt fgt fst vdd sg13_lv_pmos w=2u l=0.2u

* A second latch decides 10 mV in Test 1 from a real SAE edge, for its integration time.
vtnd tnd 0 {tn_level - 0.01}
vsaed saedsrc 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
xbsaed saed saedsrc vdd 0 sg13g2_buf_1
xbt1d t1d hi vdd 0 sg13g2_buf_1
xbrdd rdd 0 vdd 0 sg13g2_buf_1
xdec vsnl vsnl tnd tnl rdd t1d saed qd vdd 0 latch
xloadd qbd qd vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
echo "latch_read_gm = $&@n.xfread.nsg13_lv_pmos[gm]"
echo "latch_read_ids = $&@n.xfread.nsg13_lv_pmos[ids]"
noise v(nout) vsn dec 10 1k 10g
setplot previous
wrdata model_latch_noise_read.txt onoise_spectrum inoise_spectrum
alter erd gain = 0
alter et1 gain = 1
op
echo "latch_test_gm = $&@n.xftest.nsg13_lv_pmos[gm]"
echo "latch_test_ids = $&@n.xftest.nsg13_lv_pmos[ids]"
noise v(nout) vtn dec 10 1k 10g
setplot previous
wrdata model_latch_noise_test.txt onoise_spectrum inoise_spectrum

* integration time: SAE at half supply to the first output at a third of the supply, near the
* NMOS threshold where regeneration takes over
tran 5p 4n 0 10p
meas tran vsupply find v(vdd) at=0.5n
let half = vsupply/2
let third = vsupply/3
meas tran t_sae when v(saed)=$&half rise=1
let upper = (v(xdec.outa) + v(xdec.outb) + abs(v(xdec.outa) - v(xdec.outb)))/2
meas tran t_out when upper=$&third rise=1
let window = 1e12*(t_out - t_sae)
echo "integration_ps = $&window"
.endc
.end
