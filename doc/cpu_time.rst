Deck run times
==============

Each deck's simulated time is set by its walk and its step limit (TMAX) by its measurement. Decks
that judge a read run at reltol 1e-4 and step at most 1 ns; mc_test, peak, supply and write run at
1e-3, which cut an mc_test sample from 67 to 40 s with the same margins but moved read access times
by up to 20 % and flipped some reads. Every column deck skips the plain operating-point iteration
(noopiter) and caps gmin stepping at 15 iterations a step (itl2). column, column_full, mc_read and
mc_test integrate with trap, the others with gear.

The sense latch's strobe comes from inside the column, so no source gives the solver a breakpoint
there, and a step of 1 to 2 ns across it once left the latch on either side (Design failures, Reads
decided between two time points). Every walk with a fast read therefore carries breakpoints 0.2 ns
apart over each fast strobe window, and mc_test over the first 1.4 ns after each test strobe, where
its latch regenerates (Design failures, Solver stopped at a test strobe at sf). That span was 3 ns
until all fifty mc_test samples gave the same errors and margins with 1.4 ns in 1332 against 1621 s
of CPU (`signoff sim` of the whole bench on two copies of the tree, one after the other).

The low-power strobe windows are 20 ns long, and column, mc_read and column_full stopped with
"timestep too small" there when the solver stepped up to 1 ns (column and mc_read at ss_cold,
column_full at tt). Breakpoints 0.2 ns apart held them, but each costs about four time points,
because the solver restarts at a tenth of its step after a breakpoint. They took a quarter of an
mc_read sample, and the low-power reads held about a third of the time points of peak and
column_full. peak, column, column_full and mc_read now pace those windows instead. Two 1 pF
capacitors on sources in quadrature, switched on over each window (benches/stimulus.py), give the
solver a truncation error that holds its step near 0.2 ns there, without a breakpoint and without any
current into the column. In a scratch deck of the pacer and an RC (0.2 ns edges, TMAX 1 ns) a pacer
at 250 MHz gave steps of 0.18 ns on average and 0.24 ns at most with trap at reltol 1e-4, and one at
450 MHz 0.18 and 0.21 ns with gear at reltol 1e-3. Each deck sets its pacer's frequency (pace_mhz)
with its other parameters, and measure.py fails a run whose step over a paced window exceeds 0.3 ns,
so that a change of method or reltol cannot leave the windows coarse unnoticed. The largest step
found in column at tt was 0.256 ns.

Side by side at tt, with the same machine load, two mc_read samples took 37.8 against 45.6 s with
the pacer, column 146 against 167 s and peak 145 against 154 s, with the same figures (peak_current
24.01 uA, SN splits of 204.6 to 239.8 mV). Paced, mc_read's fifty samples read right with a worst SN
split of 105 mV at ss_cold, as with the breakpoints, and peak gave the same peak currents at all five
corners (23.56 to 24.02 uA). These are `signoff sim` runs on copies of the tree before and after.

powerup has two columns in one deck, one on a 2 us supply ramp and one on a 20 ns ramp followed by
the 5 us wait, and both run the same walk at the same times. It steps the ramps and the wait at up to
10 ns and paces everything from the walk's first mode change to its end with a 50 MHz pacer, which
held the step under 0.86 ns there at every corner with gear at reltol 1e-4, as the deck's former TMAX
of 1 ns did. measure.py fails a run whose step there exceeds 1 ns. At ss_cold the 5 us walk took 261 s
of CPU at TMAX 1 ns unpaced and 167 s paced, with the same results, and its six operations held about
three quarters of the paced run's 2618 time points (`signoff sim` on copies of the tree, three runs at
once).

Column runs
-----------

column and column_full judge the reads of their clean column only, since a short upsets the reads of
its own column, and the shorted columns only for their fail maps. Each column is now its own ngspice
run (benches/columns.py, a command bench, with the deck benches/column_run.sp). The clean column runs
the whole walk. Each shorted column starts in the junction states that the clean one writes, with
RANGE and DIN where the clean column's self-test finds them, and runs the self-test alone after 100 ns
of idle from power-up. The three runs go side by side, and each has its own sequencer on its own pins
(Design failures, One Icarus simulation a run). In one deck the three columns shared one matrix and
every time point, and the shorted ones ran the writes and reads too.

At tt, column took 83 s of CPU for its three runs, against 146 s for the paced three-column deck and
167 s for the one with breakpoints. column_full took 529 s (clean 326 s, each shorted run about
155 s) against 1106 s for the three-column deck with breakpoints, and 328 against 1195 s of wall
time. Each column's fail map was right. These are `signoff sim` runs on copies of the tree with up to
twelve runs sharing the 8 cores. peak stays one deck of three columns, because it judges every
junction in every column in every read, and one column alone took 3595 time points at tt against 3640
for the three, which would save nothing.

Solver settings
---------------

