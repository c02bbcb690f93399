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
| DIN | write data, 1 for AP |
| RANGE | 1 fast (0.2 V clamp), 0 low power (0.1 V) |
| STB | test strobe |
| Q | read data (1 = AP) or test flag (1 = defect) |

OP, DIN and RANGE change only while WLEN is low and at least 20 ns before it rises.

## Results

No row of the specification is met yet. The column does not simulate as a whole, because both current
conveyors are not in analog/ yet, so every transistor row stands open in
signoff/pending with its reason. No figure below comes from a run yet.

| row | limit | figure | source |
|---|---|---|---|
| access_fast | 10 ns | not measured | |
| access_lp | 40 ns | not measured | |
| supply_lp | 30 uA at tt | not measured | |
| peak_current | 30 uA | not measured | |
| write_p2ap | 20 ns | not measured | |
| mc_read, mc_test | 0 errors | not measured | |
| function_typ, function | 0 wrong bits | not measured | |

The junction model's own deck (benches/mtj_check.sp) does run, in the unit tests: at 70 uA the state
is half-way to AP 5.7 ns after the current steps, from a plain ngspice run of the model alone.

## Running it

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run` judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Main job, the sixteen-row walk at the typical corner with its results:

    make column

Tests, the unit tests and `signoff run` on each configuration in signoff/, then the open list:

    make test

CI runs `bash .ci/run`, which checks for the tools and calls `make test`.

## Files

| folder | contents |
|---|---|
| analog/ | one block a file, and the top `glacol` |
| benches/ | the decks, the junction model, the input walks (stimulus.py, generated stim/) and measure.py |
| signoff/ | glacol.toml, the copy of the locked limits, and pending |
| tests/ | unit tests, tests/cases for inputs written here |
| doc/ | the design review table and design notes |
