# TIA

The TIA is a differential shunt-feedback transimpedance amplifier of two cascaded npn13G2 tailed pairs, with an rppd feedback resistor taken crosswise from each output back to the opposite input. Its bias is made inside from VCC, and a slow offset loop removes the mean photocurrent from the output. Every device belongs to an array dataclass, and `thali/blocks/tia.py` holds the sizing next to the arrays that use it. `make layout` writes the netlist `build/netlist/tia.spice` from the same objects that the layout places. The block is laid out as one cell `tia` around the laid-out core `tia_core` (Core layout, Block layout), and signoff judges every row of the specification on its extracted netlist (Results after extraction).

| Port | Direction | Description |
|---|---|---|
| INP | input | photodiode cathode |
| INN | input | dummy photodiode cathode |
| OUTP, OUTN | output | differential output, OUTP rises with photocurrent |
| VCC | supply | 1.5 V |
| VSS | ground | ground and substrate |

## Topology

The photodiode's 5.8 GHz transit-time pole must be lifted to an overall 8 GHz, so the closed loop has to peak where that pole rolls off. One gain stage has a loop gain of only 2 to 4 at 1.5 V and cannot do this. Two cascaded pairs give a loop gain of 11.3 at ss_rwcs_hwcs, 15.3 at tt and 19.5 at ff_rbcs_hbcs, the three corners where it is computed by hand (see Hand comparisons).

| Stage | Array | Bias | Load | Collectors |
|---|---|---|---|---|
| input pair | `hbt_pair_2`, two Nx=1 emitters a side | 2 mA tail, 0.5 mA per emitter | 270 ohm a side (`tia_first_load`) | c1a, c1b |
| second pair | `hbt_split_pair_2`, two emitters a side | 1.5 mA tail on each emitter node, 60 ohm between them (`tia_degeneration`) | 167 ohm a side (`tia_second_load`) | OUTN, OUTP |
| feedback | `tia_feedback`, four segments a side | none | 1.8 kohm from OUTP to INP and from OUTN to INN | |

Photocurrent leaves INP, so INP falls, c1a rises, c1b falls and OUTP rises. OUTP is the collector of the second-pair device driven from c1b, and its feedback resistor returns to INP, which closes an inverting loop around the two stages.

The loop's dominant pole is set at the first-stage collectors. A series 240 ohm (`tia_zero`) and 50 fF (`tia_compensation`) from each collector to VCC form that pole and the zero that damps it. Both are passive and follow only the resistor and capacitor corners. The 50 fF output loads sit inside the loop, where with the 167 ohm collector loads alone they make a pole at 19 GHz.

The spread of the loop gain over the HBT corners and temperature sets the spread of the closed loop's natural frequency. An earlier sizing of this design step without degeneration (collector loads of 200 ohm and 150 ohm, one 2 mA and one 3 mA tail, 110 ohm and 100 fF of compensation) had a loop gain of 13 to 29 at those three corners and TIA-alone peaking of 3.9 dB to 8.5 dB in its `signoff sim` runs, with 9.84 GHz at the slowest corner. The 60 ohm between the second pair's emitters narrows the loop gain to 11.3 to 19.5 and the peaking to 3.0 dB to 5.3 dB in this step's runs, for about 0.6 GHz less at the slowest corner. The resistor carries no DC, so it costs no headroom. The input pair is not degenerated, because a resistor there would add its noise at the input.

At tt, with the mean photocurrent and the offset loop closed, the first-stage collectors and the outputs sit at 1.25 V and the inputs at 1.11 V. Both feedback resistors carry about 75 uA then, the photocurrent on one side and the loop's correction on the other, so the inputs sit 0.14 V under the outputs and the input pair's tail keeps 0.237 V or more at every corner (see Headroom).

The bias is 3.8 kohm of rppd (`tia_bias_resistor`) into one diode-connected sg13_lv_nmos unit, mirrored 8 times into the first tail and 6 times into each second-stage tail (`tia_mirror`). The current therefore moves with the resistor and MOS corners, from about 220 uA to 285 uA in the reference unit. A cap_cmim array of 9.0 pF decouples VCC to VSS.

## Offset loop

Only INP receives photocurrent, so without correction the 67 uA mean would leave OUTP about 110 mV above OUTN (A 20 Gb/s CMOS Single-Chip 850 nm Optical Receiver, Section III, removes it the same way). The loop senses OUTP and OUTN, amplifies their difference, filters it and sinks a correction current from INN, or from INP for an offset of the other sign.

| Stage | Arrays | Bias | Nets |
|---|---|---|---|
| sense input | `tia_sense_input` (20.8 kohm a side), `tia_sense_filter` (0.61 pF across) | none | OUTP, OUTN to loop_inp, loop_inn |
| first gain pair | `hbt_pair_4`, `tia_sense_load` (23.4 kohm a side) | 2 units of `tia_loop_mirror`, 47 uA at tt | loop_c1a, loop_c1b, loop_e1 |
| second gain pair | `hbt_pair_2`, `tia_loop_load` (23.4 kohm a side) | 2 units of `tia_loop_mirror`, 47 uA at tt | loop_c2a, loop_c2b, loop_e2 |
| filter | `tia_loop_filter` (499 kohm a side), `tia_loop_capacitor` (8.19 pF across), `tia_loop_common` (1.21 pF from each gate to VSS) | none | loop_gn, loop_gp |
| correction | `tia_correction` (sg13_lv_nmos, w 2 um, l 0.13 um, two units a side), `tia_correction_n_degeneration` (7.4 kohm), `tia_correction_p_degeneration` (49.9 kohm) | none | drains INP and INN, sources loop_sp and loop_sn |
| loop bias | `tia_loop_bias_resistor` (43.9 kohm), reference unit of `tia_loop_mirror` | 23 uA at tt | loop_bias |

Photocurrent raises OUTP, which lowers loop_c1a and raises loop_c2a. The filter takes loop_c2a to the gate at INN, so the INN side sinks more and OUTN rises to meet OUTP. The 20 Gb/s data is kept out of the gain pairs by the sense input, whose pole lies at 6 MHz. Without it the second pair swung from rail to rail during the eye run.

The loop's dominant pole is the filter at the correction gates, the last element before the correction device, as the design review requires (OL2). The resistor of each side is eight straight rppd segments of 120 um. A first sizing with 24 short segments a side made ngspice's noise analysis unstable above 8 GHz (the noise of the filter resistors then read 3.2 mV at the output, where it is filtered to nothing), and two, four or eight segments a side gave the same stable result. The two folded segments a side of the previous sizing had the same resistance, but the kit's KLayout deck reads a bent segment's length in its own measure (Arrays), so they could not pass the array's KLayout LVS. The gates' capacitors to VSS hold their common mode. The correction pair has no tail, so a common-mode move of its gates, which the second pair passes on as it is steered, changes the correction current. Without `tia_loop_common` the closed loop peaked by 1.6 dB at 2.5 MHz.

The correction pair is built for the mean photocurrent, which always leaves INP. With both gates at one voltage the INN side, behind 7.4 kohm, sinks 46 uA more than the INP side, behind 49.9 kohm, so the loop's gain acts only on the rest of the 67 uA. The INP side carries a few microamperes, which keeps its noise small, and still covers a mismatch offset of either sign. The price is an offset of -2.7 mV to -4.6 mV with no photocurrent, where the loop has to hold back that imbalance. The degeneration resistors set the correction's noise, and short channels keep Cgs from bypassing them below 10 GHz. An earlier sizing of this step with a tailed pair and equal degeneration on both sides had a loop noise share of 0.29 uA and a leftover offset of 5.7 mV at its worst corners in `signoff sim`.

The correction currents pass through the feedback resistors, about 75 uA on each side at the mean photocurrent. The pair is an `nmos_pair` array, drawn and signed off on its own like every other array of the block.

## Sizing

Resistances are for the typical corner, from the segments and the kit's 260 ohm/sq with 35 ohm um at each end. Capacitances are from the kit's 1.5 fF/um2 and its perimeter term.

