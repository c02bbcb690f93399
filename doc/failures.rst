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

Every test bit of the column walk wrong
---------------------------------------

The first column run at tt got all 32 test bits of the sixteen-row walk wrong. TN was a bare node
between the two copies, so it could only integrate their difference and swung between 0.33 and
1.1 V inside one test, and the TN and SL presets tied both nodes to ladder taps that the copies then
pulled around. TN is now terminated in 20 kOhm to a buffered VTN (the tnref block), the presets are
gone, and the conveyors own BL and SL in test (benches/mc_test.sp and the column decks, schematic).

Driver starved once the standing load was raised
------------------------------------------------

With 6 uA of standing load the 4u/4u BL driver ran out of drive with a cell on. Its gate sat at
0.07 V and BL at 0.37 V, so the loop had no gain left (conveyor_loop at tt, loop gain 0.93 at low
frequency). The driver and its copy are now 8u/2u.

Tail switches kicked the ladder
-------------------------------

The conveyor amplifiers' tails were switched at their sources, so each rising TST pulled the tail
sources from near VSS to VDD and kicked VBP by 60 mV through the tails' gate capacitance. The ladder
feed followed and VBLT fell from 0.40 to 0.16 V, taking 100 ns to recover (hand run of the mc_test
walk at tt). The tails are now switched at their drains and the ladder feed's gate is filtered.

Miller current missing from the copy
------------------------------------

With Miller compensation across the BL driver, the compensation current leaves the driver without
reaching the cell, and the copy carried it into TN: a 4 uA error while BL settled, enough to flag
good cells in Test 1 (hand run of the mc_test walk at tt, TN 125 mV above VTN against 40 mV
expected). Each copy now has the same network from the shared gate to its own drain node.

First test after a read opened far from its idle point
------------------------------------------------------

The far plate of each Miller network started at whatever level the previous mode left, so the first
test after a read found SL at 20 mV and BL at 0.32 V when the word line rose, and Test 1 on a good cell
came out flagged (hand runs at tt and ss_cold). Outside test the far plates now wait at VBLT and VSLT,
and the BL driver's gate waits at its standing level behind a header, so a test opens near its idle
point.

Word-line edges shook the conveyors
-----------------------------------

Between tests the driver had only the standing load, so every word-line edge stepped its current by
a whole cell. BL overshot when a cell turned off and could only come down through the standing load,
and the next word line opened onto it with 31 to 38 uA in the junction (peak, tt). A dummy cell of
about a P cell's current now sits on BL, SL and both copies while the word line is low in test.

Latch kickback split TN from its reference
------------------------------------------

TN carries about 40 fF of copy diffusion that the latch's reference node does not, so the latch's
kickback moved the reference by 110 mV and TN by 45 mV, and at ss_cold a good cell in Test 1 read as
flagged with a 28 mV split at the strobe. Both nodes now carry a MIM of about 0.3 pF (hand run of the
mc_test walk at ss_cold).

Coarse tolerance moved the access times and flipped reads
---------------------------------------------------------

Raising reltol from 1e-4 to 1e-3 cut an mc_test run from 67 to 40 s with the same margins, but moved
read_fast's access times from 5.65, 5.90 and 5.60 ns to 5.01, 4.62 and 4.47 ns (hand runs at tt), and
in a whole sign-off run it left Q high after a P read that followed an AP read in 17 of 50 mc_read
samples and in one read of column at ss_cold, with SN 300 mV on the right side at the strobe. The same
samples read right at 1e-4 (hand runs of mc_read tt sample 5 and column at ss_cold). Every deck that
judges a read stays at 1e-4, and only mc_test, peak, supply and write run at 1e-3.

Operating point lost at ss_cold
-------------------------------

After the standing-load switches moved to VSS, the three-column deck of column found no operating
point at ss_cold: dynamic gmin stepping, true gmin stepping and source stepping all failed (sign-off
run of column at ss_cold). With `itl1=1000 itl6=1000` dynamic gmin stepping converges, so every column
deck now sets them.

Timestep too small in one mismatch sample
-----------------------------------------

With a 1 ns step limit, mc_read stopped at 171 ns in sample 10 at fs with "timestep too small" on an
input buffer (CI run). The same sample finished with a 0.5 ns or a 2 ns limit, or with abstol 1e-11,
and with a 2 ns limit all 50 samples ran without an error (`signoff sim` at each corner), so mc_read
now steps at up to 2 ns.

