Glacol datasheet
================

Glacol is the read and self-test column of a microcontroller's embedded STT-MRAM on IHP SG13G2, built
from sg13_lv devices. Sixteen 1T-1MTJ cells share a bit line (BL) and a source line (SL). A read clamps
BL at 0.2 V (fast range) or 0.1 V (low-power range), and a StrongARM latch compares the cell current
with half the summed current of a parallel (P) and an antiparallel (AP) reference cell. A write drives
BL and SL from two half bridges. The self-test holds BL at 0.4 V and SL at 0.2 V and compares, in two
current conveyors, the current entering the selected cell on BL with the current leaving it on SL, so
a resistive short from the cell's inner node to a supply rail shows up as a difference against a
2 uA threshold. The test follows Champac, Gomez, Forero and Roy, "Analysis of Bridge Defects in
STT-MRAM Cells Under Process Variations and a Robust DFT Technique for Their Detection", sections 6
and 7.

The junction is a bench model (10 kOhm P, 20 kOhm AP, 4 % sigma, switching after its current stays
above 60 uA for 5 ns), so every figure here holds for that model and not for a particular junction.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IBIAS
     - input
     - 5 uA bias current sourced from VDD into the column
   * - A[3:0]
     - input
     - row address
   * - WLEN
     - input
     - strobe of every operation, whose rise opens the word line of row A
   * - OP[1:0]
     - input
     - 00 read, 01 write, 10 Test 1 (I_SL - I_BL, shorts to supply), 11 Test 2 (I_BL - I_SL, shorts
       to ground)
   * - DIN
     - input
     - write data, 1 writes AP (current from BL to SL). 0 drives the reverse current, which cannot
       return an AP junction to P (see Operation).
   * - RANGE
     - input
     - 1 fast range (0.2 V clamp), 0 low-power range (0.1 V clamp)
   * - STB
     - input
     - test strobe, which fires the latch in Test 1 and Test 2
   * - Q
     - output
     - read data (1 = AP) or test flag (1 = defect), valid from the decision until WLEN next rises

Operation
---------

Every operation is one WLEN pulse. The address must be set up before WLEN rises and held while it is
high. OP, DIN and RANGE may change only while WLEN is low, and at least 20 ns before it rises, because
the column sets up the idle state of the new mode in that time (BL, the references and SN held at
the read levels, or BL and SL at the test levels, or both lines at VSS for a write). Between
operations WLEN stays low for at least 10 ns. After power-up, the first WLEN rise must wait until
VDD and IBIAS have been valid for the time given in the table below, because an earlier access fails
at ss_cold.

In a read, SAE comes from the column's own sense timer about 5 ns (fast) or 25 ns (low power) after
WLEN, and Q changes when the latch decides. In a test, STB fires the latch instead and Q is valid
when WLEN falls. In the fast range the reference cells stay on while OP is 00. In the low-power range
they conduct only while WLEN is high, which keeps their 13 uA out of the idle current.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
     - Note
   * - A set-up to WLEN rise
     - 1
     -
     - ns
     - A held while WLEN is high
   * - OP, DIN, RANGE change to WLEN rise
     - 20
     -
     - ns
     - change only while WLEN is low
   * - WLEN low between operations
     - 10
     -
     - ns
     -
   * - VDD and IBIAS valid to the first WLEN rise
     - 5
     -
     - us
     - after a 20 ns supply ramp, every corner (powerup, CI sign-off run on revision 6d5b226)
   * - Access, fast range, WLEN rise to Q
     -
     - 10
     - ns
     - either state, every corner
   * - Access, low-power range, WLEN rise to Q
     -
     - 40
     - ns
     - either state, every corner
   * - WLEN high, write
     - 20
     -
     - ns
     - P to AP switches within the pulse
   * - STB after WLEN rise, test
     - 40
     -
     - ns
     - Q valid when WLEN falls
   * - Peak junction current, any read or test
     -
     - 30
     - uA
     -

The maxima are the specification's limits, and the figures at each corner are in the corner table
below. The benches hold WLEN high for 12 ns in a fast read, 42 ns in a low-power read, 20 ns in a
write and 45 ns in a test from a pulse source, or 50 ns in a test from the sequencer (column and
column_full), and those are the widths that the figures cover.

The wake-up minimum leaves a margin over the powerup bench, in which every read and test after a
20 ns supply ramp was right at every corner with the first WLEN rise 1.25 us after the ramp, the
shortest wait tried in steps of 0.25 us (``signoff sim signoff/glacol.toml powerup`` at the five
corners on revision cb46db4 with WAKE_NS in benches/stimulus.py set to 1000 and 1250 ns). The time is
set by the filter on the gate of the bias ladder's feed. A fast supply step lifts that gate with VDD
and turns the feed off, and the ladder taps settle as the gate relaxes, within 2 % of their levels
4.4 us after the ramp at ss_cold (a hand run of the bench's fast-ramp column with its pins idle,
schematic).

