Deck run times
==============

Each deck's simulated time is set by its walk, and its TMAX by its measurement. The CPU column stays
empty until the column simulates as a whole, because no deck has run on the whole column yet.

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated time
     - TMAX
     - CPU time at tt
   * - read_fast
     - 1.16 us
     - 50 ps
     - not measured
   * - read_lp
     - 1.28 us
     - 50 ps
     - not measured
   * - supply
     - 3.6 us
     - 1 ns
     - not measured
   * - mc_read (one sample)
     - 0.23 us
     - 100 ps
     - not measured
   * - mc_test (one sample, four runs)
     - 4 x 0.315 us
     - 200 ps
     - not measured
   * - peak (three columns)
     - 1.525 us
     - 200 ps
     - not measured
   * - write
     - 0.12 us
     - 50 ps
     - not measured
   * - column (three columns)
     - 0.58 us
     - 200 ps
     - not measured
   * - column_full (three columns)
     - 3.44 us
     - 500 ps
     - not measured
   * - powerup
     - 2.43 us
     - 1 ns
     - not measured
