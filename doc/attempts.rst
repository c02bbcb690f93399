Attempts at missed limits
=========================

Each attempt at a row that was missed is recorded here with what was tried, the figure it reached
and the run that made it. Attempts 1 to 3 ran on the schematic. The rerun of attempt 3 and attempt 4
ran with the read core (clamp, refmirror and latch) extracted from its layout and every other block
on its schematic, as `signoff sim` runs the column.

peak_current (at most 30 uA)
----------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - First cut of the column with idle holds in every mode, 2 uA standing loads on the conveyors,
       the peak taken over the whole walk
     - 51.3 uA at tt (an AP to P write of row 2), 71.6 uA at ff_hot
     - `signoff sim signoff/glacol.toml peak --corner tt` and the CI run of the first landing
   * - 2
     - Peak judged only inside read and test windows; 9 uA standing load and a dummy cell on BL and
       SL between word lines; conveyors parked at their idle point; test after a test added to the walk
     - 34.84 uA at tt and 35.81 uA at ss_cold, both in the fast-range P reference of the supply-short
       column during reads; tests stay under 25 uA in every column
     - `signoff sim signoff/glacol.toml peak --corner tt`, and `signoff run signoff/glacol.toml`
       (all five corners) on this revision

   * - 3
     - The read hold moved off the ladder: BL held at VSS between reads (the BL hold's source on VSS
       in place of VRD), and in a second run the two reference holds on VSS too, so every leg starts
       a read from 0 V and the short's current goes to ground
     - 24.08 uA at tt with the BL hold on VSS, so the row would be met; but read_fast then reads the AP
       cell as P and never moves Q from 0 (three of three reads wrong in both runs), because the
       clamp charges BL through SN at the start of every read and the latch strobes before SN recovers
     - `signoff sim signoff/glacol.toml peak --corner tt` and `signoff sim signoff/glacol.toml
       read_fast --corner tt` on a copy of the project with the change
   * - 3, rerun
     - The same change on revision aff5e7e, which releases the SN equalizer two delay cells after CLON
       (EQB). Hand runs of the decks that `signoff sim` wrote, with the BL hold's source moved from vrd
       to VSS in the extracted clamp and nothing else changed
     - peak 24.02 uA at tt and 23.57 uA at ss_cold, both in Test 2 of the ground-short column, and every
       read and test of the walk right. read_fast reads all three cells right, access 5.65 to 5.95 ns
       at tt and 6.66 to 6.94 ns at ss_cold
     - `signoff sim signoff/glacol.toml peak --corner C` and `read_fast --corner C` (tt, ss_cold),
       then `ngspice -b run.sp` on each with the edited cells.spice
   * - 4
     - Attempt 3 kept: the BL hold's source on VSS in analog/clamp.sp and in the drawn clamp (a Metal1
       strap to the VSS rail, same outline). The peak walk also reads row 9, a P cell, right after a
       read of row 5 in each range, so each short sits on an unselected cell during a read as well as
       on the selected one
     - peak 24.01 (tt), 23.57 (ss_cold), 23.70 (ff_hot), 23.90 (sf) and 24.02 uA (fs), every one in
       Test 2 of the ground-short column, which the change does not touch. Reads stay at or under
       22.7 uA (the P reference at ff_hot). Every read and test of the walk right at every corner
     - `signoff sim signoff/glacol.toml peak --corner C` at all five corners, extracted read core

The cause left after attempt 2 was the read hold. While WLEN is low in read, BL was held at vrd,
which is the ladder tap VR2 in the fast range. The ladder is fed by a current source, so VR2 sees
40 kOhm to VSS (36 to 44 kOhm over the res corners), and the 3.8 uA that a 200 kOhm supply short
pushes into BL through its junction lifted VR2 to about 0.36 V. The replica loop then took VG and
every clamp leg with it. Before attempt 4 the walk read 35.58 uA in the shorted cell at tt and
36.03 uA at ss_cold (`signoff sim`, extracted read core, revision aff5e7e), and a hand run of the new
walk on the same core read 34.8 uA in the row 9 cell of the supply-short column at tt, so a short on an
unselected row lifts the legs just as much. The low-power tap VR1 sees 20 kOhm and rose only to about
0.2 V, which left those legs near 17 uA. Only the fast range needed a fix, and one confined to the
fast range would have cost supply_lp nothing (26.48 uA at tt, against 30), since supply_fast is only
reported. The analysis after attempt 3, which charged a hold amplifier's bias to supply_lp's budget,
was wrong on that point.

Attempt 3 first failed because the clamp charged BL from 0 V at CLON out of SN alone. Since the
equalizer is released after CLON (Design failures, AP reads strobed on the wrong side at ff_hot), that
charge comes from VSN's diode side while SN is still tied to it. In an mc_read sample at ff_hot (sample
8) VSN dips from 0.83 to 0.67 V and SN to 0.61 V at the start of a fast read, against 0.76 and 0.68 V
with the hold on vrd, and both recover before the strobe. The strobe now sees SN higher against VSN
than before, which helps an AP read and costs a fast P read 37 to 39 mV at ss_cold and about 20 mV at
ff_hot (two samples at each, each run again by hand with the hold on vrd and the same draw). The worst
margin of mc_read at ss_cold is 105 mV in sample 8, whose P read gave 142 mV with the hold on vrd.
mc_read made no error at any corner, with margins of 105 to 179 mV at ss_cold, 151 to 224 mV at ff_hot
and 140 to 244 mV at tt, sf and fs (`signoff sim signoff/glacol.toml mc_read --corner C`, extracted
read core), and read_fast read every cell right at all five corners with access times of 5.38 to 6.94
ns. The low-power reads hardly moved: read_lp gives 24.47 to 28.35 ns at tt and ss_cold (28.37 ns at
ss_cold in the CI run on 8e301db), and the low-power splits of the two ss_cold samples run both ways
moved by at most 4 mV.

The supply and the clamp loop kept the figures of the CI run on 8e301db. At tt supply_lp is 26.48 uA
and supply_fast 62.41 uA, and the clamp loop keeps 89.4 and 90.0 degrees (88.3 and 88.6 at ss_cold).
column reads and tests every bit right at tt, and signoff/readcore.toml ends SIGNOFF PASS. mc_test made
no error at tt, ss_cold, ff_hot and fs (margins 20 to 39 mV), and VTN now swings at most 32 mV in any
of its runs, where the short columns used to carry the read hold's lift into the test. At sf one sample
stopped in the solver (Design failures, Solver stopped at a test strobe at sf).

Two other designs were estimated and not built, because the hold on VSS costs no current and no
device. One holds BL in the fast range by the cell clamp against a standing load of about 9 uA, above
the largest injection (5.4 uA at ff_hot), with the clamp's drain waiting on a PMOS diode near VSN. It
would keep BL near VRD between reads and so keep the P margin, for about 9 uA of fast-range idle
current and six devices in the drawn clamp. The other is a buffer that holds the fast-range hold
level and sinks at least 6 uA with about 1 uA of quiescent current.
