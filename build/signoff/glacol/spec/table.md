| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-range access (0.2 V clamp), word-line enable to latched data, each state (extracted core) | at most 10 |  | ns |  |  |  | not measured |
| Low-power-range access (0.1 V clamp), word-line enable to latched data, each state | at most 40 |  | ns |  |  |  | not measured |
| Supply current reading at 1 MHz in the low-power range, bias current included | at most 30 |  | uA |  |  |  | not measured |
| Supply current reading at 1 MHz in the fast range, bias current included (reported) | no limit |  | uA |  |  |  | not measured (stretch) |
| Fixed-seed mismatch of column and junctions: wrong reads of either state in either range (extracted core) | at most 0 |  | reads |  |  |  | not measured |
| Peak junction current in any read or test, any junction | at most 30 |  | uA |  |  |  | not measured |
| Parallel-to-antiparallel write: junction switched within a 20 ns pulse (time from word-line enable) | at most 20 |  | ns |  |  |  | not measured |
| Fixed-seed mismatch: good cells flagged, or a 200 kOhm supply short (Test 1) or 20 kOhm ground short (Test 2) missed | at most 0 |  | tests |  |  |  | not measured |
| Stretch: a 50 kOhm ground short missed by Test 2, fixed-seed mismatch | at most 0 |  | tests |  |  |  | not measured (stretch) |
| Stretch: low-power-range read at a 0.9 V supply, each state | at most 40 |  | ns |  |  |  | not measured (stretch) |
| Whole column, 16 rows: pattern written and read in both ranges, both tests' fail map, wrong bits | at most 0 |  | bits |  |  |  | not measured |
| Whole column, short run: pattern written and read in both ranges, both tests, wrong bits | at most 0 |  | bits |  |  |  | not measured |
| Clamp OTA loop phase margin, fast range, at the read operating point | at least 60 |  | deg |  |  |  | not measured |
| Clamp OTA loop phase margin, low-power range, at the read operating point | at least 60 |  | deg |  |  |  | not measured |
| Bit-line-end conveyor's regulation loop phase margin, in test | at least 60 |  | deg |  |  |  | not measured |
| Source-line-end conveyor's regulation loop phase margin, in test | at least 60 |  | deg |  |  |  | not measured |
| From a supply ramp with the bench bias: wrong results of the first read in each range and the first test of each kind | at most 0 |  | results |  |  |  | not measured |
| Model against transistors: Test 1 output current at a 200 kOhm supply short, same corner | at most 15 |  | pct |  |  |  | not measured |
| Sequencer: self-checking bench around the column model, failed checks | at most 0 |  | checks |  |  |  | not measured |
| Sequencer: outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 |  | violations |  |  |  | not measured |
| Sequencer setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
