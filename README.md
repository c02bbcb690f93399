# Glacol

Glacol is the read and self-test column of a microcontroller's embedded STT-MRAM on IHP SG13G2. Sixteen
1T-1MTJ cells share a bit line (BL) and a source line (SL). A read clamps BL at 0.2 V (fast range) or
0.1 V (low-power range) and a StrongARM latch compares the cell current with half the summed current of
a parallel (P) and an antiparallel (AP) reference cell. The self-test holds BL at 0.4 V and SL at 0.2 V
and compares the current entering the selected cell on BL with the current leaving it on SL, so a
resistive short from the cell's inner node to a supply rail shows up as a difference. The test follows
Champac, Gomez, Forero and Roy, "Analysis of Bridge Defects in STT-MRAM Cells Under Process Variations
and a Robust DFT Technique for Their Detection" (VLSI-SoC 2018), sections 6 and 7.

Every block is a hand-written sg13_lv subcircuit in analog/, one block a file. The junction is a bench
model (benches/mtj.sp): 10 kOhm P, 20 kOhm AP, 4 % sigma, switching after its current stays above
60 uA (5 % sigma) for 5 ns.

```
 A[3:0] WLEN OP[1:0] DIN RANGE STB                   IBIAS 5 uA
   |                                                    |
 +-v--------------------------+                +--------v-----------------------+
 | ctrl: decoder, WL drivers, |--WL[15:0]--+   | bias: mirrors, rppd ladder     |
 | mode logic, idle holds,    |--WLR----+  |   | VRD, VBLT, VSLT, VTN           |
 | sense timer                |         |  |   +--------------------------------+
 +--+------+------------------+         |  |
    | SAE  | holds, enables   refcells (P, AP)   16 cells: BL - MTJ - nx - NMOS - SL
    |      |                     BLRP   BLRA          BL                    SL
    |      |   clamp (OTA, replica, three common-gate NMOS) -> SN, VSN
    |      |   refmirror: (I_P + I_AP)/2 into SN
    |      |   conv_bl (BL at VBLT) --> TN <-- conv_sl (SL at VSLT), ITH 2 uA
    |      |   tnref: VTN buffer, TN 20 kOhm termination, latch reference VTNR
    |      |   wrdrv: half bridges on BL and SL
    +------+--> latch: PMOS-input StrongARM and SR latch --> Q
```

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply, 1.08 to 1.32 V |
| IBIAS | 5 uA bench bias, sourced from VDD |
| A[3:0] | row, set up 1 ns before WLEN rises |
| WLEN | strobe of every operation |
| OP[1:0] | 00 read, 01 write, 10 Test 1 (I_SL - I_BL), 11 Test 2 (I_BL - I_SL) |
| DIN | write data, 1 for AP (0 does not write P) |
| RANGE | 1 fast (0.2 V clamp), 0 low power (0.1 V) |
| STB | test strobe |
| Q | read data (1 = AP) or test flag (1 = defect) |

