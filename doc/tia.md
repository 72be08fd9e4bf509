# TIA

The TIA is a differential shunt-feedback transimpedance amplifier of two cascaded npn13G2 tailed pairs, with an rppd feedback resistor taken crosswise from each output back to the opposite input. Its bias is made inside from VCC. Every device belongs to an array dataclass, and `thali/blocks/tia.py` holds the sizing next to the arrays that use it. `make layout` writes the netlist `build/netlist/tia.spice` from the same objects that the layout will place. The block has no layout yet, so signoff holds the schematic to the specification's rows (the `ROW/schematic` items).

| Port | Direction | Description |
|---|---|---|
| INP | input | photodiode cathode |
| INN | input | dummy photodiode cathode |
| OUTP, OUTN | output | differential output, OUTP rises with photocurrent |
| VCC | supply | 1.5 V |
| VSS | ground | ground and substrate |

## Topology

The photodiode's 5.8 GHz transit-time pole must be lifted to an overall 8 GHz, so the closed loop has to peak where that pole rolls off. One gain stage has a loop gain of only 2 to 4 at 1.5 V and cannot do this. Two cascaded pairs give a loop gain of 11.4 at ss_rwcs_hwcs, 15.4 at tt and 19.9 at ff_rbcs_hbcs, the three corners where it is computed by hand (see Hand comparisons).

| Stage | Array | Bias | Load | Collectors |
|---|---|---|---|---|
| input pair | `hbt_pair_2`, two Nx=1 emitters a side | 2 mA tail, 0.5 mA per emitter | 270 ohm a side (`tia_first_load`) | c1a, c1b |
| second pair | `hbt_split_pair_2`, two emitters a side | 1.5 mA tail on each emitter node, 60 ohm between them (`tia_degeneration`) | 167 ohm a side (`tia_second_load`) | OUTN, OUTP |
| feedback | `tia_feedback`, four segments a side | none | 1.8 kohm from OUTP to INP and from OUTN to INN | |

Photocurrent leaves INP, so INP falls, c1a rises, c1b falls and OUTP rises. OUTP is the collector of the second-pair device driven from c1b, and its feedback resistor returns to INP, which closes an inverting loop around the two stages.

The loop's dominant pole is set at the first-stage collectors. A series 240 ohm (`tia_zero`) and 50 fF (`tia_compensation`) from each collector to VCC form that pole and the zero that damps it. Both are passive and follow only the resistor and capacitor corners. The 50 fF output loads sit inside the loop, where with the 167 ohm collector loads alone they make a pole at 19 GHz.

The spread of the loop gain over the HBT corners and temperature sets the spread of the closed loop's natural frequency. An earlier sizing of this design step without degeneration (collector loads of 200 ohm and 150 ohm, one 2 mA and one 3 mA tail, 110 ohm and 100 fF of compensation) had a loop gain of 13 to 29 at those three corners and TIA-alone peaking of 3.9 dB to 8.5 dB in its `signoff sim` runs, with 9.84 GHz at the slowest corner. The 60 ohm between the second pair's emitters narrows the loop gain to 11.4 to 19.9 and the peaking to 2.9 dB to 5.4 dB, for 0.6 GHz less at the slowest corner. The resistor carries no DC, so it costs no headroom. The input pair is not degenerated, because a resistor there would add its noise at the input.

At tt the first-stage collectors sit at 1.27 V and 1.22 V, the outputs at 1.31 V and 1.20 V and the inputs at 1.19 V and 1.20 V, with the mean photocurrent and no offset loop. The inputs follow the outputs less the feedback drop, so the input pair's tail keeps 0.32 V or more and the second pair's tails 0.37 V or more at every corner.

The bias is 3.8 kohm of rppd (`tia_bias_resistor`) into one diode-connected sg13_lv_nmos unit, mirrored 8 times into the first tail and 6 times into each second-stage tail (`tia_mirror`). The current therefore moves with the resistor and MOS corners, from about 220 uA to 285 uA in the reference unit. A cap_cmim array of 9.1 pF decouples VCC to VSS.

The offset loop of the next step adds its correction device at INP and INN. A correction current that leaves DC in a feedback resistor moves that input down by 1.8 mV per uA, which the input pair's tail headroom of 0.32 V can take for a few tens of microamperes.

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
| `tia_decoupling` | cap_cmim | 10 um x 10 um | 4 x 8 units inside a border of dummies | 9.1 pF with the dummies |
| `tia_mirror` | sg13_lv_nmos | w 10 um, l 0.5 um, ng 2 | 1 reference R, 8 A, 6 B, 6 C, interleaved and mirrored about R | 250 uA a unit at tt |

