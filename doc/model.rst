Model of reads and self-test
============================

The model (the Python package model/, with numpy and scipy) gives the margin and the probability of
error of a read in each range, the output of Test 1 and Test 2 against the resistance of a short from
a cell's inner node, the probability that a short or a good cell is flagged, and the probability that a
good column is flagged. The test is the current-difference test of Champac, Gomez, Forero and Roy,
"Analysis of Bridge Defects in STT-MRAM Cells Under Process Variations and a Robust DFT Technique for
Their Detection" (sections 6 and 7), with the short model of its section 5.1.

The command bench ``model`` (``python3 -m model.bench``) runs seven block decks, benches/model_*.sp,
at the corner being judged and fits every parameter from them. One of the decks, model_column, is the
whole column on transistors in Test 1 and Test 2 with a 200 kOhm short from row 0's inner node to VDD.
The bench prints test1_error_pct, the difference between the model's Test 1 output and the column's in
percent of the column's, which the row model_agreement holds to 15 %. The bench runs its decks one after
the other and exits non-zero when a deck fails or a figure or table cannot be read.

Test output
-----------

We treat each conveyor as a regulator. conv_bl holds BL at the level V_BL(I_BL) and conv_sl holds SL at
V_SL(I_SL), both read from the DC sweeps of model_conveyors at the line's own current, and each copy
delivers its line's current at the drawn ratio of 1:1. conv_bl can only source and conv_sl can only
sink, so a copy stops at zero when a short reverses its line's current, as the bench's copies do.

The inner node of the cell with the short follows from Kirchhoff's current law::

    (V_BL - V_nx) / R_j + I_short(V_nx) = I_A(V_nx, V_SL)
    I_short = (VDD - V_nx) / R    short to supply
    I_short = -V_nx / R           short to ground

R_j is the junction's R_P or R_AP and I_A the access device's current, both from model_cell. The lines
carry I_BL = (V_BL - V_nx) / R_j and I_SL = I_A, and the tests give::

    I_T1 = I_SL' - I_BL' = max(I_SL, 0) - max(I_BL, 0)        I_T2 = -I_T1

A short on an unselected row sits behind an access device that is off (model_cell's curve with the word
line at VSS) while the selected row holds a good P cell. Its current reaches BL through its own
junction, so it flags every row of the column (design review L2). With the off device ignored, a supply
short there gives I_T1 = (VDD - V_BL) / (R + R_j). Each line current is found as the root of its own
balance, BL inside SL, because a strong supply short drives BL up along conv_bl's table and a plain
iteration did not settle (Design failures).

Decision and detection
----------------------

The latch flags Test k when I_Tk - ITH_k + e > 0, where e is normal with::

    sigma^2 = s_copyBL^2 + s_copySL^2 + s_ITHk^2 + (s_latch / R_t)^2 + (v_latch / R_t)^2 + (v_TN / R_t)^2

so a short is flagged with probability Phi((I_Tk - ITH_k) / sigma). The paper's section 7.1 counts flags
over Monte Carlo runs, and we integrate the same tail. A good cell has I_Tk = 0. Every term is a
mismatch from the kit's coefficients (NMOS 3.9 mV um and 0.5 % um, PMOS 2.2 mV um and 0.33 % um, and
4 nm of width and 2 nm of length a device) by Pelgrom's law at the operating point its bench gives.

.. list-table::
   :header-rows: 1

   * - Term
     - How it is computed
   * - Copies
     - Driver and copy, (gm/ID)^2 (sigma_Vt,driver^2 + sigma_Vt,copy^2) plus both current-factor errors,
       on the driver's whole current (cell and standing load), with gm/ID from the conveyor sweep at
       that current. The cascode amplifier's offset moves the copy's drain, which its gds/ID turns into
       current, and the two standing loads add their rppd mismatch.
   * - ITH
     - Test 1: xth1 against VBP's diode and the VBN copy that feeds it against VBN's diode. Test 2:
       xth2 against VBN's diode. gm/ID of each from the conveyor bench's operating points.
   * - Latch offset
     - sqrt(2) times one input device's threshold and current-factor error referred to its gate
       (8u x 0.2u in four fingers). gm/ID comes from one finger copied onto the held latch's terminals.
   * - Noise
     - The latch's and TN's noise voltage over the termination (Noise, below).

