Glacol design review
====================

The plan was reviewed before any circuit was drawn, and a second reading of the plan added two cases.
Each finding is listed with its failing case, its severity, the fix and the bench that covers it. A
bench marked "not run yet" exists as a deck but has not produced a figure, because the column does not
simulate until both conveyors are in.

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
     - Idle state in every mode while WLEN is low (read: BL, BLRP, BLRA at VRD; test: BL at VBLT, SL and
       TN preset; write: BL and SL at VSS). The walks change OP, DIN and RANGE at least 20 ns before WLEN.
     - peak (read after 1 us idle, read after a test, test after a read and after a write, read after a
       range change), not run yet
   * - D2 sense node not equalized
     - SN sits at VDD before a fast read and a P read latches AP
     - breaks access_fast, mc_read
     - SN equalized to VSN and the cell clamp's drain off SN while WLEN is low (refmirror, clamp)
     - read_fast and read_lp (P after AP, AP after P, first read after 1 us idle), not run yet
   * - D3 NMOS-input StrongARM below threshold
     - Inputs at 0.3 to 0.43 V against a 0.6 V threshold at ss_cold
     - breaks access_fast, mc_test, function
     - PMOS input pair
     - latch_check (inputs near VSN and VTN, other input at each rail), mc_test and read_fast
   * - D4 VG collapses while the references are off
     - Low-power range, WLR low between reads, VG falls 0.3 to 0.5 V and the next read is late
     - breaks access_lp
     - OTA regulates a replica leg in every mode
     - clamp_loop and read_lp after a write and a test (not written yet)
   * - D5 NMOS gate headroom at 1.08 V
     - conv_bl's common-gate NMOS needs its gate within 20 mV of VDD at ss_cold
     - breaks test function, pm_conveyor_bl
     - conv_bl is a regulated PMOS source, clamp devices wide in weak inversion
     - conveyor_check and conveyor_loop at ss_cold (not written yet)
   * - D6 shared-gate clamp compresses the read margin
     - AP reference BL sits 17 mV above VRD, low-power margin 1.7 uA instead of 2.1 uA
     - margin
     - None to the architecture, which the specification fixes. The budget carries the shift.
     - mc_read prints the worst margin of each sample (margin_mv), not run yet
   * - D7 CPU budget from a step-limited run
     - ngspice caps its step at TSTEP without TMAX, about 490 CPU minutes for CI
     - breaks the CI time limit
     - Every deck sets TMAX for its measurement. Each deck's CPU time at typical is to be listed in
       doc/cpu_time.rst, and .ci/run prints its run time.
     - .ci/run run time; the CPU table is empty until the column simulates
   * - D8 ladder taps move 9 % with rppd
     - At ss_cold every tap is 9 % high, which tightens conv_bl and the TN window
     - margin
     - VTN placed inside the TN window at every corner
     - conveyor_check at ss_cold and ff_hot (not written yet)
   * - L1 AP to P cannot switch
     - 60 uA through 20 kOhm needs 1.2 V
     - known limit
     - Patterns are written P to AP from an all-P start. The write bench prints the AP to P current.
     - write (ap2p_ua), not run yet
   * - L2 a short flags every row of its column
     - A 200 kOhm supply short at an unselected cell drives about 3.8 uA into BL
     - known limit
     - The fail map points to the column. Good cells are judged in a column without a short, and the
       column benches put each short in its own column.
     - column and column_full (clean, supply-short and ground-short columns), not run yet
   * - R1 sequencer and transistor column never run together
     - A sequencer checked only against a model can change OP one cycle before WLEN and give the column
       half its idle set-up while every row passes
     - can hide a wrong fail map
     - The sequencer must drive the test walk of column_full and a short walk of column in ngspice, with
       the capture, gap and idle-setup cycles in its budget
     - not built yet, listed in signoff/pending (sequencer)
   * - R2 no DRC or LVS of the drawn read core
     - A drawn clamp with a spacing error still reads in time, and no row looks at the layout
     - can pass an unmakeable core
     - A configuration of kind analog for the read core with DRC, LVS and extraction, whose extracted
       netlist read_fast and mc_read use
     - not built yet, listed in signoff/pending (read_core_layout)
