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

The figures below are the run times of the CI run on a clean clone of revision b1772e6, on 8 cores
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
     - 949 s
     - 1 run, 949 s
   * - column (three columns)
     - 0.57 us
     - 1 ns
     - 1e-4
     - trap
     - 138 s
     - 5 runs, 693 s
   * - mc_test (four runs a sample)
     - 0.30 + 0.16 + 2 x 0.09 us
     - 2 ns
     - 1e-3
     - gear
     - 25 s
     - 50 runs, 1505 s
   * - mc_read
     - 0.20 us
     - 2 ns
     - 1e-4
     - trap
     - 17 s
     - 50 runs, 844 s
   * - peak (three columns)
     - 1.64 us
     - 1 ns
     - 1e-3
     - gear
     - 107 s
     - 5 runs, 552 s
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - gear
     - 30 s
     - 10 runs, 306 s
   * - conveyor_loop
     - .ac, four operating points
     - none
     - 1e-4
     - gear
     - 43 s
     - 5 runs, 213 s
   * - powerup
     - 2.43 us
     - 2 ns
     - 1e-4
     - gear
     - 29 s
     - 5 runs, 146 s
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - gear
     - 27 s
     - 5 runs, 140 s
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - gear
     - 7 s
     - 5 runs, 38 s
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - gear
     - 15 s
     - 1 run, 15 s
   * - clamp_loop
     - .ac, two ranges
     - none
     - 1e-4
     - gear
     - 3 s
     - 5 runs, 12 s

The glacol benches add up to 90.2 minutes. The planted fault's five conveyor_loop runs took 3.9
minutes and readcore's benches 1.4 minutes. The whole CI took 1455 s of wall time and 96.3 CPU
minutes, as .ci/run printed them, under the 30 minutes and 100 CPU minutes it should stay within.
column_full starts about 7 minutes into the sign-off, after the rows listed before it, and runs
alone for its last minutes; on a machine with two cores the benches alone would take about 45
minutes.
