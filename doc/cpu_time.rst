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
apart over each fast strobe window, and mc_test over the 3 ns after each test strobe, where its latch
regenerates (Design failures, Solver stopped at a test strobe at sf). The low-power windows are 20 ns
long, and column, mc_read and column_full stopped with "timestep too small" there without a fine step
(column and mc_read at ss_cold, column_full at tt). Breakpoints 0.2 ns apart held them, but each costs
about four time points, because the solver restarts at a tenth of its step after a breakpoint: they
took a quarter of an mc_read sample, and the low-power reads held about a third of the time points
of peak and column_full. peak, column, column_full and mc_read now pace those windows instead: two 1 pF capacitors on sources in quadrature, switched on over each window (benches/stimulus.py),
give the solver a truncation error that holds its step near 0.2 ns there without a breakpoint and
without any current into the column. At trap and reltol 1e-4 a pacer at 250 MHz gave steps of
0.18 ns on average and 0.24 ns at most, and at gear and reltol 1e-3 one at 450 MHz gave 0.18 and
0.21 ns (a scratch deck of the pacer and an RC, 0.2 ns edges, TMAX 1 ns). Each deck sets its pacer's
frequency (pace_mhz) with its parameters, and measure.py fails a run whose step over a paced window
exceeds 0.3 ns, so a change of method or reltol cannot leave the windows coarse unseen; the largest
step found in column at tt was 0.256 ns. With the same set-up and machine load, side by side at tt
(`signoff sim` on copies of the tree before and after): two mc_read samples 45.6 against 37.8 s,
column 167 against 146 s and peak 154 against 145 s, with the same figures (peak_current 24.01 uA,
mc_read's SN splits 204.6 to 239.8 mV). Paced, mc_read's 50 samples read right with a worst SN split
of 105 mV at ss_cold, as with the breakpoints, and peak gave the same peak currents at all five
corners (23.56 to 24.02 uA).

Column runs
-----------

column and column_full judge the reads of their clean column only, since a short upsets the reads of
its own column, and the shorted columns only for their fail maps. Each column is now its own ngspice
run (benches/columns.py, a command bench, with the deck benches/column_run.sp). The clean column runs
the whole walk. Each shorted column starts in the junction states that the clean one writes, with RANGE
and DIN where the clean column's self-test finds them, and runs the self-test alone after 100 ns of
idle from power-up. The three runs go side by side, and each has its own sequencer on its own pins
(Design failures, One Icarus simulation a run). Three columns in one deck shared one matrix and every
time point, and the shorted ones ran the writes and reads too. At tt column took 83 s of CPU for its
three runs, against 146 s for the paced three-column deck and 167 s for the one with breakpoints, and
column_full 529 s (clean 326 s, each shorted run about 155 s) against 1106 s for the three-column deck
with breakpoints, with a wall time of 328 against 1195 s. Each column's fail map was right. These
are `signoff sim` runs on copies of the tree with up to twelve runs sharing the 8 cores. peak stays
one deck of three columns, because it judges every junction in every column in every read, and one
column alone took 3595 time points at tt against 3640 for the three, which would save nothing.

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

signoff starts the benches in the order of the locked rows that name them, not in the order
signoff/glacol.toml lists them (the start times of the run folders were the same in CI runs before
and after the list was put longest run first). column_full, the longest single run, therefore starts
about 600 s in and ends the run alone, which is listed in signoff/pending (bench_order).

Tried and not kept, all as `signoff sim` or hand runs:

- the defect runs of mc_test merged into one transient with the defects switched in while idle:
  the Test 1 and Test 2 margins moved by 8 to 45 mV and kept moving with the settling time, so the
  column had not reached the state of a permanent defect;
- trtol 20 and 40 for mc_read (a read came out wrong at 20), optran, and node sets of a subset of
  the nodes (only a full set from an earlier run helped);
- TMAX 5 ns for read_lp (its access times moved by up to 5 ns at 0.9 V) and 10 ns for powerup (the
  solver gave up at ss_cold in the CI run on 8e2961c);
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
  four and 26.1 s alone, so signoff's -j would not cut the CPU time;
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
  point failed plain Newton and fell back to gmin stepping, 7603 against 7201 iterations a sample.

Where the time goes, from one mc_read sample at tt (the CI run's deck on 34be270, run again by hand
with the sign-off set-up and `rusage`): 19.4 s in all, of which the operating point took about 1 s
(441 iterations) and the transient 17.2 s, 1884 accepted and 240 rejected time points at 3.2
iterations each. Loading the matrix, which evaluates the PSP transistor model, took 89 % of it. The
breakpoints over the two low-power strobe windows cost a quarter: without them the same sample took
15.0 s (1044 points), and with every third of them 16.9 s. They were kept then, because mc_read
stopped at ss_cold without them, and the pacer has since replaced them.

The figures below are the run times of the CI run on a clean clone of revision a8688e9, on this
machine's 8 cores with every core busy: the time from each run's deck or command to its log in its
run folder, which is close to its CPU time, as ngspice and the flow run one thread. mc_read and
mc_test have no tt run of their own, only samples. Per-run times differ by up to 30 % between CI runs
of the same decks here (peak 213 and 280 s at tt), and this machine takes about 1.7 times as long a
run as the one of the CI run on 8e301db.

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
     - 50 runs, 1785 s
   * - mc_read
     - 0.20 us
     - 1 ns
     - 1e-4
     -
     - 50 runs, 1527 s
   * - column_full (three columns, sequencer)
     - 3.91 us
     - 1 ns
     - 1e-4
     - 1446 s
     - 1 run, 1446 s
   * - column (three columns, sequencer)
     - 0.68 us
     - 1 ns
     - 1e-4
     - 265 s
     - 5 runs, 1315 s
   * - peak (three columns)
     - 1.71 us
     - 1 ns
     - 1e-3
     - 257 s
     - 5 runs, 1270 s
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - 36 s
     - 10 runs, 348 s
   * - powerup
     - 2.43 us
     - 1 ns
     - 1e-4
     - 57 s
     - 5 runs, 279 s
   * - conveyor_loop
     - .ac, four operating points
     - none
     - 1e-4
     - 30 s
     - 5 runs, 176 s
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - 33 s
     - 5 runs, 171 s
   * - flow (OpenROAD, one thread)
     - synthesis to routing, two timing sessions
     -
     -
     -
     - 1 run, 144 s
   * - model (seven block decks)
     - .op, .dc and .noise
     - none
     - 1e-4
     - 26 s
     - 5 runs, 117 s
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - 9 s
     - 5 runs, 51 s
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - 16 s
     - 1 run, 16 s
   * - clamp_loop
     - .ac, two ranges
     - none
     - 1e-4
     - 3 s
     - 5 runs, 12 s
   * - sequencer (Icarus bench and reset test)
     -
     -
     -
     -
     - 1 run, under 1 s

The runs add up to 144.3 minutes. The whole CI took 2189 s of wall time and 147.1 CPU minutes, as
.ci/run printed them, against 137.7 minutes for revision 3cf0ff7 and 100.3 for aff5e7e on this
machine. The next CI run, on revision 34be270 with the same decks, gave the same values in 1807 s and
123.3 CPU minutes, its runs adding up to 121.2 minutes (mc_read 1503 s, mc_test 1278, column_full
1189, column 1092, peak 993, flow 134), and the run on d13d450 the same values in 1583 s and 97.0
CPU minutes, its runs adding up to 93.2 minutes (column_full 1102 s, mc_read 989, mc_test 988,
column 820, peak 795, flow 113), which shows how far run times move between runs here. column_full
started 390 s into that run. The budget of 100 CPU minutes and the aim of 30 minutes of wall time are missed, which
signoff/pending lists (ci_budget). The sequencer made column 50 % and column_full 33 % longer than
their pulse-source walks in the run on 3cf0ff7: each test takes seven clocks (70 ns) against 56 ns,
the OP changes wait three clocks, and every clock edge is a solver breakpoint, so the walk's clock
runs only over the reset and the self-test. column_full also carries the low-power strobe breakpoints
now. The flow took 144 s. column_full started 633 s into the
run and ended it alone 1446 s later (signoff/pending, bench_order). On a machine with two cores the
whole CI would take about 75 minutes.
