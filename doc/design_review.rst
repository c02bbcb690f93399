Glacol design review
====================

The plan was reviewed before any circuit was drawn, a second reading of the plan added two cases, the
first landing was reviewed from its runs and netlists, and the test path that came out of that review
was reviewed again before the corners are closed. Every finding is listed below with its failing case,
its severity, the fix and the bench that covers it. Figures come from the schematic at tt unless a
corner is named, and "hand run" means a plain ngspice run of a bench deck outside the sign-off command.

Review of the plan
------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 bit and source lines open at the wrong voltage
     - BL parks near 0.53 V between fast reads, and a test after a read opens with SL at VSS, so the
       junction sees 36 to 48 uA
     - breaks peak_current
     - Idle state in every mode while WLEN is low (read: BL, BLRP, BLRA at VRD; test: the conveyors hold
       BL and SL; write: BL and SL at VSS). The walks change OP, DIN and RANGE at least 20 ns before WLEN.
     - peak (read after 1 us idle, read after a test, test after a read, after a write and after a
       test, read after a range change)
   * - D2 sense node not equalized
     - SN sits at VDD before a fast read and a P read latches AP
     - breaks access_fast, mc_read
     - SN equalized to VSN and the cell clamp's drain off SN while WLEN is low (refmirror, clamp)
     - read_fast and read_lp (P after AP, AP after P, first read after 1 us idle)
   * - D3 NMOS-input StrongARM below threshold
     - Inputs at 0.3 to 0.43 V against a 0.6 V threshold at ss_cold
     - breaks access_fast, mc_test, function
     - PMOS input pair
     - latch_check (hand run at ss_cold: every decision right, 1.07 ns worst), mc_test and read_fast
   * - D4 VG collapses while the references are off
     - Low-power range, WLR low between reads, VG falls 0.3 to 0.5 V and the next read is late
     - breaks access_lp
     - OTA regulates a replica leg in every mode
     - clamp_loop, read_lp
   * - D5 NMOS gate headroom at 1.08 V
     - conv_bl's common-gate NMOS needs its gate within 20 mV of VDD at ss_cold
     - breaks test function, pm_conveyor_bl
     - conv_bl is a regulated PMOS source, clamp devices wide in weak inversion
     - conveyor_loop at every corner, clamp_loop (vg_headroom_v)
   * - D6 shared-gate clamp compresses the read margin
     - AP reference BL sits 17 mV above VRD, low-power margin 1.7 uA instead of 2.1 uA
     - margin
     - None to the architecture, which the specification fixes. The budget carries the shift.
     - mc_read prints the worst margin of each sample (margin_mv)
   * - D7 CPU budget from a step-limited run
     - ngspice caps its step at TSTEP without TMAX, about 490 CPU minutes for CI
     - breaks the CI time limit
     - Every deck sets TMAX for its measurement, and mc_test, peak, supply and write run at reltol
       1e-3 (decks that judge a read stay at 1e-4). Each deck's CPU time at tt is in Deck run times.
     - .ci/run prints its wall time and CPU minutes
   * - D8 ladder taps move 9 % with rppd
     - At ss_cold every tap is 9 % high, which tightens conv_bl and the TN window
     - margin
     - VTN placed inside the TN window at every corner
     - mc_test at every corner
   * - L1 AP to P cannot switch
     - 60 uA through 20 kOhm needs 1.2 V
     - known limit
     - Patterns are written P to AP from an all-P start. The write bench prints the AP to P current.
     - write (ap2p_ua, 28.5 uA at tt)
   * - L2 a short flags every row of its column
     - A 200 kOhm supply short at an unselected cell drives about 3.8 uA into BL
     - known limit
     - The fail map points to the column. Good cells are judged in a column without a short, and the
       column benches put each short in its own column.
     - column and column_full (clean, supply-short and ground-short columns)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 sequencer and transistor column never run together
     - A sequencer checked only against a model can change OP one cycle before WLEN and give the column
       half its idle set-up while every row passes
     - can hide a wrong fail map
     - The sequencer drives the test walk of column_full and a short walk of column in ngspice under
       d_cosim, and measure.py checks the fail map it returns. Its budget is seven clocks a test (STB
       four clocks after WLEN, the capture one clock later, two clocks low) and three clocks from an OP
       change to WLEN, 2.28 us for a column
     - column, column_full (fail maps), seq_bench (every pin rule on every edge)
   * - R2 no DRC or LVS of the drawn read core
     - A drawn clamp with a spacing error still reads in time, and no row looks at the layout
     - can pass an unmakeable core
     - signoff/readcore.toml, of kind analog, checks DRC, LVS and extraction of clamp, refmirror and
       latch as layout/readcore.py draws them, and runs core_read and core_loop on the extracted core.
       glacol.toml gives the three blocks their layouts, so every column bench, access_fast and
       mc_read among them, simulates the netlist extracted in the same run.
     - signoff run signoff/readcore.toml (DRC, LVS, core_read, core_loop), and the planted layout
       fault latch_test_pair_swapped caught by LVS

