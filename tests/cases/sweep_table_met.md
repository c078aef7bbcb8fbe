| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input minus pass gate at 1.62 V and 10 mA | at least 100 | 694.31 | mV | ff_hot_1v62 vdd=1.62 | 694.31 | 694.31 | met on the schematic |
| 1: lowest output, 0 to 10 mA, before trim, no mismatch | at least 990 | 999.72 | mV | ff_hot_1v62 | 999.72 | 999.72 | met |
| 1: largest boost current, 0 to 10 mA, before trim, no mismatch | at most 1 | 6.4152e-06 | uA | ff_hot_1v62 | 6.4152e-06 | 6.4152e-06 | met |
