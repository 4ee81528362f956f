# vref datasheet

vref is a 0.600 V switched-capacitor bandgap reference for an IHP SG13G2 microcontroller. It feeds the chip's 1.2 V ADC and its brown-out comparator, runs from one analog supply of 1.08 to 1.32 V and works from 0 to 85 °C.

## Design

A single diode-connected npn13G2 makes both base-emitter voltages. A row of nine sg13_lv PMOS unit sources feeds it 8 µA in phase 1 (the eight outer units) and 1 µA in phase 2 (the centre unit). The units are switched at their gates, which go to the bias line when on and to vdd when off, so no switch carries the emitter current. ΔVBE = (kT/q)·ln 8 therefore comes from one device and depends only on the ratio of the unit currents.

Capacitor ratios weight VBE and ΔVBE. In phase 1 CA and CB both sit on the emitter node at 8 µA. In phase 2 CA is switched to ground and the node falls by ΔVBE under CB, which stays connected. The charge that both move onto x lands on CF, so the OTA forms

CF·vout = CA·VBE8 + CB·ΔVBE

CA:CF sets VREF near 0.600 V at the best code. CB is a fixed part CB0 plus a 4-bit binary trim of 1, 2, 4 and 8 units, and CB0 is sized so that the best codes of the corners sit near the middle of the trim range. The unit counts are those of spice/cap_array.spice (doc/notes/cap_array.md gives the reasons). All of them are the same MIM units, with one half unit in CB0 and its mirror in CY, in one common-centroid array with a ring of dummies, shown below with the bottom net of every unit.

![MIM unit array, bottom net of every unit](img/cap_array.png)

The OTA is a two-stage Miller amplifier with a PMOS input pair, and it is auto-zeroed. In phase 1 it sits in unity feedback through S3, so its offset is stored on x together with the sampled VBE. S3 opens on p1e, which falls one clock before p1 (bottom-plate sampling). The OTA's + input is the held node y. S7 samples the common-mode voltage vcm onto CY (as many units as hang on x) in the first half of phase 1 only, so y is frozen well before p1e falls. It is also closed from enable until the first frame, so that y starts from vcm whatever CY kept through an enable-off. Whatever vcm does before that is present in both samples and cancels. In phase 2 CF closes the loop and out settles to the reference value.

Late in phase 2 the hold pulse closes S6 and copies out onto CH, a 1 pF MIM capacitor on the vref pin. CH holds VREF until the next hold pulse, so the vref pin must drive gates only. A self-biased PTAT core (bias_core) biases the unit row and the OTA, makes vcm, and reports with bias_ok that its current flows.

A SystemVerilog sequencer (vref_seq) on dvdd makes every control from a 100 MHz clock, and every one of its outputs leaves a flop. A frame is a phase-1 slot followed by a phase-2 slot. Each phase is high for the whole slot except its last two clocks, which are dead time, and the unit enables change only in those dead clocks, make before break.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | supply of the sequencer and its output buffers |
| vss | supply | ground |
| rst_n | in | asynchronous reset of the sequencer, active low |
| enable | in | high starts the reference, low powers the analog core down |
| fast_mode | in | 1 for fast mode, 0 for slow mode, taken at the next frame start |
| trim_in3 to trim_in0 | in | trim code, binary with trim_in0 as the least significant bit, taken at the next frame start |
| vref | out | the reference, held on CH, for gate loads no smaller than vref_load (below) |
| valid | out | high once VREF has been updated four times since the start |

The benches that judge vref load it with vref_load: 0.5 pF of wiring and the input gates of the ADC's reference buffer and of the brown-out comparator, each an sg13_lv PMOS of 4 × 0.5 µm. The rows hold with it, and it is the least load that vref is rated for, since no bench judges the pin with less. With CH alone on the pin, VREF is more than 1 mV from its final value when valid rises at fast_hot, which fails the row "VREF against its final value when valid rises" (a review run outside the benches, in the design review's section "Review of the pin's rating"). valid rises on the clock edge that ends the fourth hold pulse, just before S6 opens, and the charge step that S6 leaves as it opens moves the pin further the less capacitance the pin carries.

## Modes

| Mode | fast_mode | Slot | Frame | OTA and bias current |
|---|---|---|---|---|
| fast | 1 | 25 clocks (250 ns) | 500 ns | full |
| slow | 0 | 500 clocks (5 µs) | 10 µs | about a tenth |

We start in fast mode and change to slow mode once valid is high. valid stays high through the change, and the row "Fast-mode mean VREF against slow-mode mean VREF" judges how far VREF moves. In slow mode CH is refreshed once every 10 µs frame.

## Timing

When enable rises, the bias core starts and the sequencer waits for a fresh rising edge of bias_ok, which it synchronises in two flops. Frames then start. The first three hold pulses after a start run from the middle of phase 2, so that CH charges quickly from where it was, and every later one covers only the last quarter of phase 2, after the emitter node and out have settled. valid rises at the end of the fourth hold pulse.

A frame that takes a new trim code or mode carries no hold pulse. The reset clears the registered code to 0 and the mode to slow, so the first start after a reset in fast mode, or with a code other than 0, takes one frame more than a later restart with the same pins.