OP, DIN and RANGE change only while WLEN is low and at least 20 ns before it rises. In a test, STB
rises at least 40 ns after WLEN and Q is valid when WLEN falls. After power-up, WLEN first rises at
least 5 us after VDD and IBIAS reach their levels (the datasheet's timing table). The powerup bench
holds that wait after a 20 ns supply ramp at every corner in the CI run named below.

## Results

Every figure below comes from the sign-off run that CI made on a clean clone of revision 6d5b226
(`bash .ci/run`, which calls `signoff run` on signoff/glacol.toml and signoff/readcore.toml) over
the five corners (tt, ss_cold, ff_hot, sf, fs; ten fixed-seed samples a corner for the mismatch rows).
The column benches simulate clamp, refmirror and latch as extracted (capacitance) from the drawn
layout in that run, and every other block on its schematic. The worst corner is given with its
margin to the limit. Both configurations ended SIGNOFF PASS, and every planted fault was caught. The
run took 1014 s and 112.2 CPU minutes on 8 cores, so the 100-minute budget is not met as measured here
(Deck run times, [doc/cpu_time.rst](doc/cpu_time.rst), and signoff/pending, ci_budget). Every row
gave the same values at every corner as the CI run on 8d22070 and the one on f615a33 from before the
powerup bench got its fast ramp, and every row at every corner is in the datasheet's corner table.

| row | limit | worst figure | worst corner | margin | status |
|---|---|---|---|---|---|
| access_fast | 10 ns | 7.02 ns | ss_cold | 2.98 ns | met |
| access_lp | 40 ns | 28.48 ns | ss_cold | 11.52 ns | met |
| supply_lp | 30 uA at tt | 26.51 uA | tt | 3.49 uA | met |
| peak_current | 30 uA | 24.02 uA | fs | 5.98 uA | met |
| write_p2ap | 20 ns | 6.26 ns | ss_cold | 13.74 ns | met |
| mc_read | 0 errors | 0 | every corner | worst SN split 105 mV (ss_cold) | met |
| mc_test | 0 errors | 0 | every corner | worst TN split 25.5 mV (sf) | met |
| function_typ | 0 wrong bits | 0, sequencer in the run | tt | | met |
| function | 0 wrong bits | 0, sequencer in the run | every corner | | met |
| pm_clamp_fast | 60 deg | 88.3 deg | ss_cold | 28.3 deg | met |
| pm_clamp_lp | 60 deg | 88.6 deg | ss_cold | 28.6 deg | met |
| pm_conveyor_bl | 60 deg | 103.8 deg | ff_hot | 43.8 deg | met |
| pm_conveyor_sl | 60 deg | 78.1 deg | ss_cold | 18.1 deg | met |
| startup | 0 wrong results | 0 (2 us ramp, and 20 ns ramp with the 5 us wait) | every corner | | met |
| model_agreement | 15 % | 0.94 % (model against the column on transistors) | sf | 14.06 % | met |
| seq_bench | 0 failed checks | 0 (RTL in Icarus) | | | met |
| seq_reset | 0 unknown outputs | 0 (RTL in Icarus) | | | met |
| seq_route | 0 violations | 0 (routed block) | | | met |
| seq_setup_slow | 0 ns | 3.013 ns | slow Liberty, 5 % derate | 3.013 ns | met |
| seq_hold_slow | 0 ns | 0.349 ns | slow Liberty, 5 % derate | 0.349 ns | met |
| seq_setup_fast | 0 ns | 4.178 ns | fast Liberty, 5 % derate | 4.178 ns | met |
| seq_hold_fast | 0 ns | 0.164 ns | fast Liberty, 5 % derate | 0.164 ns | met |
| peak_reads (own row) | 0 wrong answers | 0 | every corner | | met |
| supply_fast (reported) | none | 62.4 uA | tt | | reported |
| gnd_short_50k (stretch) | 0 misses | 0 | every corner | | met |
| read_0v9 (stretch) | 40 ns | 28.93 ns | ss_cold | 11.07 ns | met |

The drawn read core (signoff/readcore.toml, corners tt, ss_cold and ff_hot): DRC clean and LVS
matched for clamp (2390.6 um2), refmirror (313.7 um2) and latch (325.4 um2, 84.2 fF of extracted
wiring after its read pair got its own select).

| row | limit | worst figure | worst corner | margin | status |
|---|---|---|---|---|---|
| core_access_fast | 10 ns | 6.01 ns | ss_cold | 3.99 ns | met |
| core_pm_fast | 60 deg | 88.3 deg | ss_cold | 28.3 deg | met |
| core_pm_lp | 60 deg | 88.6 deg | ss_cold | 28.6 deg | met |
| latch_decisions (own row) | 0 errors | 0 | every corner | | met |

All four planted faults are caught: conv_bl_compensation_off by pm_conveyor_bl,
conv_sl_sink_widened (the SL sink drawn wider than its copy) by model_agreement,
seq_fail_bit_swapped (a fail-map bit written at the wrong index in the sequencer) by seq_bench, and
latch_test_pair_swapped (a layout slip) by LVS of the latch. The block benches at the crossings that
no corner covers are in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, schematic).