mc_test and conveyor_loop change the defect resistor and the pin sources with `alter` between runs.
`alterparam` with `reset` expanded the whole deck again each time: the figures are the same, and the
decks took 18 % and 30 % less time (hand runs at tt). The pins are driven by kit inverters instead of
buffers, which takes 20 of the roughly 560 transistors out of a one-column deck. The transistor model
takes about 70 % of the time (perf on an mc_read sample). Each operating point took about 700 to 1150
iterations of gmin stepping, because a step that needs more than the default 50 iterations is thrown
away and retried with a smaller gmin change. With itl2=15 nine operating points taken from the CI run
on aff5e7e (mc_test, mc_read, column and peak over the five corners) needed 237 to 671 iterations
against 697 to 1226, with every node within 1 uV except the SR latch's Q, which may power up either way
and is set by the walk's first operation. An mc_test sample at tt went from 26.9 to 21.6 s and
conveyor_loop at ss_cold from 42.4 to 27.0 s with the same figures (hand runs of the CI decks). Other
values were erratic: itl2=6 needed 8298 iterations.

Bench order and machine speed
-----------------------------

signoff starts the benches in the order of the locked rows that name them, not in the order
signoff/glacol.toml lists them. The locked rows list column_full first, and in the CI run on 6d5b226
it started with mc_test at the start of the run and ended 484 s into it, while the flow ended the
sign-off of the rows at 883 s.

This machine is a virtual one, and the same work takes a different CPU time from one hour to the
next. The model bench, whose decks did not change, took 90 s of CPU over its five corners in the CI
run on d13d450, and 120, 131, 133, 133, 117 and 125 s in the runs on fc45536, 4c77957, c687ae2,
f615a33, 8d22070 and 6d5b226, and the flow's detailed routing 70, 84, 93, 113, 89, 84 and 88 s. The
same mc_read sample alone took between 22.7 and 27.0 s of CPU in four runs within an hour, and eight
copies at once took 12 % longer each than one alone. The CPU minutes that .ci/run prints therefore
move by half again for the same decks.

CI run times
------------

The table gives the run times of the CI run on a clean clone of revision 6d5b226, on this machine's
8 cores with every core busy. For a deck it is the time from the deck to its log in its run folder,
and for the command benches column, column_full and model the CPU time that they print (cpu_s), with
their wall time in parentheses. ngspice and the flow run one thread each, but column and
column_full run three ngspice processes at once, so while they run there are more processes than
cores and a deck's time from start to log grows beyond its CPU time. mc_read and mc_test have no tt
run of their own, only samples.

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated time
     - TMAX
     - reltol
     - tt run
     - All runs
   * - mc_test (four runs a sample)
     - 0.30 + 0.16 + 2 x 0.09 us
     - 2 ns
     - 1e-3
     -
     - 50 runs, 1803 s
   * - peak (three columns)
     - 1.71 us
     - 1 ns
     - 1e-3
     - 205 s
     - 5 runs, 1044 s
   * - mc_read
     - 0.20 us
     - 1 ns
     - 1e-4
     -
     - 50 runs, 1166 s
   * - column_full (three runs, sequencer)
     - 3.91 + 2 x 2.41 us
     - 1 ns
     - 1e-4
     - 824 s (484 s)
     - 1 corner, 824 s (484 s)
   * - column (three runs, sequencer)
     - 0.67 + 2 x 0.45 us
     - 1 ns
     - 1e-4
     - 111 s (80 s)
     - 5 corners, 552 s (369 s)
   * - powerup (two columns)
     - 5.32 us
     - 10 ns, operations paced under 1 ns
     - 1e-4
     - 108 s
     - 5 runs, 516 s
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - 25 s
     - 10 runs, 290 s
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - 26 s
     - 5 runs, 159 s
   * - conveyor_loop
     - .ac, four operating points
     - none
     - 1e-4
     - 23 s
     - 5 runs, 125 s
   * - flow (OpenROAD, one thread)
     - synthesis to routing, two timing sessions
     -
     -
     -
     - 1 run, 147 s
   * - model (seven block decks)
     - .op, .dc and .noise
     - none
     - 1e-4
     - 25 s (26 s)
     - 5 runs, 125 s (127 s)
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - 6 s
     - 5 runs, 37 s
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - 14 s
     - 1 run, 14 s
   * - clamp_loop
     - .ac, two ranges
     - none
     - 1e-4
     - 2 s
     - 5 runs, 14 s
   * - sequencer (Icarus bench and reset test)
     -
     -
     -
     -
     - 1 run, under 1 s

The whole CI took 1014 s of wall time and 112.2 CPU minutes on 6d5b226, as .ci/run printed them,
ended SIGNOFF PASS for both configurations and caught every planted fault. Every row gave the same
values at every corner as the CI runs on 8d22070 (1129 s, 125.7 CPU minutes) and f615a33 (1232 s,
126.3 CPU minutes), although powerup now runs a second column through a 5 us wait and took 516 s
against 313 s on f615a33. The runs on fc45536, 4c77957 and c687ae2 of the decks before took 107.3,
113.9 and 130.6 CPU minutes, and the one on d13d450 of the decks before the column runs and the pacer
97.0, on a faster hour of this machine. The model bench took 90 s of CPU there against 125 s on
6d5b226, and the flow's detailed routing 70 against 88 s. The wall time is within the aim of 30
minutes, but the 100 CPU minutes are exceeded, which signoff/pending lists (ci_budget). On a machine
with two cores the whole CI would take about 56 minutes at this machine's speed in the last run.

