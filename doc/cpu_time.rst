Deck run times
==============

Each deck's simulated time is set by its walk and its step limit (TMAX) by its measurement. Decks
that judge a read run at reltol 1e-4 and step at most 1 ns; mc_test, peak, supply and write run at
1e-3, which cut an mc_test sample from 67 to 40 s with the same margins but moved read access times
by up to 20 % and flipped some reads. Every column deck skips the plain operating-point iteration
(noopiter). column, column_full and mc_read integrate with trap, the others with gear.

The sense latch's strobe comes from inside the column, so no source gives the solver a breakpoint
there, and a step of 1 to 2 ns across it once left the latch on either side (Design failures, Reads
decided between two time points). Every walk with a fast read therefore carries breakpoints 0.2 ns
apart over each fast strobe window, and peak, at reltol 1e-3, over the low-power ones too. Giving the
20 ns low-power windows breakpoints in every deck cost about 10 CPU minutes in the CI run on 8e2961c,
so the decks at 1e-4 rely on their 1 ns step limit there instead.

mc_test and conveyor_loop change the defect resistor and the pin sources with `alter` between runs.
`alterparam` with `reset` expanded the whole deck again each time: the figures are the same, and the
decks took 18 % and 30 % less time (hand runs at tt). The pins are driven by kit inverters instead of
buffers, which takes 20 of the roughly 560 transistors out of a one-column deck. The transistor model
takes about 70 % of the time (perf on an mc_read sample), and each operating point about 700 to 1150
iterations of gmin stepping.

Tried and not kept, all as `signoff sim` or hand runs:

- the defect runs of mc_test merged into one transient with the defects switched in while idle:
  the Test 1 and Test 2 margins moved by 8 to 45 mV and kept moving with the settling time, so the
  column had not reached the state of a permanent defect;
- trtol 20 and 40 for mc_read (a read came out wrong at 20), optran, and node sets of a subset of
  the nodes (only a full set from an earlier run helped);
- TMAX 5 ns for read_lp (its access times moved by up to 5 ns at 0.9 V) and 10 ns for powerup (the
  solver gave up at ss_cold in the CI run on 8e2961c);
- reltol 1e-4 for peak, which made its reads right but took 224 against 126 s at tt.

The figures below are the run times of the CI run on a clean clone of revision 8e301db, on 8 cores
with every core busy: the time from each run's deck to its log in its run folder, which is close to
its CPU time, as ngspice runs one thread.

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
     - 22 s
     - 50 runs, 1055 s
   * - mc_read
     - 0.20 us
     - 1 ns
     - 1e-4
     - 15 s
     - 50 runs, 739 s
   * - column_full (three columns)
     - 3.44 us
     - 1 ns
     - 1e-4
     - 692 s
     - 1 run, 692 s
   * - peak (three columns)
     - 1.64 us
     - 1 ns
     - 1e-3
     - 120 s
     - 5 runs, 598 s
   * - column (three columns)
     - 0.57 us
     - 1 ns
     - 1e-4
     - 104 s
     - 5 runs, 541 s
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - 22 s
     - 10 runs, 209 s
   * - conveyor_loop
     - .ac, four operating points
     - none
     - 1e-4
     - 33 s
     - 5 runs, 158 s
   * - powerup
     - 2.43 us
     - 1 ns
     - 1e-4
     - 29 s
     - 5 runs, 146 s
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - 23 s
     - 5 runs, 114 s
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - 7 s
     - 5 runs, 34 s
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - 11 s
     - 1 run, 11 s
   * - clamp_loop
     - .ac, two ranges
     - none
     - 1e-4
     - 2 s
     - 5 runs, 10 s

The glacol benches add up to 71.8 minutes in that run. The whole CI took 1096 s of wall time and
76.0 CPU minutes, as .ci/run printed them, against 103.0 in the run on b800603 before these changes.
column_full is the longest single run (11.5 minutes); on a machine with two cores the benches alone
would take about 36 minutes.
