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

p1probe is a chain of E sources that adds each net's voltage with its capacitance to x. The array's share comes from a second instance of cap_array in the deck, apart from the core, driven at x with 1 V at 1 MHz while every other port sits on a zero-volt source, so the deck reads the capacitance from x to CA, CF, vbe, each trim plate, y and vss, wiring included, as the extraction gives it. To that the probe adds the 10 fF wire estimate, the switch parasitics of S3 and its dummies (8 fF) and the gate of the OTA's input device, which is read from the operating point with its charge towards tail and d1. At tt on the extracted array x carries 1.092 pF from the array, 27.6 fF of it to y, and the gate adds 461 fF in fast mode and 249 fF in slow mode, so Cx is 1.59 pF in fast mode and Cx/CF is 8.8. Leaving the gate out would put the tail's common-mode noise into the phase-1 sample, although it reaches y through the matched device in the same way.

## Operating points

Each configuration's operating point must be the circuit's own working point, because the spectra of another one belong to another circuit. x, y and vref float in the circuit, so the deck gives them DC paths through 1 GH chokes, which are open above a few hertz: y to vcm, as S7 leaves it; vref to 0.600 V, its held value; and in phase 2 out to x through a source VOFS. VOFS is 0 V in phase 1, where S3 ties out to x, and in phase 2 it is 0.600 V less the x of phase 1, so out sits at 0.600 V while x stays on y plus the OTA's own offset, as it does in the circuit. The deck writes x, y, out, vcm and vref of both operating points to noise_meta.txt, and the script refuses the estimate when one is off its working level:

| Check | Limit |
|---|---|
| y on vcm, both phases | 2 mV |
| x on y, both phases (the OTA's offset) | 30 mV |
| x from phase 1 to phase 2 | 5 mV |
| out on x in phase 1 | 2 mV |
| out at 0.600 V in phase 2 | 5 mV |
| vref at 0.600 V | 5 mV |

It also refuses a run whose log shows that ngspice reached an operating point through its transient fallback. At tt out sat 0.034 mV from 0.600 V in phase 2 and y on vcm.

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

Almost all of the noise is in that phase-1 sample, from 1 to 100 MHz in fast mode and from 100 kHz to 10 MHz in slow mode. In unity feedback, x carries the OTA's output noise above the loop's crossover (the second-stage load xmload, the input pair, the input device's induced gate noise and the zero resistor), about 0.18 mV rms at tt in both modes, and the charge that it leaves on x reaches vref with the gain Cx/CF ≈ 8.8. The bias-core part is mostly the OTA's bias current (XIBFN, XP4, XN1), which xmbias mirrors into xmload and the tail. Stopping the integration at 100 MHz instead of 10 GHz lowers the tt fast figure from 1.69 to 1.63 mV, so the result does not hang on the upper band edge.

## The drawn array

Before the second array instance counted the extraction's wiring, the probe took the MIM units at the capacitance of a unit of its own and missed the array's wiring on x (179 fF at tt, 28 fF of it to y). Worse, the deck's DC paths were resistors (1 GΩ from out to x and 2 GΩ from x to vss) that did not hold the working levels, and the operating point fell back to a transient one 65 times at tt. Out then sat at 37 mV in phase 2 against 0.595 V, y 0.29 V below vcm, and the y term carried 3.6 of the 3.8 mV printed at slow_cold. With the chokes and the checks above, the y term is 0.03 to 0.12 mV.

## Results

Each row comes from `signoff sim signoff/vref.toml top_noise --corner CORNER` on commit a30d9ea (schematic blocks, extracted array with CA:CF = 12:21, before the re-centring) and is an estimate from .noise. Values are mV rms at vref. At fast_hot the corner's temperature is 85 °C, so its two pairs of rows are the same run.

| Corner | Mode | Temperature | noise_mv_rms | OTA | bias core | emitter stage | rest | kT/C at x | kT/C on CH | y (vcm, S7, CY) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 27 °C | 1.76 | 1.53 | 0.67 | 0.32 | 0.07 | 0.45 | 0.064 | 0.039 |
| tt | slow | 27 °C | 1.49 | 1.35 | 0.40 | 0.20 | 0.05 | 0.42 | 0.064 | 0.077 |
| tt | fast | 85 °C | 2.00 | 1.72 | 0.80 | 0.34 | 0.07 | 0.49 | 0.070 | 0.039 |
| tt | slow | 85 °C | 1.68 | 1.52 | 0.48 | 0.22 | 0.06 | 0.46 | 0.070 | 0.074 |
| slow_cold | fast | 0 °C | 1.49 | 1.24 | 0.63 | 0.34 | 0.08 | 0.40 | 0.059 | 0.072 |
| slow_cold | slow | 0 °C | 1.31 | 1.17 | 0.37 | 0.22 | 0.05 | 0.37 | 0.059 | 0.123 |
| slow_cold | fast | 85 °C | 1.77 | 1.47 | 0.79 | 0.35 | 0.08 | 0.46 | 0.067 | 0.059 |
| slow_cold | slow | 85 °C | 1.54 | 1.38 | 0.46 | 0.22 | 0.06 | 0.43 | 0.067 | 0.109 |
| fast_hot | fast | 85 °C | 2.21 | 1.95 | 0.82 | 0.34 | 0.06 | 0.53 | 0.074 | 0.029 |
| fast_hot | slow | 85 °C | 1.86 | 1.70 | 0.51 | 0.23 | 0.06 | 0.49 | 0.074 | 0.050 |

The worst is 2.21 mV at fast_hot in fast mode, against the stretch limit of 1 mV. The figures are higher than the 1.1 to 1.3 mV that a hand estimate gave, because the input device's gate adds about 40 % to Cx, and with it to the gain from the OTA's noise in phase 1 to vref.

## Design failures met

- The estimate misses the stretch limit by a factor of about two, because the OTA's wideband noise in phase 1 is frozen on x with the gain Cx/CF. A run-folder check with a 4 pF MIM from ib to vdd inside the OTA brought the tt figures to 1.32 mV (fast) and 1.22 mV (slow), so filtering ib alone is not enough. What remains is the OTA's own noise in phase 1, which needs a narrower phase-1 bandwidth when p1e falls or a smaller Cx/CF. Neither is done yet.
- With hold open, vref floats in the phase-1 configuration, and at 85 °C the operating point fell back to a transient one. A noiseless 1 GΩ from out to vref gave it a DC path, but the resistive paths still let the operating points land away from the circuit's (The drawn array, above). The chokes to the working levels replaced them.
- `setplot noise1` found no plot after the first analysis, because ngspice numbers every new plot. The deck now uses `setplot previous` right after each .noise run.
- `if $mode = fast` compared vectors, not words, so every pass took the slow-mode branch, and the 85 °C fast-mode run was in slow mode (the first fast-mode run was right only because VFAST starts high). The loop now runs over the numeric level of the fast pin.
- The first single-sample cut tied x to out through 1 TΩ. Gate leakage into x (20 pA in fast mode at tt, 126 pA at fast_hot) drove out into the rail. 1 GΩ from out and 2 GΩ to vss kept out within 0.13 V of its working level on the schematic, but not on the extracted array, and the chokes replaced them.
- The .noise run stopped with "ac input not found" because VDD had no AC value. VDD now carries ac 1, which only scales inoise, and it is set to ac 0 during the .ac checks.
- Device names built as `$dev.nsg13_lv_pmos` were read as one variable name. The deck writes `{$dev}` instead.

## Poly resistor noise

The kit's rppd and rhigh are OSDI devices (r3_cmc), and they do make noise in .noise. A lone rppd in a run folder gave 9.25 nV/√Hz against 9.24 nV/√Hz from 4kTR, plus some 1/f noise. The script checks it in every run by integrating the body thermal noise of the core resistor XRC and of the OTA's zero resistor XRZ in the phase-2 run (rppd_core_*_uv_rms, rppd_zero_*_uv_rms), and the run fails if either is zero.

## Gate leakage into x

The DC paths matter because gate current flows into x through the oxide of the OTA's input device, the S3 dummies and S3 itself, 8 to 20 pA at tt and up to 126 pA at fast_hot. With y held, the matched leakage of the input pair and the S7 dummies enters both inputs as common mode. The chokes carry that leakage at DC and are open in the band that the estimate integrates.