The npn13G2 arrays are drawn and signed off (drc, lvs, pex and the invariant rows). The rppd, cap_cmim and sg13_lv_nmos arrays exist as dataclasses with their netlists, and are drawn in the arrays step. Dummies have one terminal open or on a supply, so that LVS keeps them, and in the cap_cmim arrays they add to the decoupling between VCC and VSS.

## Headroom

From `signoff sim signoff/tia.toml op --schematic`, 2026-12-20, at the mean photocurrent of 67 uA with no offset loop. Voltages are in volts. The largest Vce is the largest of the four sides. The sg13_lv_nmos drains are the tail nodes and their gates the mirror gate, so no NMOS terminal is above 0.61 V, under the 1.32 V that the 1.2 V devices allow.

| Corner | VBE input pair | VBE second pair | input tail | second tails | largest Vce | mirror gate |
|---|---|---|---|---|---|---|
| tt | 0.838 | 0.847 | 0.351 | 0.397 | 0.935 | 0.549 |
| ss_rwcs_hwcs | 0.793 | 0.803 | 0.396 | 0.446 | 0.901 | 0.581 |
| ss_rwcs_hbcs | 0.847 | 0.853 | 0.351 | 0.406 | 0.946 | 0.582 |
| ss_rbcs_hwcs | 0.801 | 0.814 | 0.402 | 0.440 | 0.896 | 0.607 |
| ss_rbcs_hbcs | 0.853 | 0.861 | 0.357 | 0.401 | 0.938 | 0.604 |
| ff_rwcs_hwcs | 0.799 | 0.810 | 0.366 | 0.414 | 0.910 | 0.496 |
| ff_rwcs_hbcs | 0.851 | 0.858 | 0.322 | 0.375 | 0.952 | 0.496 |
| ff_rbcs_hwcs | 0.807 | 0.821 | 0.372 | 0.408 | 0.904 | 0.522 |
| ff_rbcs_hbcs | 0.857 | 0.865 | 0.328 | 0.370 | 0.943 | 0.517 |

The worst corners are ff_rwcs_hbcs for the input tail (0.322 V) and the largest Vce (0.952 V, against the 1.5 V limit of the vce_max row), and ss_rbcs_hwcs for the mirror gate (0.607 V). The vce_max row itself is judged on the eye bench of the offset loop step.

## Results on the schematic

From `signoff sim signoff/tia.toml ac --schematic`, `noise --schematic` and `op --schematic`, 2026-12-20. The CI run of `signoff run signoff/tia.toml` gives the same values in `build/signoff/tia/spec/values.csv`. The limits are the specification's: transimpedance at least 55 dBohm, bandwidth at least 8 GHz, input noise at most 1.5 uA rms and power at most 15 mW. Peaking (2 dB to 5 dB) and PSRR (at least 30 dB) are stretch rows.

