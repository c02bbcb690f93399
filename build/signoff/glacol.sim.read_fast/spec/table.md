| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-range access (0.2 V clamp), word-line enable to latched data, each state (extracted core) | at most 10 |  | ns |  |  |  | not measured |
