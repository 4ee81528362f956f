# Held + input and the phase-2 settling

The OTA's + input is the held node y. S7, a replica of S3 with its half-size dummies, samples vcm onto CY (110 units, the same count as hangs on x) while p1y is high, which is the first half of phase 1. y therefore freezes ten clocks before p1e falls in fast mode and 247 clocks before in slow mode, and x settles onto the frozen y through the phase-1 unity loop before S3 opens. Whatever vcm does before p1y falls (its noise, the kick of the OTA tail, S7's injection and CY's kT/C) is then present in both samples and cancels in the charge equation.

top_run prints the change of y and of x from the last p1e fall to the hold fall after it (y_shift_mv, x_shift_mv), so that the cancellation can be seen. At tt, on the schematic before the array was drawn, y moved by −0.089 mV and x by 0.000 mV between the two samples (`signoff sim signoff/vref.toml top_run --corner tt`).

top_restart also starts the circuit twice with the supplies already up and enable low, once with y held at 0 V (as after a long enable-off, when leakage has drained CY) and once at vdd, and judges the time to valid and VREF at valid for both (ystart_valid_time_us, ystart_valid_error_mv). In both cases the OTA's first current pulls y towards 0.7 to 1.0 V through the input device's gate capacitance when en rises, and the first p1y brings it back to vcm within one frame.

## Design failures met

- **Ripple from hold closing early.** With the held input in place, top_run at tt showed 2.8 mV of VREF ripple peak to peak (schematic array) and 7.3 mV with the extracted array. S6 closed at position 37 of the frame, 12 clocks into phase 2, while out was still 2.5 to 6 mV short of its final value, and CH (with the 0.5 pF load) was pulled down to out and then recovered with it. The shortfall follows the emitter node: vbe falls by ΔVBE at 1 µA in phase 2 and settles with a time constant of about 48 ns on the extracted array, and out follows it through CB/CF. A wider OTA in a run folder (twice the tail and second-stage current) gave only 174 µA and a time constant of 26 ns on out, because the emitter node stays the slow one. The fix has two parts: the array's wiring on vbe is cut (doc/notes/cap_array.md), and the hold window is moved towards the end of phase 2 once the design review of that change is in doc/design_review.rst (H1 to H5).
- **S6 injection.** When hold opened, S6 (1 µm NMOS, 2 µm PMOS) left +0.31 to +0.36 mV on CH at tt in both modes. Half-size dummies on vref, driven in antiphase, take that to +0.07 mV.
- **y start cases that did not start from 0 V.** The first version set y with `.ic` at t = 0 while the supplies ramped from 0 V, and the supply ramp lifted y to 0.74 V before the first frame. The y cases now start with the supplies up, so `.ic` holds y through the operating point. That operating point needs source stepping (gmin stepping fails), and ngspice finds it.