Tried and not kept
------------------

All as `signoff sim` or hand runs:

- the defect runs of mc_test merged into one transient with the defects switched in while idle:
  the Test 1 and Test 2 margins moved by 8 to 45 mV and kept moving with the settling time, so the
  column had not reached the state of a permanent defect;
- trtol 20 and 40 for mc_read (a read came out wrong at 20), optran, and node sets of a subset of
  the nodes (only a full set from an earlier run helped);
- TMAX 5 ns for read_lp (its access times moved by up to 5 ns at 0.9 V) and 10 ns for powerup before
  its operations were paced (the solver gave up at ss_cold in the CI run on 8e2961c);
- reltol 1e-4 for peak, which made its reads right but took 224 against 126 s at tt;
- reltol 1e-3 for column and column_full with breakpoints over the low-power strobes: column took 109
  against 141 s at tt but missed Test 1 of row 3 in the supply-short column at ss_cold, where the short
  sits on row 4, so on an unselected cell;
- reltol 1e-3 for mc_read with the same breakpoints: no wrong read at ss_cold, ff_hot and sf, but no
  faster under load (35 s a sample), and the worst SN split at ss_cold moved from 105 to 94 mV;
- KLU in place of the default sparse solver: 9 % less for read_fast and 14 % less for peak at tt, but
  more for mc_read and read_lp, and column stopped with "timestep too small" at ss_cold;
- TMAX 20 ns with 1 ns breakpoints over every operation, so that idle time is stepped coarsely: peak
  took 164 against 140 s at tt, because each breakpoint restarts the integration at first order with a
  short step;
- bypass, gminfactor 3 to 100, gmin 1e-10 and 1e-9, and plain Newton first (itl1 100): no saving, or
  thousands more iterations;
- fewer parallel runs: eight copies of an mc_read sample at once took 22.5 s each against 25.4 s with
  four and 26.1 s alone, and a later trial 26.9 s each for eight and 27.9 s for twelve against 24.1 s
  alone, so fewer runs at once would save a tenth at most and lengthen the wall time;
- mc_test's breakpoints after each test strobe 0.5 ns apart instead of 0.2 ns (seven in place of
  sixteen): sample 10 at sf stopped with "timestep too small" at 284 ns, and the other 49 samples took
  35 s each on a loaded machine, no clear saving (`signoff sim signoff/glacol.toml mc_test` on a copy of
  the tree after revision 26c0c7f);
- a sawtooth clock for the sequencer in column (a sharp rise and a slow fall, two breakpoints a clock
  instead of four): 274 against 290 s at tt with both runs side by side, within the spread of runs
  here, so the plain clock stays;
- the pacer over the 3 ns after each test strobe of mc_test in place of its breakpoints (700 MHz,
  0.18 ns steps at trap and reltol 1e-3): sample 1 at fs stopped with "timestep too small" at the
  first strobe, and a good cell was flagged in one sample at ff_hot and one at sf, where the
  breakpoints flag none; its 50 samples were no faster (1403 s of CPU, `signoff sim` on a copy of the
  tree with the lp pacer in), so mc_test keeps its breakpoints;
- the pacer over the fast strobe windows too, in place of their breakpoints: an mc_read sample took
  16 against 17 s and column 83.7 against 84.7 s of CPU at tt, side by side, and mc_read's fast-read
  splits moved by up to 0.8 mV, so the fast windows keep their breakpoints;
- a 10 ns step limit for peak with a 1 ns pacer over every operation, so that its microsecond of idle
  is stepped coarsely: 153 against about 145 s at tt, because the idle points converge in few
  iterations and cost little;
- plain Newton first for mc_test's four operating points (no noopiter, itl1 100): every operating
  point failed plain Newton and fell back to gmin stepping, 7603 against 7201 iterations a sample;
- fixed gmin steps (gminsteps 5 and 10) for the same operating points: gmin and source stepping both
  failed, and source stepping alone (gminsteps 0, srcsteps 10) took 4714 against 2988 iterations up
  to the end of the first transient;
- itl4 5 and 6 in place of 10 for mc_test: the same 5354 transient iterations, so no time point
  reached the limit.

Where the time goes
-------------------

From one mc_read sample at tt (the CI run's deck on 34be270, run again by hand
with the sign-off set-up and `rusage`): 19.4 s in all, of which the operating point took about 1 s
(441 iterations) and the transient 17.2 s, 1884 accepted and 240 rejected time points at 3.2
iterations each. Loading the matrix, which evaluates the PSP transistor model, took 89 % of it. The
breakpoints over the two low-power strobe windows cost a quarter: without them the same sample took
15.0 s (1044 points), and with every third of them 16.9 s. They were kept then, because mc_read
stopped at ss_cold without them, and the pacer has since replaced them.

