| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 6: time from the start of the supply ramp until the output stays within 1% | at most 100 |  | us |  |  |  | not measured |
