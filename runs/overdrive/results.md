# Overdrive results

The eye bench was run on the extracted blocks with the PRBS7 swing into the matched input raised above the 200 mVpp of the bench, at each of the three corners and its four supply and temperature extremes. Each place was one command of the form `signoff sim runs/overdrive/overdrive.toml eye --corner fast_hot_swing_400 --at vdd=2.375 --at temp=-40`, run on 2026-12-23 with the design of design notes section 7 (cells at 27 iref). The 200 mVpp row is the same bench under `signoff/resonant_ladder.toml`.

## 1. Worst cell Vce per swing

The table gives, for each swing, the largest Vce of any cell HBT over the whole run and the least over the last two pattern periods, with the place of each, over the twelve places.

| Swing into 50 ohm | Largest Vce | Where | Least Vce | Where |
|---|---|---|---|---|
| 200 mVpp (1x) | 1.334 V | slow_cold, 105 C, 2.625 V | 0.474 V | fast_hot, -40 C, 2.625 V |
| 300 mVpp (1.5x) | 1.383 V | slow_cold, 105 C, 2.625 V | 0.262 V | fast_hot, -40 C, 2.625 V |
| 350 mVpp (1.75x) | 1.482 V | fast_hot, -40 C, 2.375 V | 0.164 V | fast_hot, -40 C, 2.625 V |
| 400 mVpp (2x) | 1.649 V | fast_hot, -40 C, 2.375 V | 0.152 V | fast_hot, -40 C, 2.625 V |

At 400 mVpp three places exceed 1.5 V: fast_hot at -40 C and 2.375 V (1.649 V), tt at -40 C and 2.375 V (1.537 V) and fast_hot at -40 C and 2.625 V (1.509 V).

## 2. Absolute maximum input swing

The absolute maximum input swing is 350 mVpp into the matched input (700 mVpp open circuit behind 50 ohm), the largest swing run at which every HBT stays under 1.5 V at every place. Swings between 350 and 400 mVpp were not run. Above the bench swing the least cell Vce falls below the 0.4 V of row vce_min_signal, which is judged at 200 mVpp alone, so the cascode devices of the faster corners saturate on the deepest output swings.