peak_current is met since the BL hold waits at VSS between reads: a supply short used to return its
current to the fast-range ladder tap through the hold and lift every clamp leg to about 36 uA. The
attempts are in Attempts at missed limits ([doc/attempts.rst](doc/attempts.rst)) and the findings in
the design review ([doc/design_review.rst](doc/design_review.rst)). The Test 2 threshold copy was
widened after the model showed it 9 to 20 % below Test 1's, which raised the worst TN split of
mc_test from 19.7 to 25.5 mV. signoff/pending holds only the CI's CPU time (ci_budget).

## Self-test sequencer

rtl/glacol_seq.sv is the SystemVerilog sequencer that runs the self-test. On a rising edge of start it
walks the sixteen rows through Test 1 and then Test 2 on a 10 ns clock, seven clocks a test (OP set
30 ns before WLEN, the address 10 ns before it, STB 40 ns after it, Q captured as WLEN falls), and
returns a 32-bit fail map (bit ROW for Test 1, bit 16 + ROW for Test 2) with done after 228 clocks.
Its self-checking testbench (tb/glacol_seq_tb.sv) runs it against a behavioural column with shorts
planted by column and kind and checks every pin rule on every edge, and tb/glacol_seq_reset.sv counts
unknown outputs after reset in Icarus (`make seq`, command bench `sequencer`). flow/run.sh takes it
through the kit's stock OpenROAD flow to a routed block and times it at the slow and the fast corner
with a 5 % derate (`make flow`, command bench `flow`). In column_full and column the sequencer runs in
ngspice under d_cosim with Icarus (benches/seq_cosim.sv, benches/drive_seq.inc): its outputs reach the
column's pins through kit gates, the column's Q comes back through a bridge, and measure.py checks the
fail map it returns against the short that the column carries. Each of those benches runs its clean
column and its two shorted ones as three ngspice runs side by side (benches/columns.py): the clean
column is written, read in both ranges and tested, and each shorted one starts in the written states
and is only tested, since its reads are not judged. The reads and writes of those walks still come
from pulse sources. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The junction model's own deck (benches/mtj_check.sp) runs in the unit tests: at 70 uA the state is
half-way to AP 5.7 ns after the current steps, from a plain ngspice run of the model alone.

## Running it

The project needs the sign-off command `signoff`, ngspice with its Icarus co-simulation library
(ivlng), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (with
its Python module) and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run` judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Main job, the sixteen-row walk at the typical corner with its results:

    make column

Tests, the unit tests and `signoff run` on each configuration in signoff/, then the open list:

    make test

CI runs `bash .ci/run`, which checks for the tools, calls `make test` and prints its wall time and
CPU minutes. `make layout` writes the read core's GDS under build/layout (never committed, and made
by `make test` before the sign-off), `make plots` redraws the layout pictures in doc/, and
`make crossings` runs the block benches at the crossings outside CI. `make setup` installs the
Python packages (pytest, numpy, scipy, matplotlib) with pip, and `make sweep` redraws the detection
sweep (outside CI, output committed). `make seq` runs the sequencer's testbench and reset test,
`make flow` its OpenROAD flow (under build/flow), `make datasheet` the runs and plots of the datasheet,
and `make datasheet_table RUN="..."` its corner table from a whole sign-off run.

## Files

| folder | contents |
|---|---|
| analog/ | one block a file, and the top `glacol` |
| benches/ | the decks, the junction model, the input walks (stimulus.py, generated stim/), measure.py, the column runner (columns.py), the model's block decks and the sequencer's co-simulation wrapper |
| rtl/ | the self-test sequencer |
| tb/ | the sequencer's testbench, behavioural column and reset test |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| model/ | the Python model, its command bench and the detection sweep |
| layout/ | readcore.py, which draws clamp, refmirror and latch from the kit's PCells, and plot.py |
| signoff/ | glacol.toml, readcore.toml, the copies of the locked limits (the column and the read core), and pending |
| tests/ | unit tests, tests/cases for inputs written here, tests/faults for the planted bugs |
| doc/ | the datasheet and its plots, the design review table, design failure notes, attempts at missed limits, deck run times, the crossings, the model, the detection sweep and the layout pictures |
