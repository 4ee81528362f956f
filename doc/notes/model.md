# Error model

The model in model/ predicts the held VREF at any temperature and trim code from four block decks run on the corner's libraries and cells (vref verification, "How the trim code is found"). We judge it against the transistors in top_tc, which prints the model's VREF at the corner's temperature against the settled VREF of the whole circuit (model_error_mv), the model's drift from 0 to 85 °C against the transistors' (model_drift_error_mv), and checks that the model's code drifts less from 0 to 85 °C than both neighbours (code_margin_mv).

At tt the terms add up as follows at code 7 and 27 °C, as trim_model printed them in the fresh-clone CI run of e837434 (extracted array). The core's step term is the core bench's output less the ideal charge sum of its own VBE, and x's and y's readings split it into the first four rows below.

| Term | mV at vref |
|---|---|
| S3's step on x when p1e falls | −0.24 |
| y's move between the two samples | −0.61 |
| the rest of the OTA's input move, less the gain term | +0.11 |
| what x's readings leave of the bench's output (the remainder) | +0.16 |
| finite OTA gain, 75.9 dB at β = 0.163 | −0.20 |
| out to what CH keeps (S6 and the 40 ns hold pulse) | +0.61 |

## Design failures met

- **Injection from an ideal out.** The first model took S3's and S6's injection from a bench of the switches alone, with out an ideal source, and the gain term from a0_db. At tt it read 1.3 to 1.8 mV above the transistors, and its drift from 0 to 85 °C was 0.66 mV short, so it kept code 8 where code 7 drifts less. In the whole circuit x rose by 44 µV when S3 opened, not fell by 75 µV as on the bench, and y fell by 68 µV between p1e fall and hold fall, which the loop carries onto out through 1/β. Both come from the OTA's input pair, whose gate charge follows its tail and drain nodes from phase 1 to phase 2, and neither exists without the OTA. The step terms now come from sc_core, and the charge on x splits them into terms.
- **VBE from operating points.** The operating points of the emitter stage gave ΔVBE 0.16 mV higher than the frames of the whole circuit at 27 °C, which is 0.5 mV at vref through CB/CF. VBE is now read at the sampling instants of steady frames.
- **A false crossing at t = 0 in the trim search.** The search read VBE with `when v(p1e)=v(half) fall=5` and `when v(hold)=v(half) fall=4`. At t = 0 both nets sat within 1e-18 V of half, and at 0 °C the sign of that residue counted a false fall, so the cold point was read in frame 4, behind a long hold pulse, and the hot point in frame 5. The model's drift then read about 0.13 mV high at every corner, and whenever zero drift fell more than half a step above a code the model picked the worse neighbour (trim_code −0.222 mV at slow_cold in the fresh-clone run of 6788d4b). The search now writes its transients, and model/records.py reads them by time, counting frames from the first rise of p1 after enable and taking the first steady frame and the sampling instants from the timing function, with the mean of three frames. A test puts a false rise of p1 and of hold near t = 0 into a record and reads the same frames.
- **The emitter-stage fixture with x on vcm.** The first fixture tied x, y and out to vcm. In phase 2 CB's charge pulls vcm down, the vcm follower recovers slowly, and vbe follows vcm through CB, so VBE1 read 0.98 mV high at 0 °C at slow_cold (0.70575 V against 0.70493 V in the whole circuit). The blocks' own model was 3.9 mV off the transistors there (top_tc at slow_cold, 66b9773, extracted array). x is now held at vcm by an ideal buffer, where the OTA's loop keeps it, and VBE1 reads 0.70477 V. The blocks' own model is then 0.16 to 0.26 mV off at the three corners.
- **The charge equation short of the core bench's output.** The model added up the core's terms from x's readings, out = ideal + (x2 − x1s)/β, with the ideal charge sum taken from the emitter stage. On the core bench itself, with the bench's own VBE at its code, that sum fell 0.19 mV short of the bench's output at 0 °C and 0.09 mV short at 85 °C at tt, 0.36 to 0.22 mV short at slow_cold, and 0.06 to 0.16 mV over it at fast_hot (sc_core of the fresh-clone run of abeee4f). Read at earlier instants in phase 2 the gap was larger (0.35 mV 20 ns before hold falls, tt at 0 °C), so it is charge still moving at the sample on capacitance that x's small-signal total does not include. Over phase 2 the gap follows the move of x against the input pair's tail node, and a fit gives 0.41 pF to the tail (the pair's gate), but it leaves ±50 µV at the sample that changes with temperature, so one linear capacitance does not close it. Its change from 0 to 85 °C, about +0.1 mV, went straight into the model's drift, which missed the transistors' by 0.082 to 0.123 mV against the 0.1 mV row. The core's term is now the bench's output less the ideal charge sum of the bench's own VBE, taken whole, and x's readings only split it, with what they leave printed as the remainder. Recomputed on the same run's folders the drift error is 0.015 to 0.059 mV at the corners and 0.006 to 0.053 mV on the four samples, with the same codes.
- **Ideal phase edges on the core bench.** With 0.1 ns ideal phases on vref_core and a 1 ns time step, S3's step on x drifted 26 µV more from 0 to 85 °C than in the whole circuit at fast_hot, and the run's model drifted 0.114 mV more than the transistors there. The core bench now drives vref_core through the kit buffers and route loads of vref_top, at the whole-circuit decks' time step (2 ns), and the drift error at fast_hot is 0.087 mV.

