# iref results

The enable bench ran on the extracted blocks at the three corners and their four supply and temperature extremes with the reference at 95 and 102 uA, and the eye and power-up benches at their worst places, each as `signoff sim runs/iref/iref.toml BENCH --corner CORNER --at vdd=V --at temp=T` on 2026-12-23. The S-parameter and noise benches do not take the reference as a parameter and were not run. Rows restricted to tt are also judged by signoff at the added fast and slow corners, where they do not apply.

The table gives the range of each enable row over both ends and every place.

| Row | Least | Largest |
|---|---|---|
| bias_kick | 13.06 (slow_cold_iref_low, -40.0 C, 2.375 V) | 16.22 (fast_hot_iref_high, -40.0 C, 2.625 V) |
| bias_vce_max | 1.095 (tt_iref_high, -40.0 C, 2.375 V) | 1.395 (slow_cold_iref_high, 105.0 C, 2.625 V) |
| iref_step | 9.39 (fast_hot_iref_high, -40.0 C, 2.625 V) | 9.752 (slow_cold_iref_low, 105.0 C, 2.375 V) |
| power_typ | 27.39 (slow_cold_iref_low, -40.0 C, 2.375 V) | 35.07 (fast_hot_iref_high, 105.0 C, 2.625 V) |
| settle | 24.38 (fast_hot_iref_high, 105.0 C, 2.375 V) | 34.13 (slow_cold_iref_low, 105.0 C, 2.625 V) |
| vbe_reverse_enable | 0 (fast_hot_iref_high, -40.0 C, 2.375 V) | 0 (tt_iref_low, 27.0 C, 2.5 V) |
| vce_max_enable | 1.309 (fast_hot_iref_low, 105.0 C, 2.375 V) | 1.432 (slow_cold_iref_high, -40.0 C, 2.625 V) |

At tt the PRBS7 supply power is 36.83 mW at 95 uA and 38.43 mW at 102 uA (rows power_signal_typ and power_signal_margin). The least cell Vce under the PRBS7 is 0.469 V (fast_hot, -40 C, 2.625 V, 102 uA) and 0.473 V (slow_cold, 105 C, 2.375 V, 102 uA). Every row run holds from 95 to 102 uA at tt and the places run.
