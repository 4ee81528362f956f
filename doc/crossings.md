# Crossings

The specification's ranges cross at corners that CI does not run: slow or fast transistors at the other end of the temperature or supply range, and passives (res, cap, hbt) on the side opposite to the transistors. We run each block's shortest bench and the whole-circuit decks there outside CI, with `make crossings`, which is `signoff sim crossings/vref_crossings.toml ... -j 6` over the eight corners below. The configuration simulates the capacitor array extracted, as CI does.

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

The run is `make crossings` on commit e837434, the commit of the fresh-clone sign-off run (schematic blocks, extracted array), 29 minutes at six runs at a time. The table is printed by scripts/crossings_table.py from its log. pm_deg is the least and greatest over the three loops and both modes. top_tc sweeps temperature itself, so its transistor runs at ff_cold_high and ss_hot_low are those of fast_hot and slow_cold, and only model_error_mv, taken at the corner's own temperature, differs.

| Bench | Corner | Figures |
|---|---|---|
| core_start | ff_cold_high | unit_current_late_ua 1.0737, unit_current_ramp_ua 1.0737, ok_vdd_vs_unit90_pct 112.86, qualify_margin_pct 45.761 |
| core_start | ff_hot_low | unit_current_late_ua 1.3855, unit_current_ramp_ua 1.3855, ok_vdd_vs_unit90_pct 100, qualify_margin_pct 43.593 |
| core_start | ff_passives_wcs | unit_current_late_ua 1.1209, unit_current_ramp_ua 1.1209, ok_vdd_vs_unit90_pct 102.19, qualify_margin_pct 46.638 |
| core_start | fs | unit_current_late_ua 1.0183, unit_current_ramp_ua 1.0183, ok_vdd_vs_unit90_pct 103.01, qualify_margin_pct 43.387 |
| core_start | sf | unit_current_late_ua 1.0229, unit_current_ramp_ua 1.0229, ok_vdd_vs_unit90_pct 104.86, qualify_margin_pct 45.597 |
| core_start | ss_cold_high | unit_current_late_ua 0.82941, unit_current_ramp_ua 0.82941, ok_vdd_vs_unit90_pct 106.38, qualify_margin_pct 45.168 |
| core_start | ss_hot_low | unit_current_late_ua 1.0763, unit_current_ramp_ua 1.0763, ok_vdd_vs_unit90_pct 100, qualify_margin_pct 42.609 |
| core_start | ss_passives_bcs | unit_current_late_ua 1.0082, unit_current_ramp_ua 1.0082, ok_vdd_vs_unit90_pct 100, qualify_margin_pct 40.434 |
| ota_loop | ff_cold_high | a0_fast_db 74.978, a0_slow_db 84.939, pm_deg 68.902..81.732 |
| ota_loop | ff_hot_low | a0_fast_db 71.856, a0_slow_db 80.305, pm_deg 64.739..77.26 |
| ota_loop | ff_passives_wcs | a0_fast_db 75.94, a0_slow_db 82.217, pm_deg 67.123..80.656 |
| ota_loop | fs | a0_fast_db 76.63, a0_slow_db 85.642, pm_deg 69.245..81.814 |
| ota_loop | sf | a0_fast_db 74.957, a0_slow_db 84.798, pm_deg 69.467..82.188 |
| ota_loop | ss_cold_high | a0_fast_db 77.879, a0_slow_db 87.278, pm_deg 71.007..84.456 |
| ota_loop | ss_hot_low | a0_fast_db 74.986, a0_slow_db 83.347, pm_deg 68.559..81.571 |
| ota_loop | ss_passives_bcs | a0_fast_db 74.359, a0_slow_db 84.926, pm_deg 68.254..81.371 |
| top_modes | ff_cold_high | mode_delta_mv 0.67607, idd_fast_ua 94.047, idd_slow_ua 26.61, ripple_mv 1.8906 |
| top_modes | ff_hot_low | mode_delta_mv 0.55421, idd_fast_ua 121.27, idd_slow_ua 37.57, ripple_mv 1.7345 |
| top_modes | ff_passives_wcs | mode_delta_mv 1.0613, idd_fast_ua 98.399, idd_slow_ua 31.257, ripple_mv 1.716 |
| top_modes | fs | mode_delta_mv 0.53478, idd_fast_ua 88.187, idd_slow_ua 25.216, ripple_mv 1.5853 |
| top_modes | sf | mode_delta_mv 0.65901, idd_fast_ua 88.298, idd_slow_ua 24.831, ripple_mv 1.7195 |
| top_modes | ss_cold_high | mode_delta_mv 1.0523, idd_fast_ua 70.808, idd_slow_ua 19.82, ripple_mv 1.6905 |
| top_modes | ss_hot_low | mode_delta_mv 1.3271, idd_fast_ua 92.124, idd_slow_ua 26.456, ripple_mv 1.3963 |
| top_modes | ss_passives_bcs | mode_delta_mv 0.38873, idd_fast_ua 86.051, idd_slow_ua 24.186, ripple_mv 1.7487 |
| top_run | ff_cold_high | vref_mean_v 0.60327, valid_time_us 2.7241, valid_error_mv 0.73816, ripple_mv 1.8816, model_error_mv 0.1235 |
| top_run | ff_hot_low | vref_mean_v 0.60248, valid_time_us 2.7641, valid_error_mv 0.70204, ripple_mv 1.601, model_error_mv 0.11371 |
| top_run | ff_passives_wcs | vref_mean_v 0.60485, valid_time_us 2.7341, valid_error_mv 0.63362, ripple_mv 1.7152, model_error_mv 0.37421 |
| top_run | fs | vref_mean_v 0.60183, valid_time_us 2.7641, valid_error_mv 0.54057, ripple_mv 1.5861, model_error_mv 0.26647 |
| top_run | sf | vref_mean_v 0.60474, valid_time_us 2.7741, valid_error_mv 0.64688, ripple_mv 1.7092, model_error_mv 0.36745 |
| top_run | ss_cold_high | vref_mean_v 0.60142, valid_time_us 2.7541, valid_error_mv 0.4228, ripple_mv 1.6933, model_error_mv 0.35858 |
| top_run | ss_hot_low | vref_mean_v 0.60371, valid_time_us 2.8341, valid_error_mv 0.44131, ripple_mv 1.3946, model_error_mv 0.40916 |
| top_run | ss_passives_bcs | vref_mean_v 0.60213, valid_time_us 2.8341, valid_error_mv 0.55238, ripple_mv 1.7324, model_error_mv 0.078918 |
| top_tc | ff_cold_high | code 8, vref_27_v 0.60354, box_tc_ppm 8.4072, code_margin_mv 0.71406, model_error_mv 0.12342, model_drift_error_mv 0.014723, zero_drift_code 8.0915, code_offset 0 |
| top_tc | ff_hot_low | code 8, vref_27_v 0.60285, box_tc_ppm 9.0597, code_margin_mv 0.66762, model_error_mv 0.11375, model_drift_error_mv 0.018814, zero_drift_code 8.1183, code_offset 0 |
| top_tc | ff_passives_wcs | code 7, vref_27_v 0.60505, box_tc_ppm 11.85, code_margin_mv 0.46933, model_error_mv 0.37205, model_drift_error_mv 0.0036274, zero_drift_code 6.7675, code_offset 0 |
| top_tc | fs | code 7, vref_27_v 0.60183, box_tc_ppm 3.4762, code_margin_mv 0.78595, model_error_mv 0.26606, model_drift_error_mv 0.0056138, zero_drift_code 6.9403, code_offset 0 |
| top_tc | sf | code 7, vref_27_v 0.60189, box_tc_ppm 10.545, code_margin_mv 0.034859, model_error_mv 0.30369, model_drift_error_mv 0.0035379, zero_drift_code 7.4787, code_offset 1 |
| top_tc | ss_cold_high | code 6, vref_27_v 0.60156, box_tc_ppm 4.5432, code_margin_mv 0.69541, model_error_mv 0.34981, model_drift_error_mv 0.022729, zero_drift_code 6.1069, code_offset 0 |
| top_tc | ss_hot_low | code 7, vref_27_v 0.6036, box_tc_ppm 5.6763, code_margin_mv 0.31791, model_error_mv 0.40811, model_drift_error_mv 0.049293, zero_drift_code 6.6899, code_offset 0 |
| top_tc | ss_passives_bcs | code 8, vref_27_v 0.60234, box_tc_ppm 6.2809, code_margin_mv 0.31917, model_error_mv 0.080337, model_drift_error_mv 0.027964, zero_drift_code 7.686, code_offset 0 |
| unit_row | ff_cold_high | vbe8_27c_v 0.71894, dvbe_27c_mv 55.222, unit_error_pct 0.015231 |
| unit_row | ff_hot_low | vbe8_27c_v 0.71812, dvbe_27c_mv 55.176, unit_error_pct 0.017562 |
| unit_row | ff_passives_wcs | vbe8_27c_v 0.72686, dvbe_27c_mv 55.276, unit_error_pct 0.021378 |
| unit_row | fs | vbe8_27c_v 0.72108, dvbe_27c_mv 55.241, unit_error_pct 0.017212 |
| unit_row | sf | vbe8_27c_v 0.7212, dvbe_27c_mv 55.232, unit_error_pct 0.021091 |
| unit_row | ss_cold_high | vbe8_27c_v 0.72623, dvbe_27c_mv 55.28, unit_error_pct 0.0020243 |
| unit_row | ss_hot_low | vbe8_27c_v 0.72531, dvbe_27c_mv 55.232, unit_error_pct 0.026637 |
| unit_row | ss_passives_bcs | vbe8_27c_v 0.71739, dvbe_27c_mv 55.176, unit_error_pct 0.0094632 |