SL below its level at ff_hot
----------------------------

conveyor_check, run by hand at ff_hot, found SL 104 mV below VSLT with no load current and 37 mV below
it at 18 uA. There the SL sink needs its gate f at about 0.14 V, and the amplifier's NMOS load mirror
(w=2u l=4u, about 0.28 V of saturation voltage at 12 uA and 85 C) left its output device in triode,
so the loop gain collapsed. The loads are now w=4u l=1u, and the error is 19 mV at ff_hot and 11 mV
at tt with no load (conveyor_check, hand runs on the schematic). BL shows the same at its other end,
30 mV above VBLT with no load at ff_hot, because the PMOS input pair cannot lift the driver's gate
near VDD - the PMOS threshold. It falls to 2.5 mV at 18 uA, which is where a test runs, and a smaller driver that
cured it at ff_hot put 50 mV of error on BL at ss_cold, so conv_bl was left as it is.

Extracted latch with a built-in offset
--------------------------------------

The first drawn latch passed DRC, LVS and core_read, but with its extracted netlist mc_test flagged
good cells in Test 2 at sf and latch_check got 3 of its 12 decisions wrong at every corner. saeb, which
falls at every strobe, coupled 0.61 fF into outa and only 0.10 fF into outb, because the saeb inverter
sat beside the NOR whose input is outa. Deleting those capacitors alone from the extracted netlist gave
0 errors. Moving the saeb inverter to the axis alone still left 2 errors at tt: the cross-coupling line
of outa ran nearer the reset gates' saeb line than that of outb (0.48 against 0.13 fF), and T1 ran
along outb's NOR input (0.64 fF of extra load on outb). The layout script now puts the saeb inverter on
the axis between the two NOR gates, runs saeb up both sides of the centre, twists the cross-coupling
lines at the axis so each net spends half its length on each track, takes T1 across on Metal4 to the
mirror place of RD, and mirrors the t1b trunk with a VSS stub. Extracted, saeb then couples 0.240 fF
into outa and 0.256 fF into outb, the two nodes carry 5.01 and 5.03 fF of wiring, and latch_check
makes no error at tt, ss_cold and ff_hot (`signoff sim signoff/readcore.toml latch_check`, extracted).
latch_check runs on the extracted latch in signoff/readcore.toml as the row latch_decisions, so a
one-sided layout fails there.

AP reads strobed on the wrong side at ff_hot
--------------------------------------------

With the extracted core in the column, mc_read at ff_hot got one read wrong (sample 3) and printed SN
splits from -63 to +58 mV at the strobe over its ten samples, against 62 to 213 mV at tt (CI run).
The nominal ff_hot deck without mismatch showed why: when CLON rose, the cell leg's drain, idle at the
BL level, shared its charge with SN, which fell from 0.85 to 0.58 V (0.65 V on the schematic, whose
devices carry no drain areas and no wiring), and the 5 uA difference current of an AP read had not
lifted it past VSN by the strobe (-46 mV). The reference legs stay on in the fast range, so VSN hardly
moved. ctrl now releases the SN equalizer two kit delay cells after CLON (EQB), so VSN's diode side
restores SN first: the same deck strobes at +204 mV, and mc_read at ff_hot gives 199 to 253 mV
(`signoff sim signoff/glacol.toml mc_read --corner ff_hot`, extracted core).

Fault run without an operating point
------------------------------------

The planted fault conv_bl_compensation_off was not counted as caught in two CI runs: with the BL
network open, conveyor_loop found no operating point at ff_hot with the cell on in Test 2, so one
corner gave no value instead of a failing one. The same deck without the fault had found none at
the ff_wcs crossing. Neither gmin nor source stepping, nor a node set, helped for long: a smaller
rshunt cured one case and lost the next as the netlist changed. The cause is the junction model's
switching integrators, whose hard conditions give 1 mA into a node with no other path whenever an
iteration passes the switching current. The model now has mtj_hold, which keeps each junction in its
initial state, and conveyor_loop, a small-signal deck, sets it: the faulted deck then gives 28.1
degrees at ff_hot, and the clean deck converges at every corner and crossing with rshunt back at
1e12 (hand runs and `signoff sim`, schematic).

Clamp gate behind a range change
--------------------------------

