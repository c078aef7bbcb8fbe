| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 5: quiescent current at no load, bleed included | at most 60 | 55.796 | uA | tt | 55.796 | 55.796 | met |
| 1: highest output, 0 to 10 mA, before trim | at most 1010 | n/a | mV | tt |
