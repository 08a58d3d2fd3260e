| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model cutoff against the transistors, worst of codes 0, 8 and 15 | at most 3 | 2.246 | % | fs_cold | 0.942 | 2.246 | met on the schematic |
| Input pair VGS at the 0.6 V common mode, code 8, fs_cold | at most 0.4 | 0.506 | V | fs_cold | 0.506 | 0.506 | missed on the schematic |
