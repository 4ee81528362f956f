# sc_switches

## Design failures met

- The first full sign-off run missed mode_delta at fast_hot by a hair, 2.01 mV against 2 mV (0.53 mV at tt, 0.50 mV at slow_cold). The cause is gate leakage into x during phase 2. The S3 dummies are on for all of phase 2, and the NMOS dummy's gate sits about 0.9 V above x. At ff and 85 °C that thin oxide passes about 40 pA into x, and the OTA must carry it through CF. In fast mode hold closes about 150 ns into phase 2, so nothing accumulates. In slow mode the charge builds for several microseconds before hold opens.
  - Removing the dummies took mode_delta at fast_hot to 0.61 mV, but line sensitivity went to 7.4 mV/V at tt and 9.7 mV/V at fast_hot. S3's channel charge tracks vdd, and the dummies cancel it, so they must stay.
  - With S3 at 2 µm and the dummies at 1 µm, top_modes at fast_hot gives 1.33 mV and top_line at fast_hot gives 2.3 mV/V. ota_loop, with the bench's S3 at 2 µm too, keeps at least 60.7° of phase margin at every corner. This is the fix.
