| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Parallel-to-antiparallel write: junction switched within a 20 ns pulse (time from word-line enable) | at most 20 | 5.9893 | ns | tt | 5.9893 | 5.9893 | met on the schematic |