The column's pins allow a range change 20 ns before WLEN, but the clamp OTA's loop crosses over at
1.3 MHz on the 1 pF VG capacitor, so VG needs about 300 ns to move between its working values
(0.564 V fast, 0.413 V low-power at tt). In the peak walk the low-power read after a fast-range write
opened with VG at 0.53 V and the replica source at 0.18 V, and the P cell read as AP in the CI run.
A 10u x 10u MIM from VG to RNG now steps VG by about 0.15 V when RNG switches, and the OTA only trims
what is left: the same walk opens that read with VG at 0.407 V and the fast read after it with 0.556 V
(hand run of the peak walk's clean column at tt, extracted clamp). The drawn clamp carries the new
capacitor under its resistor, and its outline did not grow.

Good cells flagged at ff_hot by the idle test pair
--------------------------------------------------

Once the decks' pin drivers became kit inverters, every mismatch sample drew new values, because
the drivers come ahead of the column in the netlist. With the new draws mc_test at ff_hot flagged
both good rows in Test 1 in three samples of ten, although TN stood 36 mV on the right side of VTNR at
the strobe (CI run). The latch's test-2 pair is deselected in Test 1 and its common source st2
floats. It sat at 0.45 V, above pa and pb (0.27 V in reset), and at the strobe it emptied into the
side whose gate was lower, which is the side the selected pair must not favour. outa led for the first
0.2 ns and then outb overtook it. Two reset switches now take st1 to pa and st2 to pb while SAE is
low. The unselected pair then starts level with pa and pb and afterwards only loads the side its
lower gate favours, which helps the decision. The same three samples then tested right, and mc_test
made no error at any corner (`signoff sim signoff/glacol.toml mc_test --corner C`, extracted latch,
drawn by mirror devices with balanced wiring, latch_decisions at tt, ss_cold and ff_hot without error).

Reads decided between two time points
-------------------------------------

SAE comes from the sense timer inside the column, so no source gives the solver a breakpoint there.
In quiet stretches the solver takes steps of 1 to 2 ns, and when one of them straddled the strobe it
settled the latch on either side. The peak deck, at reltol 1e-3, read P cells of its clean column as
AP at four corners in one CI run and at tt in the next, and mc_read, at reltol 1e-4, read a P cell in
the low-power range as AP at ff_hot (sample 6) with SN 467 mV below VSN at the strobe. At the ff_wcs
crossing the output latch once even changed state between two points with both its inputs low.
Every walk with a fast read now carries a source whose breakpoints lie 0.2 ns apart over each fast
read's strobe window (3.5 to 8.5 ns after WLEN, around the strobe times seen at every corner and
crossing). The low-power window (15 to 35 ns) got the same only in peak, because over 20 ns the
breakpoints cost a lot: with them mc_read took about half as long again. (The column decks and
mc_read got them later for a solver stop, and a pacer has since replaced them in every deck, Deck
run times.) The decks at reltol 1e-4
instead step at most 1 ns, and mc_read's limit was lowered from 2 ns: its sample 6 at ff_hot then
reads right at 1 ns, 0.5 ns and 0.25 ns, and wrong at 2 ns (hand runs of the CI deck). peak read every
cell right at every corner with its breakpoints, and mc_read every cell at ff_hot (`signoff sim`,
extracted core).

Test 1 output read as the half-sum of both tests
------------------------------------------------

The model's transistor deck first took I_SL' - I_BL' as the half-sum of the TN probe current in Test 1
and in Test 2, on the reasoning that ITH enters TN in one test and leaves it in the other. The two
tests do not use the same ITH, though. Test 1 sources it from a PMOS copy of VBP (xth1) and Test 2
sinks it through an NMOS copy of VBN (xth2), and the two differ by 14 % at tt (2.12 against 1.83 uA)
and by 20 % at ss_cold (2.04 against 1.63 uA, model_conveyors). The half-sum was therefore off by half
their difference, and the model seemed to disagree with the transistors by 1.4 to 5.1 % over the
corners (hand runs of benches/model_column.sp). The deck now adds the drain current of the ITH device
of each test to that test's probe current. Both tests then give the same output to within 5 nA, and
the model agrees within 1 % at every corner (`signoff sim signoff/glacol.toml model`, schematic
column with the extracted read core).

Line currents of a strong short did not settle
----------------------------------------------

