# bias_core

bias_core is a self-biased weak-inversion PTAT core that feeds every other analog block of vref. An NMOS pair at 1:8 (XN1, XN2) with an rppd resistor in the source of the wide device sets about 1 µA per branch at 27 °C, so the current is n·(kT/q)·ln 8 / R. A long PMOS mirror (L = 4 µm) closes the loop. We picked rppd over rhigh because its TC1 is +170 ppm/K against −2300 ppm/K and it moves only ±10 % at the resistor corners, which keeps the unit current between 0.8 and 1.45 µA over the three corners.

The sg13_lv NMOS has a poor output resistance in weak inversion. Its drain current rises by 40 to 60 % from VDS = 0.2 V to 1 V at L = 1 to 2 µm, against 4 to 6 % for the PMOS. So the pair runs under cascodes biased from the diode stack g1c, and the current outputs vb and ib are cascoded copies of XN1 at the same density. The vcm follower's sink is a self-cascoded copy (see vcm).

## Outputs

| Port | What it does | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vb | sinks 8 × the core current from the unit row's reference diode, no decap | 8.08 µA | 6.37 µA | 11.4 µA |
| ib | sinks from the OTA's PMOS bias diode, fast / slow | 4.00 / 0.39 µA | 3.12 / 0.28 µA | 5.61 / 0.76 µA |
| vcm | replica-biased NMOS follower, 0.8 to 1 µA, 1 pF MIM decap | 0.404 V | 0.398 V | 0.421 V |
| bias_ok | logic high when en is high and the core current flows | 84 ns after en | 111 ns | 72 ns |

The core and its start-up draw 2.3 µA and the vcm generator 1.9 µA (tt). With en low the whole stage, unit row included, leaks 12 nA at tt and 0.35 µA at fast_hot.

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

Node s is held high while en is low. When en rises, the start-up device XST pulls the PMOS gate g3 down until the sensor XSEN, a copy of XN1, overcomes the long PMOS pull-up (0.27 µA) and pulls s low. bias_ok is en AND NOT s, buffered by two inverters, so it falls within 2 ns of en and rises again only when the sensor sees current. With en low, the clamps hold g3 at vdd, g1 and g1c at vss, vb and ib at vdd, and vcm at vss.

| Case | Result |
|---|---|
| supply ramp 1 µs and 100 µs, en low until the ramp ends (core_start) | starts at every corner, centre unit 0.80 to 1.42 µA |
| supply ramps of 1 and 100 µs with en following the supply through 1 kΩ (core_start) | starts at every corner, centre unit 0.80 to 1.42 µA, the same as with en after the ramp |
| en low for 50 ns and for 1 µs (run folder check) | bias_ok falls in 1.4 ns and rises again 40 to 65 ns after en |
| fast_hot at 1.08 V | centre unit 1.39 µA, bias_ok after 92 ns |

## Line sensitivity

From 1.08 to 1.32 V at tt the vb current rises by 1.85 %. Most of it comes from the PMOS mirror, whose output device sees the supply on its drain, and the vb copy is taken from that branch. Together with the unit row this moves VBE8 by 3.6 mV/V, which is about 2.0 mV/V at vref. That takes up the whole budget of 2 mV/V that we give the unit sources and the core. A cascode on XP4 does not fit at 1.08 V and slow_cold, because g1c already sits at 0.61 V there.

## Design failures met

- bias_ok went high at the instant en rose. s was clamped low during power-down, so the NOR saw s low as soon as enb fell. We now hold s high while en is low, and XST is in series with an en switch so that it draws nothing during power-down.
- After that fix bias_ok still pulsed for about 50 ns at en rise. The long pull-up PMOS were gated by enb, and their gate capacitance coupled s down to 0.58 V when enb fell. Their gates now sit on vss, and XSH covers power-down.
- The first cut (PMOS mirror at L = 2 µm) gave 2.4 % more vb current from 1.08 to 1.32 V, about 1.5 mV/V at vref from the core alone. At L = 4 µm with the same W/L it is 1.85 %.
- The slow-mode ib copy at W = 1.6 µm gave 0.32 µA instead of 0.4 µA (narrow-width effect). Its width is now 1.9 µm and the fast branch 14.8 µm.
- The vcm follower sat 15 mV above its replica, because its drain is near vdd and the replica's is at Vgs. We shortened the resistor to put vcm at 0.40 V at tt.
- The cascode under the vcm follower, biased from g1c like the other outputs, had 7 mV above VDSAT at slow_cold and sat in triode at ss, 0 °C with bcs resistors (0.054 V against 0.107 V). The bottom device's drain falls with g1c from 0.28 V at 0 °C to 0.18 V at 85 °C while vcm does not, so no gate bias from g1c suits both ends. The sink is now a self-cascode (see vcm). A plain sink without XVCC had room too, but top_noise lists XVCC among the bias core's noise sources and failed without it. With XVCC at 80 times XVCN's W/L, ota_loop's slow-mode operating point failed at ss, 0 °C, 1.08 V with bcs resistors. At 40 times it converges at every corner and crossing we ran.
- With en following a 100 µs supply ramp at fast_hot, bias_ok follows the supply from about 0.3 V, while the centre unit reaches 10 % of its current only at 0.50 V (38 µs) and 90 % at 47 µs (core_start deck run in the run folder with s and the unit current probed, schematic). s starts at 0 V and its long pull-up cannot raise it before the PMOS turn on, so NOT s reads high. This is open. A sequencer whose supply and enable rise with vdd could take such a bias_ok for a fresh rising edge.
