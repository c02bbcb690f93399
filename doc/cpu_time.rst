Deck run times
==============

Each deck's simulated time is set by its walk and its step limit (TMAX) by its measurement. Decks
that judge a read run at reltol 1e-4. mc_test, peak, supply and write run at 1e-3, which cut an
mc_test sample from 67 to 40 s with the same margins but moved read access times by up to 20 % and
flipped some reads.
The CPU column is the user time of `signoff sim signoff/glacol.toml BENCH --corner tt -j 1` on the
schematic, one thread, on the column as it stands in this revision (the read decks before the last
conveyor change, which does not touch a read).

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated time
     - TMAX
     - reltol
     - CPU time at tt
   * - read_fast
     - 1.16 us
     - 1 ns
     - 1e-4
     - 17 s
   * - read_lp (1.2 V and 0.9 V)
     - 2 x 1.28 us
     - 1 ns
     - 1e-4
     - 32 s
   * - supply
     - 3.6 us
     - 5 ns
     - 1e-3
     - 15 s
   * - mc_read (one sample)
     - 0.23 us
     - 1 ns
     - 1e-3
     - not timed alone
   * - mc_test (ten samples, four runs each)
     - 10 x (0.33 + 0.12 + 2 x 0.19) us
     - 1 ns
     - 1e-3
     - 320 s
   * - peak (three columns)
     - 1.64 us
     - 1 ns
     - 1e-3
     - 127 s
   * - write
     - 0.12 us
     - 0.5 ns
     - 1e-3
     - 20 s
   * - column (three columns)
     - 0.57 us
     - 1 ns
     - 1e-3
     - 79 s
   * - column_full (three columns)
     - 3.44 us
     - 1 ns
     - 1e-3
     - 508 s
   * - powerup
     - 2.43 us
     - 1 ns
     - 1e-3
     - 26 s
   * - clamp_loop
     - .ac, two ranges
     -
     - 1e-4
     - 3 s
   * - conveyor_loop
     - .ac, four operating points
     -
     - 1e-4
     - 63 s
