* model_cell: access device of a selected and an unselected cell, and the junction in each state
.param mtj_hold=1
.include analog/cell.sp
vdd vdd 0 {vdd}

* word lines through kit buffers, one at VDD and one at VSS
vlo lo 0 0
xbon wlon vdd vdd 0 sg13g2_buf_1
xboff wloff lo vdd 0 sg13g2_buf_1

* Each inner node is driven by its own source and each BL follows it, so the junction carries
* nothing and the source carries the access device's current alone.
vsl sl 0 0.2
xon blon sl wlon 0 cell
vnxon xon.nx 0 0
eon blon 0 xon.nx 0 1
xoff bloff sl wloff 0 cell
vnxoff xoff.nx 0 0
eoff bloff 0 xoff.nx 0 1

* junctions at 0.2 V
xjp jp 0 mtj ap=0
vjp jp 0 0.2
xja ja 0 mtj ap=1
vja ja 0 0.2

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
let rp = -v(jp)/i(vjp)
let rap = -v(ja)/i(vja)
echo "junction_p_ohm = $&rp"
echo "junction_ap_ohm = $&rap"

* inner node from 0 to VDD, at five SL levels around VSLT
let top = v(vdd)
set top = $&top
dc vnxon 0 $top 5m vsl 0.1 0.3 0.05
let ion = -i(vnxon)
wrdata model_access_on.txt v(sl) ion
dc vnxoff 0 $top 5m vsl 0.1 0.3 0.05
let ioff = -i(vnxoff)
wrdata model_access_off.txt v(sl) ioff
.endc
.end