Review of the first landing
---------------------------

The first column run read and wrote correctly but got every test bit wrong. These findings come from
its runs and from a second reading of the landed netlists.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D9 presets load the reference taps
     - VTN, 0.3 V by design, moved between 0.07 and 0.58 V across one mc_test sample, because the TN
       and SL presets tied both nodes to ladder taps
     - breaks mc_test, function
     - No presets. The latch's reference and the TN termination come from tnref, a buffer of VTN that
       sinks and sources 15 uA within 3.5 mV (tnref_check, hand runs at all five corners)
     - mc_test prints vtn_swing_mv for each run, clean and with each short: at most 15 mV in the clean
       column over all 50 samples of the CI run. The short columns swung up to about 80 mV while the
       read hold lifted the ladder (T8), and at most 32 mV since it waits at VSS; tnref_check
   * - D10 TN's window stated, never held
     - A bare TN swung 0.33 to 1.1 V inside one Test 1
     - breaks mc_test, function
     - TN terminated in 20 kOhm to the buffered VTN, so 2 uA is 40 mV
     - mc_test, column, column_full
   * - D11 the SL preset hid conv_sl's error
     - The sink's gate, parked at VSS, needed 20 ns to reach its level, so tests after a read or write
       answered wrong
     - breaks mc_test, function
     - The sink's gate waits at its standing level on a quarter-size diode, the conveyor owns SL in
       test, and the Miller networks' far plates wait at VSLT and VBLT
     - peak, column and mc_test (tests after a read, a write, a range change and a test); powerup
   * - D12 BL floats above VBLT in a column with a supply short
     - The short pushes 3.8 uA into BL between tests, more than the 2 uA standing load
     - breaks peak_current
     - 9 uA standing load on BL and its copy, and a dummy cell on both lines while the word line is low
     - peak (test after a test in each short column: under 24 uA at tt)
   * - D13 conveyor loops at their idle point
     - About 15 degrees at the idle point, and no conveyor_loop deck
     - breaks pm_conveyor_bl, pm_conveyor_sl
     - Miller compensation with a nulling resistor on both conveyors, matched on the copies
     - conveyor_loop (idle, cell on in both tests, idle with a supply short), every corner
   * - conv_bl drew 39 uA outside test
     - The parked driver gate conducted backwards through the amplifier's VBLT input into its mirror
     - breaks supply_lp
     - A footer cuts the amplifier loads outside test, and headers cut the driver and copy
     - supply (supply_lp 26.2 uA at tt); conveyor_check prints each conveyor's supply with TST low
       (bl_idle_ua, sl_idle_ua: 1.28 and 1.40 uA at tt, schematic)
   * - the peak figure included a write
     - peak's 51.3 uA was the AP to P write of row 2
     - wrong figure
     - measure.py judges the peak only inside read and test windows, with unit tests for a write spike
       outside and a read spike inside
     - peak, tests/test_measure.py
   * - powerup missed one test bit
     - Test 2 on row 2 flagged a good cell after the supply ramp
     - breaks startup
     - The D9 to D11 repairs
     - powerup (0 wrong results at tt)
   * - run output in git, stale pending list and README, CI at 35 minutes
     - build/ held 2.1 MB of runs, the pending list said nothing simulated, column_full ran alone for
       15 minutes
     - process
     - build/ ignored; pending and README rewritten from the runs; TMAX and tolerance set per deck,
       test strobe at 40 ns
     - .ci/run prints wall and CPU time

Review of the changed test path
-------------------------------

