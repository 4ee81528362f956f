# top_noise

top_noise estimates the noise of the value that CH holds on vref. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate built from .noise runs of vref_core in static configurations, with vref_load on vref and trim code 8. The deck writes each generator's output density, and scripts/noise_estimate.py combines them.

## The held value as two samples

x floats from p1e fall to the end of phase 2, so the charge on x is conserved between the two instants that set the held value:

    CF·vout = Cx·(x2 − x1) + CA·vbe1 + CB·(vbe1 − vbe2)

Here x1 and vbe1 are taken when p1e falls, and x2, vbe2 and vout when hold falls. Every noise source therefore reaches the held value twice, once through the charge frozen on x at the end of phase 1 and once through the phase-2 loop, and the two samples are Δ apart. The deck runs .noise in three configurations:

| Sample | Instant | Configuration | .noise output |
|---|---|---|---|
| phase 1 | p1e fall | p1, p1e and i8 high, OTA in unity feedback through S3, CA and CB on vbe at 8 µA, CF to vss, y held | p1probe, minus the charge on x over CF |
| phase 2 | hold fall | p2, hold and i1 high, CF in feedback, CA on vss, CB on vbe at 1 µA | v(vref) |
| y | p1y fall | as phase 1 with p1y high, so that S7 ties y to vcm | v(y) |

p1probe is a chain of E sources that adds each plate's voltage with its capacitance. The charge on x counts the MIM plates (CA, CB0, the trim units and CF), the 20 fF wire, the switch parasitics of S3 and its dummies (8 fF) and the gate of the OTA's input device, which is read from the operating point with its charge towards tail and d1. The gate is large (260 fF in fast mode, 140 fF in slow mode at tt), so Cx is 1.21 pF in fast mode against 0.93 pF of MIM and wire. Leaving the gate out would put the tail's common-mode noise into the phase-1 sample, although it reaches y through the matched device in the same way.

Δ comes from rtl/vref_seq.sv. p1e falls at position S − 3 of phase 1 and hold at position 2S − 3, so the two samples are exactly one slot apart, 25 clocks (250 ns) in fast mode and 500 clocks (5 µs) in slow mode. The script takes both edges of the steady frame from model/seq_timing.py, which runs the RTL in Icarus, and the 100 MHz clock from the sequencer's d_cosim netlist, and it fails if either cannot be read.

For one generator with phase-1 density A1 and phase-2 density A2 at vref, the held value has the density

    A1² + A2² − 2·A1·A2·cos(2πfΔ)

and the script integrates it from 1 kHz to 10 GHz. The spectra list each device's total beside its generators, and the MOS model names two different generators `flicker`, so the script takes only the leaves (each name that is no other name's prefix) by position. It fails if they do not add up to onoise_spectrum within 1 %. Each interval of the frequency grid is integrated exactly, because above 1/Δ the cosine turns many times between two grid points. Components slower than 1/(2πΔ) cancel where the two transfers are equal, and they remain as (A1 − A2)² where they differ. The OTA's own noise reaches the first sample through the unity loop and the second through β ≈ 0.17 with CH, so its two transfers are far from equal above a few hundred kHz.

## The phase assumption

.noise gives each density but not its phase. The estimate takes the two transfers of every generator as real and opposite in sign, which is what the charge equation gives for anything that moves x or vbe at both instants. The deck checks this with .ac transfers of single injections in both configurations: a current across the OTA's input device xm2, one into vbe, one across the second-stage load xmload and one into the OTA's bias line ib. At tt the phase of G2/G1 for xm2 and vbe is within 6° of 180° from 10 kHz to 100 kHz in both modes. It leaves 180° near the loop bandwidths (156° at 4 MHz for xm2 and 116° for vbe in fast mode), where the cosine already turns fast enough that the cross term averages out. For all four sources the exact combination with the measured phases differs from the assumed one by less than 1 % at every corner and mode (phase_check_* from 0.993 to 1.0003). Below 10 kHz the DC paths of x, y and vref bend the transfers (−152° at 1 kHz), but the band from 1 to 10 kHz adds at most 0.06 mV to any block at tt.

