# Crossings

The specification's ranges cross at corners that CI does not run: slow or fast transistors at the other end of the temperature or supply range, and passives (res, cap, hbt) on the side opposite to the transistors. We ran each block's shortest bench and the whole-circuit decks there once, outside CI, with `make crossings`, which is `signoff sim crossings/vref_crossings.toml ... -j 6` over the eight corners below. The circuit was that of commit 17834c1 (schematic blocks, extracted capacitor array), and no circuit, RTL or trim-search file has changed since.

| Corner | Process | vdd (V) | Temperature (°C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | 0 | wcs |
| ss_hot_low | ss | 1.08 | 85 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_cold_high | ff | 1.32 | 0 | bcs |
| ss_passives_bcs | ss | 1.08 | 0 | bcs |
| ff_passives_wcs | ff | 1.32 | 85 | wcs |
| sf | sf | 1.2 | 27 | typical |
| fs | fs | 1.2 | 27 | typical |

## Results

The table was printed by scripts/crossings_table.py from the figures of that run (schematic blocks, extracted array). pm_deg is the least over the three loops and both modes.

| Bench | Corner | Figures |
|---|---|---|
| core_start | ff_cold_high | unit_current_late_ua 1.0737, unit_current_ramp_ua 1.0737 |
| core_start | ff_hot_low | unit_current_late_ua 1.38551, unit_current_ramp_ua 1.38551 |
| core_start | ff_passives_wcs | unit_current_late_ua 1.12087, unit_current_ramp_ua 1.12087 |
| core_start | fs | unit_current_late_ua 1.01825, unit_current_ramp_ua 1.01825 |
| core_start | sf | unit_current_late_ua 1.02292, unit_current_ramp_ua 1.02292 |
| core_start | ss_cold_high | unit_current_late_ua 0.829409, unit_current_ramp_ua 0.829409 |
| core_start | ss_hot_low | unit_current_late_ua 1.07627, unit_current_ramp_ua 1.07627 |
| core_start | ss_passives_bcs | unit_current_late_ua 1.00817, unit_current_ramp_ua 1.00817 |
| ota_loop | ff_cold_high | a0_fast_db 74.7824, a0_slow_db 85.6241, pm_deg 69.0767 |
| ota_loop | ff_hot_low | a0_fast_db 71.5944, a0_slow_db 71.6235, pm_deg 61.8327 |
| ota_loop | ff_passives_wcs | a0_fast_db 75.8628, a0_slow_db 71.1359, pm_deg 66.8277 |
| ota_loop | fs | a0_fast_db 76.4729, a0_slow_db 83.3969, pm_deg 69.5475 |
| ota_loop | sf | a0_fast_db 74.7524, a0_slow_db 85.3445, pm_deg 69.8101 |
| ota_loop | ss_cold_high | a0_fast_db 77.739, a0_slow_db 88.2568, pm_deg 71.4901 |
| ota_loop | ss_hot_low | a0_fast_db 74.8042, a0_slow_db 77.6319, pm_deg 63.4092 |
| ota_loop | ss_passives_bcs | a0_fast_db 0, a0_slow_db 86.1312, pm_deg 69.3688 |
| top_modes | ff_cold_high | mode_delta_mv 0.726244, idd_fast_ua 92.5987, idd_slow_ua 25.0977, ripple_mv 1.8842 |
| top_modes | ff_hot_low | mode_delta_mv 0.236405, idd_fast_ua 119.382, idd_slow_ua 35.6258, ripple_mv 1.71914 |
| top_modes | ff_passives_wcs | mode_delta_mv 0.329588, idd_fast_ua 96.8674, idd_slow_ua 29.6715, ripple_mv 1.55413 |
| top_modes | fs | mode_delta_mv 0.397263, idd_fast_ua 86.8307, idd_slow_ua 23.7855, ripple_mv 1.58699 |
| top_modes | sf | mode_delta_mv 0.372016, idd_fast_ua 86.9331, idd_slow_ua 23.395, ripple_mv 1.6903 |
| top_modes | ss_cold_high | mode_delta_mv 0.702165, idd_fast_ua 69.722, idd_slow_ua 18.6522, ripple_mv 1.59405 |
| top_modes | ss_hot_low | mode_delta_mv 0.376256, idd_fast_ua 90.6936, idd_slow_ua 24.9495, ripple_mv 1.31636 |
| top_modes | ss_passives_bcs | mode_delta_mv 0.54568, idd_fast_ua 84.7298, idd_slow_ua 22.7777, ripple_mv 1.73942 |
| top_run | ff_cold_high | vref_mean_v 0.597068, valid_time_us 2.58709, valid_error_mv 0.730541, ripple_mv 1.88578 |
| top_run | ff_hot_low | vref_mean_v 0.596425, valid_time_us 2.61711, valid_error_mv 0.688212, ripple_mv 1.59294 |
| top_run | ff_passives_wcs | vref_mean_v 0.59654, valid_time_us 2.59709, valid_error_mv 0.626225, ripple_mv 1.55631 |
| top_run | fs | vref_mean_v 0.596027, valid_time_us 2.60711, valid_error_mv 0.539408, ripple_mv 1.59639 |
| top_run | sf | vref_mean_v 0.596113, valid_time_us 2.60711, valid_error_mv 0.637666, ripple_mv 1.59207 |
| top_run | ss_cold_high | vref_mean_v 0.596016, valid_time_us 2.59711, valid_error_mv 0.47341, ripple_mv 1.59622 |
| top_run | ss_hot_low | vref_mean_v 0.595638, valid_time_us 2.64713, valid_error_mv 0.443743, ripple_mv 1.3191 |
| top_run | ss_passives_bcs | vref_mean_v 0.593259, valid_time_us 2.62713, valid_error_mv 0.543859, ripple_mv 1.74564 |
| unit_row | ff_cold_high | vbe8_27c_v 0.718938, dvbe_27c_mv 55.213, unit_error_pct 0.0477001 |
| unit_row | ff_hot_low | vbe8_27c_v 0.718123, dvbe_27c_mv 55.167, unit_error_pct 0.029782 |
| unit_row | ff_passives_wcs | vbe8_27c_v 0.726867, dvbe_27c_mv 55.265, unit_error_pct 0.0375145 |
| unit_row | fs | vbe8_27c_v 0.721076, dvbe_27c_mv 55.238, unit_error_pct 0.0702385 |
| unit_row | sf | vbe8_27c_v 0.7212, dvbe_27c_mv 55.232, unit_error_pct 0.0557604 |
| unit_row | ss_cold_high | vbe8_27c_v 0.726225, dvbe_27c_mv 55.279, unit_error_pct 0.110915 |
| unit_row | ss_hot_low | vbe8_27c_v 0.725313, dvbe_27c_mv 55.232, unit_error_pct 0.0642268 |
| unit_row | ss_passives_bcs | vbe8_27c_v 0.717385, dvbe_27c_mv 55.175, unit_error_pct 0.0928141 |

## What held and what did not

- The whole circuit works at every crossing: VREF 0.5933 to 0.5971 V, valid after 2.59 to 2.65 µs with VREF within 0.73 mV of final, mode delta at most 0.73 mV, and slow-mode current at most 35.6 µA at ff and 85 °C, where the specification sets no limit. These are within the specification's limits, which CI judges at tt, slow_cold and fast_hot only.
- The OTA keeps at least 71.1 dB and 61.8° everywhere it ran. Its gain is lowest in slow mode at ff and 85 °C, where xm4c works in triode (doc/notes/ota.md). The project's rows a0_crossings and ota_phase_margin_crossings now judge the gain and margin in CI at 0 and 85 °C and at 1.08 and 1.32 V at each of the three corners.
- **Failure: ota_loop at ss_passives_bcs, fast mode.** The operating point of the fast-mode configurations failed (gmin and source stepping both failed), so the bench printed a0_fast_db = 0 and no fast-mode margin. The same configuration converged (74.2 dB) in the runs behind doc/notes/ota.md, which were made before S6 was widened; the cause was not found. The whole-circuit decks converge at this corner, so the failure is in the bench's operating point rather than in the circuit, but it was not mended and stands in signoff/pending.
- **Not run: top_tc.** top_tc ran at the crossings with the deck that stepped the trim code within one run. Its windows moved by 0.06 to 0.11 mV from frame to frame, so the measurement refused them and gave no figure. The deck now runs each code from enable on its own (doc/notes/held_input.md), and it has not been run at the crossings since. It stands in signoff/pending.
- The ripple misses the project's own row (0.3 mV) at every crossing, as it does at the three corners, for the reason given in doc/notes/held_input.md.