The test path above was reviewed again from the specification and the plan alone, by hand estimates
without simulation.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 the BL copy's exit device limits TN at ss_cold
     - The copy's NMOS cascode needs its gate at TN plus a threshold, so TN cannot rise much above
       0.35 to 0.39 V at ss_cold, near a 9 % high VTN
     - can break Test 2 at ss_cold
     - The cascode is 20 um wide, and VTN stays the 0.30 V tap. A ground short still flags, because the
       copy clips above VTN, never below it.
     - mc_test at ss_cold (no error at tt, ss_cold, ff_hot, sf and fs in hand runs of one sample)
   * - T2 one dominant pole cannot serve both idle and cell-on loops
     - Idle gm and load resistance differ several times from the cell-on point
     - breaks pm_conveyor_bl, pm_conveyor_sl
     - Miller compensation with nulling resistors, and the dummy cell, which keeps the idle point near
       the cell-on point
     - conveyor_loop: at least 104.6 degrees (BL) and 80.1 degrees (SL) over the five corners (CI run)
   * - T3 latch kickback lands on TN but not on a stiff reference
     - A 20 kOhm TN moves 20 to 50 mV at the strobe while a buffered reference moves little
     - breaks mc_test
     - The latch's reference comes through a matched 20 kOhm resistor, and both nodes carry about
       0.3 pF. An earlier try with 37 fF on the reference still failed at ss_cold (Design failures).
     - mc_test at ss_cold
   * - T4 the supply budget had no test-path entry
     - Standing loads, buffer and amplifiers left on in read would add 40 uA
     - breaks supply_lp
     - Every test-path current is switched with TST. The parks cost 2.5 uA in read.
     - supply (26.2 uA at tt)
   * - T5 wrong short and range figures in the plan
     - A 200 kOhm supply short pushes 4.6 uA into BL at ff_hot, not 3.4 uA
     - margin
     - The 9 uA standing load covers 4.6 uA, and conveyor_loop holds 60 degrees with what the short
       leaves
     - conveyor_loop (idle with a supply short)
   * - T6 the test margin shrinks with the standing load
     - The copies carry the cell current plus the standing current, about 4.2 sigma instead of 6
     - margin
     - None yet. The dummy cell is off at the strobe, so it adds nothing to the copies' error.
     - mc_test prints the worst margin (margin_mv)
   * - T7 CPU time of mc_test and peak underestimated
     - mc_test needs about 675 ns a sample, peak about 1 us
     - breaks the CI time limit
     - Each short run of mc_test stops after its own test, tests strobe at 40 ns, and mc_test and peak
       run at reltol 1e-3
     - Deck run times, .ci/run
   * - T8 a supply short lifts the ladder in read
     - Found in peak at tt: the read hold returns the short's 3.8 uA to the VRD tap, the whole ladder
       rises by 0.16 V, and the fast-range P reference carries 34.8 uA
     - breaks peak_current
     - Fixed by the fourth attempt (D14): BL waits at VSS between reads, so the short's current no
       longer reaches the VRD tap
     - peak at every corner (Attempts at missed limits)

Findings of the drawn core
--------------------------

These came from the extracted read core and from block benches run by hand while the core was drawn.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1 the drawn latch had a built-in offset
     - With the first extracted latch, mc_test flagged good cells in Test 2 at sf and latch_check got
       2 to 3 of its 12 decisions at 10 mV wrong; the schematic made none
     - breaks mc_test, function
     - saeb inverter on the axis, saeb up both sides, cross-coupling lines twisted at the axis, T1 and
       t1b moved off outb (Design failures, Extracted latch with a built-in offset)
     - latch_decisions, a row of signoff/readcore.toml on the extracted latch at its three corners
   * - L2 SL regulated 100 mV low at ff_hot
     - conveyor_check at ff_hot with no load: the SL amplifier's NMOS load mirror left its output
       device in triode with the sink's gate near 0.14 V
     - margin of Test 1 and Test 2
     - Load mirror w=4u l=1u instead of w=2u l=4u: 19 mV at ff_hot, 11 mV at tt
       (Design failures, SL below its level at ff_hot)
     - conveyor_check, run by hand only; conveyor_loop and mc_test in CI
   * - L3 the cell leg's drain charge sank SN at the start of each read
     - mc_read at ff_hot with the extracted core: SN 46 mV on the wrong side at the strobe of a
       nominal AP read, one wrong read over ten samples
     - breaks mc_read, access_fast at ff_hot
     - The SN equalizer is released two kit delay cells after CLON (EQB from ctrl), so SN starts the
       split from VSN (Design failures, AP reads strobed on the wrong side at ff_hot)
     - mc_read at every corner on the extracted core; core_read delays EQB the same way
   * - L4 VG took 300 ns to follow a range change
     - peak walk at tt, a P cell read in the low-power range 20 ns after a fast-range write: VG was
       0.53 V at WLEN against its 0.41 V working value and the replica source 0.18 V against 0.10 V,
       so the cell and reference legs read at 0.15 to 0.21 V. The read came out AP at reltol 1e-3 and
       right at 1e-4, with most of its margin gone
     - margin of the first read after a range change, every corner
     - A 10u x 10u MIM from VG to RNG steps VG by the two ranges' difference (0.15 V) as the range
       switches (Design failures, Clamp gate behind a range change)
     - peak (read after a write, read after a range change), clamp_loop
   * - L5 the unselected input pairs kicked the latch against its decision
     - mc_test at ff_hot with a new set of mismatch draws: Test 1 flagged both good rows in three
       samples of ten, with TN 36 mV on the right side of VTNR at the strobe. The test-2 pair's common
       source st2 floats while Test 1 runs and sat at 0.45 V, above pa and pb (0.27 V), so at the strobe
       it emptied into the side whose gate was lower, which is the side Test 1 must not favour
     - breaks mc_test at ff_hot
     - Reset switches take st1 to pa and st2 to pb while SAE is low, so the unselected pair starts level
       with the outputs and then loads the side its lower gate favours, which helps the decision
       (Design failures, Good cells flagged at ff_hot by the idle test pair)
     - mc_test at every corner on the extracted latch, latch_decisions