## What held and what did not

- trim_code holds at all eight crossings: the model's code drifts less from 0 to 85 °C than both neighbours, by 0.035 mV at sf (zero drift 0.02 of a step from the half step) and by 0.32 to 0.79 mV elsewhere. The model's drift is within 0.049 mV of the transistors' everywhere, and its VREF within 0.41 mV.
- VREF at 27 °C lies between 0.6016 and 0.6050 V, and box TC is at most 11.9 ppm/°C.
- The OTA keeps at least 71.9 dB and 64.7° everywhere.
- bias_ok rises at or after the supply at which the centre unit carries 90 % of its current at every crossing (ok_vdd_vs_unit90_pct at least 100), with qualification margins of 40 to 47 %.
- top_run and top_modes meet their rows at every crossing (valid after at most 2.83 µs, VREF within 0.74 mV of its final value at valid, mode delta at most 1.33 mV, the blocks' model within 0.41 mV of top_run). Their ripple is 1.39 to 1.89 mV, as at the corners.
- **Failure: the two models' codes at sf.** top_tc's search picks code 7 there, which is right (0.035 mV better than code 8), but the blocks' own model, whose code the other decks take, picks 8, so top_run and top_modes ran at a code that top_tc did not judge (code_offset 1). The two models differ by about 0.06 mV in drift, and at sf the zero-drift point lies within that of the half step. At a CI corner the row code_agreement would fail. It stands in signoff/pending.

The runs before (fc061c7, before the model's repairs) missed trim_code at ss_cold_high (−0.83 mV), ss_hot_low (−0.22 mV) and ff_passives_wcs (−0.29 mV).
