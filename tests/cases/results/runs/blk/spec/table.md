| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| On-resistance of one path | at most 2 | 1.9582 | kOhm | ss_cold | 0.96356 | 1.9582 | met |
