# ota

The OTA is a two-stage Miller amplifier with a PMOS input pair, a cascoded NMOS mirror load and an NMOS common-source second stage. It runs from the ib diode, at 4 µA in fast mode and 0.4 µA in slow mode, and draws about 70 µA and 7 µA. In phase 1 it sits in unity feedback and ccp is switched in beside cc, so the crossover stays near 10 MHz with S3 and the load on x inside the loop. In phase 2 CF closes the loop and ccp is parked on out.

## Loop gain

ota_loop breaks each loop at the OTA output and measures it with Tian's method, in three configurations and both modes. pm_deg is the row, and a0_db is taken in the configuration without CH.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| a0, fast / slow (dB) | 71.2 / 81.1 | 71.1 / 82.1 | 70.1 / 70.2 |
| PM phase 1, fast / slow (deg) | 67.5 / 69.1 | 76.2 / 69.8 | 61.3 / 66.7 |
| PM phase 2, fast / slow (deg) | 64.9 / 73.3 | 64.1 / 74.9 | 61.0 / 70.8 |
| PM phase 2 without CH, fast / slow (deg) | 71.3 / 79.1 | 63.5 / 78.0 | 68.5 / 76.9 |
| crossover phase 1, fast (MHz) | 9.65 | 9.56 | 9.44 |
| crossover phase 2, fast (MHz) | 6.36 | 6.01 | 6.27 |

The gain has little margin at fast_hot. In slow mode there the second stage's VGS falls to about 0.2 V, and xm4 and its cascode share that between them, so both sit at the edge of saturation.

## Design failures met

- The first cut gave 68.5 dB of DC gain in fast mode at tt (67.6 dB at fast_hot), against the 70 dB row. The first stage gave 41 dB and the second 27 dB. Every NMOS in the gain path was at L = 0.5 to 1 µm, where its gm/gds is only 15 to 30, and the output resistance of xm2 (1.6 MΩ) sat below that of the cascoded load (4.4 MΩ). We lengthened the pair to 1.5 µm (28 µm wide to keep most of its gm), the mirror to 2 µm, its cascodes to 1 µm and xm6 to 2 µm at W/L = 6. That gives 71.2 dB at tt. The slow-mode gain at fast_hot rose from 67.5 to 70.2 dB as well. There xm4 works at the edge of saturation, and at L = 2 µm it keeps a gm/gds of 16 against 9 before.
- The longer devices took 10 to 12° from the phase-1 margin in fast mode (59.8° at tt, 55.0° at fast_hot). We raised rz from 1.9 kΩ to 3.7 kΩ, about 1.6/gm of xm6 in fast mode, which moves the zero into the left half-plane and brings the worst margin over all configurations back to 61°. The phase-2 crossover in fast mode fell from 7.4 to 6.4 MHz at tt, mostly from the larger pair on x.
- ota_loop printed the margin as 180° plus the continuous phase from cph. Once that phase runs past −180°, a loop at −77° reads 283°, so an unstable configuration passed the 45° row. The Miller-capacitor fault showed it. The bench now wraps every margin into −180 to 180°.
