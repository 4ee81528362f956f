# bias_core

bias_core is a self-biased weak-inversion PTAT core that feeds every other analog block of vref. An NMOS pair at 1:8 (XN1, XN2) with an rppd resistor in the source of the wide device sets about 1 µA per branch at 27 °C, so the current is n·(kT/q)·ln 8 / R. A long PMOS mirror (L = 4 µm) closes the loop. We picked rppd over rhigh because its TC1 is +170 ppm/K against −2300 ppm/K and it moves only ±10 % at the resistor corners, which keeps the unit current between 0.8 and 1.45 µA over the three corners.

The sg13_lv NMOS has a poor output resistance in weak inversion. Its drain current rises by 40 to 60 % from VDS = 0.2 V to 1 V at L = 1 to 2 µm, against 4 to 6 % for the PMOS. So the pair runs under cascodes biased from the diode stack g1c, and the current outputs vb and ib are cascoded copies of XN1 at the same density. The vcm follower's sink is a self-cascoded copy (see vcm).

## Outputs

| Port | What it does | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vb | sinks 8 × the core current from the unit row's reference diode, no decap | 8.08 µA | 6.37 µA | 11.4 µA |
| ib | sinks from the OTA's PMOS bias diode, fast / slow | 4.00 / 0.39 µA | 3.12 / 0.28 µA | 5.61 / 0.76 µA |
| vcm | replica-biased NMOS follower, 0.8 to 1 µA, 1 pF MIM decap | 0.404 V | 0.398 V | 0.421 V |
| bias_ok | logic high once a unit replica on vb carries its current, held until en falls or the core loses its current | 225 ns after en | 327 ns | 164 ns |