R_t is the termination's slope from model_testpath (19.3 kOhm at tt). A good column of 16 rows makes 32
decisions, and we bound the probability that any of them flags by 16 times the worse state's sum of
the two tests' probabilities. The bound holds however the decisions are correlated, and they are,
because all of them share the copies, ITH and the latch.

Read margin and read error
--------------------------

A read compares the cell current with I_ref, the output of refmirror, which model_read measures with SN
held at VSN. The margins are M_P = I_cell,P - I_ref and M_AP = I_ref - I_cell,AP, and a read is wrong
with probability Phi(-M / sigma). sigma adds these terms in quadrature:

.. list-table::
   :header-rows: 1

   * - Term
     - Current
   * - Cell junction, 4 %
     - I x 0.04 x (R_j / R_total) x gm / (gm + g_c), with R_total = V_BL / I. At a fixed BL the
       current moves by I R_j / R_total, and the clamp lets BL follow it.
   * - Cell clamp threshold
     - sigma_Vt x gm g_c / (gm + g_c), with sigma_Vt for the 10.8u x 0.5u clamp device
   * - Reference legs
     - the same two terms for each reference cell, halved, because I_ref = (I_P + I_AP) / 2
   * - refmirror
     - I_ref x sqrt(3/2) x sqrt((gm/ID)^2 sigma_Vt^2 + sigma_beta^2), one output unit against two
       input units (6u x 1u)
   * - Latch offset and noise
     - voltage x C_SN / T_s, because SN integrates the current difference on C_SN over the sense
       window T_s
   * - SN noise
     - .noise of the current into the held SN over the sense window (Noise, below)

gm of a clamp and g_c of its cell come from a second operating point of model_read in which a 200 kOhm
bench resistor draws about 1 uA from each leg's BL: g_c = dI / dV_BL and gm = -(dI + I_drawn) / dV_BL.
The same point moves VSN, which gives refmirror's gm/ID.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Gives
   * - model_cell
     - cell (junction and access device)
     - R_P, R_AP, the access device's current against its inner node at five SL levels, on and off
   * - model_conveyors
     - bias, conv_bl, conv_sl
     - V_BL and V_SL against the line current, driver and copy gm/ID and gds/ID, the copies'
       systematic error (reported only), ITH in each test and gm/ID of the ITH chain
   * - model_testpath
     - bias, conv_bl, conv_sl, tnref, latch
     - R_t, VTNR, the noise of TN - VTNR in Test 1
   * - model_read
     - bias, clamp, refmirror, wrdrv, refcells, a P and an AP cell
     - currents, BL levels and VSN of each read, the second operating point, C_SN, the SN noise
   * - model_timer
     - bias, ctrl
     - the sense window of each range, from EQB's fall to SAE's rise
   * - model_latch
     - latch
     - the input devices' gm/ID, the input-referred noise, the integration time
   * - model_column
     - the whole column
     - the transistors' Test 1 output at 200 kOhm, which the model never uses as a parameter

The latch takes its inputs at the VSN of a fast read and at VTNR, both from the decks before it. Every
deck runs with the signoff header and netlist of its corner, so the read core is the extracted one and
the other blocks are schematic.

The column deck holds TN at VTNR by a controlled source from the top level, whose current it reads.
VTNR equals VTNB at DC, so the termination carries nothing and the probe carries I_SL' - I_BL' - ITH1 in
Test 1 and I_SL' - I_BL' + ITH2 in Test 2. ITH1 and ITH2 come from different devices and differ by 9 to
20 %, so the deck adds each test's own ITH drain current rather than taking the half-sum of the two
tests. Both tests then give the same output to within 5 nA.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure
is an estimate from .noise at a DC operating point:

