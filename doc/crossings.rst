Crossings
=========

The sign-off corners pair slow devices with cold, low supply and worst-case passives, and fast devices
with hot, high supply and best-case passives. The specification's ranges (1.08 to 1.32 V, -40 to
85 C) also allow the pairings below, which no corner covers. Each block bench was run once at each of
them, outside CI, with `make crossings` (benches/crossings.sh), on the schematic. Every block kept
working at every crossing, so no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors, capacitors
     - Supply
     - Temperature
   * - ss_cold_typ
     - ss
     - typical
     - 1.08 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - ff_wcs
     - ff
     - wcs
     - 1.32 V
     - 85 C
   * - ss_bcs
     - ss
     - bcs
     - 1.08 V
     - -40 C

Figures
-------

The read_fast access times are the three reads of its walk (P after idle, AP after P, P after AP).
Its limit is the column's access_fast row (10 ns).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_typ
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - clamp_loop pm_fast_deg
     - 89.0
     - 91.0
     - 90.6
     - 89.0
   * - clamp_loop pm_lp_deg
     - 89.3
     - 91.8
     - 91.4
     - 89.3
   * - clamp_loop vg_headroom_v
     - 0.433
     - 0.616
     - 0.809
     - 0.457
   * - conveyor_loop pm_bl_deg
     - 112.3
     - 103.5
     - 116.2
     - 113.1
   * - conveyor_loop pm_sl_deg
     - 94.1
     - 91.2
     - 101.7
     - 97.1
   * - conveyor_check bl_error_mv, sl_error_mv
     - 7.29, 9.09
     - 8.07, 24.04
     - 12.08, 25.24
     - 7.93, 8.81
   * - conveyor_check copy error % at 18 uA (BL, SL)
     - -0.96, -0.83
     - -0.71, -0.57
     - -0.74, -0.49
     - -0.95, -0.81
   * - conveyor_check supply outside test, uA (BL, SL)
     - 1.01, 1.34
     - 1.45, 1.48
     - 1.51, 1.52
     - 1.01, 1.32
   * - tnref_check pm_deg
     - 101.0
     - 110.5
     - 102.1
     - 106.1
   * - tnref_check settle_ns
     - 5.76
     - 2.50
     - 2.15
     - 5.69
   * - tnref_check vtnb_error_mv
     - 3.00
     - 3.64
     - 3.15
     - 3.17
   * - tnref_check idd_on_ua (test)
     - 21.1
     - 27.0
     - 28.3
     - 21.1
   * - latch_check errors, t_decide_ns
     - 0, 1.09
     - 0, 0.55
     - 0, 0.35
     - 0, 1.09
   * - ctrl_check errors, t_wl_ns
     - 0, 0.40
     - 0, 0.25
     - 0, 0.17
     - 0, 0.40
   * - ctrl_check t_sae_fast_ns, t_sae_lp_ns
     - 5.86, 25.4
     - 4.45, 20.8
     - 5.93, 29.3
     - 5.47, 23.5
   * - ctrl_check t_eq_ns (SN equalizer release after CLON)
     - 0.86
     - 0.75
     - 0.58
     - 0.86
   * - write errors, t_switch_ns
     - 0, 6.22
     - 0, 5.92
     - 0, 5.88
     - 0, 6.20
   * - write ap2p_ua (write current)
     - 20.4
     - 27.0
     - 36.7
     - 20.4
   * - read_fast errors
     - 0
     - 0
     - 0
     - 0
   * - read_fast access_ns
     - 6.28, 6.55, 6.20
     - 4.78, 5.00, 4.72
     - 6.09, 6.32, 6.06
     - 5.91, 6.25, 5.82

What was not run: bias and refmirror have no bench of their own and were exercised only through
read_fast. conveyor_check's error is the worst over a 0 to 25 uA sweep, which at ff is the
no-load end, and its supply figures are for TST low. conveyor_loop first found no operating point
with the cell on at ff_wcs (the solver diverged, while 84 C or 1.31 V converged); it now holds the
junctions in their states (mtj_hold, Design failures, Fault run without an operating point), and its
figures above come from that deck (at tt it gives 115.3 and 101.6 degrees,
`signoff sim signoff/glacol.toml conveyor_loop --corner tt`, schematic). read_fast and ctrl_check were run again after
the SN equalizer's release was delayed (Design failures, AP reads strobed on the wrong side at
ff_hot). The sense timer's fast-range delay falls to 4.45 ns at ff_hot_low, below the 5.1 ns of the
fastest sign-off corner that core_read uses for its strobe, and read_fast still reads every state
there.

latch_check and read_fast were run again at every crossing after the latch gained its reset switches
for the unselected pairs' sources and the read walks their breakpoints over the strobe (Design
failures, Good cells flagged at ff_hot by the idle test pair, and Reads decided between two time
points). The figures above are from that run (`benches/crossings.sh latch_check read_fast`,
schematic), and read_fast gave the same access times to 0.01 ns once its step limit was back at 1 ns.

Before that, clamp_loop, conveyor_loop and read_fast were run at every crossing after the clamp
gained its range-step capacitor (Design failures, Clamp gate behind a range change), the decks' pins
were given kit inverters instead of buffers and read_fast's step limit was raised to 5 ns for a while
(`benches/crossings.sh clamp_loop conveyor_loop read_fast`, schematic). conveyor_loop now alters its
sources instead of parsing the deck again and gave the same figures as before. In that run the AP read
after a P read at ff_wcs gave 6.29 ns, and the same deck at a 1 ns step limit, without breakpoints, gave 5.16 ns, because Q
rose 0.6 ns before SAE while outa and outb were both low. A NOR latch whose inputs are both low cannot
change state, so this was the solver jumping the output latch over a step. That step lay inside the
window that the breakpoints now cover.
