| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 | 12.9 | dB | slow_cold temp=70 vdd=2.35 | 12.9 | 14.9 | met |
| collector-base voltage, \|delta\| of the mirror | at least 0.15, at most 0.45 | 0.5 | V | fast_hot | 0.2 | 0.5 | missed |
| model less transistors | at least -1, at most 1 |  |  |  |  |  | not measured |
| nf_stretch | at most 3 | 3.2 | dB | tt | 3.2 | 3.2 | missed (stretch) |
| input HBT collector current | at most 3.74 | 3.5 | mA | tt sample 3 | 3.1 | 3.5 | met |