## kT/C terms and y

The generators of S3 and its dummies are replaced by the charge frozen on x when p1e falls, sqrt(kT·Cx)/CF at vref, with Cx the total above. This is conservative, since .noise gives S3 only 0.20 mV at tt in fast mode because the loop holds x during phase 1 (noise_x_switch_*). The generators of S6 are likewise replaced by the voltage left on CH when hold falls, sqrt(kT/CH).

y is frozen when p1y falls and is then common to both samples. Its noise (vcm's noise as seen through S7, plus S7's own, which integrates to kT/CY) therefore enters only through the sum of its two transfers. That sum is nearly zero, because x settles onto y in phase 1 and the phase-2 loop holds x at y again. The y configuration gives y's sampled noise (0.69 to 0.74 mV rms at every corner), and an .ac run with a current into y gives |G1y + G2y|, read at 100 kHz (0.007 to 0.25). At DC only the OTA's finite gain leaves a residual, and the DC paths bend the transfers below 10 kHz, so the 100 kHz value is an upper estimate. The y term is 0.005 to 0.18 mV. The same run also checks the probe. At tt in fast mode the two transfers from y are 5.47 and 5.465 at 100 kHz, which they can only be if p1probe counts the charge on x as the phase-2 circuit does.

All terms are added as a root sum of squares. The deck runs fast and slow mode at the corner's temperature and again at 85 °C, and the script prints noise_mv_rms for all four, so the stretch row is judged on the worst.

## Results

Each row comes from `signoff sim signoff/vref.toml top_noise --corner CORNER` on the schematic and is an estimate from .noise. Values are mV rms at vref.

| Corner | Mode | Temperature | noise_mv_rms | OTA | bias core | emitter stage | rest | kT/C at x | kT/C on CH | y (vcm, S7, CY) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 27 °C | 1.69 | 1.36 | 0.85 | 0.34 | 0.07 | 0.41 | 0.064 | 0.021 |
| tt | slow | 27 °C | 1.48 | 1.28 | 0.59 | 0.22 | 0.05 | 0.39 | 0.064 | 0.067 |
| tt | fast | 85 °C | 1.93 | 1.55 | 0.98 | 0.37 | 0.08 | 0.44 | 0.070 | 0.016 |
| tt | slow | 85 °C | 1.67 | 1.45 | 0.68 | 0.24 | 0.06 | 0.42 | 0.070 | 0.056 |
| slow_cold | fast | 0 °C | 1.44 | 1.10 | 0.77 | 0.33 | 0.08 | 0.36 | 0.058 | 0.112 |
| slow_cold | slow | 0 °C | 1.32 | 1.11 | 0.54 | 0.23 | 0.05 | 0.35 | 0.058 | 0.184 |
| slow_cold | fast | 85 °C | 1.71 | 1.32 | 0.93 | 0.37 | 0.08 | 0.42 | 0.067 | 0.033 |
| slow_cold | slow | 85 °C | 1.56 | 1.33 | 0.66 | 0.24 | 0.06 | 0.40 | 0.067 | 0.091 |
| fast_hot | fast | 85 °C | 2.09 | 1.72 | 1.01 | 0.38 | 0.07 | 0.48 | 0.074 | 0.005 |
| fast_hot | slow | 85 °C | 1.81 | 1.58 | 0.72 | 0.26 | 0.07 | 0.45 | 0.074 | 0.025 |

The worst is 2.09 mV at fast_hot in fast mode, against the stretch limit of 1 mV. One tt run takes 27 to 31 s of CPU, about 2 s of it in the script.

The single-sample estimate that this bench replaces gave 4.04 mV at tt in fast mode while vcm drove the OTA's + input, and 0.72 mV at tt in fast mode once y was held (the previous deck, run here before this change). Both counted only the phase-2 sample. The new figure is larger because it also counts the charge frozen on x at the end of phase 1.