valid falls within one clock of enable falling, and enable low powers the core down. If bias_ok falls while enable is high, the frames stop and valid falls too. In both cases the frames start again on the next rising edge of bias_ok with enable high, and valid waits for four fresh updates.

A change of trim code or mode is taken at the next frame start. It restarts the three long hold pulses. While valid is low the change also restarts the count of four, and once valid is high it stays high through the change. VREF then moves to its new value over the next hold pulses. In fast mode each held value carries about a tenth of the error of the one before, with the opposite sign, so the benches take VREF as settled from the third hold pulse after a change.

The plot of the start at the typical corner is under Curves.

## Trim

The code sets CB, and with it the weight of ΔVBE against VBE8. One code step adds one unit to CB and moves VREF by ΔVBE over the 19 units of CF, about 2.9 mV at 27 °C with the 55.2 to 55.3 mV of ΔVBE at 27 °C that unit_row gave at the eight crossings (`make crossings` on e837434, schematic unit row). The step grows with ΔVBE in proportion to absolute temperature, so it moves VREF's drift from 0 to 85 °C by about 0.85 mV, and the right code is the one whose drift is least. The code must be chosen for each part, because the best code moves with process and mismatch. The model put it at 7, 7 and 8 at tt, slow_cold and fast_hot, and between 5 and 8 on the 20 fixed-seed mismatch samples at tt (trim_model, run of e837434).

In simulation the code comes from the error model (model/, and vref verification, "How the trim code is found"). It predicts VREF against temperature at every code from short block simulations at the part's corner, and takes the code whose VREF moves least from 0 to 85 °C. Every whole-circuit bench runs the block simulations within its own run and judges the circuit at the code of that model. top_tc also trims the part as a tester would, from its own VBE read at 0 and 85 °C, and judges the code that this gives. In the run below the two codes agreed at every corner. The blocks' model was within 0.47 mV of the transistors' VREF at the corner's temperature, the model's drift from 0 to 85 °C within 0.05 mV of theirs, and the code drifted less than both neighbours at every corner, by 0.32 to 0.71 mV.

## Results

The table below is from the `signoff run signoff/vref.toml` that CI made in a fresh clone of commit e837434 (verdict SIGNOFF OPEN, CI time 1748 s and 168.2 CPU-minutes), written by `make datasheet`.