| Array | Device | Unit | Pattern | Value |
|---|---|---|---|---|
| `hbt_pair_2` (input pair) | npn13G2 | Nx=1, le 0.9 um, we 0.07 um | `DABBAD` | 2 emitters a side |
| `hbt_split_pair_2` (second pair) | npn13G2 | Nx=1, le 0.9 um, we 0.07 um | `DABBAD`, emitters EA and EB apart | 2 emitters a side |
| `tia_feedback` | rppd | w 2 um, l 3.2 um | `DABBAABBAD` | 1799 ohm a side |
| `tia_first_load` | rppd | w 4 um, l 1.81 um | `DABBAD` | 270 ohm a side |
| `tia_second_load` | rppd | w 4 um, l 1.02 um | `DABBAD` | 167 ohm a side |
| `tia_zero` | rppd | w 4 um, l 1.6 um | `DABBAD` | 243 ohm a side |
| `tia_degeneration` | rppd | w 8 um, l 0.65 um | `DAAD` | 60 ohm |
| `tia_bias_resistor` | rppd | w 1 um, l 3.4 um | `DAAAAD` | 3795 ohm |
| `tia_compensation` | cap_cmim | 4 um x 4 um | `DABBAD` inside a row of dummies above and below | 49 fF a side |
| `tia_decoupling` | cap_cmim | 10 um x 10 um | 6 x 10 units inside a border of dummies | 9.0 pF |
| `tia_mirror` | sg13_lv_nmos | w 10 um, l 0.5 um, ng 2 | 1 reference R, 8 A, 6 B, 6 C, interleaved and mirrored about R | 250 uA a unit at tt |
| `tia_sense_input` | rppd | w 0.5 um, l 20 um | `DABBAD` | 20.8 kohm a side |
| `tia_sense_filter` | cap_cmim | 10 um x 10 um | 1 x 4 units inside a border of dummies | 0.61 pF |
| `hbt_pair_4` (first gain pair of the loop) | npn13G2 | Nx=1, le 0.9 um, we 0.07 um | `DABBAD`, `DBAABD` | 4 emitters a side |
| `tia_sense_load` | rppd | w 1 um, l 45 um | `DABBAD` | 23.4 kohm a side |
| `hbt_pair_2` (second gain pair of the loop) | npn13G2 | Nx=1, le 0.9 um, we 0.07 um | `DABBAD` | 2 emitters a side |
| `tia_loop_load` | rppd | w 1 um, l 45 um | `DABBAD` | 23.4 kohm a side |
| `tia_loop_filter` | rppd | w 0.5 um, l 120 um | `D`, four times `ABBA`, `D` | 499 kohm a side |
| `tia_loop_capacitor` | cap_cmim | 10 um x 10 um | 6 x 9 units inside a border of dummies | 8.19 pF |
| `tia_loop_common` | cap_cmim | 10 um x 10 um | 2 x 8 units, sides in ABBA and BAAB rows, inside a border of dummies | 1.21 pF a side |
| `tia_correction` | sg13_lv_nmos | w 2 um, l 0.13 um, ng 1 | `DABBAD`, sources apart | 2 units a side |
| `tia_correction_n_degeneration` | rppd | w 1 um, l 14 um | `DAAD` | 7.38 kohm |
| `tia_correction_p_degeneration` | rppd | w 0.5 um, l 24 um | `DAAAAD` | 49.9 kohm |
| `tia_loop_bias_resistor` | rppd | w 0.5 um, l 21.1 um | `DAAAAD` | 43.9 kohm |
| `tia_loop_mirror` | sg13_lv_nmos | w 2 um, l 0.5 um, ng 1 | `DABRBAD` | 23 uA a unit at tt |

Every array is drawn and signed off on its own (drc, lvs, pex and the invariant rows), as Arrays describes. The dummies of the npn13G2, rppd and sg13_lv_nmos arrays have one terminal open, so that LVS keeps them. The cap_cmim dummies are shorted to their array's bottom plate and add no capacitance.

## Headroom

From `signoff sim signoff/tia.toml op --schematic`, 2026-12-20, at the mean photocurrent of 67 uA with the offset loop closed. Voltages are in volts. The largest Vce is the largest of the four sides of the two main pairs. The mirror drains are the tail nodes and their gates the mirror gate. The correction gate at INN is the highest sg13_lv_nmos terminal, at 1.28 V or less, under the 1.32 V that the 1.2 V devices allow. The loop tails are the drains of `tia_loop_mirror`.

| Corner | VBE input pair | VBE second pair | input tail | second tails | largest Vce | mirror gate | INP | correction gate at INN | loop tails |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.840 | 0.861 | 0.272 | 0.395 | 0.983 | 0.549 | 1.113 | 1.184 | 0.533, 0.211 |
| ss_rwcs_hwcs | 0.797 | 0.821 | 0.315 | 0.442 | 0.948 | 0.581 | 1.112 | 1.250 | 0.611, 0.281 |
| ss_rwcs_hbcs | 0.849 | 0.866 | 0.270 | 0.403 | 0.998 | 0.582 | 1.119 | 1.282 | 0.522, 0.226 |
| ss_rbcs_hwcs | 0.805 | 0.829 | 0.329 | 0.437 | 0.938 | 0.607 | 1.134 | 1.160 | 0.609, 0.291 |
| ss_rbcs_hbcs | 0.854 | 0.872 | 0.285 | 0.398 | 0.985 | 0.604 | 1.139 | 1.192 | 0.520, 0.233 |
| ff_rwcs_hwcs | 0.801 | 0.827 | 0.280 | 0.414 | 0.960 | 0.496 | 1.082 | 1.163 | 0.582, 0.210 |
| ff_rwcs_hbcs | 0.852 | 0.870 | 0.237 | 0.375 | 1.008 | 0.496 | 1.089 | 1.198 | 0.493, 0.157 |
| ff_rbcs_hwcs | 0.809 | 0.836 | 0.295 | 0.409 | 0.949 | 0.522 | 1.104 | 1.071 | 0.580, 0.224 |
| ff_rbcs_hbcs | 0.858 | 0.876 | 0.251 | 0.371 | 0.995 | 0.517 | 1.109 | 1.106 | 0.491, 0.167 |

The input pair's tail is lowest at ff_rwcs_hbcs (0.237 V), 85 mV under its value without the loop, because the correction current now flows in the INN feedback resistor as well. The second gain pair of the loop has its tail at 0.157 V there. The eye bench judges the largest Vce of every current-carrying npn13G2 over the transient run (see Results).

## Results after extraction

Every row of the specification is judged by signoff on the extracted netlist of `tia`, which Magic extracts with "c" parasitics from `build/gds/tia.gds`. The photodiode model is a model file of the benches, so only the block is extracted. The figures below are those of `.ci/run` under `taskset -c 0,1` at ebaad1d, 2026-12-21, in which the six binding rows passed at all nine corners. The run at 60d8bee, with the same circuit and layout, read the same figures but for the eye and Vce, which move from run to run (Run-to-run spread of the eye): 72.1 mV at the eye's worst corner (ss_rwcs_hwcs) and 1.107 V at ff_rwcs_hbcs.