- SN: the current into SN held at VSN (cell, references, clamps and their OTA, refmirror), weighted by
  sinc^2(pi f T_s) for an integrate-and-dump over the sense window. 22 nA in the fast range at tt,
  against 0.70 uA of mismatch.
- Latch: the input-referred noise with its tail on and both outputs held at VSS, the start of its
  integration, weighted over its integration time (SAE at half supply to the first output at a third of
  the supply, 0.33 ns at tt). 0.49 mV in read and 1.39 mV in Test 1 at tt.
- TN: the voltage noise of TN - VTNR in Test 1 with both conveyors, ITH, tnref and the latch's input
  load, integrated from 1 kHz to 10 GHz as if the latch sampled it. 0.96 mV at tt, or 50 nA.

These leave out the noise that the clock folds in, the latch's regeneration and reset, kickback, flicker
below 1 kHz and the junction, whose bench model is noiseless. The latch's offset leaves out its
regeneration devices, whose share is divided by the gain of the integration phase.

Results
-------

From ``signoff sim signoff/glacol.toml model --corner C`` at each corner, run by ``make sweep`` on
revision b800771: the model's figures, and the column's Test 1 output on transistors (schematic blocks
with the extracted read core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - Test 1 at 200 kOhm, model (uA)
     - 4.956
     - 4.249
     - 5.640
     - 4.960
     - 4.952
   * - Test 1 at 200 kOhm, column (uA)
     - 4.963
     - 4.229
     - 5.663
     - 4.914
     - 4.974
   * - test1_error_pct
     - 0.13
     - 0.47
     - 0.41
     - 0.94
     - 0.44
   * - ITH in Test 1 / Test 2 (uA)
     - 2.12 / 1.83
     - 2.04 / 1.63
     - 2.19 / 1.99
     - 2.13 / 1.77
     - 2.12 / 1.90
   * - Fast read, margin over sigma, P / AP
     - 5.7 / 7.9
     - 5.8 / 8.1
     - 5.7 / 7.9
     - 5.7 / 7.9
     - 5.8 / 8.0
   * - Fast read error, P / AP
     - 4.7e-9 / 1.1e-15
     - 4.0e-9 / 3.0e-16
     - 5.1e-9 / 1.5e-15
     - 5.7e-9 / 1.3e-15
     - 4.2e-9 / 9.3e-16
   * - Low-power read, margin over sigma, P / AP
     - 5.4 / 7.2
     - 5.3 / 7.2
     - 5.5 / 7.3
     - 5.4 / 7.1
     - 5.5 / 7.2
   * - Low-power read error, P / AP
     - 2.8e-8 / 3.6e-13
     - 5.0e-8 / 4.3e-13
     - 2.4e-8 / 1.6e-13
     - 3.6e-8 / 5.3e-13
     - 2.1e-8 / 2.2e-13
   * - Good P cell flagged, Test 1 / Test 2
     - 6.2e-9 / 4.6e-7
     - 2.0e-7 / 2.5e-5
     - 2.5e-8 / 3.9e-7
     - 6.5e-9 / 1.1e-6
     - 6.2e-9 / 1.9e-7
   * - Good column flagged (bound)
     - 7.5e-6
     - 4.1e-4
     - 6.7e-6
     - 1.8e-5
     - 3.1e-6
   * - 200 kOhm supply short, margin (sigma)
     - 7.1
     - 5.1
     - 8.2
     - 7.1
     - 7.1
   * - 20 kOhm ground short, margin (sigma)
     - 25.6
     - 28.5
     - 19.3
     - 25.4
     - 25.6
   * - 50 kOhm ground short (stretch), margin (sigma)
     - 6.3
     - 7.6
     - 4.5
     - 6.4
     - 6.2

The cell's junction dominates every read (0.58 of 0.70 uA in the fast range at tt), and the P state,
whose cell current varies most, is the weaker one. In the tests the SL copy is the largest term
(0.29 uA at tt), then the latch's offset over the termination (3.2 mV, 0.17 uA). Test 2 flags good
cells most often because its ITH is the lower one, and at ss_cold it sets the good column's bound. The
copies' own systematic errors (-0.5 to -0.9 % at a good cell's current) nearly cancel in the difference,
which is why the model agrees with the column within 1 %.

