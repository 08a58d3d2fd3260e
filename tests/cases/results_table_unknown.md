| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| A row that no configuration holds | at most 3 | 2.246 | % | tt | 2.246 | 2.246 | met |
