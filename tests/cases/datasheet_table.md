| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| greatest \|I4/(I1*I2/I3) - 1\| over the grid | at most 5 | 1.82 | % | slow_cold temp -40 | 0.2 | 1.82 | met |
| -3 dB frequency of I4 | at least 5 | 6.47 | MHz | fast_hot_high | 6.47 | 7.5 | met |
| as bandwidth, at I1 = I2 = 1 uA | at least 5 | 0.999 | MHz | fast_hot_high | 0.999 | 1.5 | missed (stretch) |
| trimmed error of each sample | at most 4 | 2.93 | % | typical | -2.1 | 2.5 | met |