| Corner | Transimpedance (dBohm) | Bandwidth (GHz) | Input noise (uA rms) | Power (mW) | Eye (mV) | Largest Vce (V) | Peaking (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 64.16 | 10.32 | 1.041 | 7.80 | 138.9 | 1.069 | 5.99 | 39.0 |
| ss_rwcs_hwcs | 64.66 | 8.14 | 0.958 | 6.94 | 75.8 | 1.040 | 4.18 | 38.4 |
| ss_rwcs_hbcs | 65.08 | 11.00 | 0.990 | 6.85 | 182.6 | 1.093 | 7.05 | 38.3 |
| ss_rbcs_hwcs | 62.93 | 8.92 | 1.061 | 8.07 | 98.5 | 1.022 | 4.12 | 39.8 |
| ss_rbcs_hbcs | 63.42 | 12.19 | 0.965 | 8.02 | 121.3 | 1.063 | 7.16 | 39.6 |
| ff_rwcs_hwcs | 64.75 | 8.50 | 1.005 | 7.63 | 94.5 | 1.057 | 4.61 | 38.6 |
| ff_rwcs_hbcs | 65.14 | 11.50 | 1.013 | 7.57 | 183.4 | 1.106 | 7.69 | 38.6 |
| ff_rbcs_hwcs | 63.02 | 9.31 | 1.102 | 8.89 | 109.0 | 1.033 | 4.53 | 39.7 |
| ff_rbcs_hbcs | 63.48 | 12.72 | 0.955 | 8.86 | 112.4 | 1.079 | 7.77 | 39.6 |

| Row | Worst after extraction | Corner | Margin | Worst on the schematic |
|---|---|---|---|---|
| transimpedance | 62.93 dBohm | ss_rbcs_hwcs | 7.9 dB | 62.93 dBohm |
| bandwidth | 8.14 GHz | ss_rwcs_hwcs | 1.7 % | 9.10 GHz |
| input_noise | 1.102 uA rms | ff_rbcs_hwcs | 27 % | 0.869 uA rms |
| power | 8.89 mW | ff_rbcs_hwcs | 41 % | 8.89 mW |
| eye_opening | 75.8 mV | ss_rwcs_hwcs | 35.8 mV | 125.7 mV |
| vce_max | 1.106 V | ff_rwcs_hbcs | 0.39 V | 1.107 V |

The transimpedance and the power do not move with the extraction. The bandwidth at the slowest corner falls from 9.10 GHz to 8.14 GHz, close to the 8.16 GHz that the core's extraction predicted (Bandwidth predicted from the core), and the eye's worst corner moves to ss_rwcs_hwcs with it. The extraction holds no emitter resistance, and the hand estimate of Wiring resistance says that the drawn block loses more bandwidth than this table shows. The input noise rises by a quarter. With the correction gates held the noise bench reads 0.87 uA to 1.04 uA, more than the whole input noise of the schematic (0.64 uA to 0.87 uA), and the loop's share (`loop_noise_ua`) is 0.34 uA to 0.40 uA rms, over the 0.26 uA of the schematic and over the 0.3 uA that the design review set for it (OL2). The peaking stretch row is missed at the five corners with HBT bcs or tt, up to 7.77 dB at ff_rbcs_hbcs, and PSRR meets its stretch row by 8.3 dB or more. The largest Vce is that of an input-pair device at every corner.

| Offset loop | Worst | Corner | Requirement |
|---|---|---|---|
| leftover offset at 67 uA (`loop_offset_mv`) | 2.18 mV | ss_rwcs_hwcs | at most 5 mV (OL1) |
| closed-loop high-pass corner (`highpass_mhz`) | 0.70 MHz | ff_rbcs_hbcs | at most 1 MHz |
| offset with no photocurrent (`offset_mv`) | -4.56 mV | ff_rbcs_hwcs | |
| output offset over 40 mismatch samples at tt, mean and 3 sigma | -3.09 mV, -9.16 mV to +2.97 mV | tt | within 10 mV (stretch) |
| noise check (`loop_ratio`) | 1.107 | ff_rbcs_hbcs | at most 1.414 |

The rows `array_lvs`, `centroid`, `edge_dummies`, `rings` and `inductors` read 0 over every array, over `tia_core` and over `tia`, where the arrays of the core are inspected again as the block places them.

### Eye run time

One eye run at ss_rbcs_hwcs took 336 s on the extracted block against 146 s on the schematic, 2.3 times as long, with three PRBS7 periods. Both ran side by side in `signoff sim signoff/tia.toml eye --corner ss_rbcs_hwcs` with and without `--schematic`, one thread each, 2026-12-21. At that ratio the eye row's nine corners alone would take about 25 minutes of the two-core CI run. The eye is therefore judged over two PRBS7 periods, 254 bits, the least that its definition allows, and the transient ends at 13.85 ns in place of 20.05 ns. The same pair of runs then took 242 s and 111 s (2.2 times). The removed_correction fault stays with its own test of one schematic run at tt (Transistor-level faults).

### Output load

The output load sits inside the loop, because OUTP and OUTN are both the outputs and the feedback nodes. The ac bench of `signoff sim signoff/tia.toml ac` on the extracted block (ebaad1d), 2026-12-21, was rerun with each output's load changed from 50 fF, one thread a run.

| Load a side | tt bandwidth (GHz) | tt peaking (dB) | ss_rwcs_hwcs bandwidth (GHz) | ss_rwcs_hwcs peaking (dB) | ff_rbcs_hbcs bandwidth (GHz) | ff_rbcs_hbcs peaking (dB) |
|---|---|---|---|---|---|---|
| 25 fF | 10.47 | 4.56 | 8.17 | 3.11 | 13.03 | 5.97 |
| 50 fF | 10.32 | 5.99 | 8.14 | 4.18 | 12.72 | 7.77 |
| 100 fF | 9.49 | 8.20 | 7.63 | 5.85 | 11.52 | 10.51 |

The transimpedance does not move with the load (64.16 dBohm, 64.66 dBohm and 63.48 dBohm at the three corners). At 100 fF the slowest corner falls under the 8 GHz row, so the next stage must present 50 fF a side or less, its wiring included. The peaking grows with the load at every corner, because the load adds phase inside the loop.

### Run-to-run spread of the eye

The photodiode's trnoise does not repeat from run to run, even with signoff's fixed seed, so the eye moves between runs. Five runs of the extracted eye deck at its worst corner, ss_rwcs_hwcs, with `.option seed` 1 to 5 (the deck and netlist of `signoff sim signoff/tia.toml eye --corner ss_rwcs_hwcs`, 2026-12-21, rerun with ngspice on one thread each), read 70.2 mV, 83.4 mV, 77.0 mV, 66.6 mV and 74.4 mV. Their mean is 74.3 mV and their standard deviation 6.4 mV, so the mean lies 5.3 sigma above the 40 mV limit and the lowest run 4.1 sigma above it. A run took 364 s to 381 s with four runs side by side. Before the extraction the worst corner was ss_rbcs_hwcs, where five such runs on the block before its emitter re-layout read 95.7 mV to 107.4 mV (sigma 4.7 mV). After extraction ss_rwcs_hwcs is lower, because its bandwidth is the least of the nine corners.

### Noise check

The noise bench writes the output noise density of both of its runs, with the offset loop closed and with the correction gates held at ground, to `noise_closed.txt` and `noise_held.txt` in its run folder, and its post `python3 -m thali.noise_check` compares them from 100 MHz to 10 GHz. More than two decades above the loop's high-pass corner the filter's capacitors shunt the gates, so only the correction pair's own drain noise reaches the inputs, and it is smaller than the rest of the amplifier's. The closed run may therefore read at most 1.414 (the square root of 2) times the held run's density at any point of the band. A larger ratio is a spurious contribution, such as the 3.2 mV of filter noise that ngspice once gave above 8 GHz with 24 rppd segments a side, and it fails the run. A missing or unreadable spectrum fails it too.

| Figure | Meaning |
|---|---|
| loop_ratio | largest ratio of the closed to the held output noise density from 100 MHz to 10 GHz |
| loop_ratio_ghz | frequency of that ratio |
| closed_band_uv, held_band_uv | output noise of each run integrated over the same band |

On the schematic, in `signoff sim signoff/tia.toml noise --schematic`, 2026-12-21, loop_ratio lies between 1.057 (ss_rbcs_hwcs) and 1.077 (ff_rwcs_hbcs and ff_rbcs_hbcs), 31 % under the limit. With ngspice 45 the 24-segment filter of the case `tests/cases/noise_24_segments.spice` (l 39.82 um, the same 494.4 kohm a side) reads as the 8-segment one at all nine corners, within 4e-6 uA on the input noise and to four digits on loop_ratio, so the instability is not reproduced, and `test_check_fails_on_the_24_segment_case` is a strict expected failure. The recorded 3.2 mV, spread evenly over 8 GHz to 10 GHz of the tt spectrum, reads a ratio of 5.04 (`test_spurious_noise_above_8_ghz_fails`).

## Results on the schematic

From `signoff sim signoff/tia.toml ac --schematic`, `noise --schematic`, `op --schematic` and `eye --schematic`, 2026-12-20, on the netlist of this step. The limits are the specification's: transimpedance at least 55 dBohm, bandwidth at least 8 GHz, input noise at most 1.5 uA rms, power at most 15 mW, eye at least 40 mV about zero and Vce at most 1.5 V. Peaking (2 dB to 5 dB) and PSRR (at least 30 dB) are stretch rows.

| Corner | Transimpedance (dBohm) | Bandwidth (GHz) | Input noise (uA rms) | Power (mW) | Eye (mV) | Largest Vce (V) | Peaking (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 64.15 | 11.41 | 0.738 | 7.80 | 155.7 | 1.071 | 4.18 | 45.2 |
| ss_rwcs_hwcs | 64.66 | 9.10 | 0.819 | 6.94 | 142.7 | 1.042 | 2.98 | 44.4 |
| ss_rwcs_hbcs | 65.08 | 12.19 | 0.651 | 6.85 | 161.9 | 1.090 | 4.66 | 45.7 |
| ss_rbcs_hwcs | 62.93 | 9.73 | 0.863 | 8.07 | 130.3 | 1.018 | 3.01 | 45.4 |
| ss_rbcs_hbcs | 63.42 | 13.04 | 0.655 | 8.02 | 149.7 | 1.065 | 4.90 | 46.7 |
| ff_rwcs_hwcs | 64.75 | 9.52 | 0.833 | 7.63 | 155.4 | 1.061 | 3.27 | 43.7 |
| ff_rwcs_hbcs | 65.14 | 12.79 | 0.643 | 7.57 | 166.2 | 1.107 | 5.02 | 45.1 |
| ff_rbcs_hwcs | 63.02 | 10.17 | 0.869 | 8.89 | 125.7 | 1.041 | 3.31 | 44.8 |
| ff_rbcs_hbcs | 63.48 | 13.69 | 0.648 | 8.86 | 147.4 | 1.091 | 5.27 | 46.1 |

| Row | Worst | Corner | Margin |
|---|---|---|---|
| transimpedance | 62.93 dBohm | ss_rbcs_hwcs | 7.9 dB |
| bandwidth | 9.10 GHz | ss_rwcs_hwcs | 14 % |
| input_noise | 0.869 uA rms | ff_rbcs_hwcs | 42 % |
| power | 8.89 mW | ff_rbcs_hwcs | 41 % |
| eye_opening | 125.7 mV | ff_rbcs_hwcs | 86 mV |
| vce_max | 1.107 V | ff_rwcs_hbcs | 0.39 V |

The arrays step changed the netlist in three ways that the table does not see: the loop filter's two folded segments a side became eight straight ones of the same resistance, the cap_cmim dummies are shorted to their array's bottom plate, and the decoupling is 6 x 10 units. The same four `signoff sim` runs on that netlist, 2026-12-21, read the transimpedance, bandwidth, input noise and power above within one unit of the table's last digit at every corner, and high-pass corners within 0.01 MHz of those below. Their eye was 131.6 mV at its worst corner (ss_rbcs_hwcs) and 176.99 mV at its best, and the largest Vce 1.108 V (ff_rbcs_hbcs).

The CI run of the core layout change (e52d455), 2026-12-21, reads the worst corner of the transimpedance, bandwidth, input noise and power rows as in the table, to its last digit, with the TIA one level deeper around `tia_core`. Its eye is 125.1 mV at its worst corner (ss_rbcs_hwcs) and its largest Vce 1.118 V (ff_rbcs_hbcs).

The eye and Vce figures move from run to run with the photodiode's trnoise. Three CI runs of `signoff run signoff/tia.toml` on this netlist, 2026-12-20, read eyes of 119.3 mV, 119.0 mV and 115.5 mV at their worst corner (ss_rbcs_hwcs each time) and a largest Vce of 1.107 V to 1.111 V, and their other figures equal those above. In those runs the eye was judged over 380 bits (three PRBS7 periods less the part before the delay found, two periods since the extraction) at 32 phases a bit, about a threshold at zero, with OUTP as the output that rises with photocurrent. The largest Vce is that of an input-pair device at eight corners and of the loop's second pair at ff_rbcs_hbcs.

The peaking stretch row is missed at ff_rwcs_hbcs (5.02 dB) and ff_rbcs_hbcs (5.27 dB). At those corners the overall response with the photodiode stays flat, because the TIA's peak fills the transit-time pole. More degeneration or more compensation meets the row at the cost of bandwidth at the slowest corner, where the 14 % margin is kept for the parasitics of the layout.

Bandwidth is lowest at the HBT wcs corners at 85 C and transimpedance lowest at resistor bcs, as the crossed corners intend.

### Offset loop

From the same runs. The leftover offset is OUTP - OUTN at 67 uA (`loop_offset_mv`), and the offset with no photocurrent is `offset_mv`, both with the loop closed. The high-pass corner is where the response to photocurrent, swept down from 100 MHz, falls 3 dB under its 100 MHz value. The noise bench integrates the same output noise a second time with both correction gates held at ground, so that the correction pair sinks nothing, and the loop's share is the root of the difference of the squares.

| Corner | Leftover at 67 uA (mV) | Offset with none (mV) | High-pass corner (MHz) | Input noise, loop in (uA rms) | Loop out (uA rms) | Loop's share (uA rms) |
|---|---|---|---|---|---|---|
| tt | 0.95 | -3.20 | 0.45 | 0.738 | 0.697 | 0.240 |
| ss_rwcs_hwcs | 2.18 | -4.30 | 0.21 | 0.819 | 0.779 | 0.251 |
| ss_rwcs_hbcs | 1.30 | -2.67 | 0.35 | 0.651 | 0.612 | 0.222 |
| ss_rbcs_hwcs | 1.25 | -4.53 | 0.37 | 0.863 | 0.824 | 0.259 |
| ss_rbcs_hbcs | 0.75 | -2.75 | 0.63 | 0.655 | 0.616 | 0.225 |
| ff_rwcs_hwcs | 1.38 | -4.36 | 0.27 | 0.833 | 0.795 | 0.250 |
| ff_rwcs_hbcs | 0.80 | -2.75 | 0.44 | 0.643 | 0.602 | 0.225 |
| ff_rbcs_hwcs | 0.64 | -4.56 | 0.45 | 0.869 | 0.829 | 0.260 |
| ff_rbcs_hbcs | 0.38 | -2.81 | 0.77 | 0.648 | 0.607 | 0.226 |

The leftover offset is at most 2.18 mV against the 5 mV that the design review asks for (OL1), the high-pass corner at most 0.77 MHz against 1 MHz, and the loop's share of the input noise at most 0.260 uA rms against 0.3 uA (OL2), at ff_rbcs_hwcs, which is also the worst corner for the input noise row.

The output_offset stretch row takes `offset_mv` over 40 mismatch samples at tt. In `signoff sim signoff/tia.toml op --schematic`, 2026-12-21, the samples lie between -6.49 mV and +0.67 mV with a sigma of 1.65 mV, and the row reads -8.38 mV (3 sigma about the mean) against its 10 mV. The leftover offset at 67 uA has a sigma of 1.55 mV over the same samples. The run of 2026-12-20, before the loop filter's segments were straightened, read -8.28 mV with a sigma of 1.73 mV, because the mismatch draws fall on a different set of devices. The CI run of the core layout, 2026-12-21, reads -7.92 mV, because the correction pair and the sense resistors now come ahead of the rest of the loop in the netlist, and the same seeds fall on other devices. Most of the spread is the first gain pair's VBE mismatch, which the loop cannot tell from a real offset. An earlier sizing with `hbt_pair_2` as the first gain pair had a sigma of 2.7 mV.

### Run-to-run spread of the eye

`trnoise` does not repeat from run to run, so the eye figure moves between runs. The two lowest corners were run five times each with `signoff sim signoff/tia.toml eye --schematic --corner CORNER`, 2026-12-20.

| Corner | Five runs (mV) | Sigma of five | Other runs of the same netlist (mV) |
|---|---|---|---|
| ss_rbcs_hwcs | 127.2, 129.8, 126.2, 121.5, 124.2 | 3.1 mV | 130.3 (nine-corner run above), 119.3, 119.0 and 115.5 (CI runs) |
| ff_rbcs_hwcs | 131.1, 136.6, 135.3, 131.5, 130.4 | 2.8 mV | 125.7 (nine-corner run above), 133.7 (CI run) |

ss_rbcs_hwcs is the worst corner by its mean. Over its nine runs the mean is 123.7 mV and the sigma 5.2 mV, and the lowest, 115.5 mV, clears 40 mV by 75.5 mV, 14.6 times that sigma, against the five times that the photodiode model's noise note asks for. The three CI runs all lie under the five `signoff sim` runs, although their decks are the same, so the sigma is taken over all nine.

## Hand comparisons

`pytest tests/test_tia.py` runs the TIA schematic with the kit's models at three corners and compares each figure with a hand value. The figures below are from its run on 2026-12-20.

| Corner | Loop gain A | Rf A/(1+A) | Transimpedance | Power by hand | Power | Two-pole bandwidth | Bandwidth |
|---|---|---|---|---|---|---|---|
| tt | 15.3 | 1688 ohm | 1613 ohm | 8.29 mW | 7.80 mW | 11.47 GHz | 11.41 GHz |
| ss_rwcs_hwcs | 11.3 | 1806 ohm | 1710 ohm | 7.35 mW | 6.94 mW | 9.12 GHz | 9.10 GHz |
| ff_rbcs_hbcs | 19.5 | 1554 ohm | 1493 ohm | 9.42 mW | 8.86 mW | 13.84 GHz | 13.69 GHz |

- The loop gain is the product of the two stages' gains. Each side's transconductance is 1/(nF VT/Ic + RE) from the collector currents of the operating point, with the kit's nF of 1.018 and its emitter resistance at the corner. The second pair's side adds half the degeneration resistor, and its load is the collector load in parallel with Rf. The resistances are computed from the segments. The simulated transimpedance lies 4 % to 6 % under Rf A/(1+A), from the photodiode's own shunt path and the second pair's input resistance. The test allows 8 %.
- The power by hand is 1.5 V times the sum of 21 reference currents of `tia_mirror`, 5 of `tia_loop_mirror`, the correction currents and the 67 uA mean photocurrent, which VCC delivers through the feedback resistors. Each reference current is (1.5 V minus its mirror gate) over its bias resistor, and each correction current is its source voltage over its degeneration. The mirrors' outputs sit under their gates and carry less than the references, so the simulation lies 5.6 % to 6.0 % under. The test allows 8 %.
- The two-pole bandwidth is the -3 dB point of the transit-time pole times a second-order loop whose damping and natural frequency are fitted to the TIA-alone peak (damping 0.28 to 0.38, natural frequency 9.3 GHz to 14.7 GHz). It agrees within 2 %. The test allows 5 %.

| Corner | First gain pair | Second gain pair | Correction (mS) | T0 | Simulated 1 + T0 | Imbalance (uA) | Leftover by hand | Leftover | Filter corner | High-pass by hand | High-pass |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.4 | 16.0 | 0.0584 | 30.8 | 30.93 | 46.4 | 1.05 mV | 0.95 mV | 17.3 kHz | 0.550 MHz | 0.448 MHz |
| ss_rwcs_hwcs | 16.1 | 11.7 | 0.0530 | 17.0 | 17.42 | 40.6 | 2.52 mV | 2.18 mV | 14.3 kHz | 0.257 MHz | 0.212 MHz |
| ff_rbcs_hbcs | 23.6 | 19.3 | 0.0648 | 44.1 | 43.99 | 54.5 | 0.42 mV | 0.38 mV | 21.4 kHz | 0.964 MHz | 0.771 MHz |

- T0 is the product of the two gain pairs' differential gains, the correction pair's conductance and the transimpedance. Each pair's gain is twice its load over 1/gmA + 1/gmB, with the sides' transconductances as above. The first pair's gain includes its input resistance against the sense input's rppd and the second pair's input resistance across its loads. The correction conductance is the mean of the two sides' gm/(1 + (gm + gmb + gds) RS), from the devices' operating point. The simulated 1 + T0 is the ratio of the response at 100 MHz to the response at 1 kHz, and lies 2.5 % to 3.1 % under the hand value. The test allows 10 %.
- The imbalance is the correction current into INN less that into INP with both gates held at their common mode, from a second operating point of the same deck. The leftover by hand is (67 uA less the imbalance) times the transimpedance over 1 + T0. It lies 9 % to 15 % over the simulated leftover. The test allows 30 %.
- The filter corner is 1/(2 pi 2 (R_load + R_filter) C), with C the capacitor across the gates plus half of each gate's capacitor to VSS. The high-pass corner by hand is the filter corner times 1 + T0, and the simulation lies 18 % to 20 % under it. The hand value takes the filter as the loop's only pole. The sense filter at 6 MHz and the gates' common-mode path add phase near the loop's crossover, which lowers the -3 dB point: without `tia_loop_common` the simulated response peaked by 1.6 dB at 2.5 MHz, and with it and no sense filter it lay 12 % to 15 % under the hand value. The test allows 30 %.

Three more tests cover the loop's sense and range:

- Above the loop's corner, photocurrent out of INP raises OUTP over OUTN at 100 MHz at all three corners.
- With no photocurrent at tt, a current of 10 uA out of INP and one of 10 uA into INP stand in for mismatch offsets of either sign. With the correction gates held at ground they leave +16.7 mV and -16.7 mV. With the loop closed the output moves from its -3.20 mV to -2.11 mV and -6.03 mV, a reduction by 15 and by 6, and the gate difference moves by +174 mV and -156 mV, so each side takes the correction of its own sign. The test requires a reduction by at least 4.
- The eye of a transient run at tt with the photodiode's noise off is +180.7 mV with OUTP as the rising output, and -217.6 mV with the outputs swapped, and the output correlates positively with the pattern at the delay found.

## Core layout

The fast part of the TIA is laid out as its own cell, `tia_core`, which the block `tia` places beside the rest of the offset loop and the decoupling. The core holds the input pair, the second pair with its degeneration, the feedback pair, both collector loads, the zero and its compensation, the bias resistor and mirror, the correction pair and the sense resistors, so every device with a terminal on INP, INN, c1a, c1b, OUTP or OUTN is inside it. `tia` and `tia_core` are both `Block` objects in `thali/blocks/tia.py`, and the netlist of `tia` is the same circuit as before, one level deeper.

| Port of tia_core | Use |
|---|---|
| INP, INN, OUTP, OUTN, VCC, VSS | as the TIA's |
| c1a, c1b, e1, e2a, e2b, bias | probed by the benches, so they are nets of `tia` as well |
| loop_inp, loop_inn | far ends of the sense resistors, to the sense pair |
| loop_gp, loop_gn, loop_sp, loop_sn | gates and sources of the correction pair, from the loop filter and to the source degeneration |

`thali/assemble.py` places each instance's array cell at its place in the floorplan, which lies in `thali/blocks/tia.py` below the sizing. Each net is drawn on named tracks: horizontal tracks on Metal3 or Metal5, vertical ones on Metal4, and each pin reaches a track of its net through a straight stub at right angles with the kit's vias. Ports run out to their edge and are labelled there, and the probed nets are labelled on their first track. The assembler refuses two instances whose outlines overlap, a port or pin that no track reaches, a track, tap or edge of a net that the block does not have, tracks of one net that are not joined, and wires of two nets that touch each other or a pin of another net. It writes `build/gds/tia_core.gds`, and the netlister writes `build/netlist/tia_core.spice` and its KLayout form.

The core is drawn in rows. From the bottom they are the bias resistor and mirror, the tail tracks, the correction pair, feedback pair, second load and sense resistors, the input and output tracks, the two pairs side by side with the second pair mirrored and the degeneration turned on its right (Wiring resistance), the first-stage collector tracks, the first load and zero, and the compensation turned by 90 degrees. INP and INN enter on the left, OUTP and OUTN leave on the right, and the loop's six nets leave at the bottom. The input pair's bases and the second pair's collectors face the same channel, so the feedback pair sits between them under the input pair, with its input end under the bases. The fast tracks are on Metal5, the farthest metal from the substrate under the capacitors' plates, and the two sides of each pair run 2.6 um to 2.8 um apart, because their mutual capacitance counts twice for a differential signal. VCC and VSS run on tracks of 0.8 um to 2 um. The 2 um ones carry the mirror's 5.25 mA and the whole supply current at the right edge, and the loads' 2 mA and 3 mA run on 1.5 um and 1 um.

Each output leaves the second pair through one stub from its collector strap to the output track, which also carries the feedback string's end, the second load, the sense resistor and the port. The fault `open_output_strap` leaves that stub out of the OUTP net, and signoff's LVS of `tia_core` must fail.

Before the router was written, gdsfactory 9.51 with the ihp-gdsfactory 2.0.1 PDK routed one net (the feedback's INP end to the input pair's base strap) in a trial outside the project. Its routes needed four workarounds (a Metal3 cross-section for Metal4, a built corner for the kit's bend, ports moved off the pin layers, and waypoints to hold a track), its kit via stack drew 0.26 um cuts that fail V2.a and V3.a in the kit's deck, and both packages need Python 3.12, against the 3.11 of the project and of the tools' Python. The tracks are therefore drawn by `thali/assemble.py`.

### Fast nets

From `signoff extract signoff/tia.toml tia_core`, 2026-12-21, read by `python3 -m thali.parasitics build/extracted/tia_core.spice`. A net's capacitance to ground is its capacitance to every net but the six fast ones, and the arrays' own straps are included.

| Net or pair | Extracted (fF) | Budget (fF) |
|---|---|---|
| INP to ground | 7.63 | 5, over |
| INN to ground | 7.50 | 5, over |
| c1a to ground | 9.60 | 10 |
| c1b to ground | 8.50 | 10 |
| OUTP to ground | 9.00 | 15 |
| OUTN to ground | 10.68 | 15 |
| INP to OUTP, OUTN, c1a, c1b | 0.00, 0.00, 0.03, 0.00 | 0.3 each |
| INN to OUTP, OUTN, c1a, c1b | 0.00, 0.00, 0.00, 0.04 | 0.3 each |
| INP to INN | 1.90 | |
| c1a to c1b | 3.08 | |
| OUTP to OUTN | 3.61 | |

After the emitter re-layout (Wiring resistance), the same extraction reads INP 7.64 fF, INN 7.50 fF, c1a 9.66 fF, c1b 8.51 fF, OUTP 9.24 fF and OUTN 10.93 fF, and every coupling as above. The wider drops that cross the outputs add about 0.1 fF a micrometre of width to both.

The two sides differ by 0.14 fF on the inputs (INP the larger), 1.10 fF on the first-stage collectors (c1a) and 1.68 fF on the outputs (OUTN). The common-centroid pairs give their A side the longer strap, which is most of the c1a excess.

INP and INN are over their budget because of the arrays alone. Extracted on their own, the input pair's base strap holds 3.11 fF on its A side, the correction pair's drain 2.87 fF (most of it to its own source, 0.3 um away across each gate) and the feedback pair's input end 0.56 fF, 6.54 fF together before any wire of the core. The core's wires add the other 3.03 fF of the 9.57 fF that the extraction holds on INP. By hand, the kit's Magic coefficients for a 0.3 um line to the substrate (Metal5 7.136 aF/um2 and 27.527 aF/um of edge, Metal4 8.948 aF/um2 and 29.083 aF/um) give 1.09 fF for the 19.1 um of Metal5 track from the left edge and 1.30 fF for the 21.3 um of Metal4 stubs from the base strap, the correction drain and the feedback end, 2.39 fF together. The rest is the coupling to the INN track and to the wires that INP crosses, which the hand value leaves out. Meeting 5 fF needs a smaller correction pair or one whose drain strap is shorter, which is a sizing change, so the figures stand here with this reason. The first layout, with the fast tracks on Metal3 at 0.8 um pitch and a VCC track beside c1a, read 7.66 fF, 17.88 fF and 11.46 fF on INP, c1a and OUTN, and 3.03 fF, 5.83 fF and 9.29 fF between the sides of each pair. It was rerouted to the figures above before anything else was changed.

### Bandwidth predicted from the core

`python3 -m thali.predict --sim build/signoff/tia.sim.ac --extracted build/extracted/tia_core.spice`, 2026-12-21, reruns the ac bench of a `signoff sim signoff/tia.toml ac --schematic` run three ways at each corner: as it is, with the fast nets' extracted capacitance added to the schematic, and with the whole extracted `tia_core` in place of its schematic. The estimate adds up the sensitivities below, each from 1 fF a side, times the extracted value.

| Corner | Schematic (GHz) | Fast-net capacitance added (GHz) | Estimate from sensitivities (GHz) | Extracted core (GHz) | Peaking, schematic (dB) | Peaking, extracted core (dB) |
|---|---|---|---|---|---|---|
| tt | 11.41 | 10.72 | | 10.36 | 4.18 | 6.15 |
| ss_rwcs_hwcs | 9.10 | 8.47 | 8.89 | 8.16 | 2.98 | 4.25 |
| ss_rwcs_hbcs | 12.19 | 11.34 | | 11.04 | 4.66 | 7.30 |
| ss_rbcs_hwcs | 9.73 | 9.33 | | 8.95 | 3.01 | 4.18 |
| ss_rbcs_hbcs | 13.03 | 12.68 | | 12.23 | 4.90 | 7.39 |
| ff_rwcs_hwcs | 9.52 | 8.83 | | 8.53 | 3.27 | 4.70 |
| ff_rwcs_hbcs | 12.79 | 11.83 | | 11.53 | 5.02 | 7.99 |
| ff_rbcs_hwcs | 10.17 | 9.73 | | 9.34 | 3.31 | 4.61 |
| ff_rbcs_hbcs | 13.69 | 13.21 | 16.71 | 12.76 | 5.27 | 8.05 |

| 1 fF a side on | ss_rwcs_hwcs (GHz) | ff_rbcs_hbcs (GHz) | Extracted, mean of the sides (fF) |
|---|---|---|---|
| INP and INN to ground | -0.07 | -0.06 | 7.56 |
| c1a and c1b to ground | +0.02 | +0.14 | 9.05 |
| OUTP and OUTN to ground | +0.02 | +0.11 | 9.84 |
| INP to INN | -0.13 | -0.13 | 1.90 |
| c1a to c1b | +0.04 | +0.25 | 3.08 |
| OUTP to OUTN | +0.03 | +0.19 | 3.61 |
| INP to c1a, INN to c1b | -0.39 | -0.99 | 0.03 |
| INP to c1b, INN to c1a | +0.30 | +1.06 | 0.00 |
| INP to OUTP, INN to OUTN | -0.81 | -4.56 | 0.00 |
| INP to OUTN, INN to OUTP | +0.61 | +1.95 | 0.00 |
| c1a to OUTP, c1b to OUTN | +0.04 | +0.16 | 0.00 |
| c1a to OUTN, c1b to OUTP | +0.02 | +0.26 | 0.03 |

The bandwidth row stays met on the extracted core, at 8.16 GHz at ss_rwcs_hwcs, 2 % over 8 GHz. The fast nets account for 0.63 GHz of the 0.94 GHz lost there. Most of the rest is the compensation node: with only the capacitors that touch z1a and z1b kept, the extracted core reads 8.58 GHz there. Their wiring holds about 5 fF a side more than the `tia_compensation` array's own 7.4 fF, and it adds to the 50 fF of the zero. The added capacitance raises the TIA-alone peaking at every corner, to 8.05 dB at ff_rbcs_hbcs against the stretch row's 5 dB.

The linear estimate holds at ss_rwcs_hwcs to within 0.42 GHz of the run with the capacitance added, and fails at ff_rbcs_hbcs, where it reads 16.71 GHz against 13.21 GHz. There the response peaks by 5.3 dB or more, the -3 dB point sits on the skirt of the peak, and 1 fF a side is far from the 9 fF to 10 fF extracted on the collector and output nets. The sensitivities show where coupling would cost the most: 1 fF across each feedback resistor takes 0.81 GHz at the slowest corner and 4.56 GHz at the fastest, which the layout keeps at 0.00 fF with 16 um between the two ends of the feedback string.

The whole TIA will add the wiring between the core and the loop and the port routes, and the slowest corner has 0.16 GHz left. The next step therefore routes the compensation node shorter, with the z1a and z1b tracks apart, and moves the input port onto the input pair's edge, before the sizing is touched.

### Extraction with resistance

`signoff extract signoff/tia.toml tia_core -D core_parasitics=rc`, 2026-12-21, on the core before its emitter wiring was re-laid, took 11.9 s against 3.5 s for "c" and added 1187 resistors. Run in the ac bench at tt, the "rc" core read 5.95 GHz, 1.47 dB of peaking and 64.45 dBohm, against 10.36 GHz, 6.15 dB and 64.15 dBohm with "c". Magic gave resistance to VSS, e1, e2a, e2b, bias, VCC and a few pieces of the fast nets. Some of it cannot come from the drawn wiring: pieces of VSS, which the core joins in Metal1 to Metal4, are joined through resistors of up to 9.9e14 ohm, and two nodes of e2a through 458 ohm. The block keeps "c", and the resistance of the emitter, tail and VSS wiring is estimated by hand from the drawing (Wiring resistance).

### Wiring resistance

The resistance of e1, e2a, e2b and VSS is estimated from the drawn widths, lengths and cut counts of `build/gds/tia_core.gds`, with the targets of the SG13G2 Process Specification, Rev. 1.2, sections 2.13 and 2.14, at 27 C: 110 mohm/sq for Metal1, 88 mohm/sq for Metal2 to Metal5 and 9 ohm for one cut of Via1 to Via4. The metals rise by 3500 ppm/K, 20 % at 85 C. The specification gives the vias no temperature coefficient and a range of 5 ohm to 20 ohm a cut. `tests/test_wiring_resistance.py` measures each path below in the built GDS and holds it to the hand figure within 25 %.

The degeneration stands turned on the right of the second pair, with its e2a end level with the EA strap and its e2b end 8.4 um lower. EA runs straight into `e2a_link`, 3 um of Metal3. EB ends under EA, so e2b leaves the end of its strap through six Via3 cuts, crosses both straps on Metal4 and falls to `e2b_link`, 3 um of Metal3, past the end of the pair's collector and base tracks. The tails to the mirror branch off the links and carry only the DC. Each emitter of the npn13G2 arrays reaches its strap through four Via2 cuts. The input pair's strap is left at its middle, so that no part of the 0.6 um strap carries more than two emitters' current, and the mirror's sources leave its ring through one tap of 16 cuts a level.

| Net | Path | Drawn | R at 27 C (ohm) |
|---|---|---|---|
| e1, e2a, e2b | each emitter to its strap | four Via2 cuts | 2.25 |
| e1 | strap between neighbouring emitters | Metal3, 0.6 um by 6.7 um | 0.98 |
| e2a | strap from A2 to A5, the emitter at the link | Metal3, 0.6 um by 20.1 um | 2.95 |
| e2b | strap from B3 to B4 | Metal3, 0.6 um by 6.7 um | 0.98 |
| e2a | A5 to the degeneration's head | `e2a_link` 18.7 um, seven Via2 cuts at the pad, and the array's own pad | 11.44 |
| e2b | B4 to the degeneration's head | six Via3 cuts, 19.3 um of Metal4 1.4 um to 2.4 um wide, 16 Via3 cuts, `e2b_link` 14.2 um, seven Via2 cuts at the pad, and the array's own pad | 14.46 |
| e2a, e2b | the array's own pad inside `tia_degeneration`, included above | one Via1 cut, Metal1 0.3 um by 0.98 um, and the head bar fed at its middle | 9.60 |
| e2a, e2b | link to the mirror's drain track | drop 1 um wide with four Via3 cuts at each end, tail and stub 2 um wide, five cuts each of Via3 and Via2 | 14.21, 13.44 |
| e1 | strap middle to the mirror's drain track | Metal3 1.2 um by 27.0 um, `e1_drop` 1.2 um by 37.1 um with nine Via3 cuts at each end, `e1_tail` and stub 2 um wide, five cuts each of Via3 and Via2 | 11.11 |
| e1, e2a, e2b | mirror's drain track to a drain | Metal2 0.3 um wide, up to 30.3 um, and one Via1 cut | up to 17.9 |
| VSS | mirror's ring tap to the core's VSS port | 16 cuts each of Via1 to Via3, `vss_mirror` 6.6 um wide, 36 Via3 cuts, `vss_bias` 2.8 um by 64.1 um, 16 Via3 cuts and 1.9 um of `vss_right` | 4.62 |
| VSS | reference unit's sources to the ring tap | its source strap and the 1 um Metal1 ring round both sides | 4.5 |

Each side's emitters, in parallel through the strap, and its path to the head are in series with the drawn 60 ohm: 13.0 ohm on e2a and 15.8 ohm on e2b, 28.8 ohm together (29.5 ohm at 85 C). Of it, 9.6 ohm a side is the single Via1 cut and the head inside `tia_degeneration`, which the core's wiring cannot reach. The tail branches are in series with current sources and move no small-signal figure, and their DC drop comes off the mirror's headroom. Before the re-layout, with the degeneration at the far end of 0.3 um tail tracks joined by single cuts, the same sum was 170 ohm.

The runs below repeat the ac bench of `signoff sim signoff/tia.toml ac --schematic` with ngspice on one thread, 2026-12-21, with the paths above added to the schematic of `tia_core` as resistors (the metals with their temperature coefficient). They hold no extracted capacitance.

| Wiring added | ss_rwcs_hwcs transimpedance (dBohm) | Bandwidth (GHz) | Peaking (dB) | tt transimpedance (dBohm) | Bandwidth (GHz) | Peaking (dB) |
|---|---|---|---|---|---|---|
| none | 64.66 | 9.10 | 2.98 | 64.15 | 11.41 | 4.18 |
| e1 emitter cuts and strap | 64.64 | 9.02 | 2.92 | 64.13 | 11.29 | 4.09 |
| e1 tail path and drain track | 64.65 | 9.07 | 2.96 | 64.15 | 11.37 | 4.15 |
| e2a and e2b tail branches alone | 64.66 | 9.10 | 2.98 | 64.15 | 11.43 | 4.18 |
| e2a and e2b, the degeneration's own pads left out | 64.59 | 8.72 | 2.67 | 64.09 | 10.85 | 3.77 |
| e2a and e2b, whole | 64.46 | 8.07 | 2.13 | 63.98 | 9.80 | 2.99 |
| mirror's ring and VSS path to the port | 64.62 | 8.93 | 2.86 | 64.13 | 11.21 | 4.04 |
| all, the degeneration's own pads left out | 64.51 | 8.46 | 2.49 | 64.03 | 10.50 | 3.53 |
| all of the above | 64.38 | 7.84 | 1.97 | 63.91 | 9.50 | 2.80 |

With the whole estimate the schematic's slowest corner falls from 9.10 GHz to 7.84 GHz, under the 8 GHz row before any extracted capacitance, and the extraction that signoff judges (Results after extraction) takes another 0.95 GHz off that corner. The bandwidth row is therefore met by signoff on an extraction that holds no emitter resistance, and the hand estimate says that the drawn block would miss it. Before the re-layout the same estimate read 5.01 GHz. The single Via1 cut at each end of `tia_degeneration` alone costs 0.62 GHz at ss_rwcs_hwcs, and a multi-cut landing from each head of that array to its pad is the next change. The rest calls for the degeneration to be drawn smaller by the wiring's share, so that the sum stays at 60 ohm, which moves the figures that signoff judges and is left for a change of its own.

The paths above meet the current limits for 11 years at 105 C of the SG13G2 Process Specification, section 2.15 (0.4 mA a cut, 2 mA a um of Metal2 to Metal5). The arrays and the port still exceed them where their own geometry sets the width: `vss_right` from its join to the port and the 2 um port pin carry 4.94 mA against 4.0 mA, the mirror's 0.3 um Metal2 drain tracks 0.90 mA (e1) and 0.72 mA (e2a, e2b) against 0.6 mA, and the mirror's 1 um Metal1 ring 2.47 mA a side against 1.0 mA. VCC was not re-laid, and by the same limits `vcc_right` (2 um, about 5.25 mA) and `vcc_outputs` (1 um, 3 mA) are over as well.

## Block layout

The block `tia` is one cell, `build/gds/tia.gds`, 146.9 um wide and 642.7 um tall (94438 um2 by signoff's lvs), with `tia_core` at the top and the rest of the offset loop and the decoupling below it. `thali/assemble.py` places the core from its own floorplan first and then the block's instances around it, so an array that both levels place (`hbt_pair_2`, the input pair and the loop's second pair) is one cell. The block floorplan, `TIA_FLOORPLAN`, lies below the core's in `thali/blocks/tia.py`. INP and INN enter at the core's left edge and OUTP and OUTN leave at its right edge, as in the core, and VCC and VSS leave at the bottom. The core's own VCC and VSS ports and the loop's six nets leave the core at its bottom edge, so no wire of the block crosses the core.

| Row, from the top | Cells |
|---|---|
| core | `tia_core` |
| source degeneration, turned by 270 degrees | `tia_correction_p_degeneration`, `tia_correction_n_degeneration`, under the correction pair's source ports |
| decoupling | `tia_decoupling`, directly under the core's VCC and VSS ports |
| pair row, mirrored so that its pins face down | `hbt_pair_4` (sense pair), `hbt_pair_2` (loop's second pair), `tia_loop_mirror` |
| loop channel | 11 tracks on Metal3 of the loop's nets, VCC and VSS |
| resistor row, mirrored so that its pins face up | `tia_loop_bias_resistor`, `tia_sense_load`, `tia_loop_load`, `tia_sense_filter` |
| filter | `tia_loop_filter`, turned by 270 degrees |
| capacitors | `tia_loop_common`, `tia_loop_capacitor` |

Every pin of the two loop rows reaches its track in the channel between them through a stub on Metal4, so the rows share one set of tracks. The loop's gates and filter inputs run on Metal4 down the left margin and under the capacitors' plates, which use Metal5 and the top metals only. The correction pair's source degeneration lies just under the core, because wiring capacitance on loop_sp and loop_sn bypasses the degeneration and lets the pair's channel noise reach INP and INN. With the resistors in the resistor row the two source nets ran 480 um beside the gate tracks and under the decoupling's plate and held about 50 fF each, and the loop's share of the input noise read 0.50 uA rms at ff_rwcs_hbcs in `signoff sim signoff/tia.toml noise`, 2026-12-21. Under the core they hold 12 fF and the share reads 0.41 uA rms there. The capacitors' top plates are reached from TopMetal2 tracks on their strips, joined to the Metal4 and Metal3 tracks outside the plates. VCC and VSS run down from the core on 2 um Metal4 tracks to the bottom edge and feed the loop rows through 1 um Metal3 tracks. VSS is the one substrate net, and every substrate ring of the block is tied to it.

The block's own wiring adds 0.55 fF to ground on OUTP and on OUTN (their tracks run 15 um past the core to the block's right edge) and 0.04 fF on INP and INN. `python3 -m thali.parasitics build/extracted/tia.spice` after `signoff extract signoff/tia.toml tia`, 2026-12-21, reads INP 7.67 fF, INN 7.54 fF, OUTP 9.55 fF and OUTN 11.23 fF, the other nets and pairs as in the core's table.

Every inner net that a bench probes (c1a, c1b, e1, e2a, e2b, bias and the loop's nets) is labelled in the top cell, on its first track or, for a net of the core alone, on the core's port pin, so that a fault run can probe it. `test_probed_nets_are_labelled` reads the benches for `xdut.` probes and holds them to the floorplan's labels. The edge-dummy check reads the rows of a turned array in the array's own frame, so the turned filter and compensation are judged as drawn.

## Transistor-level faults

The faults are patches in `tests/faults/` that signoff applies to a copy and rebuilds with `make layout`, so a patch to the sizing is laid out, extracted and judged like the block itself. The runs below are `signoff sim signoff/tia.toml ac` on patched copies of the block after the emitter re-layout, 2026-12-21, on their extracted netlists.

| Corner | Halved feedback: transimpedance (dBohm) | Halved feedback: bandwidth (GHz) | One emitter a side: transimpedance (dBohm) | One emitter a side: bandwidth (GHz) |
|---|---|---|---|---|
| tt | 58.16 | 13.58 | 63.85 | 10.00 |
| ss_rwcs_hwcs | 58.70 | 10.77 | 64.28 | 7.96 |
| ss_rwcs_hbcs | 59.07 | 14.55 | 64.87 | 10.86 |
| ss_rbcs_hwcs | 56.95 | 11.59 | 62.48 | 8.61 |
| ss_rbcs_hbcs | 57.41 | 15.74 | 63.18 | 11.88 |
| ff_rwcs_hwcs | 58.80 | 11.33 | 64.38 | 8.27 |
| ff_rwcs_hbcs | 59.14 | 15.33 | 64.94 | 11.29 |
| ff_rbcs_hwcs | 57.05 | 12.18 | 62.58 | 8.92 |
| ff_rbcs_hbcs | 57.47 | 16.60 | 63.24 | 12.33 |

Halving the feedback segments costs 5.9 dB to 6.0 dB at every corner, but the design's lowest corner is 62.93 dBohm, so the halved copy still reads 56.95 dBohm and the transimpedance row does not catch it. On the schematic its bandwidth fell to 6.9 GHz to 7.8 GHz at the four HBT bcs corners, and an entry `halved_feedback_bandwidth` caught it by the bandwidth row. After extraction the halved copy's bandwidth rises to 10.77 GHz or more at every corner, so that entry was dropped, and `halved_feedback` stays under its pending row, as the design review expected for a design above 61 dBohm at every corner.

With one emitter a side the slowest corner falls from 8.14 GHz to 7.96 GHz after extraction, and the bandwidth row catches `halved_input_emitters`. The margin is 0.04 GHz. On the schematic the same patch read 8.87 GHz against 9.10 GHz and was not caught.

The entry `removed_correction` deletes the correction pair from the core, so the loop senses and filters but sinks nothing. In `signoff sim signoff/tia.toml eye --schematic` on the patched copy, 2026-12-20, the eye about zero read -47.6 mV to -89.0 mV at the nine corners, because the mean photocurrent leaves the output on one side of the threshold. Nine eye runs of the patched copy would be most of the two-core CI run, so the entry is caught by the TIA's own test `test_eye_sign_against_outp_polarity`, one transient run of the schematic at tt with the photodiode's noise off, whose eye about zero must be positive. On the patched copy, 2026-12-21, it reads -37.7 mV and the test fails.
