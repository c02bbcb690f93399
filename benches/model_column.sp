* model_column: Test 1 and Test 2 output of the column on transistors, shorts on row 0
* The junctions keep their states (mtj_hold), as in the other operating-point decks.
.param mtj_hold=1
.param rshort=200k rground=1e12
.include analog/cell.sp
.include analog/refcells.sp
.include analog/glacol.sp
.include benches/drive.inc

vdd vdd 0 {vdd}
ibias vdd ib 5u

* pins through the kit inverters: row 0, WLEN high, Test 1 (OP 10), fast range, STB low
va0 a0_src 0 {vdd}
va1 a1_src 0 {vdd}
va2 a2_src 0 {vdd}
va3 a3_src 0 {vdd}
vwlen wlen_src 0 0
vop0 op0_src 0 {vdd}
vop1 op1_src 0 0
vdin din_src 0 {vdd}
vrange range_src 0 0
vstb stb_src 0 {vdd}

xdut a0 a1 a2 a3 wlen op0 op1 din range stb q ib vdd 0 glacol
xload qb q vdrv 0 sg13g2_buf_1

* shorts from the selected cell's inner node, a 200 kOhm one to supply unless the sweep sets others
rdefect xdut.xc0.nx vdd {rshort}
rground xdut.xc0.nx 0 {rground}

* TN probe: holds TN at the latch's reference VTNR and takes every current into TN
* VTNR is VTNB through a matched resistor that carries no current, so with TN at VTNR the
* termination carries nothing and the probe current is I_SL' - I_BL' - ITH in Test 1 and
* I_SL' - I_BL' + ITH in Test 2. ITH comes from a PMOS copy of VBP in Test 1 and an NMOS copy
* of VBN in Test 2, which differ by about 15 %, so the half-sum of the two tests is not
* I_SL' - I_BL'. Each test adds its own ITH device's drain current instead.
etn tnp 0 xdut.vtnr 0 1
vprobe tnp xdut.tn 0

.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12 noopiter itl2=15
.control
op
let test1 = 1e6*(i(vprobe) + @n.xdut.xcsl.xth1.nsg13_lv_pmos[ids])
let ith1 = 1e6*@n.xdut.xcsl.xth1.nsg13_lv_pmos[ids]
echo "column_test1_ua = $&test1"
echo "column_ith1_ua = $&ith1"
let level = 1000*v(xdut.bl)
echo "column_bl_mv = $&level"
let level = 1000*v(xdut.sl)
echo "column_sl_mv = $&level"
let level = 1000*v(xdut.xc0.nx)
echo "column_nx_mv = $&level"
let level = 1000*v(xdut.vtnr)
echo "column_vtnr_mv = $&level"

* Test 2 with the same short, whose I_BL' - I_SL' must be Test 1's output reversed
alter @vop0[dc] = 0
op
let test2 = 1e6*(@n.xdut.xcsl.xth2.nsg13_lv_nmos[ids] - i(vprobe))
let ith2 = 1e6*@n.xdut.xcsl.xth2.nsg13_lv_nmos[ids]
echo "column_test2_ua = $&test2"
echo "column_ith2_ua = $&ith2"
.endc
.end
