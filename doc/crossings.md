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

The crossings were not rerun on the head. A rerun of `make crossings` after the trim search was read by time was started on de9ca80 and stopped unfinished, because its whole-circuit decks met the same fault in the late-start message (benches/include/start_run.ngs) that voided that commit's sign-off run. The figures below are therefore those of fc061c7, before the repairs of the model, bias_ok and the held input's start. At that commit the model's drift error was 0.15 to 0.22 mV, so the misses of trim_code below are expected to move. core_start at all eight crossings was run on the new bias_ok (db60c2c, schematic): both ramps met, the least supply figure 103.3 % (ss_cold_high, 100 µs ramp) and margins of 40 to 47 % (doc/notes/bias_core.md).


The latest run is `signoff sim crossings/vref_crossings.toml top_tc ota_loop core_start --corner ... -j 3` on commit fc061c7, after the array was re-centred with its half unit, the OTA's second stage was made to scale with the mode and bias_ok gained its replica (schematic blocks, extracted array). core_start ran with its 1 µs ramp only. top_run and top_modes were not run at the crossings on this commit. pm_deg is the least and greatest over the three loops and both modes.

| Bench | Corner | Figures |
|---|---|---|
| top_tc | ss_cold_high | code 5, vref_27_v 0.59865, box_tc_ppm 16.9, code_margin_mv −0.829, model_error_mv 1.22 |
| top_tc | ss_hot_low | code 6, vref_27_v 0.60069, box_tc_ppm 10.6, code_margin_mv −0.222, model_error_mv 0.71 |
| top_tc | ff_hot_low | code 8, vref_27_v 0.60280, box_tc_ppm 8.8, code_margin_mv 0.788, model_error_mv 0.02 |
| top_tc | ff_cold_high | code 8, vref_27_v 0.60350, box_tc_ppm 8.2, code_margin_mv 0.805, model_error_mv 0.04 |
| top_tc | ss_passives_bcs | code 8, vref_27_v 0.60222, box_tc_ppm 8.2, code_margin_mv 0.102, model_error_mv 0.24 |
| top_tc | ff_passives_wcs | code 6, vref_27_v 0.60217, box_tc_ppm 14.7, code_margin_mv −0.294, model_error_mv 0.17 |
| top_tc | sf | code 7, vref_27_v 0.60181, box_tc_ppm 9.8, code_margin_mv 0.209, model_error_mv 0.29 |
| top_tc | fs | code 7, vref_27_v 0.60169, box_tc_ppm 5.2, code_margin_mv 0.548, model_error_mv 0.38 |
| ota_loop | ss_cold_high | a0 77.9 / 87.3 dB (fast / slow), pm_deg 71.0 to 84.5 |
| ota_loop | ss_hot_low | a0 75.0 / 83.3 dB, pm_deg 68.6 to 81.6 |
| ota_loop | ff_hot_low | a0 71.9 / 80.3 dB, pm_deg 64.7 to 77.3 |
| ota_loop | ff_cold_high | a0 75.0 / 84.9 dB, pm_deg 68.9 to 81.7 |
| ota_loop | ss_passives_bcs | a0 74.4 / 84.9 dB, pm_deg 68.3 to 81.4 |
| ota_loop | ff_passives_wcs | a0 75.9 / 82.2 dB, pm_deg 67.1 to 80.7 |
| ota_loop | sf | a0 75.0 / 84.8 dB, pm_deg 69.5 to 82.2 |
| ota_loop | fs | a0 76.6 / 85.6 dB, pm_deg 69.2 to 81.8 |
| core_start | ss_cold_high | unit_current_ua 0.829, ok_vdd_vs_unit_half_pct 98.5, bias_ok_us 0.083 |
| core_start | ss_hot_low | unit_current_ua 1.076, ok_vdd_vs_unit_half_pct 100, bias_ok_us 0.136 |
| core_start | ff_hot_low | unit_current_ua 1.386, ok_vdd_vs_unit_half_pct 100, bias_ok_us 0.095 |
| core_start | ff_cold_high | unit_current_ua 1.074, ok_vdd_vs_unit_half_pct 98.1, bias_ok_us 0.063 |
| core_start | ss_passives_bcs | unit_current_ua 1.008, ok_vdd_vs_unit_half_pct 100, bias_ok_us 0.116 |
| core_start | ff_passives_wcs | unit_current_ua 1.121, ok_vdd_vs_unit_half_pct 99.4, bias_ok_us 0.075 |
| core_start | sf | unit_current_ua 1.023, ok_vdd_vs_unit_half_pct 98.3, bias_ok_us 0.092 |
| core_start | fs | unit_current_ua 1.018, ok_vdd_vs_unit_half_pct 98.1, bias_ok_us 0.084 |

## What held and what did not

- VREF at 27 °C lies between 0.5987 and 0.6035 V, box TC at most 16.9 ppm/°C and the model within 1.22 mV of the transistors at every crossing.
- The OTA keeps at least 71.9 dB and 64.7° everywhere. The fast-mode operating point of ota_loop at ss_passives_bcs, which failed in the run before (commit 17834c1, on a copy of the core), now converges, since the bench opens vref_core's own loop.
- bias_ok rises after the centre unit reaches half its current, or within 2 % of supply before it, at every crossing (ok_vdd_vs_unit_half_pct at least 98.1).
- **Failure: the model's code at three crossings.** code_margin_mv is −0.83 mV at ss_cold_high, −0.22 mV at ss_hot_low and −0.29 mV at ff_passives_wcs, so there a neighbour drifts less than the model's code. At ss_cold_high the model is also furthest from the transistors (1.22 mV). This is the drift accuracy of the model (doc/notes/model.md, Codes that sit between two steps) and stands in signoff/pending.

The run of commit 17834c1 before it (the first array, the old OTA and bias_ok) gave top_run VREF 0.5933 to 0.5971 V, valid after 2.59 to 2.65 µs, and top_modes mode_delta at most 0.73 mV at these crossings; its configuration had no layout key, so those runs simulated the schematic array.
