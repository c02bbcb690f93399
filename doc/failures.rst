Design failures
===============

Junction state stopped half-way
-------------------------------

The first junction model moved its state node only while the switching integrator stayed above 5 ns.
The integrator resets as soon as the state passes half-way, so the state froze near 0.5 and the
resistance at 15 kOhm. The state node now has a keeper that pulls it to the nearer rail once the
integrator has tripped, so a switch always completes (benches/mtj_check.sp, plain ngspice run).

Cell listed as a leaf block
---------------------------

The cell holds the junction bench model, which the configuration brings in through its SPICE include,
and the sign-off run refused the cell's schematic because it has no subcircuit mtj of its own. The
cell is now included by the decks like refcells and the top, and only the transistor blocks are listed.

Reference AP cell read as P
---------------------------

The junction model's state node had two stable states at the operating point, and the solver settled
the AP reference cell in P, so both references carried 19.4 uA and every fast read came out P once SN
had settled. The keeper now acts only inside the switching band, and outside it the state node carries
nothing but its leak, so the operating point always starts at the instance's ap value. Found with a
hand run of the mc_read walk at tt on the schematic (AP reference 11.2 uA afterwards, SN 1.03 V for AP
and 0.21 V for P at the fast-range strobe).