The model first found the line currents by iterating between the cells and the conveyors' level
tables. With a 1 kOhm supply short on the selected row the inner node rises above BL, the cell drives
current into BL, and conv_bl, which can only source, lets BL rise steeply along its table. The
iteration then jumped between BL at 0.41 and 0.98 V without end. Each line current is now the root of
its own balance (brentq), which is monotonic in that current, so every short from 1 kOhm to 10 MOhm
has its one solution.

Read pair in the test decision
------------------------------

The latch's read pair had no select of its own, so in test it stayed on the tail beside the selected
test pair, with its gates on SN and VSN, which the equalizer holds together while VSN drifts after a
read. A copy of latch_check with SN held 10 mV off VSN against each test's answer turned two of the
10 mV Test 2 decisions, and 15 mV turned four (hand runs on the schematic at tt), so the read pair
weighed about as much as the test pair and its offset entered every test. The read pair now has a
select on the complement of RD, sized like the test selects, and its common source srd is the middle
of the pa-pb reset short, so it starts each decision level with pa and pb. Then every test decision
came out right with SN up to 300 mV off VSN (schematic at tt) and 100 mV off (extracted latch at tt,
ss_cold and ff_hot), and latch_check now holds SN 30 mV off VSN in its tests. Decisions take longer,
because the tail now lifts src from the reset level in reads too and a test has only its own pair's
current: latch_check's slowest went from 0.60 to 0.71 ns at tt on the extracted latch.

Drawn, the read decision first leaned about 0.75 mV further towards Q = 1 than on the schematic,
because src now swings from the reset level and outb's jog on the axis took 0.03 fF more from it
than outa did. The src strap of the test select seltst now runs on over outa's line, and the
extracted latch then switches within 0.25 mV of the schematic in read and both tests (threshold
sweeps in 0.25 mV steps at tt, hand runs).

Solver stopped at a test strobe at sf
-------------------------------------

With BL held at VSS between reads (Attempts at missed limits, attempt 4), mc_test at sf stopped in
the clean run of sample 2 with "timestep too small" at 85.69 ns, while the extracted latch regenerated
at the Test 2 strobe (outa rose from 0.07 to 0.70 V over the last three steps). TN and VTNR were within
0.3 mV of a run of the same deck and draw with the hold on vrd, which finishes, so the column answered
the same and only the solver gave up. The same clean run finishes with reltol 1e-4 or with trap
integration (hand runs to 100 ns), and the other four corners ran all ten samples without an error
(`signoff sim signoff/glacol.toml mc_test --corner C`, extracted read core). The latch's new read
select alone gave the same stop at sf in sample 5 of a CI run, in the supply-short run at 151.7 ns.
mc_test now integrates with trap, as column and mc_read do. Then all ten samples at sf finish, with
no error and a worst margin of 19.7 mV (`signoff sim signoff/glacol.toml mc_test --corner sf`,
extracted read core). A KLU run with gear also finished, with margins within 0.3 mV of trap's.

Solver stopped in low-power reads at ss_cold
--------------------------------------------

In the CI runs on revisions after the BL hold moved to VSS, column at ss_cold and mc_read at ss_cold
(sample 4) stopped with "timestep too small" about 27 ns after a low-power read's WLEN, where the latch
regenerates. The stops repeat exactly when a run folder's deck is run again with the sign-off
command's own ngspice set-up. Without the gmin-stepping cap (itl2) mc_read finished and column did
not. Both decks then carried breakpoints over the low-power strobe windows as peak did, and both
stopped runs then finished (hand runs of the CI decks with the sign-off set-up). The full CI run of
that revision is named in the README where it finished. A pacer that holds the step near 0.2 ns over
those windows without breakpoints has since replaced them (Deck run times), and mc_read at ss_cold and
column at every corner finished with it (`signoff sim`).

Sequencer pins lost in a wide co-simulation port
------------------------------------------------

The first bench wrapper gave d_cosim one 41-bit output vector (pins, fail map and done). With Icarus
behind d_cosim, only bits 0 to 31 reached the XSPICE nodes, and the node list mapped onto them from
bit 0 up, so WLEN (bit 36) never moved while a fail-map bit toggled in its place. Ports of at most 32
bits map as expected, each most significant bit first. The wrapper now has one-bit inputs and
outputs of 4, 1, 2 and 1 bits, and writes the fail maps to a file in the run folder instead of
bridging them (scratch runs of ngspice 45 with Icarus 13).

One Icarus simulation a run
---------------------------

