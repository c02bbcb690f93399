Deck run times
==============

Each deck's simulated time is set by its walk and its step limit (TMAX) by its measurement. Decks
that judge a read run at reltol 1e-4. mc_test, peak, supply and write run at 1e-3, which cut an
mc_test sample from 67 to 40 s with the same margins but moved read access times by up to 20 % and
flipped some reads. The CPU column is the user time of one run at tt on one thread, from
`signoff sim signoff/glacol.toml BENCH --corner tt -j 1` or from a hand run of the same deck, as the
last column says. A whole CI run prints its own wall time and CPU minutes.

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated time
     - TMAX
     - reltol
     - CPU time
     - From
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - 17 s
     - signoff sim
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - 32 s
     - signoff sim
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - 15 s
     - signoff sim
   * - mc_read (one sample)
     - 0.20 us
     - 2 ns
     - 1e-4
     - 16 s
     - hand run, tt sample 5, before the walk lost 30 ns of idle
   * - mc_test (one sample, four runs)
     - 0.30 + 0.16 + 2 x 0.09 us
     - 1 ns
     - 1e-3
     - 29 s
     - hand run, seed 3
   * - peak (three columns)
     - 1.64 us
     - 1 ns
     - 1e-3
     - 125 s
     - hand run
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - 20 s
     - signoff sim
   * - column (three columns)
     - 0.57 us
     - 1 ns
     - 1e-4
     - 127 s
     - hand run at ss_cold
   * - column_full (three columns)
     - 3.44 us
     - 1 ns
     - 1e-4
     - not timed alone at 1e-4
     - 508 s in signoff sim at 1e-3; about 18 minutes of wall time in the CI run
   * - powerup
     - 2.43 us
     - 2 ns
     - 1e-4
     - 26 s
     - signoff sim at 1 ns and 1e-3
   * - clamp_loop
     - .ac, two ranges
     - none
     - 1e-4
     - 3 s
     - signoff sim
   * - conveyor_loop
     - .ac, four operating points
     - none
     - 1e-4
     - 59 s
     - hand run

The whole CI on a clean clone of this revision took 1538 s of wall time and 107.7 CPU minutes on
8 cores, over the 100 CPU minutes it should stay under. mc_test (ten samples at five corners),
mc_read and column_full take most of it. Decks that judge a read cannot move to reltol 1e-3, which
would save about a third, because the latch then keeps Q after a P read that follows an AP read.