| Row | Limit | Worst | Unit | Where | Status | Figure from |
|---|---|---|---|---|---|---|
| Mean VREF at 27 C | at least 0.582, at most 0.618 | 0.6036 | V | slow_cold | pass | extracted |
| Box temperature coefficient, 0 to 85 C, after trim | at most 60 | 8.4072 | ppm/C | fast_hot | pass | extracted |
| Fast-mode mean VREF against slow-mode mean VREF | at most 2 | 0.98892 | mV | slow_cold | pass | extracted |
| Enable to valid, fast mode, supply settled | at most 5 | 2.8741 | us | slow_cold | pass | extracted |
| VREF against its final value when valid rises | at most 1 | 0.76165 | mV | fast_hot | pass | extracted |
| Line sensitivity, 1.08 to 1.32 V | at most 5 | 2.9555 | mV/V | fast_hot | pass | extracted |
| Analog supply current, fast mode | at most 200 | 88.285 | uA | tt | pass | extracted |
| Analog supply current, slow mode | at most 30 | 25.018 | uA | tt | pass | extracted |
| Sampled output noise, an estimate from .noise | at most 1 | 2.2963 | mV rms | fast_hot | open (stretch) | extracted |
| Best trim code over the fixed-seed mismatch run | at least 2, at most 13 | 5 |  | tt sample 12 | pass (stretch) | model |
| Whole circuit, mean VREF at the typical corner | at least 0.582, at most 0.618 | 0.60187 | V | tt | pass | extracted |
| Whole circuit, mean VREF at every corner | at least 0.582, at most 0.618 | 0.60344 | V | slow_cold | pass | extracted |
| Box temperature coefficient under mismatch | at most 60 | 7.7363 | ppm/C | tt sample 2 | pass | extracted |
| Mean VREF at 27 C under mismatch | at least 0.582, at most 0.618 | 0.60311 | V | tt sample 2 | pass | extracted |
| OTA phase margin in every feedback configuration | at least 45 | 64.072 | deg | fast_hot | pass | extracted |
| Unit current after supply ramps of 1 and 100 us | at least 0.5, at most 2 | 0.80001 | uA | slow_cold ramp_us=1 | pass | extracted |
| Drift of the model's code against its neighbours, 0 and 85 C | at least 0 | 0.31791 | mV | slow_cold | pass | model against extracted |
| Model mean VREF against the transistors | at most 2 | 0.47081 | mV | slow_cold | pass | model against extracted |
| Sequencer bench failures, reset test included | at most 0 | 0 |  | tt | pass | RTL |
| Least dead time between the phases | at least 2 | 2 | clocks | tt | pass | RTL |
| Sequencer setup slack, slow corner, 5 % derate | at least 0 | 3.5321 | ns | tt | pass | layout flow |
| Sequencer hold slack, fast corner, 5 % derate | at least 0 | 0.1063 | ns | tt | pass | layout flow |
| Sequencer routing violations | at most 0 | 0 |  | tt | pass | layout flow |
| Box temperature coefficient in slow mode at the code found, 0, 27 and 85 C | at most 60 | 12.088 | ppm/C | slow_cold | pass | extracted |
| Line sensitivity in slow mode at the code found, 1.08 and 1.32 V | at most 5 | 3.4768 | mV/V | fast_hot | pass | extracted |
| Enable to valid after enable off for 50 ns and for 1 us, fast mode, the worse | at most 5 | 2.3741 | us | slow_cold | pass | extracted |
| VREF against its final value when valid rises after a restart, the worse | at most 1 | 0.76844 | mV | fast_hot | pass | extracted |
| Enable to valid with the held OTA input starting at 0 V and at vdd, fast mode, the worse | at most 5 | 2.8741 | us | slow_cold | pass | extracted |
| VREF against its final value when valid rises, the held OTA input starting at 0 V and at vdd, the worse | at most 1 | 0.75948 | mV | fast_hot | pass | extracted |
| Supply at the last rise of bias_ok against the supply at which the centre unit reaches 90 % of its current, en following the supply | at least 100 | 100 | % | slow_cold ramp_us=1 | pass | extracted |
| Current of the unit replica's copy above bias_ok's threshold sink, both read at the flip point of flow, supply settled | at least 15 | 40.378 | % | slow_cold | pass | extracted |
| Current of the unit replica's copy above bias_ok's threshold sink at the flip point of flow, supply settled, under mismatch at slow_cold | at least 15 | 35.212 | % | slow_cold sample 1 | pass | extracted |
| OTA open-loop DC gain | at least 70 | 73.087 | dB | fast_hot | pass | extracted |
| OTA open-loop DC gain at both ends of the supply and temperature ranges | at least 70 | 71.856 | dB | fast_hot temp=85 vdd=1.08 | pass | extracted |
| OTA phase margin at both ends of the supply and temperature ranges | at least 45 | 64.072 | deg | fast_hot temp=85 vdd=1.32 | pass | extracted |
| The model's drift from 0 to 85 C at its code against the transistors' | at most 0.1 | 0.0493 | mV | slow_cold | pass | model against extracted |
| The blocks' model's VREF at its code against top_run's settled mean, fast mode at the corner's temperature | at most 2 | 0.47142 | mV | slow_cold | pass | model against extracted |
| The run's model's code, which top_tc judges, against the blocks' model's, at which the other decks run | at most 0 | 0 |  | tt | pass | model against extracted |
| Falls of bias_ok from valid to the end of the run | at most 0 | 0 |  | tt | pass | extracted |
| Model mean VREF against the transistors under mismatch | at most 2 | 0.56366 | mV | tt sample 3 | pass | model against extracted |
| Drift of the model's code against its neighbours, 0 and 85 C, under mismatch | at least 0 | 0.28712 | mV | tt sample 2 | pass | model against extracted |
| The model's finite-gain error of the OTA at VREF | at most 0.5 | 0.25131 | mV | fast_hot | pass | model |
| VREF ripple peak to peak in steady state, the worse of fast and slow mode | at most 0.3 | 1.7949 | mV | fast_hot | open | extracted |

Each row holds at tt, slow_cold (ss, 1.08 V, 0 °C, worst-case resistor, capacitor and HBT models) and fast_hot (ff, 1.32 V, 85 °C, best-case models) unless it names fewer corners. The mismatch rows come from four fixed-seed samples at tt (twenty for the best trim code), and "Where" then names the sample. "Worst" is the value nearest to or furthest past the specification's limit.

| Figure from | Meaning |
|---|---|
| extracted | a bench of the whole circuit or of the OTA loop, with the capacitor array drawn and extracted and every other block schematic with estimated wire loads |
| schematic | a block bench on the schematic |
| model | the trim model |
| model against extracted | the model's code or VREF, judged against the whole circuit on the extracted array |
| RTL | the sequencer's RTL testbench |
| layout flow | the sequencer's layout flow |

A row is open when it is missed or not measured and stands among the project's open items, or when it is a stretch row that is not met.

## Curves

The three plots come from the records of the same run, drawn by the same command. Each one names its run and commit at its foot, and each comes from the extracted capacitor array with every other block schematic.

![Settled VREF against temperature](img/vref_temperature.png)

Settled VREF in fast mode at 0, 14, 27, 42, 56, 70 and 85 °C, at each corner's own process and supply and at the code its run found (top_tc). The legend gives the code and the box temperature coefficient.

![Settled VREF against the analog supply](img/vref_supply.png)

Settled VREF in fast mode with vdd at 1.08, 1.2 and 1.32 V in one run, at each corner's process and temperature (top_line). The legend gives the line sensitivity.

![Enable to valid at the typical corner](img/enable_to_valid.png)

The whole circuit at tt in fast mode from the rise of enable (top_run). The middle plot shows VREF against its final value, with the band of ±1 mV shaded, and the dashed line marks the rise of valid.
