# iref results

The records enable.txt and eye.txt beside this file were written by `make iref` on 2026-12-23, on the extracted blocks of the design signed off by `signoff run signoff/resonant_ladder.toml` of 2026-12-23 13:03. The enable bench ran at the three corners and their four supply and temperature extremes with the reference at 95 and 102 uA, and the eye bench at tt and at the worst eye places with 95 or 102 uA. The sparam and noise benches were not run at the range ends. Rows restricted to tt (power_signal_typ, power_signal_margin) are also printed at the added fast and slow corners, where they do not apply.

Every enable row holds at both ends and every place. At tt the PRBS7 supply power is 36.6 mW at 95 uA and 38.2 mW at 102 uA. At 102 uA the least cell Vce under the PRBS7 is 0.395 V at fast_hot, -40 C, 2.625 V, under the 0.4 V of row vce_min_signal, so the reference is specified from 95 to 100 uA, where the sign-off run gives 0.401 V.