The write can only go from P to AP. A P to AP write drives 100 to 125 uA through the junction, while
the reverse direction reaches only 20.5 uA at ss_cold, 28.5 uA at tt and 36.6 uA at ff_hot against
the 60 uA that switching needs, because the access device is degenerated by the junction (``signoff
sim signoff/glacol.toml write --corner tt,ss_cold,ff_hot`` on revision e7aec28, schematic write path).
Patterns are therefore written P to AP from an all-P start.

A short at a cell's inner node flags every row of its column in its test, because the short drives
current through the unselected cell's junction onto BL. The fail map points to the column, and a
good cell can only be judged in a column without a short.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 25
     - 85
     - C
   * - Bias current IBIAS, sourced from VDD
     -
     - 5
     -
     - uA
   * - Load on Q
     -
     - one sg13g2_buf_1
     -
     -

The benches drive every input through a kit gate (an sg13g2 inverter or NAND cell at transistor level), so
the column has been checked only with kit-cell edges and drive on its pins. The offsets of the clamp,
the conveyors and the latch are untrimmed.

Reading at 1 MHz at tt, the column draws 26.5 uA in the low-power range (limit 30 uA) and 62.4 uA in
the fast range, bias current included (CI sign-off run on revision 6d5b226, schematic column with the
extracted read core).

Self-test sequencer
-------------------

The sequencer, module ``glacol_seq``, walks the rows through Test 1 and then Test 2
on one start and returns a 32-bit fail map. It runs from a 10 ns clock and gives each test seven
clocks. Its outputs connect directly to the column's pins of the same names. DIN and RANGE are not
driven by the sequencer and must stay constant during the walk.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 ns clock
   * - rst
     - input
     - synchronous reset, active high, held for two clocks from power-up: WLEN, STB, the fail map and
       done clear at once, and OP and A go to 00 and 0 once WLEN is low
   * - start
     - input
     - a rising edge, seen at a clock edge while the sequencer is idle, starts a walk
   * - q
     - input
     - the column's Q
   * - addr[3:0]
     - output
     - to A[3:0]
   * - wlen
     - output
     - to WLEN
   * - op[1:0]
     - output
     - to OP[1:0]: 10 in Test 1, 11 in Test 2, 00 when idle
   * - stb
     - output
     - to STB
   * - fail[31:0]
     - output
     - bit ROW holds Test 1 of row ROW and bit 16 + ROW its Test 2, 1 for a flag
   * - done
     - output
     - set when the walk has finished, cleared by the next start

The parameters FIRST_ROW (0) and ROWS (16) set the rows that are walked. Counting clock edges from
the one that takes start, the walk runs as follows:

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 0
     - OP set to Test 1, A to the first row, fail map and done cleared
   * - 3
     - WLEN rises on the first row, 30 ns after OP changed
   * - 7
     - STB rises, 40 ns after WLEN
   * - 8
     - WLEN and STB fall, and Q is taken into the fail map at the same edge
   * - 9
     - A moves to the next row, one clock before WLEN rises again
   * - 10
     - WLEN rises on the next row, so a test takes seven clocks (70 ns)
   * - 114
     - OP set to Test 2 and A back to the first row, one clock after the last Test 1 ended
   * - 117
     - WLEN rises for the first Test 2, 30 ns after OP changed
   * - 228
     - done set, OP back to 00 and A to 0, 2.28 us after start

Each test holds WLEN high for five clocks (50 ns) and low for two (20 ns), and four between the two
tests. A start held high gives one walk, and done and the map hold until start is raised again. Q is
sampled at a known time, four clocks after STB, so it needs no synchroniser.

The self-checking testbench (tb/glacol_seq_tb.sv, `make seq`) runs five sequencers against a
behavioural column with shorts planted by column and kind, checks every map, the walk's length, a
second start, a held start and a reset in Test 2, and counts every breach of the pin rules above on
every edge. The reset test in Icarus counts unknown output bits after reset. In column_full and
column the sequencer drives the column's pins in ngspice under d_cosim, one run a column, as
described in the README, and its fail map is checked against the short that the column carries. The flow figures (routed
violations, and setup and hold slack at the slow and the fast corner with a 5 % derate) are in the
corner table.

The threshold is nearly the same in both tests. The model bench gives ITH = 2.122 and 2.135 uA in
Test 1 and Test 2 at tt and 2.037 and 1.934 uA at ss_cold, where Test 2 is the one that flags a good
cell most often ("Model of reads and self-test", Results).

Characteristics
---------------

Access time
~~~~~~~~~~~

