| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at the worst code | at most 25 | 22.929 | uA | ff | 20.956 | 22.929 | met |
| fmax/fmin over every code | at least 1.2 | 1.3804 |  | ss | 1.3804 | 1.3946 | met |
| phase_monotonic | at least 0.95 | 0.975 |  | tt, mean of 40 samples | 0.975 | 0.975 | met |
| area | at most 12000 | 9849 | um2 | the bounding box of ilro | 9849 | 9849 | met |
| largest residual of the arcsine fit | at most 5 | 1.9829 | deg | ff | 0.55259 | 1.9829 | met (stretch) |
| differential phase span of two oscillators | at least 240 |  | deg |  |  |  | not measured (stretch) |
