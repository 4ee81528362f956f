# Held + input and the phase-2 settling

The OTA's + input is the held node y. S7, a replica of S3 with its half-size dummies, samples vcm onto CY (as many units as hang on x, 102 since the array was re-centred) while p1y is high, which is the first half of phase 1. y therefore freezes ten clocks before p1e falls in fast mode and 247 clocks before in slow mode, and x settles onto the frozen y through the phase-1 unity loop before S3 opens. Whatever vcm does before p1y falls (its noise, the kick of the OTA tail, S7's injection and CY's kT/C) is then present in both samples and cancels in the charge equation.

top_run prints the change of y and of x from the last p1e fall to the hold fall after it (y_shift_mv, x_shift_mv), so that the cancellation can be seen. At tt, on the schematic before the array was drawn, y moved by −0.089 mV and x by 0.000 mV between the two samples (`signoff sim signoff/vref.toml top_run --corner tt`).

top_restart also starts the circuit twice with y set by `.ic`, once at 0 V (as after a long enable-off, when leakage has drained CY) and once at vdd, and judges the time to valid and VREF at valid for both (ystart_valid_time_us, ystart_valid_error_mv). Both starts have every supply at its level from t = 0, because y can't sit at vdd above an unpowered n-well. CY keeps y within 0.1 mV of where it started until enable rises (3.2 mV at fast_hot from vdd, by leakage).

The sequencer raises p1y together with en, and keeps it high while it waits for bias_ok and through the two lead-in clocks, so the first frame's p1y only continues a sample that began at enable. From vdd, CY first shares its charge with vcm's decap, which the power-down clamp has just released from 0 V, and the two come together near 0.55 V within about 50 ns at slow_cold. As the core starts, the vcm follower overshoots to about 0.74 V and y follows it until the first p1y falls (a 5 µs rerun of the start from vdd with vcm saved, from the header and cells of a slow_cold run of the same commit as the table, rshunt at 1 TΩ). The next three p1y pulses bring y back, because between them the sink pulls vcm down alone. The start from 0 V rides the same overshoot and ends up in nearly the same place.

| Corner, code | y at the first four hold falls, start from 0 V | start from vdd | y settled | ystart_valid_error_mv, from 0 V / vdd | ystart_valid_time_us |
|---|---|---|---|---|---|
| slow_cold, 7 | 0.531, 0.435, 0.404, 0.398 V | 0.605, 0.477, 0.415, 0.400 V | 0.397 V | 0.443 / 0.366 | 2.714 |
| tt, 7 | 0.562, 0.438, 0.408, 0.404 V | 0.671, 0.487, 0.417, 0.405 V | 0.404 V | 0.587 / 0.579 | 2.624 |
| fast_hot, 8 | 0.568, 0.439, 0.421, 0.420 V | 0.690, 0.475, 0.425, 0.420 V | 0.420 V | 0.757 / 0.762 | 2.614 |

The figures come from `signoff sim signoff/vref.toml top_restart --corner CORNER --samples 0` at each corner (commit 35b099b, schematic blocks with the extracted array). valid rises at the fourth hold fall, when y is still 1 to 3 mV above its settled value. Because y is common to both samples of a frame, that moves VREF by little, and the y starts now give about what the restarts give (restart_valid_error_mv 0.325, 0.578 and 0.776 mV in the same runs).

## Design failures met