A second d_cosim instance of the same compiled design in one deck stopped with "This VVP simulation
has already run and can not be reused", because Icarus runs one simulation a process. The column
benches first carried three columns on one set of pin drivers, so one wrapper held three sequencers,
one on each column's Q, with the clean column's sequencer on the pins. Since each column became its
own ngspice run (benches/columns.py), each run has one wrapper with one sequencer on its own pins.

XSPICE devices change the step control
--------------------------------------

With any XSPICE device in a circuit ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing
trtol to 1 for xspice 'A' devices"), which would change every step of the column decks that carry the
sequencer. Their control sections `set xtrtol=7`, which keeps the step control of the other decks
("Override trtol to 7" in the run log).

Time reversal in the Icarus run
-------------------------------

The first wrapper made the sequencers' clock inside the Icarus run, gated off while they idled. The
column deck ran through at tt, but at ss_cold, ff_hot, sf and fs ngspice printed one to five "time
reversal in Icarus Shim VPI" errors at clock edges, which void a run, although every fail map was
right (`signoff sim signoff/glacol.toml column`). d_cosim cannot take back a time step, and a clock
event inside Icarus could fall behind a step that ngspice then shortened. A zero-width clock pulse
tried to halve the events gave the same error at tt. The clock now comes from the walk as a pulse
source through the input bridge, running only over the reset and the self-test, so every event that
reaches Icarus is an input that ngspice has already placed. The same deck then ran at all five
corners with right maps and no reversal.

Sequencer never started in the column decks
-------------------------------------------

Once the sequencer took only a rising edge of start (start_last reset to 1, so that a start held
through a reset launches nothing), every column run in CI ended without a fail map. The bench clock
had stopped after the reset, so the sequencer never saw start low and took its rise for a level that
had been there all along. A free-running clock would have shown it start low. The walk now runs the
clock for two edges before start rises, and column then returned the right maps at all five corners
(`signoff sim signoff/glacol.toml column`).

Solver stop in a low-power read of column_full
----------------------------------------------

In the CI run after the Test 2 ITH copy was widened, column_full at tt stopped with "timestep too
small" 25 ns into the low-power read of row 4, where the latch regenerates. It had no breakpoints over
the low-power strobe windows, which column, mc_read and peak already carried for the same stop. It
then carried them too, and now carries the pacer that replaced them (Deck run times).

Planted fault lost the conveyor bench's operating point
-------------------------------------------------------

With the SL sink drawn wide (the planted fault conv_sl_sink_widened), the model's conveyor deck at
ss_cold lost its DC point at 92.5 uA of BL current and every analysis after it, so the model bench
failed instead of missing model_agreement, and the fault did not count as caught. Finer steps and a
higher iteration limit did not help. The BL sweep now ends at 80 uA, twice the most a 1 kOhm ground
short draws, and the faulted copy then runs through and misses model_agreement by 427 % at ss_cold
(`signoff sim signoff/glacol.toml model --corner ss_cold` on a copy with the fault applied).

Wrong reads soon after a fast supply ramp
-----------------------------------------

With VDD stepped from 0 to its level in 20 ns and IBIAS following it, the first reads 1 us later came
out wrong at ss_cold: the AP row read as P in both ranges. The gate of the bias ladder's feed (vbpf
in bias) is filtered by a 400 ns RC whose MIM goes to VDD, so a fast supply step carries the gate up
with VDD and turns the feed off, and the gate then relaxes to VBP over microseconds. At ss_cold the
fast-range clamp level VR2 is 0.06 V and VBLT 0.09 V 1 us after the ramp, against 0.21 V and 0.43 V
once settled, and the taps are within 2 % of their levels only after 4.4 us. The 2 us ramp of the
powerup bench had hidden it, because the filter charges during a slow ramp. The circuit is unchanged.
The datasheet now gives a minimum of 5 us from VDD and IBIAS valid to the first WLEN rise, and the
powerup bench reads and tests a second column 5 us after a 20 ns ramp at every corner. With the
wait at 1 us the bench got those two reads wrong at ss_cold and none elsewhere, and from 1.25 us
every result was right at every corner (`signoff sim signoff/glacol.toml powerup` at all five corners
on copies of revision cb46db4 with WAKE_NS in benches/stimulus.py set to 1000 and 1250 ns). The tap
levels come from a hand run of the fast-ramp column alone with its pins idle for 8 us (schematic).