After these runs the Test 2 copy of ITH (xth2 in conv_sl) was widened from 0.8 to 0.93 um. The model
bench then gives ITH = 2.122 / 2.135 uA at tt and 2.037 / 1.934 uA at ss_cold in Test 1 / Test 2, and
a good P cell flagged in Test 2 at ss_cold with a probability of 8.4e-7 instead of 2.5e-5
(``signoff sim signoff/glacol.toml model --corner C`` on the working tree after revision 26c0c7f). The
table above is from before the change. The detection sweep below was run again with it. In the CI
sign-off run on revision a8688e9 the model bench bounds the probability that a good column is
flagged at 1.2e-7 (tt), 1.5e-5 (ss_cold), 1.5e-7 (ff_hot), 2.3e-7 (sf) and 8.0e-8 (fs), and
test1_error_pct is 0.94 % at worst (sf).

Each run of the bench took 19 to 29 s of CPU time (the bench's cpu_s, its own and its decks'), and the
column deck alone 4 to 6.5 s of it (hand runs of the deck).

Detection sweep
---------------

``make sweep`` runs the model bench at every corner and then python3 -m model.sweep, which evaluates the
model from 1 kOhm to 10 MOhm for both kinds of short, on the selected row and on an unselected row in
either junction state, at tt and at the worst corner, and runs the column deck at six resistances of
each kind on the selected P cell. It writes doc/detection_sweep.csv and doc/detection_sweep.png. The
worst corner is the one with the least margin at the specification's two shorts. That is ss_cold (5.1
sigma at 200 kOhm to supply), because its 1.08 V supply and higher inner node give the short the least
current while ITH1 hardly moves. ff_hot is the weakest for ground shorts (4.5 sigma at 50 kOhm), because
its ITH2 is the highest and its latch offset the largest, but its 20 kOhm margin is still 19 sigma.

In the model at tt, a supply short is flagged with a probability of at least 0.999 up to 250 kOhm on
its own row (P cell) and 200 kOhm on another row, and a ground short up to 63 kOhm on its own row and
100 kOhm on another, whose junction pulls BL directly. At ss_cold the edges are 250 and 160 kOhm for a
supply short and 63 and 100 kOhm for a ground short. From 20 to 200 kOhm the column points agree
within 4.1 % at both corners (``make sweep`` on revision 4cee93e, with the Test 2 ITH at 0.93 um). Outside that span they drift, and the points that miss by more than 15 % stay in the CSV
with a note. At a 2 kOhm supply short at tt the model reads 305 uA against the column's 231 uA, because
the copies lose their ratio far beyond their design current (-11 % at 200 uA in the conveyor bench) and
SL leaves the bench's sweep. From 1 MOhm up the output is under 1 uA and the copies' systematic offset
of 14 to 36 nA takes over, so the relative error reaches 22 % at 1 MOhm and 680 % at 5 MOhm (a ground
short at tt), far below ITH either way.

Planted fault
-------------

tests/faults/conv_sl_sink_widened.patch widens conv_sl's sink to 28u and leaves its copy at 24u, so
the copy sinks 6/7 of the sink's current. The model keeps the drawn ratio of 1:1 and the column does
not, so model_agreement catches it. On a patched copy of the project, test1_error_pct was 950 % at tt
and 427 % at ss_cold (``signoff sim signoff/glacol.toml model``, column Test 1 output -0.58 and
-1.30 uA).
