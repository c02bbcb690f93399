* mtj_check: switching threshold, integration time, reset and both directions of the junction model
.include benches/mtj.sp

* 70 uA held 7 ns, P to AP
i70 0 n70 pwl(0 0 1n 0 1.1n 70u 8n 70u 8.1n 0)
x70 n70 0 mtj
* 55 uA held 20 ns
i55 0 n55 pwl(0 0 1n 0 1.1n 55u 21n 55u 21.1n 0)
x55 n55 0 mtj
* two 4 ns pulses of 70 uA, 2 ns apart
itwo 0 ntwo pwl(0 0 1n 0 1.01n 70u 5n 70u 5.01n 0 7n 0 7.01n 70u 11n 70u 11.01n 0)
xtwo ntwo 0 mtj
* 70 uA from nx to bl on an AP junction
iback nback 0 pwl(0 0 1n 0 1.1n 70u 8n 70u 8.1n 0)
xback nback 0 mtj ap=1
* two junctions with mismatch on
xm1 nm1 0 mtj
xm2 nm2 0 mtj
rm1 nm1 nb 1
rm2 nm2 nb 1
vm nb 0 0.1

.tran 10p 25n 0 20p
.control
run
meas tran t70 when v(x70.d)=0.5 rise=1
let t_switch_70_ns = (t70 - 1.05e-9)*1e9
echo "t_switch_70_ns = $&t_switch_70_ns"
let end = length(time) - 1
let state_55 = v(x55.d)[end]
let state_two = v(xtwo.d)[end]
let state_back = 1 + v(xback.d)[end]
let state_70 = v(x70.d)[end]
echo "state_70 = $&state_70"
echo "state_55 = $&state_55"
echo "state_two = $&state_two"
echo "state_back = $&state_back"
let r_m1 = (v(nm1)[end])/(1e-6*v(xm1.imon)[end])
let r_m2 = (v(nm2)[end])/(1e-6*v(xm2.imon)[end])
echo "r_m1 = $&r_m1"
echo "r_m2 = $&r_m2"
.endc
.end
