* Glacol magnetic tunnel junction, bench model

.param mtj_mc=0
* mtj_hold=1 keeps every junction in its initial state, for small-signal benches: the switching
* integrators' hard conditions otherwise send the operating-point iterations astray.
.param mtj_hold=0

* Current from bl to nx above ic for tsw drives P to AP, the reverse drives AP to P.
* Each direction has its own integrator, which charges at 1 V/ns while the current
* stays above threshold and discharges through 200 Ohm (0.2 ns) once it falls.
* The state node d holds the change from the initial state ap and keeps it on a
* capacitor, so the operating point always starts from ap.
* imon follows the junction current in uA for the benches' peak measurement.
.subckt mtj bl nx ap=0
.param rp_nom=10k rap_nom=20k ic_nom=60u tsw=5n
.param rfac={agauss(1, 0.04*mtj_mc, 1)}
.param icfac={agauss(1, 0.05*mtj_mc, 1)}
.param rp={rp_nom*rfac} rap={rap_nom*rfac} ic={ic_nom*icfac}

bj bl nx i = v(bl, nx)/({rp} + ({rap} - {rp})*min(max({ap} + v(d), 0), 1))
bmon imon 0 v = 1e6*v(bl, nx)/({rp} + ({rap} - {rp})*min(max({ap} + v(d), 0), 1))

* switching integrators
bup 0 iup i = ({mtj_hold} < 0.5) && (v(imon) > {ic*1e6}) && ({ap} + v(d) < 0.5) ? 1m : -v(iup)/200
cup iup 0 1p
bdn 0 idn i = ({mtj_hold} < 0.5) && (-v(imon) > {ic*1e6}) && ({ap} + v(d) > 0.5) ? 1m : -v(idn)/200
cdn idn 0 1p

* state, completed towards the nearer rail once an integrator has run out
* Outside the switching band the node carries no current but its leak, so the operating point
* always starts at ap, never at the other stable state.
bst 0 d i = v(iup) > {tsw*1e9} ? 1m*(1 - {ap} - v(d)) : v(idn) > {tsw*1e9} ? -1m*({ap} + v(d)) :
+ ({ap} + v(d) > 0.001) && ({ap} + v(d) < 0.999) ? 1m*(({ap} + v(d) > 0.5 ? 1 : 0) - {ap} - v(d)) : 0
cst d 0 1p
rst d 0 1e12
.ends mtj