| Corner | Transimpedance (dBohm) | Bandwidth (GHz) | Input noise (uA rms) | Power (mW) | Peaking (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|
| tt | 64.11 | 11.68 | 0.671 | 7.61 | 4.22 | 41.9 |
| ss_rwcs_hwcs | 64.60 | 9.26 | 0.763 | 6.75 | 2.94 | 38.9 |
| ss_rwcs_hbcs | 65.03 | 12.41 | 0.587 | 6.67 | 4.65 | 41.4 |
| ss_rbcs_hwcs | 62.88 | 9.91 | 0.801 | 7.85 | 3.06 | 40.7 |
| ss_rbcs_hbcs | 63.38 | 13.05 | 0.595 | 7.81 | 4.96 | 43.3 |
| ff_rwcs_hwcs | 64.70 | 9.76 | 0.776 | 7.45 | 3.30 | 40.1 |
| ff_rwcs_hbcs | 65.10 | 13.15 | 0.579 | 7.40 | 5.09 | 42.8 |
| ff_rbcs_hwcs | 62.98 | 10.43 | 0.805 | 8.67 | 3.40 | 41.8 |
| ff_rbcs_hbcs | 63.45 | 13.87 | 0.588 | 8.66 | 5.39 | 44.6 |

| Row | Worst | Corner | Margin |
|---|---|---|---|
| transimpedance | 62.88 dBohm | ss_rbcs_hwcs | 7.9 dB |
| bandwidth | 9.26 GHz | ss_rwcs_hwcs | 16 % |
| input_noise | 0.805 uA rms | ff_rbcs_hwcs | 46 % |
| power | 8.67 mW | ff_rbcs_hwcs | 42 % |

The peaking stretch row is missed at ff_rwcs_hbcs (5.09 dB) and ff_rbcs_hbcs (5.39 dB). At those corners the overall response with the photodiode stays flat, because the TIA's peak fills the transit-time pole. More degeneration or more compensation meets the row at the cost of bandwidth at the slowest corner, where the 16 % margin is kept for the parasitics of the layout.

Bandwidth is lowest at the HBT wcs corners at 85 C and transimpedance lowest at resistor bcs, as the crossed corners intend.

## Hand comparisons

`pytest tests/test_tia.py` runs the TIA schematic with the kit's models at three corners and compares each figure with a hand value.

| Corner | Loop gain A | Rf A/(1+A) | Transimpedance | Power by hand | Power | Two-pole bandwidth | Bandwidth |
|---|---|---|---|---|---|---|---|
| tt | 15.4 | 1689 ohm | 1606 ohm | 8.00 mW | 7.61 mW | 11.75 GHz | 11.68 GHz |
| ss_rwcs_hwcs | 11.4 | 1806 ohm | 1698 ohm | 7.08 mW | 6.75 mW | 9.33 GHz | 9.26 GHz |
| ff_rbcs_hbcs | 19.9 | 1555 ohm | 1488 ohm | 9.09 mW | 8.66 mW | 14.11 GHz | 13.87 GHz |

- The loop gain is the product of the two stages' gains. Each side's transconductance is 1/(nF VT/Ic + RE) from the collector currents of the operating point, with the kit's nF of 1.018 and its emitter resistance at the corner. The second pair's side adds half the degeneration resistor, and its load is the collector load in parallel with Rf. The resistances are computed from the segments. The simulated transimpedance lies 4 % to 6 % under Rf A/(1+A), from the photodiode's own shunt path and the second pair's input resistance. The test allows 8 %.
- The power by hand is 1.5 V times 21 reference currents plus the 67 uA mean photocurrent, which VCC delivers through the feedback resistor. The reference current is (1.5 V minus the mirror gate) over the bias resistor. The mirror's outputs sit 0.15 V to 0.25 V under its gate, so they carry about 5 % less than the reference. The test allows 8 %.
- The two-pole bandwidth is the -3 dB point of the transit-time pole times a second-order loop whose damping and natural frequency are fitted to the TIA-alone peak (damping 0.28 to 0.39, natural frequency 9.7 GHz to 15.4 GHz). It agrees within 2 %. The test allows 5 %.

The sign of the output is checked there too. With the mean photocurrent and no offset loop, OUTP sits above OUTN by about the mean photocurrent times the transimpedance (110 mV at tt, against 108 mV).

## Transistor-level faults on the schematic

Both faults are patches in `tests/faults/` that signoff applies to a copy and rebuilds with `make layout`. The runs below are `signoff sim signoff/tia.toml ac --schematic` on a patched copy, 2026-12-20.

| Corner | Halved feedback: transimpedance (dBohm) | Halved feedback: bandwidth (GHz) | One emitter a side: transimpedance (dBohm) | One emitter a side: bandwidth (GHz) |
|---|---|---|---|---|
| tt | 58.14 | 7.75 | 63.81 | 11.36 |
| ss_rwcs_hwcs | 58.68 | 11.25 | 64.22 | 9.13 |
| ss_rwcs_hbcs | 59.05 | 7.35 | 64.82 | 12.28 |
| ss_rbcs_hwcs | 56.94 | 8.90 | 62.44 | 9.61 |
| ss_rbcs_hbcs | 57.39 | 6.81 | 63.14 | 12.64 |
| ff_rwcs_hwcs | 58.77 | 11.87 | 64.33 | 9.57 |
| ff_rwcs_hbcs | 59.11 | 7.19 | 64.90 | 12.96 |
| ff_rbcs_hwcs | 57.04 | 8.61 | 62.55 | 10.06 |
| ff_rbcs_hbcs | 57.45 | 6.72 | 63.21 | 13.40 |

Halving the feedback segments costs 5.9 dB to 6.0 dB at every corner, but the design's lowest corner is 62.88 dBohm, so the halved copy still reads 56.94 dBohm and the transimpedance row does not catch it. Its bandwidth falls to 6.7 GHz to 7.8 GHz at tt and the four HBT bcs corners. The entry `halved_feedback_bandwidth` catches it there. The entry `halved_feedback` stays under its pending row, as the design review expected for a design above 61 dBohm at every corner.

With one emitter a side the input pair's emitter resistance doubles, but its capacitance halves too. The slowest corner moves from 9.26 GHz to 9.13 GHz, so the bandwidth row does not catch it, and `halved_input_emitters` stays under its pending row. The sizing is not moved to catch either fault.
