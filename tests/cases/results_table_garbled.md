| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model cutoff against the transistors, worst of codes 0, 8 and 15 | at most 3 | 2.246 | % |
