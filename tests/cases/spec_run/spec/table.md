| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage | at least 1.17, at most 1.23 | 1.1966 | V | ss_cold iload=0.001 | 1.1966 | 1.1973 | met on the schematic |
| Quiescent current (stretch) | at most 15 | 27.788 | uA | tt iload=0.0001 | 27.788 | 27.788 | missed on the schematic (stretch) |
| Model output | at least 1.17, at most 1.23 | 1.2 | V | ss_cold cload=1e-10 | 1.2 | 1.2 | met on the schematic |