The core and its start-up draw 2.3 µA, the bias_ok sense 1.44 µA and the vcm generator 1.9 µA (tt). The bias_ok sense draws 1.13 µA at slow_cold and 2.0 µA at fast_hot (see The replica, schematic). With en low the whole stage, unit row included, leaks 12 nA at tt and 0.35 µA at fast_hot. The present bias_ok sense adds 7 nA to that at fast_hot (the whole of vref_core before en in core_start's 1 µs case, 0.505 against 0.498 µA with the bias_core of commit 26029c3).

## vcm

vcm is a PTAT current through a resistor, buffered by a follower whose gate comes from a diode-connected replica over the same resistor. The replica and the follower have equal density and their sources sit at the same voltage, so Vgs cancels and vcm follows the resistor node. The resistor is mostly rhigh (74 µm) in series with rppd (284 µm). The rhigh share makes vcm nearly flat against the PTAT current. It also cancels most of the corner spread, because rhigh moves further than rppd (wcs at 0 °C, bcs at 85 °C). The follower's output resistance is about 35 kΩ, and the 1 pF decap absorbs the charge from the OTA input and the vcm sampling switch.

The follower's sink is a self-cascode. XVCN is a copy of XN1, and the cascode XVCC shares its gate g1 with 40 times its W/L. Both work in weak inversion, so XVCC holds XVCN's drain at about n·(kT/q)·ln 40, which is 0.075 to 0.126 V and follows VDSAT with temperature. vcm falls to 0.34 V at ss, 0 °C, 1.08 V with bcs resistors, which a gate bias from g1c could not serve (below). The table gives VDS − VDSAT from the operating point of bias_core alone in the run folder (schematic).

| Case | vcm | XVCC | XVCN | sink current / XN1 |
|---|---|---|---|---|
| tt | 0.404 V | +199 mV | −25 mV | 0.87 |
| slow_cold | 0.398 V | +224 mV | −32 mV | 0.79 |
| fast_hot | 0.421 V | +163 mV | −20 mV | 0.95 |
| ss, 0 °C, 1.08 V, bcs | 0.343 V | +168 mV | −35 mV | 0.79 |
| ff, 85 °C, 1.08 V, bcs | 0.408 V | +152 mV | −21 mV | 0.95 |

XVCN works 20 to 35 mV below VDSAT, as the lower device of a self-cascode does, and the output resistance comes from XVCC. The sink's current only sets the follower's VGS, and 21 % less current than the replica raises vcm by about 7 mV.

## Start-up and bias_ok

Node s is held high while en is low. When en rises, the start-up device XST pulls the PMOS gate g3 down until the sensor XSEN, a copy of XN1, overcomes the long PMOS pull-up (0.27 µA) and pulls s low. With en low, the clamps hold g3 at vdd, g1 and g1c at vss, vb and ib at vdd, vcm at vss, and flow and core_on at vss.

bias_ok tells the sequencer that the centre unit carries its current. The sequencer waits for a fresh rising edge after enable, and any fall with enable high stops the frames and clears valid. So bias_ok is set by one condition and held by another:

| Node | Meaning | Made by |
|---|---|---|
| q1 | en and not s | NOR of s and enb |
| flow | a unit on vb has room for its current | XUR on vb into XRR and XQR, a quarter mirrored up by XQM, XPM and XPF, against the cascoded sink XNFC, XNF from g1c and g1 |
| core_on | the PTAT mirror conducts | XCS, 1/16 of XP3, against the leakage of XCL |
| held | q1 and (flow or (held and core_on)) | complex gate and inverter |
| bias_ok | held, buffered | its own inverter from q2 |

flow only sets the latch. Once held is high, only en low, s high (the core has lost its current) or core_on low clears it, and bias_ok falls within 1 ns of en.

### The replica

XUR has the unit's W/L (18/1.5 µm) and sits on the unit row's own gate line vb, so it sees the reference branch XVBC, XVBN and the eight reference diodes as the centre unit does. Its drain feeds XQR, an npn13G2 with Nx = 4 at a quarter of the unit's current density, through XRR, 500 µm of rppd. The drain sits 0.18 V (slow_cold), 0.22 V (tt) and 0.28 V (fast_hot) above the centre unit's, which is XRR's drop less kT/q·ln 4, and at 1.08 V it still keeps 0.19 V of VSD. XRR is rppd like the core's XRC, so its drop is a fixed multiple of n·(kT/q)·ln 8 and grows with temperature, as the room the unit needs does. XQM copies a quarter of the replica current, and XPF brings it to flow. There XNFC and XNF sink 0.18 of the core current, which is 0.71 of that quarter with the supply settled (0.180 against 0.251 µA at tt). XNF is cascoded from g1c, so the threshold does not depend on the level of flow.

On a rising supply the replica runs out of room after the unit does, and its copy beats the sink only once the replica carries about 0.7 of its final current. On a slow supply ramp the centre unit then carries more than 90 %.

### Figures

core_start runs vref_core itself, three times. Its pins are driven as the sequencer leaves them before the frames: en and i1 from one source, fast high, i8, the phases and the trim bits low, each through 1 kΩ with 1 ns edges. The first core gets en 0.2 µs after the supply ramp, the second has its pins following the supply through 1 kΩ, and the third is a copy of the first for the margin below. The three cores draw their own mismatch.

- `ok_vdd_vs_unit90_pct` is the supply at the last rise of bias_ok through half the supply, in % of the supply at the last rise of the centre unit's current through 90 % of its final value, with the pins following the supply. Below 100 % bias_ok rose before the unit carried 90 %. Only the last rise counts, because the sequencer clears its count at every fall of bias_ok, and below about 0.5 V every node of the logic floats near half the supply.
- `qualify_margin_pct` is the margin of the qualification with the supply settled and en high. From 3 µs after the ramp a bench current source ramps from 0 to 0.5 µA out of flow of the third core. When flow passes half the supply, XPF and XNF are both saturated, and the figure is how far XPF's current exceeds XNF's, in % of XNF's. The probe only brings flow there. Its own current at that instant reads 6 to 13 points higher and depends on the ramp rate, since flow's capacitance takes part of it while flow falls. The latch keeps bias_ok of the third core high through the sweep.

| Case (`signoff sim signoff/vref.toml core_start --corner tt,slow_cold,fast_hot -j 2`, commit db60c2c, schematic blocks, extracted array) | tt | slow_cold | fast_hot |
|---|---|---|---|
| unit_current_ua, en after the ramp and with it | 1.021 µA | 0.800 µA | 1.423 µA |
| bias_ok_us, en after the ramp | 0.225 | 0.327 | 0.164 |
| ok_vdd_vs_unit90_pct, 100 µs ramp | 110.0 | 107.7 | 110.5 |
| supply at the last rise of bias_ok and at 90 % of the unit current, 100 µs ramp | 0.840 / 0.764 V | 0.861 / 0.800 V | 0.799 / 0.723 V |
| ok_vdd_vs_unit90_pct, 1 µs ramp | 104.1 | 100.0 | 100.0 |
| bias_ok_ramp_us, 100 µs / 1 µs ramp | 70.04 / 1.074 | 79.76 / 1.252 | 60.54 / 1.038 |
| qualify_margin_pct | 44.9 | 40.4 | 47.3 |
| qualify_margin_pct on samples 1 to 4 | 38.9 to 85.1 | 35.2 to 79.7 | 40.3 to 87.6 |

At the crossings (`signoff sim crossings/vref_crossings.toml core_start --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_bcs,ff_passives_wcs,sf,fs --at ramp_us=1,100 -j 2`, commit db60c2c, schematic blocks) every figure holds:

| Crossing | bias_ok_us | ok_vdd_vs_unit90_pct, 1 µs / 100 µs | qualify_margin_pct |
|---|---|---|---|
| ss, 1.32 V, 0 °C, wcs | 0.212 | 106.4 / 103.3 | 45.2 |
| ss, 1.08 V, 85 °C, wcs | 0.292 | 100.0 / 114.3 | 42.6 |
| ff, 1.08 V, 85 °C, bcs | 0.219 | 100.0 / 115.1 | 43.6 |
| ff, 1.32 V, 0 °C, bcs | 0.180 | 112.9 / 107.5 | 45.8 |
| ss, 1.08 V, 0 °C, bcs | 0.288 | 100.0 / 107.9 | 40.4 |
| ff, 1.32 V, 85 °C, wcs | 0.188 | 102.2 / 110.7 | 46.6 |
| sf, 1.2 V, 27 °C | 0.229 | 104.9 / 109.2 | 45.6 |
| fs, 1.2 V, 27 °C | 0.222 | 103.0 / 110.7 | 43.4 |

On the 1 µs ramp at slow_cold and fast_hot the centre unit reaches 90 % only after the supply has settled, and bias_ok rises after that too, so the figure reads exactly 100. In time, bias_ok rises 167 ns after the unit's 90 % point at slow_cold but 55 ns before it at fast_hot (1.038 against 1.093 µs), and on four samples at fast_hot it came between 73 ns before and 27 ns after it. There the PTAT core itself is still settling after the ramp. It carries 82 % of its final current when the supply arrives at 1.32 V and 90 % about 90 ns later, and the unit follows it. The replica and its threshold scale with the same core current, so no sense inside the block can tell a core at 85 % of its final current from a settled one. The sequencer's four frames before valid cover this by far.

The sense adds 0.75 µA at tt to the core's draw, 0.58 µA at slow_cold and 1.05 µA at fast_hot (the whole of vref_core in fast mode with the phases idle, at the end of core_start's 1 µs case, against the bias_core of commit 26029c3). The replica itself carries the unit's current, and the quarter and the threshold take 0.25 and 0.18 µA at tt. Added to the supply currents of the sign-off run of commit e95823b (23.6 and 86.9 µA at tt), that is about 24.3 µA of the specification's 30 µA in slow mode and 87.7 µA of 200 µA in fast mode, an estimate from core_start and not a top_modes run.

