# ota

The OTA is a two-stage Miller amplifier with a PMOS input pair, a cascoded NMOS mirror load and an NMOS common-source second stage. It runs from the ib diode, at 4 µA in fast mode and 0.4 µA in slow mode, and draws 69.9 µA and 6.8 µA at tt (operating point of ota_loop's phase-2 configuration, schematic). Its fast pin (fast_d in vref_core) switches part of the second stage off in slow mode and puts a larger zero resistor in the Miller path there. In phase 1 it sits in unity feedback and ccp is switched in beside cc, so the crossover stays at 6 to 9 MHz in fast mode with S3 and the load on x inside the loop. In phase 2 CF closes the loop and ccp is parked on out.

## Sizes

| Device | W/L (µm) | Why |
|---|---|---|
| xm1, xm2 | 37/2 | xm2 sets the first stage's output resistance at ff, 85 °C, where it has only 0.31 V across it in fast mode. Longer devices load x and slow phase 2. |
| xm3, xm4 | 8/2 | mirror, weak inversion |
| xm3c, xm4c | 32/2 | wide, so that their VGS stays low and leaves room under them for xm3 and xm4 |
| xmcb1, xmcb2 | 1/0.5, 2/2 | cascode gate bias (see below) |
| xm6 | 6/3 | second stage, alone in slow mode. Its gm/gds is 41 to 49 at L = 3 µm against 37 to 43 at 2 µm. |
| xm6f, xm6s | 13/3, 20/0.13 | the rest of the second stage in fast mode and its source switch. xm6f is 1 µm wider than its share of the former 18/3 device, which makes up for the switch's drop and body effect. |
| xmbias, xmtail, xmcasb, xmload | 24, 60, 24, 300 at L = 1 | L = 1 µm doubles the load's output resistance, worth 1.9 dB at ff, 85 °C |
| cc, ccp | 13 × 13, 26 × 26 µm² | cc was cut from 14 µm square to win back phase-2 bandwidth |
| xrz, xrzs, xrzf | rppd 0.5/7, 0.5/20 µm, NMOS 2/0.13 | xrz is 3.6 kΩ. xrzs adds about 10 kΩ in slow mode, where gm of xm6 is about ten times lower. xrzf shorts it in fast mode with 0.6 to 1.4 kΩ of its own (operating point at ff, 85 °C, 1.32 and 1.08 V), which adds to rz and gains phase-1 margin. |

The cascode gate vc comes from xmcb1, a diode at six times the current density of xm4c, over xmcb2 in triode. The density step sets a drop of about n·(kT/q)·ln 6 between vc and s4 that holds in both modes, and the triode drop adds to it in fast mode, where the devices leave weak inversion.

## Loop gain

ota_loop builds the loop from vref_core's own blocks: phase_drivers, bias_core (for ib and vcm), unit_row (for vbe), ota, sc_switches, cap_array, CH, the estimated wire loads and vref_load on vref, at trim code 9. Only the control levels, the supplies, the Tian probe at the OTA output and three 1 GH chokes are ideal. The chokes give DC paths to the held nodes and open above a few hertz. One holds y at vcm, as S7 leaves it, one holds vref at out, as S6 leaves it, and in phase 2 one holds out 0.2 V above x, near VREF. Without the vref path the operating point fails at fast_hot, because vref then floats on leakage alone. pm_deg is printed for the three configurations in both modes. a0_db is taken in the configuration without CH. Slow mode starts from a fresh operating point (alterparam and reset), because Newton started from the fast-mode solution failed at ss, 0 °C, 1.08 V with bcs resistors.

The table gives fast / slow mode from `signoff sim signoff/vref.toml ota_loop --corner CORNER` at the three corners, each of which also runs its four crossings of 0 and 85 °C with 1.08 and 1.32 V at the corner's process and passives (schematic). PM is the worst of the three configurations. The earlier runs at sf, fs and with the other resistor corner were made with the OTA before the fast pin and have not been repeated.

| Case | a0 (dB) | worst PM (deg) | phase-2 crossover, fast (MHz) |
|---|---|---|---|
| tt (1.2 V, 27 °C) | 75.9 / 85.3 | 70.3 / 69.2 | 5.17 |
| tt, 1.08 V, 0 °C | 75.8 / 86.1 | 70.5 / 69.5 | 5.01 |
| tt, 1.32 V, 0 °C | 76.7 / 86.5 | 71.1 / 69.8 | 5.36 |
| tt, 1.08 V, 85 °C | 73.8 / 82.3 | 66.5 / 66.7 | 4.87 |
| tt, 1.32 V, 85 °C | 75.1 / 82.9 | 66.1 / 67.0 | 5.09 |
| slow_cold (ss, 1.08 V, 0 °C, wcs) | 77.0 / 86.9 | 70.1 / 70.0 | 4.32 |
| ss, 1.32 V, 0 °C, wcs | 77.9 / 87.3 | 72.5 / 70.8 | 4.76 |
| ss, 1.08 V, 85 °C, wcs | 75.0 / 83.3 | 69.3 / 67.6 | 4.38 |
| ss, 1.32 V, 85 °C, wcs | 76.3 / 83.9 | 69.5 / 68.7 | 4.59 |
| fast_hot (ff, 1.32 V, 85 °C, bcs) | 73.1 / 81.0 | 62.8 / 64.7 | 5.60 |
| ff, 1.08 V, 85 °C, bcs | 71.9 / 80.3 | 63.4 / 64.6 | 5.38 |
| ff, 1.08 V, 0 °C, bcs | 74.1 / 84.6 | 69.7 / 68.5 | 5.74 |
| ff, 1.32 V, 0 °C, bcs | 75.0 / 84.9 | 69.4 / 68.7 | 6.02 |

The gain meets 70 dB everywhere and the margin 60° everywhere. The lowest gain is in fast mode at ff, 85 °C, 1.08 V (71.9 dB), where xm2 runs with little VSD. Slow mode now has 80 dB or more at 85 °C.

## Whole circuit

The whole-circuit decks give the figures below (`signoff sim signoff/vref.toml BENCH --corner CORNER`, schematic). The supply-current rows hold at tt only, so the fast_hot currents are for information. The two top_modes runs have the fast pin and the bias_ok replica of bias_core. The other runs were made before the fast pin, and one with an earlier bias_core whose vcm sink had no cascode at all, and say so. The slow-mode supply current rose by 0.7 µA at tt, which is the bias_ok replica's draw. The fast pin does not change the OTA's current.

| Bench | Corner | Figures |
|---|---|---|
| top_run | tt | vref_mean_v 0.5930 V, valid_time_us 2.607, valid_error_mv 0.170 (before the fast pin) |
| top_run | slow_cold | vref_mean_v 0.5897 V, valid_time_us 2.637, valid_error_mv 0.080 (before the fast pin) |
| top_run | fast_hot | vref_mean_v 0.5936 V, valid_time_us 2.597, valid_error_mv 0.391 (before the fast pin) |
| top_modes | tt | mode_delta_mv 0.532, idd_fast_ua 87.6, idd_slow_ua 24.3 (fast pin and the bias_ok replica) |
| top_noise | tt | noise_mv_rms 0.777 fast, 0.731 slow (before the fast pin) |
| top_modes | fast_hot | mode_delta_mv 0.569, idd_fast_ua 124.0, idd_slow_ua 37.8 (fast pin and the bias_ok replica) |
| top_tc | tt | code 7, box_tc_ppm 9.44, code_margin_mv −0.057 (before the fast pin, plain vcm sink) |

The trim search in top_run now finds code 7 at tt, where the same deck found 9 with the old OTA (vref_mean_v 0.5973 V). VBE at one unit when hold falls reads 0.3 to 0.5 mV lower at 0 °C and 0.7 to 0.8 mV lower at 85 °C, and a run with the new OTA and the old bias_core gives the same, so the shift comes from the OTA. top_tc confirms code 7 as the zero-drift code, but VREF at tt is 4.3 mV lower. We have not found the mechanism yet.

## Headroom

The second stage's VGS is the whole of the room that xm4 and xm4c share. In fast mode xm6 and xm6f together give 0.42 V at tt. In slow mode xm6 alone, at a third of the width, gives 0.30 to 0.33 V at every corner, against 0.21 to 0.28 V when the whole 18/3 device stayed on. The table gives VDS − VDSAT from the operating point of ota_loop's phase-2 configuration without CH (schematic, deck of the ota_loop run folder in both modes).

| Case | xm4 | xm4c | xm3 |
|---|---|---|---|
| slow_cold, slow | +34 mV | +100 mV | +31 mV |
| slow_cold, fast | +75 mV | +130 mV | +71 mV |
| tt, slow | +24 mV | +61 mV | +18 mV |
| ff, 1.08 V, 85 °C, bcs, fast | +81 mV | +29 mV | +41 mV |
| ff, 1.08 V, 85 °C, bcs, slow | +21 mV | +20 mV | −23 mV |
| ff, 1.32 V, 85 °C, bcs, slow | +22 mV | +23 mV | −21 mV |

xm3 is diode-connected through xm3c in triode, so its VDS is its own VGS less a few mV, and at ff, 85 °C in slow mode that VGS (0.11 V) is below the VDSAT the model reports. The fast pin cannot change that, and it costs no gain, since xm3 only sets the mirror's input. In fast mode at ff, 85 °C, xm4c has 29 mV against 37 mV before, because the wider fast-mode stage lowers VGS by 8 mV, which xm2 gets instead.

## Design failures met

- The first cut gave 68.5 dB of DC gain in fast mode at tt (67.6 dB at fast_hot), against the 70 dB row. The first stage gave 41 dB and the second 27 dB. Every NMOS in the gain path was at L = 0.5 to 1 µm, where its gm/gds is only 15 to 30, and the output resistance of xm2 (1.6 MΩ) sat below that of the cascoded load (4.4 MΩ). We lengthened the pair to 1.5 µm (28 µm wide to keep most of its gm), the mirror to 2 µm, its cascodes to 1 µm and xm6 to 2 µm at W/L = 6. That gave 71.2 dB at tt. The slow-mode gain at fast_hot rose from 67.5 to 70.2 dB as well.
- The longer devices took 10 to 12° from the phase-1 margin in fast mode (59.8° at tt, 55.0° at fast_hot). We raised rz from 1.9 kΩ to 3.7 kΩ, about 1.6/gm of xm6 in fast mode, which moves the zero into the left half-plane and brought the worst margin over all configurations back to 61°.
- ota_loop printed the margin as 180° plus the continuous phase from cph. Once that phase runs past −180°, a loop at −77° reads 283°, so an unstable configuration passed the 45° row. The Miller-capacitor fault showed it. The bench now wraps every margin into −180 to 180°.
- ota_loop's phase-2 loop was not the circuit's: S6 was 1/1 µm against 1/2 µm, the vref wire was missing, CB went to ground and ib came from an ideal sink. With the blocks of vref_core in the bench, the gain at ff, 85 °C, 1.08 V came out at 67.1 dB in fast mode, because the PTAT ib runs the OTA at 5.5 µA there. xm2 had 0.30 V across it and a gm/gds of 133, and xm6 a gm/gds of 37. The sizes above fix it.
- Our first fix (pair at 56/3 µm with the longer PMOS mirror) reached 73.2 dB at ff, 85 °C, 1.08 V, but the pair's gate loaded x and the phase-2 crossover in fast mode fell from 5.4 to 3.1 MHz at slow_cold. A 1.5 times larger tail won back only 0.9 MHz. Phase 2 lasts 230 ns in fast mode, which is 4.5 time constants at 3.1 MHz and would leave about 2 mV of a 0.2 V step. We went back to a 37/2 µm pair and the tail of the budget, and cut cc to 13 µm square. The crossover is now 4.6 to 6.4 MHz, about 7 time constants in phase 2 at the slowest case (ss, 85 °C).
- In slow mode at slow_cold, xm3 and xm4 had 0.104 V against a VDSAT of 0.101 V, because the triode drop of xmcb2 shrinks with the current. We moved most of the cascode bias into the density step of xmcb1 (from 6.4/0.5 to 1/0.5 µm) and widened xm3c and xm4c, which gives 31 to 32 mV of margin there.
- In slow mode at ff and 85 °C, xm4c was 70 to 80 mV below VDSAT and the gain 71.6 dB (1.08 V) and 72.4 dB (1.32 V), with the whole 18/3 xm6 on in both modes (ota_loop at fast_hot, with and without `--at temp=85 --at vdd=1.08`). xm6's VGS there was 0.21 V, and xm4 and xm4c need about 0.27 V. A smaller xm6 in both modes took the room from xm2 in fast mode (67.4 dB at W/L = 4). The OTA now has a fast pin, and only a 6/3 part of xm6 conducts in slow mode. That gives 0.30 V there, xm4c +20 mV and 80.3 dB at ff, 85 °C, 1.08 V. At 2/3 the slow-mode VGS rose to 0.47 V and took the room from xm2 (71.6 dB), and at 8/3 xm4c stayed 15 mV short.
- With that split alone, the worst slow-mode margin at ff, 85 °C, 1.08 V fell from 62.8° to 57.3°, because at a third of the width xm6 has less gm in slow mode. The extra resistor xrzs in series with rz in slow mode brings it to 64.6° at 20 µm of rppd, against 60.0° at 7 µm. The fast-mode short xrzf at 8/0.13 µm took 0.3° from the fast-mode phase-2 margin there. At 2/0.13 µm its own resistance adds to rz, and the phase-2 margin rose by 0.3° and the phase-1 margin by 3.6°.
- The source switch xm6s at 10/0.13 µm left the fast-mode gain at ff, 85 °C, 1.08 V 0.13 dB lower than with the single 18/3 device (71.46 against 71.59 dB), through its drop and the body effect on xm6f. At 20 µm it was 0.06 dB lower, and xm6f at 13 rather than 12 µm gives 71.9 dB.
- Shortening the netlist's comments to labels moved the lines that the two planted OTA faults patch, so in the landing of 19315ee both patches failed to apply and the fault check failed (three entries, since the minimum-length patch serves two rows). The patches were regenerated against the netlist, and tests/test_fault_patches.py now applies every planted patch to the tree with `patch --dry-run` and fails on a reject, an offset or fuzz.
