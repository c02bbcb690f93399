Attempts at missed limits
=========================

Each attempt at a row that is still missed is recorded here with what was tried, the figure it
reached and the run that made it. All figures come from the schematic.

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

The cause left after attempt 2 is the read hold. While WLEN is low in read, BL is held at VRD from the
ladder, and the 3.8 uA that a 200 kOhm supply short pushes into BL flows into the VRD tap and lifts the
whole ladder by 0.16 V, so VRD and VG rise with it (hand run of the peak walk at tt: VRD 0.364 V and
VG 0.794 V in the short column against 0.2 V and 0.564 V in the clean one). Attempt 3 shows that a hold that sinks the short's current by itself
(VSS) meets the row but breaks every read, so the hold must stay at the read level. What remains is a
hold source at VRD that sinks about 5 uA without moving the taps, which needs an amplifier of its own
in every column. Its bias current would come out of the 3.7 uA left under the 30 uA supply_lp limit
(26.3 uA at tt), so the row stays open after three attempts.
