# ota

The OTA is a two-stage Miller amplifier with a PMOS input pair, a cascoded NMOS mirror load and an NMOS common-source second stage. It runs from the ib diode, at 4 µA in fast mode and 0.4 µA in slow mode, and draws 69.9 µA and 6.8 µA at tt (operating point of ota_loop's phase-2 configuration, schematic). In phase 1 it sits in unity feedback and ccp is switched in beside cc, so the crossover stays at 6 to 9 MHz in fast mode with S3 and the load on x inside the loop. In phase 2 CF closes the loop and ccp is parked on out.

## Sizes

| Device | W/L (µm) | Why |
|---|---|---|
| xm1, xm2 | 37/2 | xm2 sets the first stage's output resistance at ff, 85 °C, where it has only 0.31 V across it in fast mode. Longer devices load x and slow phase 2. |
| xm3, xm4 | 8/2 | mirror, weak inversion |
| xm3c, xm4c | 32/2 | wide, so that their VGS stays low and leaves room under them for xm3 and xm4 |
| xmcb1, xmcb2 | 1/0.5, 2/2 | cascode gate bias (see below) |
| xm6 | 18/3 | second stage. Its gm/gds is 41 to 49 at L = 3 µm against 37 to 43 at 2 µm. |
| xmbias, xmtail, xmcasb, xmload | 24, 60, 24, 300 at L = 1 | L = 1 µm doubles the load's output resistance, worth 1.9 dB at ff, 85 °C |
| cc, ccp | 13 × 13, 26 × 26 µm² | cc was cut from 14 µm square to win back phase-2 bandwidth |

The cascode gate vc comes from xmcb1, a diode at six times the current density of xm4c, over xmcb2 in triode. The density step sets a drop of about n·(kT/q)·ln 6 between vc and s4 that holds in both modes, and the triode drop adds to it in fast mode, where the devices leave weak inversion.

## Loop gain

ota_loop builds the loop from vref_core's own blocks: phase_drivers, bias_core (for ib and vcm), unit_row (for vbe), ota, sc_switches, cap_array, CH, the estimated wire loads and vref_load on vref, at trim code 9. Only the control levels, the supplies, the Tian probe at the OTA output and three 1 GH chokes are ideal. The chokes give DC paths to the held nodes and open above a few hertz. One holds y at vcm, as S7 leaves it, one holds vref at out, as S6 leaves it, and in phase 2 one holds out 0.2 V above x, near VREF. Without the vref path the operating point fails at fast_hot, because vref then floats on leakage alone. pm_deg is printed for the three configurations in both modes. a0_db is taken in the configuration without CH. Slow mode starts from a fresh operating point (alterparam and reset), because Newton started from the fast-mode solution failed at ss, 0 °C, 1.08 V with bcs resistors.

The table gives fast / slow mode from `signoff sim signoff/vref.toml ota_loop` at the three corners, with `--at temp=85` on slow_cold, `--at vdd=1.08` and `--at temp=0` on fast_hot, and from a temporary configuration outside the repository with the four remaining crossings as corners (schematic). PM is the worst of the three configurations.

| Case | a0 (dB) | worst PM (deg) | phase-2 crossover, fast (MHz) |
|---|---|---|---|
| tt | 75.7 / 84.7 | 69.7 / 70.0 | 5.43 |
| slow_cold (ss, 1.08 V, 0 °C, wcs) | 76.8 / 88.0 | 70.5 / 70.7 | 4.67 |
| fast_hot (ff, 1.32 V, 85 °C, bcs) | 72.8 / 72.4 | 63.0 / 64.5 | 5.97 |
| ss, 1.08 V, 85 °C, wcs | 74.8 / 77.6 | 63.4 / 68.0 | 4.57 |
| ff, 1.08 V, 85 °C, bcs | 71.6 / 71.6 | 61.9 / 64.2 | 5.71 |
| ff, 1.32 V, 0 °C, bcs | 74.8 / 85.6 | 69.6 / 69.2 | 6.41 |
| ss, 1.08 V, 0 °C, bcs | 74.2 / 86.1 | 71.6 / 69.4 | 6.02 |
| ff, 1.32 V, 85 °C, wcs | 75.9 / 71.1 | 66.8 / 66.9 | 4.94 |
| sf, 1.2 V, 27 °C | 74.8 / 85.3 | 69.8 / 70.1 | 5.44 |
| fs, 1.2 V, 27 °C | 76.5 / 83.4 | 69.6 / 69.8 | 5.42 |

The gain meets 70 dB everywhere but reaches the 73 dB we aimed for only away from ff at 85 °C, where it is 71.1 to 72.8 dB. There xm2 runs with little VSD in fast mode, and in slow mode the mirror has no room (below).

## Whole circuit

With these sizes the whole-circuit decks give the figures below (`signoff sim signoff/vref.toml BENCH --corner CORNER`, schematic). The supply current is the row's, at tt. Two runs were made with an earlier bias_core whose vcm sink had no cascode at all, and say so.

| Bench | Corner | Figures |
|---|---|---|
| top_run | tt | vref_mean_v 0.5930 V, valid_time_us 2.607, valid_error_mv 0.170 |
| top_run | slow_cold | vref_mean_v 0.5897 V, valid_time_us 2.637, valid_error_mv 0.080 |
| top_run | fast_hot | vref_mean_v 0.5936 V, valid_time_us 2.597, valid_error_mv 0.391 |
| top_modes | tt | mode_delta_mv 0.528, idd_fast_ua 86.9, idd_slow_ua 23.6 |
| top_noise | tt | noise_mv_rms 0.777 fast, 0.731 slow |
| top_modes | fast_hot | mode_delta_mv 0.573 (plain vcm sink) |
| top_tc | tt | code 7, box_tc_ppm 9.44, code_margin_mv −0.057 (plain vcm sink) |

The trim search in top_run now finds code 7 at tt, where the same deck found 9 with the old OTA (vref_mean_v 0.5973 V). VBE at one unit when hold falls reads 0.3 to 0.5 mV lower at 0 °C and 0.7 to 0.8 mV lower at 85 °C, and a run with the new OTA and the old bias_core gives the same, so the shift comes from the OTA. top_tc confirms code 7 as the zero-drift code, but VREF at tt is 4.3 mV lower. We have not found the mechanism yet.

## Headroom

The second stage's VGS is the whole of the room that xm4 and xm4c share, and it moves with the mode and the corner: 0.42 V at tt in fast mode, 0.28 V at slow_cold and 0.24 V at tt in slow mode, 0.21 V at ff, 85 °C in slow mode. The table gives VDS − VDSAT from the operating point of ota_loop's phase-2 configuration without CH (schematic, run in the run folder with the kit's corner libraries).

| Case | xm4 | xm4c | xm3 |
|---|---|---|---|
| slow_cold, slow | +32 mV | +45 mV | +31 mV |
| slow_cold, fast | +75 mV | +136 mV | +71 mV |
| tt, slow | +22 mV | −5 mV | +18 mV |
| ff, 1.08 V, 85 °C, fast | +81 mV | +37 mV | +41 mV |
| ff, 1.08 V, 85 °C, slow | +12 mV | −71 mV | −23 mV |
| ff, 1.32 V, 85 °C, wcs, slow | +8 mV | −78 mV | −27 mV |

In slow mode at ff and 85 °C, xm4 and xm4c need about 0.27 V between them and get 0.21 V, so xm4c is in triode there and the gain falls to 71 to 72 dB. At tt in slow mode the split leaves xm4c 5 mV short, which costs little gain (84.7 dB). A smaller xm6 raises that VGS, but it raises it in fast mode as well, where it takes the same room from xm2. At W/L = 4 the fast-mode gain at ff, 85 °C, 1.08 V fell to 67.4 dB. This needs the second stage to scale with the mode (a fast pin on the OTA, which switches part of xm6 off in slow mode), which vref_core does not wire yet.

## Design failures met

- The first cut gave 68.5 dB of DC gain in fast mode at tt (67.6 dB at fast_hot), against the 70 dB row. The first stage gave 41 dB and the second 27 dB. Every NMOS in the gain path was at L = 0.5 to 1 µm, where its gm/gds is only 15 to 30, and the output resistance of xm2 (1.6 MΩ) sat below that of the cascoded load (4.4 MΩ). We lengthened the pair to 1.5 µm (28 µm wide to keep most of its gm), the mirror to 2 µm, its cascodes to 1 µm and xm6 to 2 µm at W/L = 6. That gave 71.2 dB at tt. The slow-mode gain at fast_hot rose from 67.5 to 70.2 dB as well.
- The longer devices took 10 to 12° from the phase-1 margin in fast mode (59.8° at tt, 55.0° at fast_hot). We raised rz from 1.9 kΩ to 3.7 kΩ, about 1.6/gm of xm6 in fast mode, which moves the zero into the left half-plane and brought the worst margin over all configurations back to 61°.
- ota_loop printed the margin as 180° plus the continuous phase from cph. Once that phase runs past −180°, a loop at −77° reads 283°, so an unstable configuration passed the 45° row. The Miller-capacitor fault showed it. The bench now wraps every margin into −180 to 180°.
- ota_loop's phase-2 loop was not the circuit's: S6 was 1/1 µm against 1/2 µm, the vref wire was missing, CB went to ground and ib came from an ideal sink. With the blocks of vref_core in the bench, the gain at ff, 85 °C, 1.08 V came out at 67.1 dB in fast mode, because the PTAT ib runs the OTA at 5.5 µA there. xm2 had 0.30 V across it and a gm/gds of 133, and xm6 a gm/gds of 37. The sizes above fix it.
- Our first fix (pair at 56/3 µm with the longer PMOS mirror) reached 73.2 dB at ff, 85 °C, 1.08 V, but the pair's gate loaded x and the phase-2 crossover in fast mode fell from 5.4 to 3.1 MHz at slow_cold. A 1.5 times larger tail won back only 0.9 MHz. Phase 2 lasts 230 ns in fast mode, which is 4.5 time constants at 3.1 MHz and would leave about 2 mV of a 0.2 V step. We went back to a 37/2 µm pair and the tail of the budget, and cut cc to 13 µm square. The crossover is now 4.6 to 6.4 MHz, about 7 time constants in phase 2 at the slowest case (ss, 85 °C).
- In slow mode at slow_cold, xm3 and xm4 had 0.104 V against a VDSAT of 0.101 V, because the triode drop of xmcb2 shrinks with the current. We moved most of the cascode bias into the density step of xmcb1 (from 6.4/0.5 to 1/0.5 µm) and widened xm3c and xm4c, which gives 31 to 32 mV of margin there.
