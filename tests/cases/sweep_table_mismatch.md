| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1: lowest output, 0 to 10 mA, before trim | at least 990 | 993.31 | mV | tt sample 117 | 993.31 | 1006.9 | met |
| 1: highest output, 0 to 10 mA, before trim | at most 1010 | 1011.2 | mV | tt sample 42 | 993.35 | 1011.2 | missed |
| input minus pass gate at 1.62 V and 10 mA | at least 100 | 694.31 | mV | tt vdd=1.62 | 694.31 | 694.31 | met |