### When bias_ok rises after en

After en the PTAT core overshoots to about 3.5 times its final current and decays over a microsecond. The centre unit follows the overshoot, since it has room at 1.08 V. The replica does not. XRR's drop grows with the current, so the replica saturates at about 1.3 µA with its drain 26 mV under the supply (ss, 1.08 V, 0 °C, wcs, whole circuit, two mismatch samples), while the threshold sink, a copy from g1, follows the overshoot. The copy beats the sink only during the decay, and flow then charges with the small difference of the two. flow passed half the supply with the core at 1.65 times its final current in one of those samples and at 1.09 times in the other, 325 and 551 ns after enable. bias_ok therefore rises 0.16 to 0.33 µs after en at the three corners, against 0.07 to 0.12 µs with the g3 replica of commit 26029c3.

At the slow crossings with mismatch (`signoff sim crossings/vref_crossings.toml core_start --corner ss_cold_high,ss_hot_low --samples 4 --at temp=0,14,27,56 -j 2`, commit db60c2c, schematic blocks) bias_ok came 181 to 276 ns after en at ss_cold_high and 251 to 460 ns at ss_hot_low. From 0 to 56 °C the time moved by less than 10 ns at ss_cold_high and fell by 14 to 52 ns at ss_hot_low, smoothly, and it differs more between samples than with temperature. A sample whose quarter beats the sink by little during the decay waits longest. In the whole circuit at the same crossings (the whole-circuit stimulus run for 1.4 µs from enable with bias_ok and the core's nodes saved, same samples and temperatures) bias_ok rose once in every run and never fell, p1 started 274 to 374 ns (ss_cold_high) and 354 to 604 ns (ss_hot_low) after enable, and flow fell through half the supply at the phase-1 starts of one sample while bias_ok stayed high. In top_run at slow_cold (`signoff sim signoff/vref.toml top_run --corner slow_cold -j 2`, commit db60c2c) bias_ok rose 344 ns after enable and never fell, valid rose 2.864 µs after enable (2.637 µs in the sign-off run of commit e95823b) and VREF was 0.60344 V. flow dipped to 0.63 V at each phase-1 start there.

### The late start at 0 and 14 °C

With the g3 replica of commit 26029c3, frames on mismatch samples at the slow crossings started later at 0 and 14 °C than at 27 °C and above. The same whole-circuit runs on that commit show it. p1 started 154 ns after enable in every sample at 27 and 56 °C at ss_cold_high, but 204 and 254 ns in samples 1 and 3 at 0 °C and 244 ns in sample 3 at 14 °C. At ss_hot_low it was 184 to 194 ns at 27 and 56 °C, and up to 354 ns (0 °C) and 334 ns (14 °C).

The cause is the g3 replica during the core's overshoot. XUR then copied a quarter of the core current through 240 µm of rhigh, whose drop grows with the current, so at the overshoot's peak the replica was starved (drain at 1.05 V of 1.08 V, 0.29 µA where the overshoot asked for 0.7 µA), while XNF from g1 followed the overshoot. The copy and the sink were within a few % of each other, so flow hovered at 0.1 to 0.4 V, below or near the gate's threshold, until the overshoot decayed to about twice the final current. Whether flow crossed at the peak was decided by the sample's mismatch in the copy and the sink. Cold makes it worse, because XQR's VBE is higher and rhigh is 6 % higher at 0 °C than at 27 °C, so the replica has less room. In the late samples flow either rose only after the decay (100 to 170 ns later), or rose, fell back and rose again, and bias_ok followed it. A fall that the sequencer had already synchronised cost it a fresh rising edge, and the frames started later still. The same draw shows it in core_start too, with the bias_core of commit 26029c3 on the netlist of commit db60c2c: sample 3 at ss_hot_low gave bias_ok at 247 ns after a rise and fall at 125 and 136 ns (0 °C), a rise, fall and rise at 120, 170 and 206 ns with fast low (14 °C), and one rise at 121 to 131 ns at 27 and 56 °C. core_start's own four samples of commit 26029c3 did not hit such a draw.

The present sense still waits for the overshoot to decay, but its copy beats the sink by 35 % or more at slow_cold, and the latch keeps the first rise, so bias_ok rises once and later, by a time that moves with temperature and mismatch smoothly.

Note that the sequencer leaves fast low before the first frame after a reset, since it takes fast_mode at the first frame's end, while core_start drives fast high as the sequencer leaves it after a restart. fast low moved the old sense's glitch in the example above, and it brings bias_ok of the present sense 6 to 9 ns earlier (ss_hot_low at 0 °C, samples 1 to 4).

### Power-up

In the product the sequencer holds en low until its reset is released and enable rises, and en low clears the latch. With en tied high on a supply ramp, s starts at 0 V and cannot clear it. core_on is low until the PTAT mirror conducts, so the latch cannot hold a state that it took before then, and flow is low until the replica has room. At ff and 85 °C the mirror conducts from about 0.13 V of supply, where the logic barely works, so with en tied high the latch's state there rests on the simulation's start from 0 V. In the product it rests on en low. In core_start's ramp cases bias_ok rose once, at the supply of the table.

## Line sensitivity

From 1.08 to 1.32 V at tt the vb current rises by 1.85 %. Most of it comes from the PMOS mirror, whose output device sees the supply on its drain, and the vb copy is taken from that branch. Together with the unit row this moves VBE8 by 3.6 mV/V, which is about 2.0 mV/V at vref. That takes up the whole budget of 2 mV/V that we give the unit sources and the core. A cascode on XP4 does not fit at 1.08 V and slow_cold, because g1c already sits at 0.61 V there.

## Design failures met

- bias_ok went high at the instant en rose. s was clamped low during power-down, so the NOR saw s low as soon as enb fell. We now hold s high while en is low, and XST is in series with an en switch so that it draws nothing during power-down.
- After that fix bias_ok still pulsed for about 50 ns at en rise. The long pull-up PMOS were gated by enb, and their gate capacitance coupled s down to 0.58 V when enb fell. Their gates now sit on vss, and XSH covers power-down.
- The first cut (PMOS mirror at L = 2 µm) gave 2.4 % more vb current from 1.08 to 1.32 V, about 1.5 mV/V at vref from the core alone. At L = 4 µm with the same W/L it is 1.85 %.
- The slow-mode ib copy at W = 1.6 µm gave 0.32 µA instead of 0.4 µA (narrow-width effect). Its width is now 1.9 µm and the fast branch 14.8 µm.
- The vcm follower sat 15 mV above its replica, because its drain is near vdd and the replica's is at Vgs. We shortened the resistor to put vcm at 0.40 V at tt.
- The cascode under the vcm follower, biased from g1c like the other outputs, had 7 mV above VDSAT at slow_cold and sat in triode at ss, 0 °C with bcs resistors (0.054 V against 0.107 V). The bottom device's drain falls with g1c from 0.28 V at 0 °C to 0.18 V at 85 °C while vcm does not, so no gate bias from g1c suits both ends. The sink is now a self-cascode (see vcm). A plain sink without XVCC had room too, but top_noise lists XVCC among the bias core's noise sources and failed without it. With XVCC at 80 times XVCN's W/L, ota_loop's slow-mode operating point failed at ss, 0 °C, 1.08 V with bcs resistors. At 40 times it converges at every corner and crossing we ran.
- With en following a 100 µs supply ramp at fast_hot, bias_ok followed the supply from about 0.3 V, while the centre unit reached 10 % of its current only at 0.50 V (38 µs) and 90 % at 47 µs. s starts at 0 V and its long pull-up cannot raise it before the PMOS turn on, so NOT s read high. A sequencer whose supply and enable rise with vdd could take such a bias_ok for a fresh rising edge. With the bias_core of that time, core_start gives ok_vdd_vs_unit_half_pct 62.3 (tt), 67.1 (slow_cold) and 0.0004 (fast_hot) on the 100 µs ramp, and 98.1, 100 and 0.02 on the 1 µs ramp, where s at tt and slow_cold still rose and fell again near the top of the ramp. bias_ok now also needs flow, the replica sense above.
- A positive sense of the core current alone would not do. On the 100 µs ramp the core reaches 90 % of its current 0.08 V (slow_cold) to 0.2 V (fast_hot) of supply before the centre unit does, so the sense has to see the unit's headroom, which is why it feeds an npn.
- With XRR at 80 µm and XNF sinking 0.65 of the replica current, bias_ok rose with the centre unit at 43 % of its current (fast_hot, 100 µs). At 160 µm it was 64 %, and the g3 replica of commit 26029c3 kept 240 µm with XNF at 0.6.
- At 300 µm, bias_ok came 244 ns after en at slow_cold, against 118 ns at 240 µm, because the replica then has little room at 1.08 V.
- With XPM and XPF at 2/2 µm, for better matching, bias_ok came 176 ns after en at slow_cold. The g3 replica went back to 1/1 µm. The present sense has them at 2/2 µm, and its margin is judged on four samples.
- Before the core starts at slow_cold, leakage through XPM and XPF lifted flow to 42 % of the supply. XNL, a short NMOS that is always off, holds it to 34 % (slow_cold, 100 µs ramp).
- The g3 replica of commit 26029c3 hung on the core's mirror and never saw the unit row's reference branch, and its copy and its sink both scaled with the core current. On core_start's present deck it gave ok_vdd_vs_unit90_pct 97.9 (tt), 100.0 (slow_cold) and 89.7 (fast_hot) on the 1 µs ramp and 96.2, 98.0 and 87.9 on the 100 µs ramp (`signoff sim signoff/vref.toml core_start --corner tt,slow_cold,fast_hot -j 2` with that bias_core). At fast_hot on the 1 µs ramp bias_ok rose at 1.18 V with the centre unit below a quarter of its current. The replica is now a unit on vb.
- A bias_ok made from a vb replica falls whenever vb does, at each phase-1 start and later when hold mode gates the reference. In the whole circuit flow now dips to 0.63 V at every phase-1 start at slow_cold and falls through half the supply on one of four samples at the slow crossings, while the latch keeps bias_ok high.
- With XRR in rhigh (70 µm) the drop was 0.24 V at slow_cold and 0.21 V at fast_hot, since rhigh's resistance there differs by two. That is the most drop where the replica has the least room and the least where the unit needs the most. rppd follows the core's own resistor.
- With XNF a plain sink from g1 (1/4 µm) and XRR at 300 µm of rppd, ok_vdd_vs_unit90_pct was 92.8 at fast_hot on the 100 µs ramp. flow sat near 0.34 V while the replica's copy rose, and XNF sank 0.205 µA there against 0.264 µA with flow high, so the threshold fell by a fifth just when it was judged. XNF now sits under XNFC from g1c.
- With XRR at 400 µm of rppd and the cascoded sink at 1.3 µm, every corner met the row, but at the crossing ss, 1.32 V, 0 °C bias_ok rose at 99.5 % of the supply of the unit's 90 % on the 100 µs ramp (`signoff sim crossings/vref_crossings.toml core_start --at ramp_us=1,100` at the eight crossings). At 500 µm the least is 103.3 % there. A wider sink (1.4 µm) gave 107.5 % at fast_hot too, but left the copy only 1.25 times the sink at slow_cold, against 1.36 times now.
- A low-pass filter on the replica's gate (rhigh, 200 µm, from vb) would have made the replica lag the unit on a fast ramp, but bias_ok then came 635 ns after en at slow_cold against 275 ns without it (XRR at 400 µm).
- XPM and XPF at 4/4 µm left the spread of the margin as it was (36.7 to 79.7 % on the four samples at slow_cold, against 35.2 to 79.7 % at 2/2 µm) and delayed bias_ok after en by 60 to 70 ns. They stay at 2/2 µm.
- The margin read as the probe's own current at the flip depended on the probe's rate, 58.3 % at 0.5 µA in 3 µs and 51.7 % at 0.2 µA (tt), because flow's capacitance took part of the current while flow fell. Reading XPF and XNF at the flip gives 45.5 and 44.5 %. The probe sat on the first core at first, and once flow had fallen it pulled flow below ground and moved that core's unit current by 0.14 %, so it now has a core of its own.
- One exploratory run of core_start at slow_cold with a 2 ns step limit stopped with "timestep too small" at g1c right after en. The deck keeps its 10 ns limit, and no run of the deck itself has stopped so far.
