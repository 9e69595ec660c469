# Overdrive results

The record eye.txt beside this file was written by `make overdrive` on 2026-12-23, on the extracted blocks of the design signed off by `signoff run signoff/resonant_ladder.toml` of 2026-12-23 13:03. The eye bench ran with the PRBS7 swing into the matched input raised from the bench's 200 mVpp to 300 and 350 mVpp, at each corner and its four supply and temperature extremes. The 200 mVpp figures are those of the sign-off run.

| Swing into 50 ohm | Largest HBT Vce | Where | Least cell Vce | Where |
|---|---|---|---|---|
| 200 mVpp (1x) | 1.296 V | slow_cold, 105 C, 2.625 V | 0.401 V | fast_hot, -40 C, 2.625 V |
| 300 mVpp (1.5x) | 1.340 V | fast_hot, -40 C, 2.625 V | 0.198 V | fast_hot, -40 C, 2.625 V |
| 350 mVpp (1.75x) | 1.551 V | fast_hot, -40 C, 2.375 V | 0.141 V | fast_hot, -40 C, 2.625 V |

The absolute maximum input swing is 300 mVpp into the matched input (600 mVpp open circuit behind 50 ohm), the largest swing run at which every HBT stays under 1.5 V at every place. Above the bench swing the least cell Vce falls below the 0.4 V of row vce_min_signal, which is judged at 200 mVpp alone.
