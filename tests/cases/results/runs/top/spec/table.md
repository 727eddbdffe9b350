| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopped gain | at least 35.5, at most 40.5 | 39.35 | dB | ff_hot | 37.51 | 39.35 | met on the schematic |
| Input noise at 10 Hz | at most 60 | 248.5 | nV/rtHz | ss_cold | 231.3 | 248.5 | missed on the schematic |
| Input offset, mismatch | at most 25 | 9.34 | uV | tt sample 4 | 1.74 | 9.34 | met on the schematic |
| Offset shift, mismatch | at most 30 | 0.68 | uV | tt sample 1 | 0.4 | 0.68 | met on the schematic |
| Input offset, mean and 3 sigma | at least -25, at most 25 | 12.5 | uV | tt, 3sigma of 4 samples | -3.1 | 12.5 | met on the schematic |
| Lock error at 0 and 50 C | at most 2 | 0.6 | % | ff_hot temp=0 | 0.1 | 0.6 | met on the schematic |
| Logic bench errors | at most 0 | 0 |  | tt | 0 | 0 | met |
| A figure the bench never printed | at most 1 |  |  |  |  |  | not measured |
| Input offset, no mismatch (stretch) | at most 5 | 3.27 | uV | tt | 3.27 | 3.27 | met on the schematic (stretch) |
| Shift with ripple on VDD (stretch) | at most 5 | 7.2 | uV | tt | 7.2 | 7.2 | missed on the schematic (stretch) |
| Supply power | at most 40 | 36.44 | uW | tt | 36.44 | 36.44 | met on the schematic |