- **Ripple from hold closing early.** With the held input in place, top_run at tt showed 2.8 mV of VREF ripple peak to peak (schematic array) and 7.3 mV with the first extracted array. S6 closed at position 37 of the frame, 12 clocks into phase 2, while out was still 2.5 to 6 mV short of its final value, and CH (with the 0.5 pF load) was pulled down to out and then recovered with it. The shortfall follows the emitter node: vbe falls by ΔVBE at 1 µA in phase 2, and on the extracted array it settled with a time constant of about 47 ns, against 22 ns from its small-signal capacitance (0.855 pF) and conductance (39.5 µS) alone. The rest comes from x, which the loop is still pulling back and which reaches vbe through CB. A wider OTA in a run folder (twice the tail and second-stage current, 174 µA in all) brought out's time constant only from 32 to 26 ns. We cut the array's wiring on vbe from 355 to 177 fF (doc/notes/cap_array.md) and moved the hold pulse into the last quarter of phase 2, after a review of that change (doc/design_review.rst, H1 to H5).
- **S6 and its dummies.** When hold opened, S6 (1 µm NMOS, 2 µm PMOS) left +0.31 to +0.36 mV on CH at tt in both modes. Half-size dummies on vref, driven in antiphase, took that to +0.07 mV, but hold and holdb switch one inverter delay apart and the dummies doubled the spikes on vref at each edge (1.7 mV peak to peak over 0.1 ns). With the 40 ns hold pulse, a 1 µm TG left CH 8 mV short of final after seven frames at slow_cold, because both devices are weak at mid-supply at 1.08 V and 0 °C. S6 is now a 2 µm NMOS and a 4 µm PMOS without dummies. Its edges still put about 1.4 to 1.8 mV of spikes on vref, so the ripple row is not met.
- **Trim search disturbed by the first hold pulses.** With the 40 ns pulse, the first hold pulses charge CH from 0 V, and each closing kicks x by about 6 mV and, through CB, vbe. At tt and 85 °C the one-unit VBE that the search took in the second frame read 1.3 mV low, which moved the code from 8 to 2 and VREF to 0.580 V. The search now takes VBE in the last frame of a 3.4 µs transient, where it reads within 0.1 mV of the settled value.
- **Held values that ring after a change.** In fast mode each value held after a trim change or a supply step carries about a tenth of the error of the one before, with the sign reversed (597.874, 597.481, 597.513, 597.512 mV at tt, 0 °C). The fast-mode windows of top_tc and top_line now start after the third hold pulse, and every settled window must agree frame to frame within 20 µV.
- **What the ripple is made of.** In a 4.2 µs rerun of top_tc's deck at tt from the fresh-clone sign-off run of 05ecfdb, at code 8 and 27 °C with out saved, CH held 1.0 mV above out after hold fell. Each 40 ns hold pulse pulled vref 0.65 mV towards out before S6 opened and left it 0.65 mV higher again (594.98 and 595.63 mV, out at 594.63 mV), and the edge spikes came on top of that. A fix must therefore remove S6's net step as well as the spikes at its edges, for example dummies against the net step with a series resistor between CH and the pin against the spikes. That changes the output stage, so it needs a design review of its own first.
- **y from vdd at the start.** With p1y high only in the first half of phase 1, the start from vdd missed ystart_vref_at_valid at slow_cold. CY at 1.08 V shared its charge with vcm at every p1y, and the vcm follower sinks only its bias current (about 0.6 V/µs on its decap), so y fell by only about 130 mV a frame (0.774, 0.644, 0.514 and 0.428 V at the first four hold falls against 0.397 V settled). VREF was 3.47 mV from its final value when valid rose (top_restart at slow_cold, code 7, commit 1c8f322 with the trim search's window mended as below, run by ngspice from signoff's header and cells, schematic blocks with the extracted array). p1y now rises with en, so CY shares its charge once, with a decap still at 0 V, and the sink works on y for the whole wait for bias_ok. Two other fixes were weighed. Four copies of the follower's sink (2.5 µA at slow_cold) settled y by the second hold fall in a rerun of the start from vdd on the same header, with p1y as before. VREF at valid was still 0.51 mV off, no better than with the sequencer fix, while vcm fell by 46 mV and both modes would draw about 2.7 µA more at tt. Holding valid back until y settled would have cost two frames (1 µs in fast mode). After a short enable-off S7 now also shares y with a vcm that the clamp has just held at 0 V, but the restarts and top_modes stayed where they were (each run from the same header with the RTL before and after). At fast_hot restart_valid_error_mv went from 0.770 to 0.776 mV, and at tt top_modes gave the same supply currents (87.62 µA fast, 24.28 µA slow) and mode_delta_mv 0.667 against 0.666 mV.
- **The trim search ran across the first restart.** The trim search now runs 4.3 µs from enable, and top_restart's first enable-off window starts at 3.5 µs, so the search's last steady frame was cut short and the model gave no code at any corner. The deck now sets the windows only for the run itself (restarts=0 by default).
- **The start from 0 V found no operating point at tt.** With every node shunted by 1 TΩ, dynamic and true gmin stepping, source stepping and the transient fallback all failed at tt (codes 6 and 7), while the same operating point without y held by `.ic` converged. The y starts now run with rshunt at 100 GΩ, which converged by dynamic gmin stepping at slow_cold, tt and fast_hot, and which is a time constant of 90 ms on CY. The shunt also drains the npn node of the bias_ok replica while the core is off (0.021 V against 0.136 V at 1 TΩ, slow_cold), so bias_ok rises 47 ns later and valid 50 ns later (2.714 against 2.664 µs). That errs towards a late valid, because the shunt itself carries away the leakage that charges that node.