## The model against the transistors

top_tc in the fresh-clone CI run of e837434 (extracted array, other blocks schematic) gives:

| Corner | Code | Zero-drift code | Code margin | model_error_mv (blocks alone) | model_drift_error_mv (run's model) | blocks_drift_error_mv |
|---|---|---|---|---|---|---|
| tt | 7 | 7.15 | 0.61 mV | 0.27 | 0.013 | 0.042 |
| slow_cold | 7 | 6.69 | 0.32 mV | 0.47 | 0.049 | 0.063 |
| fast_hot | 8 | 8.09 | 0.71 mV | 0.10 | 0.015 | 0.020 |

On the four samples at tt the run's model drifts 0.005 to 0.046 mV from the transistors, and model_error_mv, which there comes from the run's model, is 0.03 to 0.56 mV. The blocks' model is further off on the samples (0.36 to 1.81 mV in drift), because its block decks cannot share the sample's draw. Before the core's step term was taken whole (c673e1e, with three-frame block decks) the run's model read 0.074, 0.030 and 0.087 mV at the three corners.

To see how much of that is numerical, top_tc at tt ran once more with reltol = 1e-5 and every time step halved (the whole-circuit transients at 1 ns, the block decks at 1 ns), outside CI, on a copy of commit 929ac58 (24.7 CPU-minutes against about 10). model_drift_error_mv moved from 0.074 to 0.076 mV, blocks_drift_error_mv from 0.025 to 0.027 mV and the zero-drift code from 7.035 to 7.034. The numerical part of the drift error is therefore about 2 µV, and the rest belongs to the model.

The block decks now run two frames, which moved the drift error at fast_hot by less than 1 µV when it was tried on the same run's folder.

The run's model reads VBE1 with the residue that the OTA's loop leaves on vbe at hold fall, while the fixture with an ideal x reads it 54 to 74 µV lower (tt, sc_core against emitter_clocked at code 8). Since the core's step term is now the core bench's output less the ideal sum of the core bench's own VBE, the run's VBE and that term agree, and the run's model is the closer of the two at every corner. We keep the run's VBE for the choice, because on a mismatch sample only the run sees the sample's emitter stage.

## The run's own capacitors

Every cap_cmim unit carries its own mismatch draw, and a block deck draws differently from the whole-circuit run even with the same seed. The model used to take the block deck's draw, so on the fixed-seed samples it missed the transistors by up to 2.02 mV (sample 2, before the re-centring). Now each whole-circuit run reads every unit of its own array by name (@c.PATH.c1[capacitance]) right after its first operating point, model/array_capacitors.py sums them by the nets they join, and the model replaces the block deck's units by them, keeping the wiring that the block deck measured. On the four samples at tt (`signoff sim signoff/vref.toml top_tc --corner tt --samples 4` on commit fc061c7, extracted array with the half unit) the model is within 0.23 to 0.45 mV of the transistors.

## Codes that sit between two steps

The row trim_code asks that the model's code drift less from 0 to 85 °C than both neighbours. One code step changes the drift by about 0.87 mV, so where the zero-drift point falls close to the half step between two codes, both drift by about 0.43 mV and the model must be right to a few tens of µV to pick the better one. With CA = 11 units and CB0 = 57 whole units the zero-drift point fell at 6.54, 5.42 and 7.55 at tt, slow_cold and fast_hot. The half unit in CB0 (doc/notes/cap_array.md) moved the corners to 7.04, 6.63 and 8.04 (c673e1e), and the drift error now picks the better code at all three.

On a mismatch sample the point falls where the draw puts it. On the four fixed-seed samples at tt (`signoff sim signoff/vref.toml top_tc --corner tt --samples 4` on e9bcd37) it falls at 6.54, 7.18, 6.75 and 7.49, and the model's drift error is 0.029 to 0.069 mV. Sample 1 lies 0.04 of a step from the half step, where the two codes differ in drift by only 0.07 mV, and the model's code 6 drifts 0.071 mV more than code 7. Sample 4 lies 0.007 of a step from it and passes with 0.012 mV. Before the search read VBE by time, sample 1 read −0.072 mV. In the fresh-clone run of abeee4f, after the new bias_ok was merged, the four samples drew differently (zero drift at 5.12, 6.66, 6.27 and 6.78) and trim_code_mismatch was met on all of them (0.29 to 0.68 mV), with drift errors of 0.053 to 0.145 mV. The same run read 0.082 to 0.123 mV at the corners. That was the core's step term short of the core bench's output (Design failures met), and with the term taken whole the run of e837434 reads 0.013 to 0.049 mV.

## Limits

The block decks' OTA and switches keep their own mismatch draw, which the model does not share with a run. Leakage on x and y in slow mode is not modelled, so the model is a fast-mode model, and top_modes judges the step to slow mode. Its noise figure is the kT/C part of the sampled noise only, and top_noise estimates the whole.