Review of the corner landing
----------------------------

The column with the drawn read core was reviewed from its netlists, its benches, the layout script
and three short runs of its own (read_fast with a short column added), and its CI was run again on an
8-core machine with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D14 a supply short lifts the fast-range ladder through the read hold
     - VR2 sees about 40 kOhm to VSS, so the 3.8 uA that a 200 kOhm supply short pushes through the BL
       hold lifts it to 0.357 V and the replica takes VG and every clamp leg with it: a P cell read in
       that column reached 36.4 uA at tt with the short on row 9 and row 5 read. The low-power tap sees
       20 kOhm and stays near 0.2 V, so only the fast range needs a fix, and one confined to the fast
       range costs supply_lp nothing. Attempts at missed limits had said the opposite.
     - breaks peak_current
     - BL waits at VSS between reads (the BL hold's source moved from vrd to VSS, drawn as a Metal1
       strap), so the short's current goes to ground and the taps stay put. It adds no device and no
       current. The fast-range P read gives up 37 to 39 mV of SN split at ss_cold, because the clamp
       charges BL from 0 V at CLON (Attempts at missed limits, attempt 4)
     - peak at every corner, with each short on the row that is read and on another row (row 9 read
       after row 5 in both ranges)
   * - D15 CI cost depends on the machine and on the bench order
     - The same commit took 76.0 CPU minutes on one 8-core machine and 176.4 on another, and signoff
       starts the benches in the order of the locked rows that name them, so column_full started 823 s
       in and then ran 1319 s alone
     - breaks the CI time limit
     - Every column deck caps gmin stepping at 15 iterations a step (itl2), which halves most operating
       points with the same figures, and every bench's CPU time is counted on the machine that runs CI
       (Deck run times). Not fixed: signoff starts benches in the order of the locked rows, whatever
       order glacol.toml lists them in, and this machine needed 137.7 CPU minutes in the CI run on 3cf0ff7 (signoff/pending,
       bench_order and ci_budget)
     - .ci/run's printed wall and CPU time, Deck run times
   * - D16 the latch's read pair stays selected in test
     - Its gates sit on SN and VSN, which drift slowly after the reference cells turn off, so a test
       soon after a fast read carried the read pair's offset. A copy of latch_check with SN 10 mV off
       VSN turned two of the 10 mV Test 2 decisions (schematic, tt)
     - margin of mc_test, depending on the time since the last read
     - The read pair has its own select on the complement of RD, and its common source is the middle
       of the pa-pb reset short, so it starts each decision level with both sides (Design failures,
       Read pair in the test decision)
     - latch_decisions (latch_check holds SN 30 mV off VSN against each test's answer), mc_test

Review of the sequencer and its co-simulation
---------------------------------------------

The sequencer, its testbench and its run inside the column decks were reviewed from the
specification, the plan's pins and operation, the RTL, the benches and their run logs, with scratch
Icarus benches of the reviewer's own. No column deck or flow was run for it.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 a reset in a test moves A and OP with WLEN's fall
     - A reset at any of the clocks where WLEN is high dropped WLEN and set A to 0 and OP to 00 on the
       same edge, so the column could see another row's address and a read mode under a closing word
       line
     - breaks the pin rules after a reset in a test
     - A reset drops WLEN and STB at once and moves A and OP a clock later, once WLEN is low, and the
       idle state parks them at 0. rst must be held for two clocks from power-up
     - seq_bench (a reset while STB is high in Test 2, A and OP checked one and two clocks in),
       seq_reset (a reset of two clocks)
   * - S2 the behavioural column missed a change at the instant WLEN falls
     - Its rule checks read WLEN after the change, when it was already low, so a sequencer that moved
       every address on the capture edge passed with no failure
     - a bench that passes a broken walk
     - The column keeps the time of each WLEN fall and counts an A or OP change at that time
     - seq_bench, and the unit test of the column's rules (an abort that moves A and OP with WLEN counts
       twice)
   * - S3 a start held through a reset launched a walk
     - start_last was reset to 0, so a start high across a reset looked like a new edge
     - a walk the MCU did not ask for
     - start_last is reset to 1
     - seq_bench (start held through a reset, no WLEN pulse in ten clocks)
   * - S4 stale files in a reused run folder
     - The column decks compile the sequencer with a shell command, whose failure ngspice ignores, so a
       seq.vvp or a sequencer report left in the folder could be used
     - a wrong pass if a run folder were not emptied
     - The decks remove both files before compiling
     - column, column_full
   * - S5 time reversal in the Icarus run
     - With the clock made inside Icarus, column printed "time reversal in Icarus Shim VPI" at four
       corners (Design failures, Time reversal in the Icarus run)
     - voids the column runs
     - The clock comes from the walk through the input bridge
     - column at every corner, column_full
   * - S6 the datasheet and the plan disagree on the test's length
     - The plan budgets six clocks a test. The sequencer takes seven (STB four clocks after WLEN, the
       capture one clock later, two clocks low so that the address never moves on the edge WLEN
       falls), 2.28 us for a column
     - documents only
     - The datasheet gives the sequencer's own timing
     - seq_bench (the walk's length to the clock)

Review of the column runs and the pacer
---------------------------------------

The column runner, its deck, the walks, the measurement and their unit tests were read against the
change that made each column its own run and paced the low-power strobe windows, with the unit tests
run once. No simulation was run for it. Every finding below was mended in revision 4c77957,
except the duplicate reading of each waveform file, which costs under a second a run.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1 a reversed paced span passed
     - A check whose paced span ran backwards had no step to judge, and a paced walk whose checks
       carried no span was not judged at all
     - a coarse window passed unseen if the walk were built wrong
     - Both fail the run
     - unit tests of measure.py
   * - C2 nothing held the walk's junction states after the deck's defaults
     - A shorted run starting all P would still flag every row, so its fail map could not show it
     - a silent change of the test's conditions
     - A unit test holds the walk's include after the deck's parameter defaults (the last .param of
       a name wins in ngspice)
     - unit tests of columns.py
   * - C3 the step check and the run's length were not tested through the bench
     - Removing the paced check from judge, or a shorted run that stopped after its sequencer
       reported, left every test passing
     - a wrong pass
     - Tests of judge and of the runner with a coarse window, a short waveform file and stale results
       in a run folder
     - unit tests of measure.py and columns.py
   * - C4 the sequencer report took trailing text and an early done
     - done_ns with trailing text was read, and only a late walk was tested
     - a garbled report read as good
     - Each line must hold exactly its fields, and a walk a clock early counts as wrong
     - unit tests of measure.py
   * - C5 runs outlived a failed start
     - A run that could not start (no sequencer, no init) left the others running for up to an hour
       each, one after the other
     - CI time only
     - One deadline for the three runs, and a failed start stops the others
     - unit tests of columns.py
   * - C6 DIN differed from the clean column's
     - The shorted walks kept DIN low, where the clean column tests with DIN high after its writes.
       ctrl gates DIN off in test, so the answers are the same
     - conditions only
     - The shorted walks set DIN high
     - unit test of the walks (RANGE and DIN at the start of each self-test)

Review of the pin table and the start-up
----------------------------------------

The datasheet's pins and timing were read against the write and powerup benches' runs.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 no wake-up time
     - AP reads as P 1 us after a 20 ns supply ramp at ss_cold
     - wrong data after a boot from a gated supply
     - 5 us minimum in the datasheet
     - powerup (20 ns ramp, 5 us wait)