.. figure:: datasheet_read_fast.png

   Fast-range access time at tt against supply and temperature, the AP read and the slower of the two
   P reads. ``make datasheet`` on revision 1f945c2 (bench read_fast, schematic column with the
   extracted read core).

.. figure:: datasheet_read_lp.png

   Low-power-range access time at tt against supply and temperature, as above (bench read_lp,
   schematic column with the extracted read core).

Each read bench reads a P cell after 1 us of idle, then an AP cell, then a P cell, and we plot the AP
read and the slower P read at each point. In the fast range the plotted reads take 5.63 to 6.33 ns
(6.05 ns at 1.2 V and 25 C), and the AP read is the slower one at every point. In the low-power range
they take 23.4 to 28.5 ns (26.6 ns at 1.2 V and 25 C), and the slower state changes with the point.
Both ranges get slower with a higher supply, because the sense timer ramps a capacitor down from VDD to
an inverter's trip point at a fixed current and so gives a longer sense window. The worst points are
6.33 ns at 1.32 V and -40 C and 28.5 ns at 1.32 V and 85 C. These runs are at the typical process only. The process corners
(ss_cold and ff_hot pair process with temperature and supply) are in the corner table.

Detection of shorts
~~~~~~~~~~~~~~~~~~~

.. figure:: detection_sweep.png

   Probability of a flag and test output against the resistance of a short from a cell's inner node,
   at tt and at the worst corner (ss_cold). Curves from the model fitted to its block benches, circles
   from the column deck (schematic column with the extracted read core). ``make sweep`` on revision
   4cee93e.

The detection edge is the largest short that the model flags with a probability of at least 0.999.

.. list-table::
   :header-rows: 1

   * - Short
     - tt, own row
     - tt, another row
     - ss_cold, own row
     - ss_cold, another row
   * - to supply (Test 1)
     - 250 kOhm
     - 200 kOhm
     - 250 kOhm
     - 160 kOhm
   * - to ground (Test 2)
     - 63 kOhm
     - 100 kOhm
     - 63 kOhm
     - 100 kOhm

The own-row figures are for a P cell, the weaker state, and the sweep's steps are a tenth of a decade
apart. The specification's shorts (200 kOhm to supply, 20 kOhm to ground) sit inside the flagged range
at both corners. The column's output agrees with the model within 4.1 % from 20 to 200 kOhm.

A good column makes 32 decisions in a walk. The model bench gives a bound on the probability that a
column with no short is flagged in any of them, from the mismatch of the copies, ITH, the latch and
the termination, and an estimate of their noise from .noise:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - Good column flagged
     - 1.2e-7
     - 1.5e-5
     - 1.5e-7
     - 2.3e-7
     - 8.0e-8

These come from the model bench of the CI sign-off run named in the corner table. ss_cold is the
worst, through Test 2, whose ITH copy runs 5 % below Test 1's there.

Clamp loop
~~~~~~~~~~

.. figure:: datasheet_clamp_loop.png

   Loop gain of the clamp OTA at the read operating point, tt, both ranges, with the unity-gain point
   and the phase margin marked. ``make datasheet`` on revision 1f945c2 (bench clamp_loop, extracted
   clamp).

The loop has about 34 dB of gain at low frequency and crosses unity near 1.26 MHz in the fast range
and 1.11 MHz in the low-power range, with 89.4 deg and 90.0 deg of phase margin against the 60 deg that
the specification asks for.

Drawn read core
---------------

The clamp, refmirror and latch are drawn from the kit's PCells and extracted (capacitance only) into
every column bench. The others are simulated on their schematics with estimated wire loads. In the
CI sign-off run on revision 6d5b226 all three were DRC clean and matched by LVS.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - clamp
     - 2390.6
   * - refmirror
     - 313.7
   * - latch
     - 325.4

.. figure:: layout_clamp.png
   :width: 50%

   Clamp, from the GDS that layout/readcore.py draws (``make plots``).

.. figure:: layout_refmirror.png
   :width: 50%

   Reference mirror.

.. figure:: layout_latch.png
   :width: 50%

   Latch.

Corner table
------------

Every row of the specification and the project's own rows, at each corner they name, from the CI
sign-off run named in the table's first line. Mismatch rows pool their ten fixed-seed samples of a
corner, so their typical figure is the median. The Source column says what was simulated: the column
benches run every block on its schematic with estimated wire loads, except clamp, refmirror and latch,
which are extracted (capacitance only) from the drawn read core in the same run. signoff's own report
calls those runs "schematic". The sequencer's and the flow's rows run once, with no corner, and are
listed under tt, although the slack rows are the flow's own slow and fast Liberty corners with a 5 %
derate. The drawn core's own rows are in signoff/readcore.toml and the README.

.. include:: datasheet_table.rst
