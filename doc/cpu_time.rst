Deck run times
==============

Each deck's simulated time is set by its walk and its step limit (TMAX) by its measurement. Decks
that judge a read run at reltol 1e-4; mc_test, peak, supply and write run at 1e-3, which cut an
mc_test sample from 67 to 40 s with the same margins but moved read access times by up to 20 % and
flipped some reads. Every column deck skips the plain operating-point iteration (noopiter), which
cut conveyor_loop from 87 to 51 s and mc_test by 18 %. column, column_full and mc_read integrate
with trap, which gave the same results in less time (column 170 to 140 s, mc_read 19.3 to 15.6 s,
hand runs at tt); peak stays on gear, because trap flipped four of its reads. mc_test steps at up to
2 ns, which took 18 % off with the same margins. KLU was tried and not kept: it sped some decks and
slowed others.

The figures below are the run times of the CI run on a clean clone of revision abce4b4, on 8 cores
with every core busy: the time from each run's deck to its log in its run folder, which is close to
its CPU time, as ngspice runs one thread. The tt column is the run at tt (sample 1 for the mismatch
decks), the last column the sum over every corner and sample.

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated time
     - TMAX
     - reltol
     - method
     - tt run
     - All runs
   * - column_full (three columns)
     - 3.44 us
     - 1 ns
     - 1e-4
     - trap
     - 930 s
     - 1 run, 930 s
   * - column (three columns)
     - 0.57 us
     - 1 ns
     - 1e-4
     - trap
     - 142 s
     - 5 runs, 731 s
   * - mc_test (four runs a sample)
     - 0.30 + 0.16 + 2 x 0.09 us
     - 2 ns
     - 1e-3
     - gear
     - 28 s
     - 50 runs, 1575 s
   * - mc_read
     - 0.20 us
     - 2 ns
     - 1e-4
     - trap
     - 26 s
     - 50 runs, 961 s
   * - peak (three columns)
     - 1.64 us
     - 1 ns
     - 1e-3
     - gear
     - 132 s
     - 5 runs, 700 s
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - gear
     - 45 s
     - 10 runs, 382 s
   * - conveyor_loop
     - .ac, four operating points
     - none
     - 1e-4
     - gear
     - 44 s
     - 5 runs, 226 s
   * - powerup
     - 2.43 us
     - 2 ns
     - 1e-4
     - gear
     - 31 s
     - 5 runs, 155 s
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - gear
     - 44 s
     - 5 runs, 215 s
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - gear
     - 8 s
     - 5 runs, 40 s
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - gear
     - 21 s
     - 1 run, 21 s
   * - clamp_loop
     - .ac, two ranges
     - none
     - 1e-4
     - gear
     - 3 s
     - 5 runs, 15 s

The glacol benches add up to 99.2 minutes in that run, the planted fault's five conveyor_loop runs
3.4 minutes and readcore's benches 1.3 minutes. The whole CI took 1493 s of wall time and 104.6 CPU
minutes, as .ci/run printed them: over the 100 CPU minutes it should stay within. The run before it,
on revision b1772e6 with the same decks and netlists and the same figures, took 1455 s and 96.3 CPU
minutes, its benches 90.2 minutes; in the later run the first benches to start ran 20 to 60 % longer
(read_fast at tt 27 s against 44 s), which points at the machine rather than the decks. The CI
budget is therefore not held with a margin. Raising TMAX did not help: peak at 5 ns took 131 s at tt
alone on the machine, against 107 and 132 s at 1 ns in the two CI runs, and column's five runs at
2 ns took 677 s, against 693 and 731 s. Nor did ten points a decade instead of twenty in
conveyor_loop (48 s at tt), and mc_test on trap gave the same margins in about the same time (ten
samples at tt in 282 s). These were `signoff sim` runs, not kept. column_full starts about 7 minutes into the sign-off, after the rows
listed before it, and runs alone for its last minutes; on a machine with two cores the benches alone
would take about 50 minutes.

The last CI run, on revision b800603 (a unit test and ctrl_check added, the same figures), took
1477 s and 103.0 CPU minutes, its glacol benches 96.6 minutes (mc_test 26.3, column_full 15.4,
mc_read 14.4, column 13.2, peak 10.7). The budget is missed in two runs of three, and is open.
