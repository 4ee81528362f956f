# top_noise

top_noise estimates the noise that CH holds on vref. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate built from a .noise run and two kT/C terms. The deck holds vref_core in the phase-2 configuration with static control levels (CF in feedback, hold closed, the centre unit alone on the emitter, trim code 8) and loads vref with vref_load.

## How the figure is built

The .noise run integrates the output noise at vref from 1 kHz to 10 GHz. This covers everything the loop passes in phase 2, which is the OTA, the bias core, the emitter stage and the switches. The band edges hardly matter, because the spectrum is flat from 10 kHz to about 2 MHz and has fallen by three decades at 100 MHz. Starting at 100 kHz instead of 100 Hz lowers the loop part at tt from 4.04 to 3.90 mV.

Sampling adds two terms, which the control block computes from the kit's own capacitor values and the corner temperature:

- the charge frozen on x when p1e falls, sqrt(kT·Cx)/CF at vref, with Cx the 110 units on x (CA, CB0, the four trim units and CF) plus the 20 fF wire load,
- the voltage left on CH when hold falls, sqrt(kT/CH).

The three terms are added as a root sum of squares. The deck runs fast mode and then slow mode, and prints noise_mv_rms for each, so the row is judged on the worse of the two.

The .noise summary gives every generator its own integrated value, and the deck sums them by block. The OTA, the emitter stage and the bias core are summed device by device, and the switches, drivers, control ties and the load on vref make up the rest.

## Results

| Corner | Mode | noise_mv_rms | loop | bias core | OTA | emitter stage | rest | kT/C at x | kT/C on CH |
|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 4.05 | 4.04 | 4.00 | 0.52 | 0.23 | 0.07 | 0.36 | 0.064 |
| tt | slow | 3.25 | 3.23 | 3.17 | 0.55 | 0.13 | 0.05 | 0.36 | 0.064 |
| slow_cold | fast | 3.72 | 3.71 | 3.68 | 0.33 | 0.21 | 0.08 | 0.33 | 0.058 |
| slow_cold | slow | 3.06 | 3.04 | 3.00 | 0.45 | 0.14 | 0.06 | 0.33 | 0.058 |
| fast_hot | fast | 4.03 | 4.00 | 3.93 | 0.69 | 0.26 | 0.16 | 0.41 | 0.074 |
| fast_hot | slow | 3.44 | 3.42 | 3.34 | 0.68 | 0.16 | 0.15 | 0.41 | 0.074 |

All values are mV rms at vref. One tt run of both modes takes 14 s of CPU.

The OTA, the emitter stage and the two kT/C terms land close to their budgets in vref: architecture (Budgets), which are 0.4, 0.2, 0.4 and 0.07 mV. The bias core has no budget there, and on its own it misses the specification's stretch limit of 1 mV. Almost all of it reaches vref through vcm. The PMOS sources of the vcm replica and the core mirror (XP5, XP3) and the core resistor put about 0.5 µV/√Hz on vcm, the follower and the 1 pF decap only roll it off above about 2 MHz, and the OTA passes vcm to out with the noise gain 1 + Cx/CF, which is about 6.4. A run-folder check with a 1 µF capacitor on vcm brought the loop part at tt down to 0.72 mV (fast) and 0.62 mV (slow), and the total to 0.81 and 0.72 mV. A much lower corner on vcm, or a vcm filter at the OTA input, is needed to meet the stretch limit.

## Caveats

The estimate takes a single sample. vcm and the OTA's own noise are present in both phases, and the charge equation sees the difference of their values at p1e fall and at hold fall (250 ns apart in fast mode, 5 µs in slow mode). Components slower than 1/(2πΔ), where Δ is that interval, cancel, and faster ones add twice in power. Weighting the tt fast-mode spectrum with that difference gives 5.3 mV for fast mode and 5.7 mV for slow mode, so the figure above is optimistic for the dominant part, not pessimistic.

The kT/C at x leaves out the OTA's input capacitance and the switch junctions on x, and the OTA's excess noise while it drives x in unity feedback. The CH term overlaps with the S6 noise that .noise already carries, which makes the total conservative by at most 0.06 mV.

## Poly resistor noise

The kit's rppd and rhigh are OSDI devices (r3_cmc), and they do make noise in .noise. A lone rppd in a run folder gave 9.25 nV/√Hz against 9.24 nV/√Hz from 4kTR, plus some 1/f noise. The deck checks it in every run by printing the thermal share of the core resistor XRC and of the OTA's zero resistor XRZ (rppd_core_*_uv_rms, rppd_zero_*_uv_rms), and withholds noise_mv_rms if either is zero. Note that the per-device totals of OSDI devices in the .noise summary are wrong (they exceed onoise_total), so the deck sums the named generators of each device instead. The npn13G2 is a built-in device, and its total is correct.

## Gate leakage into x

x floats in phase 2, and the deck needs a DC path there. Gate current flows into x through the oxide of the OTA's input device, the S3 dummies and S3 itself. It is 20 pA (fast mode) and 8 pA (slow mode) at tt, and 126 pA and 83 pA at fast_hot, where the input device carries 49 pA and the dummies 46 pA in fast mode. In the circuit this current is integrated on CF during phase 2. At fast_hot that is 0.17 mV at hold fall in fast mode and about 2.4 mV in slow mode (0.48 mV/µs for 5 µs), so it bears on mode_delta and box_tc as well as on this bench.

## Design failures met

- The first cut tied x to out through 1 TΩ. The gate leakage above would drop 10 V or more across it, so out sat at the rail and the operating point fell back to a transient one. We now use 1 GΩ from out and 2 GΩ to vss, which keeps out within 0.13 V of its working level at every corner.
- The .noise run stopped with "ac input not found" because VDD had no AC value. VDD now carries ac 1, which only scales inoise.
- The kT/C figures were lost once the noise analysis made a new current plot. They are now kept as strings.
- Device names built as $dev.nsg13_lv_pmos were read as one variable name. The deck writes {$dev} instead.
