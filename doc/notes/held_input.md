# Held + input and the phase-2 settling

The OTA's + input is the held node y. S7, a replica of S3 with its half-size dummies, samples vcm onto CY (as many units as hang on x, 102 since the array was re-centred) while p1y is high, which is the first half of phase 1. y therefore freezes ten clocks before p1e falls in fast mode and 247 clocks before in slow mode, and x settles onto the frozen y through the phase-1 unity loop before S3 opens. Whatever vcm does before p1y falls (its noise, the kick of the OTA tail, S7's injection and CY's kT/C) is then present in both samples and cancels in the charge equation.

top_run prints the change of y and of x from the last p1e fall to the hold fall after it (y_shift_mv, x_shift_mv), so that the cancellation can be seen. At tt, on the schematic before the array was drawn, y moved by −0.089 mV and x by 0.000 mV between the two samples (`signoff sim signoff/vref.toml top_run --corner tt`).

top_restart also starts the circuit twice with y set by `.ic`, once at 0 V (as after a long enable-off, when leakage has drained CY) and once at vdd, and judges the time to valid and VREF at valid for both (ystart_valid_time_us, ystart_valid_error_mv). Both starts have every supply at its level from t = 0, because y can't sit at vdd above an unpowered n-well. CY keeps y within 0.1 mV of where it started until enable rises (3.2 mV at fast_hot from vdd, by leakage), and the first edges of the sequencer move it by up to 20 mV at tt before the first p1y (a 0.7 µs rerun of both starts from the header and cells of a tt run), 0.49 µs after the start at slow_cold. p1y then pulls vcm towards y by charge sharing before the follower brings both back, which from vdd takes four frames at slow_cold (doc/notes/whole_circuit_decks.md).

## Design failures met

- **Ripple from hold closing early.** With the held input in place, top_run at tt showed 2.8 mV of VREF ripple peak to peak (schematic array) and 7.3 mV with the first extracted array. S6 closed at position 37 of the frame, 12 clocks into phase 2, while out was still 2.5 to 6 mV short of its final value, and CH (with the 0.5 pF load) was pulled down to out and then recovered with it. The shortfall follows the emitter node: vbe falls by ΔVBE at 1 µA in phase 2, and on the extracted array it settled with a time constant of about 47 ns, against 22 ns from its small-signal capacitance (0.855 pF) and conductance (39.5 µS) alone. The rest comes from x, which the loop is still pulling back and which reaches vbe through CB. A wider OTA in a run folder (twice the tail and second-stage current, 174 µA in all) brought out's time constant only from 32 to 26 ns. We cut the array's wiring on vbe from 355 to 177 fF (doc/notes/cap_array.md) and moved the hold pulse into the last quarter of phase 2, after a review of that change (doc/design_review.rst, H1 to H5).
- **S6 and its dummies.** When hold opened, S6 (1 µm NMOS, 2 µm PMOS) left +0.31 to +0.36 mV on CH at tt in both modes. Half-size dummies on vref, driven in antiphase, took that to +0.07 mV, but hold and holdb switch one inverter delay apart and the dummies doubled the spikes on vref at each edge (1.7 mV peak to peak over 0.1 ns). With the 40 ns hold pulse, a 1 µm TG left CH 8 mV short of final after seven frames at slow_cold, because both devices are weak at mid-supply at 1.08 V and 0 °C. S6 is now a 2 µm NMOS and a 4 µm PMOS without dummies. Its edges still put about 1.4 to 1.8 mV of spikes on vref, so the ripple row is not met.
- **Trim search disturbed by the first hold pulses.** With the 40 ns pulse, the first hold pulses charge CH from 0 V, and each closing kicks x by about 6 mV and, through CB, vbe. At tt and 85 °C the one-unit VBE that the search took in the second frame read 1.3 mV low, which moved the code from 8 to 2 and VREF to 0.580 V. The search now takes VBE in the last frame of a 3.4 µs transient, where it reads within 0.1 mV of the settled value.
- **Held values that ring after a change.** In fast mode each value held after a trim change or a supply step carries about a tenth of the error of the one before, with the sign reversed (597.874, 597.481, 597.513, 597.512 mV at tt, 0 °C). The fast-mode windows of top_tc and top_line now start after the third hold pulse, and every settled window must agree frame to frame within 20 µV.
- **What the ripple is made of.** In a 4.2 µs rerun of top_tc's deck at tt from the fresh-clone sign-off run of 05ecfdb, at code 8 and 27 °C with out saved, CH held 1.0 mV above out after hold fell. Each 40 ns hold pulse pulled vref 0.65 mV towards out before S6 opened and left it 0.65 mV higher again (594.98 and 595.63 mV, out at 594.63 mV), and the edge spikes came on top of that. A fix must therefore remove S6's net step as well as the spikes at its edges, for example dummies against the net step with a series resistor between CH and the pin against the spikes. That changes the output stage, so it needs a design review of its own first.
