| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 3: phase margin of the regulation loop | at least 45 | 43.812 | deg | ss_cold_1v98 iload=0.0001 cload=1e-10 | 43.812 | 43.812 | missed |
| first unity-gain crossing of the loop, every load and capacitance of row 3 (DR5) | at least 150000 | 1.6234e+05 | Hz | ss_cold_1v98 iload=0.0001 cload=1e-10 | 1.6234e+05 | 1.6234e+05 | met |
| 7: comparator trip point before calibration, no mismatch, reported beside it | no limit | 958.2 | mV | ss_cold_1v98 | 958.2 | 958.2 | measured (stretch) |
| 2 (stretch): undershoot within 100 mV | at most 100 | 112.5 | mV | ss_cold_1v98 | 112.5 | 112.5 | missed (stretch) |