Almost all of the noise is in that phase-1 sample, from 1 to 100 MHz in fast mode and from 100 kHz to 10 MHz in slow mode. In unity feedback, x carries the OTA's output noise above the loop's crossover (the second-stage load xmload, the input pair, the input device's induced gate noise and the zero resistor), about 0.18 mV rms at tt in both modes, and the charge that it leaves on x reaches vref with the gain Cx/CF ≈ 7. The bias-core part is mostly the OTA's bias current (XIBFN, XP4, XN1), which xmbias mirrors into xmload and the tail. Stopping the integration at 100 MHz instead of 10 GHz lowers the tt fast figure from 1.69 to 1.63 mV, so the result does not hang on the upper band edge.

## The drawn array

Since the array is drawn, top_noise simulates its extraction like every other deck. The probe still counts the MIM units with the capacitance of a unit of its own (XCUNIT) and the 10 fF wire estimate on x, and it does not see the array's own wiring on x (179 fF at tt, extracted, of which 28 fF to y and 34 fF to the bottom plates). On the extracted array the charge probe and the kT/C at x are therefore low by roughly 15 %, and y no longer cancels in the estimate: at tt in fast mode the y term read 0.79 mV against 0.02 mV on the schematic array (`signoff sim signoff/vref.toml top_noise --corner tt`, before the final OTA). Counting the array's wiring capacitors in the probe would mend both.

## Design failures met

- The estimate misses the stretch limit by a factor of about two, because the OTA's wideband noise in phase 1 is frozen on x with the gain Cx/CF. A run-folder check with a 4 pF MIM from ib to vdd inside the OTA brought the tt figures to 1.32 mV (fast) and 1.22 mV (slow), so filtering ib alone is not enough. What remains is the OTA's own noise in phase 1, which needs a narrower phase-1 bandwidth when p1e falls or a smaller Cx/CF. Neither is done yet.
- With hold open, vref floats in the phase-1 configuration, and at 85 °C the operating point fell back to a transient one. A noiseless 1 GΩ from out to vref now gives it a DC path, and it converges with gmin stepping.
- `setplot noise1` found no plot after the first analysis, because ngspice numbers every new plot. The deck now uses `setplot previous` right after each .noise run.
- `if $mode = fast` compared vectors, not words, so every pass took the slow-mode branch, and the 85 °C fast-mode run was in slow mode (the first fast-mode run was right only because VFAST starts high). The loop now runs over the numeric level of the fast pin.
- The first single-sample cut tied x to out through 1 TΩ. Gate leakage into x (20 pA in fast mode at tt, 126 pA at fast_hot) drove out into the rail, so x now has 1 GΩ from out and 2 GΩ to vss, which keep out within 0.13 V of its working level.
- The .noise run stopped with "ac input not found" because VDD had no AC value. VDD now carries ac 1, which only scales inoise, and it is set to ac 0 during the .ac checks.
- Device names built as `$dev.nsg13_lv_pmos` were read as one variable name. The deck writes `{$dev}` instead.

## Poly resistor noise

The kit's rppd and rhigh are OSDI devices (r3_cmc), and they do make noise in .noise. A lone rppd in a run folder gave 9.25 nV/√Hz against 9.24 nV/√Hz from 4kTR, plus some 1/f noise. The script checks it in every run by integrating the body thermal noise of the core resistor XRC and of the OTA's zero resistor XRZ in the phase-2 run (rppd_core_*_uv_rms, rppd_zero_*_uv_rms), and the run fails if either is zero.

## Gate leakage into x

The DC paths matter because gate current flows into x through the oxide of the OTA's input device, the S3 dummies and S3 itself, 8 to 20 pA at tt and up to 126 pA at fast_hot. With y held, the matched leakage of the input pair and the S7 dummies enters both inputs as common mode. The three noiseless resistors (x to out, x to vss, y to vcm) and the fourth from out to vref only shape the spectra below 1 kHz, where the integration starts.
