| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean S21, 1 to 16 GHz, typical corner alone | at least 7 | 9.3 | dB | tt | 9.3 | 9.3 | met |
| Mean S21, 1 to 16 GHz | at least 7 | 7.8 | dB | slow_cold temp=105 vdd=2.375 | 7.8 | 10.9 | met |
| Worst S11, 1 to 16 GHz | at most -8 |  | dB |  |  |  | not measured |
| Worst S22, 1 to 16 GHz | at most -8 |  | dB |  |  |  | not measured |
| Least stability factor mu, 0.1 to 60 GHz (above 1) | at least 1 |  |  |  |  |  | not measured |
| Output eye height, 10 Gb/s PRBS7 | at least 250 | 462.1 | mV | slow_cold temp=105 vdd=2.375 | 462.1 | 583.3 | met |
| Output eye width, 10 Gb/s PRBS7 | at least 0.7 | 0.858 | UI | tt temp=105 vdd=2.375 | 0.858 | 0.907 | met |
| Noise figure at 8 GHz, from .noise | at most 7 |  | dB |  |  |  | not measured |
| Mean S21, 1 to 16 GHz, every mismatch sample | at least 7 | 9.1 | dB | tt sample 1 | 9.1 | 9.6 | met |
| Model mean S21 against the transistors, 1 to 16 GHz | at most 0.7 | 0.004 | dB | fast_hot | 0.003 | 0.004 | met |
| Noise figure at 8 GHz, from .noise | at most 5 | 6.18 | dB | slow_cold temp=105 vdd=2.375 | 3.95 | 6.18 | missed (stretch) |
| Change of the summed cell current for a 10% step of iref | at least 8, at most 12 | 9.37 | % | fast_hot temp=-40 vdd=2.625 | 9.37 | 9.7 | met |
