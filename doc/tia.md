# TIA

The TIA is a differential shunt-feedback transimpedance amplifier of two cascaded npn13G2 tailed pairs, with an rppd feedback resistor taken crosswise from each output back to the opposite input. Its bias is made inside from VCC, and a slow offset loop removes the mean photocurrent from the output. Every device belongs to an array dataclass, and `thali/blocks/tia.py` holds the sizing next to the arrays that use it. `make layout` writes the netlist `build/netlist/tia.spice` from the same objects that the layout places. The block is laid out as one cell `tia` around the laid-out core `tia_core` (Core layout, Block layout), and signoff judges every row of the specification on the project's own extraction, Magic's netlist with the wiring resistance of every net that touches an npn13G2 (Own extraction, Results after extraction).

| Port | Direction | Description |
|---|---|---|
| INP | input | photodiode cathode |
| INN | input | dummy photodiode cathode |
| OUTP, OUTN | output | differential output, OUTP rises with photocurrent |
| VCC | supply | 1.5 V |
| VSS | ground | ground and substrate |

## Topology

The photodiode's 5.8 GHz transit-time pole must be lifted to an overall 8 GHz, so the closed loop has to peak where that pole rolls off. One gain stage has a loop gain of only 2 to 4 at 1.5 V and cannot do this. Two cascaded pairs give a loop gain of 9.7 at ss_rwcs_hwcs, 12.9 at tt and 16.4 at ff_rbcs_hbcs, the three corners where it is computed by hand (see Hand comparisons).

| Stage | Array | Bias | Load | Collectors |
|---|---|---|---|---|
| input pair | `hbt_pair_2`, two Nx=1 emitters a side | 2 mA tail, 0.5 mA per emitter | 315 ohm a side (`tia_first_load`) | c1a, c1b |
| second pair | `hbt_split_pair_2`, two emitters a side | 1.5 mA tail on each emitter node, 76 ohm between them (`tia_degeneration`), 88 ohm with the emitter wiring | 211 ohm a side (`tia_second_load`) | OUTN, OUTP |
| feedback | `tia_feedback`, four segments a side | none | 1.02 kohm from OUTP to INP and from OUTN to INN | |

Photocurrent leaves INP, so INP falls, c1a rises, c1b falls and OUTP rises. OUTP is the collector of the second-pair device driven from c1b, and its feedback resistor returns to INP, which closes an inverting loop around the two stages.

The loop's dominant pole is set at the first-stage collectors. A series 240 ohm (`tia_zero`) and 50 fF (`tia_compensation`) from each collector to VCC form that pole and the zero that damps it. Both are passive and follow only the resistor and capacitor corners. The 50 fF output loads sit inside the loop, where with the 211 ohm collector loads alone they make a pole at 15 GHz.

The spread of the loop gain over the HBT corners and temperature sets the spread of the closed loop's natural frequency. An earlier sizing without degeneration (collector loads of 200 ohm and 150 ohm, one 2 mA and one 3 mA tail, 110 ohm and 100 fF of compensation) had a loop gain of 13 to 29 at those three corners and TIA-alone peaking of 3.9 dB to 8.5 dB on the schematic. The resistor between the second pair's emitters narrows that spread. It carries no DC, so it costs no headroom. The input pair is not degenerated, because a resistor there would add its noise at the input.

The feedback resistor and the degeneration were sized last on the own extraction (Sizing on the own extraction). With the wiring resistance in the netlist, the 1.8 kohm feedback and 60 ohm degeneration of the first layout read 7.71 GHz at ss_rwcs_hwcs and 9.28 dB of peaking at ff_rbcs_hbcs after the wiring was mended. A feedback of 1.02 kohm lifts the closed loop's natural frequency at every corner, and 76 ohm of degeneration (88 ohm with its wiring) holds the peaking at the cold corners to 6.9 dB. The transimpedance falls by 4.6 dB to 58.4 dBohm at its lowest corner, where the specification asks for 55 dBohm.

At tt, with the mean photocurrent and the offset loop closed, the first-stage collectors and the outputs sit near 1.23 V and the inputs at 1.15 V. Both feedback resistors carry about 75 uA then, the photocurrent on one side and the loop's correction on the other, so the inputs sit about 0.08 V under the outputs and the input pair's tail keeps 0.273 V or more at every corner (see Headroom).

The bias is 3.8 kohm of rppd (`tia_bias_resistor`) into one diode-connected sg13_lv_nmos unit, mirrored 8 times into the first tail and 6 times into each second-stage tail (`tia_mirror`). The current therefore moves with the resistor and MOS corners, from about 220 uA to 285 uA in the reference unit. A cap_cmim array of 9.0 pF decouples VCC to VSS.

## Offset loop

Only INP receives photocurrent, so without correction the 67 uA mean would leave OUTP about 63 mV above OUTN (A 20 Gb/s CMOS Single-Chip 850 nm Optical Receiver, Section III, removes it the same way). The loop senses OUTP and OUTN, amplifies their difference, filters it and sinks a correction current from INN, or from INP for an offset of the other sign.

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
| `tia_feedback` | rppd | w 2 um, l 1.7 um | `DABBAABBAD` | 1021 ohm a side |
| `tia_first_load` | rppd | w 4 um, l 2.15 um | `DABBAD`, wide stubs, 1 um tracks | 315 ohm a side |
| `tia_second_load` | rppd | w 4 um, l 1.35 um | `DABBAD`, wide stubs, 1 um tracks | 211 ohm a side |
| `tia_zero` | rppd | w 4 um, l 1.6 um | `DABBAD` | 243 ohm a side |
| `tia_degeneration` | rppd | w 8 um, l 0.9 um | `DAAD`, wide stubs | 76 ohm |
| `tia_bias_resistor` | rppd | w 1 um, l 3.4 um | `DAAAAD` | 3795 ohm |
| `tia_compensation` | cap_cmim | 4 um x 4 um | `DABBAD` inside a row of dummies above and below | 49 fF a side |
| `tia_decoupling` | cap_cmim | 10 um x 10 um | 6 x 10 units inside a border of dummies | 9.0 pF |
| `tia_mirror` | sg13_lv_nmos | w 10 um, l 0.5 um, ng 2 | 1 reference R, 8 A, 6 B, 6 C, interleaved and mirrored about R, 3.5 um ring, 0.6 um tracks | 250 uA a unit at tt |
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

From `signoff sim signoff/tia.toml op`, 2026-12-21, on the own extraction of `tia`, at the mean photocurrent of 67 uA with the offset loop closed. Voltages are in volts, taken at each net's label. The largest Vce is the largest of the four sides of the two main pairs. The mirror drains are the tail nodes and their gates the mirror gate. The correction gate at INN is the highest sg13_lv_nmos terminal, at 1.253 V or less, under the 1.32 V that the 1.2 V devices allow. The loop tails are the drains of `tia_loop_mirror`.

| Corner | VBE input pair | VBE second pair | input tail | second tails | largest Vce | mirror gate | INP | correction gate at INN | loop tails |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.847 | 0.865 | 0.304 | 0.385 | 0.948 | 0.588 | 1.150 | 1.151 | 0.516, 0.219 |
| ss_rwcs_hwcs | 0.804 | 0.824 | 0.353 | 0.433 | 0.905 | 0.621 | 1.157 | 1.211 | 0.596, 0.288 |
| ss_rwcs_hbcs | 0.855 | 0.870 | 0.306 | 0.391 | 0.955 | 0.616 | 1.161 | 1.253 | 0.507, 0.233 |
| ss_rbcs_hwcs | 0.812 | 0.834 | 0.356 | 0.429 | 0.908 | 0.652 | 1.168 | 1.123 | 0.592, 0.299 |
| ss_rbcs_hbcs | 0.861 | 0.877 | 0.309 | 0.387 | 0.956 | 0.642 | 1.170 | 1.163 | 0.502, 0.241 |
| ff_rwcs_hwcs | 0.808 | 0.831 | 0.320 | 0.405 | 0.917 | 0.540 | 1.128 | 1.122 | 0.566, 0.219 |
| ff_rwcs_hbcs | 0.858 | 0.874 | 0.273 | 0.364 | 0.966 | 0.533 | 1.132 | 1.167 | 0.477, 0.166 |
| ff_rbcs_hwcs | 0.816 | 0.840 | 0.323 | 0.404 | 0.921 | 0.572 | 1.140 | 1.031 | 0.563, 0.233 |
| ff_rbcs_hbcs | 0.864 | 0.881 | 0.276 | 0.362 | 0.968 | 0.560 | 1.141 | 1.075 | 0.472, 0.178 |

The input pair's tail is lowest at ff_rwcs_hbcs (0.273 V), because the correction current flows in the INN feedback resistor as well as the photocurrent in the INP one. The mirror gate stands 39 mV to 50 mV higher than on the schematic, which is the drop of the mirror's 4.9 mA in the core's VSS wiring (Wiring resistance). The second gain pair of the loop has its tail at 0.166 V at ff_rwcs_hbcs. The eye bench judges the largest Vce of every current-carrying npn13G2 over the transient run (see Results after extraction).

## Own extraction

Magic gives the wires of a net that touches an npn13G2 no resistance, with "c" and "rc" alike, and every fast net of the TIA, its emitters and VSS are such nets. signoff therefore judges `tia_core` and `tia` on the project's own extraction, which the cells' `extracted` keys in `signoff/tia.toml` name and which `make layout` writes after the GDS, so that every fault copy is judged on its own. `python3 -m thali.extraction` takes Magic's netlist from `signoff extract` (with the `extracted` keys emptied) and adds a resistance network, drawn from the same GDS by KLayout's `klayout.pex`, to each net that touches an npn13G2 and to each net that can carry DC. A net can carry DC where two of its terminals pass it (the collector, base and emitter of an npn13G2, the ends of an rppd, the drain and source of an sg13_lv_nmos that is not held off by a gate on its bulk), or one such terminal and a port of the cell. That covers VCC, VSS, the tails, the bias and the joins between the segments of every resistor string.

1. The kit's KLayout LVS deck, run flat on the cell, gives every device with the region of each terminal.
2. Magic's devices are matched to the deck's by refining classes of devices and nets outwards from the labelled nets, both netlists as one graph, until the classes settle. A class that the two sides fill unequally fails the run.
3. The metal of each net, from Metal1 to TopMetal2 with its vias and the cell's own labels, is extracted by square counting into a network. A net without a label in the cell is the one piece of metal that lies over all its terminals, and the kit deck's net of each of Magic's nets is followed outwards from the labels, so that an rppd segment between two unlabelled joins is turned the right way round. A port is placed where each wired terminal lands on its metal: Metal1 for the npn13G2, rppd and sg13_lv_nmos terminals, Metal5 and TopMetal1 for the plates of a cap_cmim. A terminal with no metal of its net within 2 um fails the run, and so does an unlabelled net whose terminals do not share one piece of metal.
4. Elements of one metal are joined in series through every node that holds two of them alone, elements that lead only to a dead end are dropped, and parallel cuts of one via between the same two nodes become one element. Every resistor left therefore carries one current and is of one layer, and each is written with its layer's coefficient (`tc1`, nominal at 27 C). The side table `build/own/CELL.wires.csv` gives each resistor's net, layer and drawn width (the narrower extent of its metal through either end), or its via and cut count, and its place.

| Layer | Value at 27 C | Temperature coefficient |
|---|---|---|
| Metal1 | 110 mohm/sq | 3400 ppm/K |
| Metal2 to Metal5 | 88 mohm/sq | 3500 ppm/K |
| TopMetal1 | 18 mohm/sq | 3700 ppm/K |
| TopMetal2 | 11 mohm/sq | 3800 ppm/K |
| Via1 to Via4 | 9 ohm a cut | none given |
| TopVia1 | 2.2 ohm a cut | none given |
| TopVia2 | 1.1 ohm a cut | none given |

The values are the targets of the SG13G2 Process Specification, sections 2.13 and 2.14. The specification gives a cut of Via1 to Via4 a range of 5 ohm to 20 ohm. The Cont cuts lie inside the kit's devices and are left to their models. The body terminals (the substrate of an npn13G2 and of an rppd, the bulk of an sg13_lv_nmos), the gates of the sg13_lv_nmos, a device whose wired terminals all sit on one net, and Magic's capacitors stay on the net's own node (its label, or its first terminal where it has none), so the wiring capacitance is lumped there. A gate carries no current, and the metal nearest to it can be a source strip of the same net, which would join strip and gate bar as one node. A layout that `signoff extract` refuses to match with its schematic, as under a fault that opens a strap or drops a device, gets no own netlist, and the build goes on, so that signoff's lvs fails on it and its pex finds nothing to judge; any other failure of either step fails `make layout`. The own extraction of `tia` holds 4760 resistors on 68 nets and that of `tia_core` 3012, and it takes about 17 s in `make layout` with Magic's. Before VCC, VSS and the other DC nets had networks, and while nodes of three elements were still removed by the star-mesh transform, it held 2367 and 1581. With the same layout and the supply straps widened, the slowest corner read 9.11 GHz on the old extraction and 9.04 GHz on the new one.

`tests/test_extraction.py` holds the module to its parts: n cuts of one via read 9/n ohm beside the hand value of the metal, a missing or garbled Magic netlist, GDS or lvsdb fails, a terminal out of reach fails, the matching places a series string in either order and refuses a device that one side lacks, and a copy whose `e2a_link` is narrowed from 3 um to 1 um gives a different netlist with the same devices. `test_own_extraction_against_hand` holds the path from the second pair's emitters to the degeneration's head to the hand sums of Wiring resistance within 25 %.

## Sizing on the own extraction

The first layout, judged on the own extraction, missed the bandwidth row at four corners, and the wiring was mended before the sizing was touched. The figures below are `signoff sim signoff/tia.toml ac` on each step's own extraction, 2026-12-21, and, in the first row, the CI run at ebaad1d on Magic's netlist.

| Step | tt | ss_rwcs_hwcs | ss_rwcs_hbcs | ss_rbcs_hwcs | ss_rbcs_hbcs | ff_rwcs_hwcs | ff_rwcs_hbcs | ff_rbcs_hwcs | ff_rbcs_hbcs |
|---|---|---|---|---|---|---|---|---|---|
| first layout, Magic's netlist | 10.32 | 8.14 | 11.00 | 8.92 | 12.19 | 8.50 | 11.50 | 9.31 | 12.72 |
| first layout, own extraction | 8.56 | 6.87 | 9.24 | 7.49 | 10.11 | 6.97 | 9.31 | 7.58 | 10.14 |
| wide stubs at the degeneration, supply ports under the core | 9.60 | 7.71 | 10.24 | 8.48 | 11.31 | 7.91 | 10.47 | 8.67 | 11.53 |
| two cuts a via on the fast nets' stubs | 9.49 | 7.57 | 10.12 | 8.30 | 11.16 | 7.81 | 10.42 | 8.54 | 11.46 |
| feedback 1.02 kohm, degeneration 76 ohm | 11.38 | 9.11 | 12.12 | 9.88 | 13.21 | 9.48 | 12.64 | 10.25 | 13.73 |
| the same, Magic's netlist | 12.27 | 9.75 | 13.10 | 10.56 | 14.28 | 10.23 | 13.77 | 11.06 | 15.00 |
| networks on every net that carries DC, supply straps 3.4 um (dd2a701) | 11.14 | 9.04 | 11.81 | 9.83 | 12.86 | 9.33 | 12.20 | 10.10 | 13.19 |
| wiring re-laid for its current limits (6cea364) | 11.03 | 9.00 | 11.75 | 9.63 | 12.60 | 9.31 | 12.15 | 9.93 | 13.00 |

Bandwidth is in GHz. The TIA-alone peaking at the five corners where it exceeds the stretch row moved as follows.

| Step | tt | ss_rwcs_hbcs | ss_rbcs_hbcs | ff_rwcs_hbcs | ff_rbcs_hbcs |
|---|---|---|---|---|---|
| first layout, Magic's netlist | 5.99 | 7.05 | 7.16 | 7.69 | 7.77 |
| first layout, own extraction | 5.23 | 6.16 | 6.30 | 6.26 | 6.35 |
| wide stubs at the degeneration, supply ports under the core | 7.34 | 8.42 | 8.89 | 8.85 | 9.28 |
| two cuts a via on the fast nets' stubs | 6.2 | 7.2 | 7.4 | 7.6 | 7.8 |
| feedback 1.02 kohm, degeneration 76 ohm | 5.67 | 6.15 | 6.46 | 6.59 | 6.87 |
| networks on every net that carries DC, supply straps 3.4 um (dd2a701) | 5.88 | 6.16 | 6.50 | 6.45 | 6.72 |
| wiring re-laid for its current limits (6cea364) | 5.97 | 6.46 | 6.34 | 6.75 | 6.59 |

Peaking is in dB. The 29 ohm of the degeneration's pads damped the first layout's loop, and it took 0.8 GHz off the slowest corner. Mending the wiring gave the bandwidth back and the peaking rose, so the sizing had to lift the slowest corner without lifting the cold ones. The mended layout reached 7.71 GHz at ss_rwcs_hwcs with 9.28 dB at ff_rbcs_hbcs, and nothing in the wiring was left that could give the 14 % still lacking.

Each candidate below was built, extracted and run at nine corners in the same way. The rows marked with the cuts have the fast nets' stubs of two cuts a via, the others one. The feedback resistor is the lever that moves bandwidth most: at the slowest corner the loop's natural frequency is too low for the photodiode's pole, and the natural frequency goes with one over the root of the feedback resistance. More bias current (the bias resistor's segments shortened from 3.4 um to 2.6 um, 34 % more current) gave only 7.97 GHz at the slowest corner, with more peaking. More degeneration trades bandwidth at the slowest corner for peaking at the cold ones.

| Feedback (kohm) | Degeneration drawn (ohm) | Bandwidth, least (GHz) | Peaking, most (dB) | Transimpedance, least (dBohm) | Input noise, most (uA rms) |
|---|---|---|---|---|---|
| 1.18 | 60 | 9.26 | 10.0 | 59.9 | not run |
| 1.18 | 66 | 9.08 | 9.2 | 59.9 | 1.505 |
| 1.07 | 76 | 9.15 | 8.3 | 59.1 | 1.497 |
| 1.02 | 76 | 9.33 | 8.3 | 58.7 | 1.524 |
| 1.80, with the cuts | 60 | 7.57 | 7.8 | 63.1 | not run |
| 1.07, with the cuts | 76 | 8.94 | 6.9 | 58.8 | 1.376 |
| 1.02, with the cuts | 76 | 9.11 | 6.9 | 58.4 | 1.401 |
| 0.97, with the cuts | 76 | 9.29 | 6.9 | 58.0 | 1.424 |
| 1.07, with the cuts | 66 | 9.24 | 7.7 | 58.9 | 1.425 |

The noise row binds the feedback from below. The resistance of the fast nets' stubs raised the peaking and with it the noise integrated to 10 GHz, so the extra cuts on those stubs (Wiring resistance) bought about 0.12 uA, which the lower feedback spends again. The eye row gains from the bandwidth in spite of the lower transimpedance: at ss_rwcs_hwcs the first layout's own extraction read 35.3 mV (`signoff sim signoff/tia.toml eye --corner ss_rwcs_hwcs`), and candidates of 1.07 kohm to 1.28 kohm without the cuts read 69 mV to 80 mV in two runs each. The chosen sizing keeps 14 % over the bandwidth row at its slowest corner (9.11 GHz) and 7 % under the noise limit. The transimpedance has 3.4 dB to give above its row.

The loads were drawn 270 ohm and 167 ohm a side while each of their heads left by a 0.3 um stub and one Via1 cut, which added about 40 ohm a side in the own extraction. Re-laid for their current (Current density), the heads leave by stubs as wide as the head with a row of cuts, and that resistance is gone: with the drawn values kept, the slowest corner fell from 9.04 GHz to 8.40 GHz with the second load alone re-laid and to 8.74 GHz with the first alone, because the loop gain fell with the loads. The segments were lengthened until the bandwidth came back, to 1.35 um (211 ohm a side, 9.06 GHz with the second load alone) and 2.15 um (315 ohm a side), in `signoff sim signoff/tia.toml ac` on each trial's own extraction, 2026-12-22. The drawn value now holds the whole load, where before the wiring held a fifth of it.

## Results after extraction

Every row of the specification is judged by signoff on the own extraction of `tia` (Own extraction), Magic's "c" netlist of `build/gds/tia.gds` with the resistance networks of the nets that touch an npn13G2 or can carry DC. The photodiode model is a model file of the benches, so only the block is extracted. The figures below are those of `.ci/run` under `taskset -c 0,1` at 6cea364, 2026-12-22, in which every binding row is met at all nine corners and the run ends SIGNOFF PASS. The eye and Vce move from run to run (Run-to-run spread of the eye).

| Corner | Transimpedance (dBohm) | Bandwidth (GHz) | Input noise (uA rms) | Power (mW) | Eye (mV) | Largest Vce (V) | Peaking (dB) | PSRR (dB) | Current density |
|---|---|---|---|---|---|---|---|---|---|
| tt | 60.21 | 11.03 | 1.252 | 7.10 | 101.3 | 1.034 | 5.97 | 44.6 | 0.696 |
| ss_rwcs_hwcs | 60.67 | 9.00 | 1.303 | 6.36 | 70.5 | 0.991 | 4.89 | 44.3 | 0.621 |
| ss_rwcs_hbcs | 60.99 | 11.75 | 1.112 | 6.33 | 107.1 | 1.046 | 6.46 | 44.3 | 0.618 |
| ss_rbcs_hwcs | 59.19 | 9.63 | 1.389 | 7.30 | 77.2 | 0.977 | 4.75 | 45.0 | 0.709 |
| ss_rbcs_hbcs | 59.58 | 12.60 | 1.074 | 7.31 | 77.9 | 1.025 | 6.34 | 45.2 | 0.711 |
| ff_rwcs_hwcs | 60.74 | 9.31 | 1.338 | 6.92 | 88.0 | 1.015 | 5.18 | 44.0 | 0.683 |
| ff_rwcs_hbcs | 61.04 | 12.15 | 1.097 | 6.91 | 99.1 | 1.066 | 6.75 | 44.2 | 0.683 |
| ff_rbcs_hwcs | 59.26 | 9.93 | 1.413 | 7.91 | 81.9 | 1.004 | 5.02 | 44.8 | 0.779 |
| ff_rbcs_hbcs | 59.63 | 13.00 | 1.055 | 7.97 | 77.1 | 1.055 | 6.59 | 44.9 | 0.786 |

| Row | Worst on the own extraction | Corner | Margin | Before the re-layout for current density (0e7954e) |
|---|---|---|---|---|
| transimpedance | 59.19 dBohm | ss_rbcs_hwcs | 4.2 dB | 58.38 dBohm |
| bandwidth | 9.00 GHz | ss_rwcs_hwcs | 12.5 % | 9.11 GHz |
| input_noise | 1.413 uA rms | ff_rbcs_hwcs | 6 % | 1.400 uA rms |
| power | 7.97 mW | ff_rbcs_hbcs | 47 % | 8.31 mW |
| eye_opening | 70.5 mV | ss_rwcs_hwcs | 30.5 mV | 71.3 mV |
| vce_max | 1.066 V | ff_rwcs_hbcs | 0.43 V | 1.031 V |
| current_density | 0.786 | ff_rbcs_hbcs | 21 % | not measured; 3.40 to 4.33 at dd2a701 |

The schematic alone misses the bandwidth row at ff_rbcs_hbcs (Results on the schematic), because the design is centred on its extraction. The bandwidth is least at the two HBT wcs corners at 85 C with resistor wcs, and the noise most at resistor bcs with HBT wcs, where the feedback resistor is smallest and the input pair slowest. The loop's share of the input noise (`loop_noise_ua`) is 0.32 uA to 0.37 uA rms, over the 0.3 uA that the design review set for it (OL2). The peaking stretch row is missed at seven corners, up to 6.75 dB at ff_rwcs_hbcs, and PSRR meets its stretch row by 14 dB or more. The largest Vce is that of an input-pair device at every corner.

| Offset loop | Worst | Corner | Requirement |
|---|---|---|---|
| leftover offset at 67 uA (`loop_offset_mv`) | 2.36 mV | ss_rwcs_hwcs | at most 5 mV (OL1) |
| closed-loop high-pass corner (`highpass_mhz`) | 0.46 MHz | ff_rbcs_hbcs | at most 1 MHz |
| offset with no photocurrent (`offset_mv`) | -4.26 mV | ff_rbcs_hwcs | |
| output offset over 40 mismatch samples at tt, 3 sigma about the mean | -7.72 mV to +1.99 mV, sigma 1.62 mV | tt | within 10 mV (stretch) |
| noise check (`loop_ratio`) | 1.075 | ff_rbcs_hbcs | at most 1.414 |

The rows `array_lvs`, `centroid`, `edge_dummies`, `rings` and `inductors` read 0 over every array, over `tia_core` and over `tia`, where the arrays of the core are inspected again as the block places them.

At 25 Gb/s the eye is a figure, not a row. A copy with `BIT_RATE` of `thali/photodiode.py` set to 25e9 and its PRBS7 source written again read 66.4 mV at tt and 18.7 mV at ss_rwcs_hwcs in `signoff sim signoff/tia.toml eye --corner tt` and `--corner ss_rwcs_hwcs`, 2026-12-21, one run each. The run of the extraction review on Magic's netlist of the first sizing read 62.5 mV and 3.5 mV there.

### Eye run time

One eye run at ss_rbcs_hwcs took 336 s on the extracted block against 146 s on the schematic, 2.3 times as long, with three PRBS7 periods. Both ran side by side in `signoff sim signoff/tia.toml eye --corner ss_rbcs_hwcs` with and without `--schematic`, one thread each, 2026-12-21. At that ratio the eye row's nine corners alone would take about 25 minutes of the two-core CI run. The eye is therefore judged over two PRBS7 periods, 254 bits, the least that its definition allows, and the transient ends at 13.85 ns in place of 20.05 ns. The same pair of runs then took 242 s and 111 s (2.2 times). On the own extraction, with about 2400 wiring resistors more, an eye run took 269 s to 303 s with five to eight runs side by side (Run-to-run spread of the eye), and the two-core CI run took 1935 s, 1466 s of it in the spec check. The removed_correction fault stays with its own test of one schematic run at tt (Transistor-level faults).

### Output load

The output load sits inside the loop, because OUTP and OUTN are both the outputs and the feedback nodes. `signoff sim signoff/tia.toml ac` on the own extraction of 6cea364, 2026-12-22, was run on copies of the ac bench with each output's load changed from 50 fF.

| Load a side | tt bandwidth (GHz) | tt peaking (dB) | ss_rwcs_hwcs bandwidth (GHz) | ss_rwcs_hwcs peaking (dB) | ff_rbcs_hbcs bandwidth (GHz) | ff_rbcs_hbcs peaking (dB) |
|---|---|---|---|---|---|---|
| 25 fF | 11.75 | 5.29 | 9.53 | 4.22 | 13.87 | 6.01 |
| 50 fF | 11.03 | 5.97 | 9.00 | 4.89 | 13.00 | 6.59 |
| 100 fF | 9.71 | 6.33 | 8.00 | 5.37 | 11.38 | 6.74 |

The transimpedance does not move with the load (60.21 dBohm, 60.67 dBohm and 59.63 dBohm at the three corners). At 100 fF the slowest corner reads 8.00 GHz, on the 8 GHz row, so the next stage must present 50 fF a side or less, its wiring included. Before the re-layout for current density the same loads read 9.31 GHz, 9.11 GHz and 8.29 GHz at ss_rwcs_hwcs. The peaking grows with the load at every corner, because the load adds phase inside the loop.

### Run-to-run spread of the eye

The photodiode's trnoise does not repeat from run to run, even with signoff's fixed seed, so the eye moves between runs. The eye decks of the own extraction were rerun with `.option seed` 1 to 5 and ngspice on one thread each, 2026-12-21, at the two corners that read lowest in one run or another: ss_rwcs_hwcs (the deck of `signoff sim signoff/tia.toml eye`) and ss_rbcs_hbcs (the deck of `.ci/run` at c019393).

| Corner | Five runs (mV) | Other runs (mV) | Mean of all (mV) | Sigma of all (mV) | Mean over 40 mV, in sigma | Lowest over 40 mV, in sigma |
|---|---|---|---|---|---|---|
| ss_rwcs_hwcs | 76.7, 75.3, 79.9, 73.4, 72.6 | 69.8 (`signoff sim`), 71.3, 78.7, 76.3 (CI runs) | 74.9 | 3.4 | 10.3 | 8.8 |
| ss_rbcs_hbcs | 81.1, 75.8, 77.0, 78.4, 67.1 | 73.1, 64.6, 81.3 (CI runs) | 74.8 | 6.2 | 5.6 | 4.0 |

ss_rbcs_hbcs spreads the most, and its mean clears the 40 mV limit by 5.6 sigma, where the photodiode model's noise note asks for five; its lowest run, 64.6 mV in the two-core CI run, lies 4.0 sigma above it. A run took 269 s to 303 s with five to eight runs side by side. On Magic's netlist of the first sizing five runs at ss_rwcs_hwcs read 66.6 mV to 83.4 mV (sigma 6.4 mV).

### Noise check

The noise bench writes the output noise density of both of its runs, with the offset loop closed and with the correction gates held at ground, to `noise_closed.txt` and `noise_held.txt` in its run folder, and its post `python3 -m thali.noise_check` compares them from 100 MHz to 10 GHz. More than two decades above the loop's high-pass corner the filter's capacitors shunt the gates, so only the correction pair's own drain noise reaches the inputs, and it is smaller than the rest of the amplifier's. The closed run may therefore read at most 1.414 (the square root of 2) times the held run's density at any point of the band. A larger ratio is a spurious contribution, such as the 3.2 mV of filter noise that ngspice once gave above 8 GHz with 24 rppd segments a side, and it fails the run. A missing or unreadable spectrum fails it too.

| Figure | Meaning |
|---|---|
| loop_ratio | largest ratio of the closed to the held output noise density from 100 MHz to 10 GHz |
| loop_ratio_ghz | frequency of that ratio |
| closed_band_uv, held_band_uv | output noise of each run integrated over the same band |

On the schematic, in `signoff sim signoff/tia.toml noise --schematic`, 2026-12-21, loop_ratio lies between 1.037 (ss_rbcs_hwcs) and 1.052 (ff_rwcs_hbcs), and on the own extraction between 1.048 (ss_rwcs_hwcs) and 1.068 (ff_rbcs_hbcs), 24 % under the limit. With ngspice 45 the 24-segment filter of the case `tests/cases/noise_24_segments.spice` (l 39.82 um, the same 494.4 kohm a side, regenerated from the present netlist) reads as the 8-segment one within 0.1 % on the input noise (`test_24_segment_case_reads_as_the_present_netlist`), so the instability is not reproduced, and `test_check_fails_on_the_24_segment_case` is a strict expected failure. The recorded 3.2 mV, spread evenly over 8 GHz to 10 GHz of the tt spectrum, reads a ratio of 5.04 (`test_spurious_noise_above_8_ghz_fails`).

## Results on the schematic

From `signoff sim signoff/tia.toml ac --schematic`, `noise --schematic`, `op --schematic` and `eye --schematic`, 2026-12-21, on the netlist of the present sizing, which holds no wiring. The limits are the specification's: transimpedance at least 55 dBohm, bandwidth at least 8 GHz, input noise at most 1.5 uA rms, power at most 15 mW, eye at least 40 mV about zero and Vce at most 1.5 V. Peaking (2 dB to 5 dB) and PSRR (at least 30 dB) are stretch rows.

| Corner | Transimpedance (dBohm) | Bandwidth (GHz) | Input noise (uA rms) | Power (mW) | Eye (mV) | Largest Vce (V) | Peaking (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 59.17 | 9.93 | 0.833 | 7.88 | 88.6 | 0.977 | 4.22 | 49.6 |
| ss_rwcs_hwcs | 59.61 | 10.24 | 0.983 | 7.00 | 91.5 | 0.959 | 3.21 | 49.0 |
| ss_rwcs_hbcs | 60.07 | 8.82 | 0.730 | 6.91 | 100.2 | 1.050 | 4.41 | 50.2 |
| ss_rbcs_hwcs | 57.97 | 10.12 | 1.019 | 8.14 | 75.7 | 0.932 | 3.41 | 49.9 |
| ss_rbcs_hbcs | 58.51 | 7.43 | 0.762 | 8.08 | 67.7 | 0.981 | 4.75 | 51.1 |
| ff_rwcs_hwcs | 59.71 | 10.69 | 0.977 | 7.72 | 88.8 | 0.950 | 3.50 | 48.2 |
| ff_rwcs_hbcs | 60.13 | 8.40 | 0.721 | 7.65 | 89.3 | 1.036 | 4.72 | 49.5 |
| ff_rbcs_hwcs | 58.07 | 10.38 | 1.011 | 8.97 | 76.1 | 0.942 | 3.70 | 49.2 |
| ff_rbcs_hbcs | 58.58 | 7.27 | 0.754 | 8.95 | 63.1 | 0.987 | 5.06 | 50.5 |

The sizing is centred on the own extraction, and the schematic alone misses the bandwidth row at the two cold corners with resistor bcs (7.43 GHz and 7.27 GHz). There the loop's natural frequency lies near 19 GHz (Hand comparisons), so far above the photodiode's 5.8 GHz pole that the response falls 3 dB near 7 GHz before the TIA's peak lifts it again. The wiring capacitance of the layout, about 10 fF on each fast net, lowers that natural frequency, and the extracted block reads 13.21 GHz and 13.73 GHz at those corners. The specification judges the laid-out block, and the schematic's rows are no longer gated.

Bandwidth on the own extraction is lowest at the HBT wcs corners at 85 C and transimpedance lowest at resistor bcs, as the crossed corners intend.

### Offset loop

From the same runs. The leftover offset is OUTP - OUTN at 67 uA (`loop_offset_mv`), and the offset with no photocurrent is `offset_mv`, both with the loop closed. The high-pass corner is where the response to photocurrent, swept down from 100 MHz, falls 3 dB under its 100 MHz value. The noise bench integrates the same output noise a second time with both correction gates held at ground, so that the correction pair sinks nothing, and the loop's share is the root of the difference of the squares.

| Corner | Leftover at 67 uA (mV) | Offset with none (mV) | High-pass corner (MHz) | Input noise, loop in (uA rms) | Loop out (uA rms) | Loop's share (uA rms) |
|---|---|---|---|---|---|---|
| tt | 0.91 | -3.01 | 0.28 | 0.833 | 0.803 | 0.220 |
| ss_rwcs_hwcs | 2.05 | -3.98 | 0.14 | 0.983 | 0.954 | 0.237 |
| ss_rwcs_hbcs | 1.25 | -2.52 | 0.22 | 0.730 | 0.702 | 0.201 |
| ss_rbcs_hwcs | 1.18 | -4.17 | 0.23 | 1.019 | 0.989 | 0.247 |
| ss_rbcs_hbcs | 0.72 | -2.60 | 0.39 | 0.762 | 0.732 | 0.209 |
| ff_rwcs_hwcs | 1.30 | -4.05 | 0.17 | 0.977 | 0.947 | 0.240 |
| ff_rwcs_hbcs | 0.77 | -2.60 | 0.28 | 0.721 | 0.692 | 0.202 |
| ff_rbcs_hwcs | 0.59 | -4.21 | 0.28 | 1.011 | 0.980 | 0.249 |
| ff_rbcs_hbcs | 0.36 | -2.66 | 0.48 | 0.754 | 0.724 | 0.210 |

The leftover offset is at most 2.05 mV against the 5 mV that the design review asks for (OL1), the high-pass corner at most 0.48 MHz against 1 MHz, and the loop's share of the input noise at most 0.249 uA rms against 0.3 uA (OL2). The lower feedback resistor lowers the loop's gain T0 with the transimpedance, so the high-pass corner fell from 0.77 MHz to 0.48 MHz and the leftover offset stayed where it was.

The output_offset stretch row takes `offset_mv` over 40 mismatch samples at tt. In `signoff sim signoff/tia.toml op --schematic`, 2026-12-21, it reads -7.59 mV to +2.44 mV (3 sigma about the mean, sigma 1.67 mV) against its 10 mV. Most of the spread is the first gain pair's VBE mismatch, which the loop cannot tell from a real offset. An earlier sizing with `hbt_pair_2` as the first gain pair had a sigma of 2.7 mV.

## Hand comparisons

`pytest tests/test_tia.py` runs the TIA schematic with the kit's models at three corners and compares each figure with a hand value. The figures below are from its run on 2026-12-21, with the present sizing.

| Corner | Loop gain A | Rf A/(1+A) | Transimpedance | Power by hand | Power | Two-pole bandwidth | Bandwidth |
|---|---|---|---|---|---|---|---|
| tt | 12.9 | 948 ohm | 909 ohm | 8.29 mW | 7.88 mW | 9.93 GHz | 9.93 GHz |
| ss_rwcs_hwcs | 9.7 | 1006 ohm | 956 ohm | 7.35 mW | 7.00 mW | 10.35 GHz | 10.24 GHz |
| ff_rbcs_hbcs | 16.4 | 880 ohm | 849 ohm | 9.42 mW | 8.95 mW | 7.24 GHz | 7.27 GHz |

- The loop gain is the product of the two stages' gains. Each side's transconductance is 1/(nF VT/Ic + RE) from the collector currents of the operating point, with the kit's nF of 1.018 and its emitter resistance at the corner. The second pair's side adds half the degeneration resistor, and its load is the collector load in parallel with Rf. The resistances are computed from the segments. The simulated transimpedance lies 3.5 % to 5 % under Rf A/(1+A), from the photodiode's own shunt path and the second pair's input resistance. The test allows 8 %.
- The power by hand is 1.5 V times the sum of 21 reference currents of `tia_mirror`, 5 of `tia_loop_mirror`, the correction currents and the 67 uA mean photocurrent, which VCC delivers through the feedback resistors. Each reference current is (1.5 V minus its mirror gate) over its bias resistor, and each correction current is its source voltage over its degeneration. The mirrors' outputs sit under their gates and carry less than the references, so the simulation lies 4.8 % to 5.0 % under. The test allows 8 %.
- The two-pole bandwidth is the -3 dB point of the transit-time pole times a second-order loop whose damping and natural frequency are fitted to the TIA-alone peak (damping 0.29 to 0.37, natural frequency 12.0 GHz to 19.1 GHz). It agrees within 1.1 %, and it shows the schematic's dip at ff_rbcs_hbcs, where the -3 dB point falls near 7.3 GHz ahead of the peak. The test allows 5 %.

| Corner | First gain pair | Second gain pair | Correction (mS) | T0 | Simulated 1 + T0 | Imbalance (uA) | Leftover by hand | Leftover | Filter corner | High-pass by hand | High-pass |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.4 | 16.2 | 0.0586 | 17.6 | 18.14 | 46.7 | 1.00 mV | 0.91 mV | 17.5 kHz | 0.324 MHz | 0.279 MHz |
| ss_rwcs_hwcs | 16.1 | 12.0 | 0.0531 | 9.8 | 10.51 | 40.8 | 2.32 mV | 2.05 mV | 14.5 kHz | 0.156 MHz | 0.136 MHz |
| ff_rbcs_hbcs | 23.6 | 19.4 | 0.0649 | 25.2 | 25.63 | 54.7 | 0.40 mV | 0.36 mV | 21.6 kHz | 0.565 MHz | 0.482 MHz |

- T0 is the product of the two gain pairs' differential gains, the correction pair's conductance and the transimpedance. Each pair's gain is twice its load over 1/gmA + 1/gmB, with the sides' transconductances as above. The first pair's gain includes its input resistance against the sense input's rppd and the second pair's input resistance across its loads. The correction conductance is the mean of the two sides' gm/(1 + (gm + gmb + gds) RS), from the devices' operating point. The simulated 1 + T0 is the ratio of the response at 100 MHz to the response at 1 kHz, and lies 2.2 % to 2.6 % under the hand value. The test allows 10 %.
- The imbalance is the correction current into INN less that into INP with both gates held at their common mode, from a second operating point of the same deck. The leftover by hand is (67 uA less the imbalance) times the transimpedance over 1 + T0. It lies 10 % to 13 % over the simulated leftover. The test allows 30 %.
- The filter corner is 1/(2 pi 2 (R_load + R_filter) C), with C the capacitor across the gates plus half of each gate's capacitor to VSS. The high-pass corner by hand is the filter corner times 1 + T0, and the simulation lies 13 % to 15 % under it. The hand value takes the filter as the loop's only pole. The sense filter at 6 MHz and the gates' common-mode path add phase near the loop's crossover, which lowers the -3 dB point: without `tia_loop_common` the simulated response peaked by 1.6 dB at 2.5 MHz, and with it and no sense filter it lay 12 % to 15 % under the hand value. The test allows 30 %.

Three more tests cover the loop's sense and range:

- Above the loop's corner, photocurrent out of INP raises OUTP over OUTN at 100 MHz at all three corners.
- With no photocurrent at tt, a current of 10 uA out of INP and one of 10 uA into INP stand in for mismatch offsets of either sign. With the correction gates held at ground they leave +9.39 mV and -9.39 mV. With the loop closed the output moves from its -3.01 mV to -2.04 mV and -4.97 mV, a reduction by 9.7 and by 4.8, and the gate difference moves by +166 mV and -149 mV, so each side takes the correction of its own sign. The test requires a reduction by at least 4, and an open-loop offset of at least half the current times the feedback resistor.
- The eye of a transient run at tt with the photodiode's noise off is +100.1 mV with OUTP as the rising output, and -123.6 mV with the outputs swapped, and the output correlates positively with the pattern at the delay found.

## Core layout

The fast part of the TIA is laid out as its own cell, `tia_core`, which the block `tia` places beside the rest of the offset loop and the decoupling. The core holds the input pair, the second pair with its degeneration, the feedback pair, both collector loads, the zero and its compensation, the bias resistor and mirror, the correction pair and the sense resistors, so every device with a terminal on INP, INN, c1a, c1b, OUTP or OUTN is inside it. `tia` and `tia_core` are both `Block` objects in `thali/blocks/tia.py`, and the netlist of `tia` is the same circuit as before, one level deeper.

| Port of tia_core | Use |
|---|---|
| INP, INN, OUTP, OUTN, VCC, VSS | as the TIA's |
| c1a, c1b, e1, e2a, e2b, bias | probed by the benches, so they are nets of `tia` as well |
| loop_inp, loop_inn | far ends of the sense resistors, to the sense pair |
| loop_gp, loop_gn, loop_sp, loop_sn | gates and sources of the correction pair, from the loop filter and to the source degeneration |

`thali/assemble.py` places each instance's array cell at its place in the floorplan, which lies in `thali/blocks/tia.py` below the sizing. Each net is drawn on named tracks: horizontal tracks on Metal3 or Metal5, vertical ones on Metal4, and each pin reaches a track of its net through a straight stub at right angles with the kit's vias. Ports run out to their edge and are labelled there, and the probed nets are labelled on their first track. The assembler refuses two instances whose outlines overlap, a port or pin that no track reaches, a track, tap or edge of a net that the block does not have, tracks of one net that are not joined, and wires of two nets that touch each other or a pin of another net. It writes `build/gds/tia_core.gds`, and the netlister writes `build/netlist/tia_core.spice` and its KLayout form.

The core is drawn in rows. From the bottom they are the bias resistor and mirror, the tail tracks, the correction pair, feedback pair, second load and sense resistors, the input and output tracks, the two pairs side by side with the second pair mirrored and the degeneration turned on its right (Wiring resistance), the first-stage collector tracks, the first load and zero, and the compensation turned by 90 degrees. INP and INN enter on the left, OUTP and OUTN leave on the right, and the loop's six nets leave at the bottom. The input pair's bases and the second pair's collectors face the same channel, so the feedback pair sits between them under the input pair, with its input end under the bases. The fast tracks are on Metal5, the farthest metal from the substrate under the capacitors' plates, and the two sides of each pair run 2.6 um to 2.8 um apart, because their mutual capacitance counts twice for a differential signal. VCC and VSS run on tracks of 0.8 um to 6.6 um. The whole supply current runs on 3.4 um tracks at the right edge (`vcc_right`, `vss_right`), the mirror's on `vss_bias` (3.4 um) and `vss_mirror` (6.6 um), and the loads' 2 mA and 3 mA on 1.5 um and 2 um (`vcc_loads`, `vcc_outputs`).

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

`signoff extract signoff/tia.toml tia_core -D core_parasitics=rc`, 2026-12-21, on the core before its emitter wiring was re-laid, took 11.9 s against 3.5 s for "c" and added 1187 resistors. Run in the ac bench at tt, the "rc" core read 5.95 GHz, 1.47 dB of peaking and 64.45 dBohm, against 10.36 GHz, 6.15 dB and 64.15 dBohm with "c". Magic gave resistance to VSS, e1, e2a, e2b, bias, VCC and a few pieces of the fast nets. Some of it cannot come from the drawn wiring: pieces of VSS, which the core joins in Metal1 to Metal4, are joined through resistors of up to 9.9e14 ohm, and two nodes of e2a through 458 ohm. The block keeps "c", and the resistance of the nets that touch an npn13G2 comes from the own extraction (Own extraction).

### Wiring resistance

The paths below are estimated by hand from the drawn widths, lengths and cut counts of `build/gds/tia_core.gds`, with the values of Own extraction at 27 C. `tests/test_wiring_resistance.py` measures each in the built GDS and holds it to the hand figure within 25 %.

The degeneration stands turned on the right of the second pair, with its e2a end level with the EA strap and its e2b end 8.4 um lower. EA runs straight into `e2a_link`, 3 um of Metal3. EB ends under EA, so e2b leaves the end of its strap through six Via3 cuts, crosses both straps on Metal4 and falls to `e2b_link`, 3 um of Metal3, past the end of the pair's collector and base tracks. The tails to the mirror branch off the links and carry only the DC. Each emitter of the npn13G2 arrays reaches its strap through four Via2 cuts. The degeneration's heads are 8 um wide, and each is reached by a Metal1 stub as wide as the head and a row of 19 Via1 cuts to its Metal2 pin (`wide_stubs` of the array). The single cut that each head had before cost 9.6 ohm a side with its stub. The input pair's strap is left at its middle, so that no part of the 0.6 um strap carries more than two emitters' current, and the mirror's sources leave its 3.5 um ring through one tap of 19 cuts a level.

| Net | Path | Drawn | R at 27 C (ohm) |
|---|---|---|---|
| e1, e2a, e2b | each emitter to its strap | four Via2 cuts | 2.25 |
| e1 | strap between neighbouring emitters | Metal3, 0.6 um by 6.7 um | 0.98 |
| e2a | strap from A2 to A5, the emitter at the link | Metal3, 0.6 um by 20.1 um | 2.95 |
| e2b | strap from B3 to B4 | Metal3, 0.6 um by 6.7 um | 0.98 |
| e2a | A5 to the degeneration's head | `e2a_link` 18.7 um, seven Via2 cuts at the pin, and the array's own pin | 2.4 |
| e2b | B4 to the degeneration's head | six Via3 cuts, 19.3 um of Metal4 1.4 um to 2.4 um wide, 16 Via3 cuts, `e2b_link` 14.2 um, seven Via2 cuts at the pin, and the array's own pin | 5.5 |
| e2a, e2b | the array's own pin inside `tia_degeneration`, included above | 19 Via1 cuts along a 0.3 um Metal2 pin of 8 um, fed at its middle | 0.6 |
| e2a, e2b | link to the mirror's drain track | drop 1.6 um wide (34.6 um and 24.0 um long) with nine Via3 cuts at each end, tail 2 um wide (51.5 um and 54.0 um), 16 Via3 cuts, stub 2 um wide, five cuts each of Via3 and Via2 | 10.69, 10.27 |
| e1 | strap middle to the mirror's drain track | Metal3 1.2 um by 27.0 um, `e1_drop` 1.2 um by 37.1 um with nine Via3 cuts at each end, `e1_tail` and stub 2 um wide, five cuts each of Via3 and Via2 | 11.11 |
| e1, e2a, e2b | mirror's drain track to a drain | Metal2 0.6 um wide, up to 30.3 um, and one Via1 cut | up to 13.4 |
| VSS | mirror's ring tap to the core's VSS port | 17 cuts each of Via1 to Via3 under the track (19 in the 8 um landing), `vss_mirror` 6.6 um wide, 49 Via3 cuts, `vss_bias` 3.4 um by 64.8 um, 49 Via3 cuts and 2.2 um of `vss_right` | 3.72 |
| VSS | reference unit's sources to the ring tap | its 0.6 um tie and the 3.5 um Metal1 ring round both sides, about 52 um a side | 1.9 |

Each side's emitters, in parallel through the strap, and its path to the head are in series with the drawn degeneration: 4.0 ohm on e2a and 6.8 ohm on e2b by hand, 10.8 ohm together. The own extraction of the same GDS reads 4.6 ohm and 7.1 ohm (`test_own_extraction_against_hand`). Before the wide stubs the sum was 29 ohm by the extraction, and before the emitter re-layout 170 ohm by hand. The tail branches are in series with current sources and move no small-signal figure, and their DC drop comes off the mirror's headroom.

The fast nets run on 0.3 um Metal5 tracks, and the stubs from their pins first had one cut at each via. By the own extraction of the first layout, a second-pair collector reached the OUTP port through 55 ohm, an input-pair base the INP port through 42 ohm and a first-stage collector the c1a track's label through 21 ohm. That resistance raised the TIA-alone peaking by up to 2 dB and the input noise with it. The stubs of the six fast tracks now land with two cuts or more a via (`landing` of 0.8 um), which brings those paths to 39 ohm, 26 ohm and 13 ohm. Tracks 0.8 um wide took more bandwidth by their capacitance than they gave back: 7.57 GHz against 7.71 GHz at ss_rwcs_hwcs in a trial of the first sizing.

The block's VCC and VSS first left at the bottom edge, 520 um under the core, on 2 um Metal4 tracks. By the own extraction that track put about 23 ohm in series with the mirror's 4.9 mA, which lowered every tail current by the drop (the block drew 6.28 mW against 7.80 mW at tt), and PSRR fell from 39 dB to 21 dB at tt. Both ports now leave at the right edge just under the core, on 5 um straps of Metal3 (VCC) and Metal5 (VSS), 33 um long.

With each net's network removed in turn from the own extraction of `tia` (ngspice on one thread, the decks of `signoff sim signoff/tia.toml ac`, 2026-12-21), the bandwidth and TIA-alone peaking read:

| Network removed | ss_rwcs_hwcs bandwidth (GHz) | peaking (dB) | tt bandwidth (GHz) | peaking (dB) | ff_rbcs_hbcs bandwidth (GHz) | peaking (dB) |
|---|---|---|---|---|---|---|
| none | 9.11 | 4.23 | 11.38 | 5.67 | 13.73 | 6.87 |
| INP and INN | 9.18 | 4.19 | 11.47 | 5.58 | 13.84 | 6.75 |
| OUTP and OUTN | 9.04 | 3.71 | 11.34 | 5.10 | 13.79 | 6.34 |
| c1a and c1b | 9.00 | 3.84 | 11.20 | 5.13 | 13.44 | 6.17 |
| e1 | 9.25 | 4.38 | 11.60 | 5.89 | 14.08 | 7.19 |
| e2a and e2b | 9.46 | 4.68 | 11.84 | 6.24 | 14.35 | 7.58 |
| VSS | 9.29 | 4.41 | 11.59 | 5.87 | 14.01 | 7.12 |
| every network (Magic's netlist) | 9.75 | 4.06 | 12.27 | 5.51 | 15.00 | 6.81 |

The emitter and VSS networks cost bandwidth, as the degeneration and the tails' resistance do. The networks of the fast nets raise the peaking and, at the slowest corner, lend a little bandwidth by it.

### Current density

Every resistor of the own extraction is held to the current limit of its layer and drawn width, or of its cuts, for 11 years at 105 C in the SG13G2 Process Specification, section 2.15. The `current_density` bench (`python3 -m thali.current_density`) runs the op bench's circuit on the own extraction at each corner, sweeps the photocurrent from zero to its 67 uA mean, reads the current of every wiring resistor (`@r.xdut.rwN[i]`) at the last point and divides it by its limit from the side table. It prints `worst_ratio` with the element, net and place that set it and the next nine, and the `current_density` row holds the ratio to at most 1. A resistor that the side table does not list, a listed one that the operating point lacks, a missing or garbled side table or raw file and a failed ngspice run each fail the bench.

| Layer | Limit |
|---|---|
| Metal1 | 0.36 mA up to 0.36 um wide, 1 mA a um above |
| Metal2 to Metal5 | 0.6 mA up to 0.3 um wide, 2 mA a um above |
| TopMetal1, TopMetal2 | 15 mA and 16 mA a um |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1, TopVia2 | 1.4 mA and 10 mA a cut |

The Cont cuts lie inside the kit's devices and are not in the networks, so their 0.3 mA a cut is not checked. Square counting gives no resistance between two points that face each other across a strap, so current that crosses a strap is not seen. A width is taken through the element's ends, which is exact for a strip and conservative where a narrow wire meets a wide one.

`signoff sim signoff/tia.toml current_density`, 2026-12-22, on the build of dd2a701, in which the block's straps were already widened, read a worst ratio of 3.40 to 4.33 over the nine corners. Every element over 1 lay in the arrays' own wiring or in the taps next to them. Before the straps were widened, `vcc_right` read 1.22 at ff_rbcs_hbcs. The wiring was then re-laid, and the same run on the build of 6cea364 reads 0.62 to 0.79, with the worst at ff_rbcs_hbcs.

| Element | Before (mA, ratio) | Change | After (mA, ratio) |
|---|---|---|---|
| heads of `tia_second_load` and `tia_first_load` | 1.56 and 0.75 on 0.3 um Metal1 and one Via1 cut, 4.33 and 2.09 | stubs as wide as the head with a row of cuts, joins on 1 um Metal2 tracks, segments lengthened (Sizing on the own extraction) | 1.57 on the 1 um join, 0.78 |
| collector stubs of both HBT pairs | 0.75 and 0.46 through the PCell's 0.24 um bar, a 0.3 um stub and one cut, 2.09 | stub as wide as the bar, four cuts, 0.6 um Metal2 track (every npn13G2 array) | under 0.75 |
| OUTP, OUTN, c1a and c1b taps | the load's current along the 0.3 um fast track and 0.3 um stubs, 2.60 | the load's and the pair's stubs lined up at one x, 1.2 um (outputs) and 0.6 um (first stage) wide | under 0.75 |
| ring of `tia_mirror` | 2.57 a side round a 1 um Metal1 ring, 2.57 | ring 3.5 um wide, with 0.20 um between the contacts of a wide band (Cnt.b1) | under 0.75 |
| drain tracks of `tia_mirror` | 0.94 on 0.3 um Metal2, 1.57 | 0.6 um tracks | under 0.75 |
| `vcc_right`, `vss_right`, the block's `vcc` and `vss` | 5.3 on 2 um Metal4, 1.22 | 3.4 um | 0.76 |
| `vcc_outputs` | 3.1 on 1 um Metal3, 1.56 | 2 um | 0.78 |
| `vss_bias` and the mirror's tap | 5.1 on 2.8 um Metal3, 0.91; 16 cuts a level, 0.80 | 3.4 um, moved under the grown mirror; 19 cuts a level | under 0.75 |
| e2a and e2b drops | four Via3 cuts at each join, 0.93 | drops 1.6 um, nine cuts | under 0.75 |

The ten highest elements at ff_rbcs_hbcs on the build of 6cea364:

| Element | Net | Layer and size | Place (um) | Current (mA) | Ratio |
|---|---|---|---|---|---|
| Rw836 | VCC | Via2, 2 cuts | (75.30, 562.29) | 0.629 | 0.786 |
| Rw832 | VCC | Via2, 2 cuts | (73.66, 562.29) | 0.629 | 0.786 |
| Rw895 | VCC | Via3, 1 cut | (75.30, 562.71) | 0.314 | 0.785 |
| Rw883 | VCC | Via3, 1 cut | (73.66, 562.71) | 0.314 | 0.785 |
| Rw894 | VCC | Via3, 1 cut | (74.89, 562.71) | 0.314 | 0.785 |
| Rw884 | VCC | Via3, 1 cut | (74.07, 562.71) | 0.314 | 0.785 |
| Rw885 | VCC | Via3, 1 cut | (74.48, 562.71) | 0.314 | 0.784 |
| Rw4733 | net_74_68_559_11 | Metal2 1.00 um | (78.88, 556.43) | 1.565 | 0.782 |
| Rw564 | VCC | Metal3 2.00 um | (92.81, 570.68) | 3.124 | 0.781 |
| Rw602 | VCC | Metal4 2.00 um | (74.43, 566.69) | 3.124 | 0.781 |

The first seven are the cuts where the second load's VCC tap lands on its 1 um pin, the eighth a join of that load, and the last two `vcc_outputs` and its stub to the load. The mirror grew 4 um wider and 6.5 um taller, so `vss_bias` moved from 1.4 um to -5.8 um in the core and the core grew downwards by 7.5 um, which the block's input and output tracks follow (`CORE_BOTTOM`). The slowest corner moved from 9.04 GHz to 9.00 GHz over the re-layout, and the transimpedance rose from 59.12 dBohm to 59.19 dBohm at its lowest corner.

By hand, the VCC port strap (5 um of Metal3) carries the block's whole supply current: at tt the op's supply current and the bench's current on that strap agree within 1 % (4.654 mA on the build of dd2a701), and its ratio is that current over 10 mA (`test_port_strap_against_hand`). A copy whose `vcc_port` is narrowed to 1 um reads a ratio over 1 on it (`test_narrowed_vcc_strap_fails`).

## Block layout

The block `tia` is one cell, `build/gds/tia.gds`, 149.3 um wide and 649.2 um tall (96912 um2 by signoff's lvs at 6cea364), with `tia_core` at the top and the rest of the offset loop and the decoupling below it. `thali/assemble.py` places the core from its own floorplan first and then the block's instances around it, so an array that both levels place (`hbt_pair_2`, the input pair and the loop's second pair) is one cell. The block floorplan, `TIA_FLOORPLAN`, lies below the core's in `thali/blocks/tia.py`. INP and INN enter at the core's left edge and OUTP and OUTN leave at its right edge, as in the core. VCC and VSS leave at the right edge too, below the outputs. The core's own VCC and VSS ports and the loop's six nets leave the core at its bottom edge, so no wire of the block crosses the core.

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

Every pin of the two loop rows reaches its track in the channel between them through a stub on Metal4, so the rows share one set of tracks. The loop's gates and filter inputs run on Metal4 down the left margin and under the capacitors' plates, which use Metal5 and the top metals only. The correction pair's source degeneration lies just under the core, because wiring capacitance on loop_sp and loop_sn bypasses the degeneration and lets the pair's channel noise reach INP and INN. With the resistors in the resistor row the two source nets ran 480 um beside the gate tracks and under the decoupling's plate and held about 50 fF each, and the loop's share of the input noise read 0.50 uA rms at ff_rwcs_hbcs in `signoff sim signoff/tia.toml noise`, 2026-12-21. Under the core they hold 12 fF and the share reads 0.41 uA rms there. The capacitors' top plates are reached from TopMetal2 tracks on their strips, joined to the Metal4 and Metal3 tracks outside the plates. VCC and VSS run down from the core on 3.4 um Metal4 tracks, VCC as far as the resistor row and VSS on to `tia_loop_common`, and feed the loop rows through 1 um Metal3 tracks. VSS is the one substrate net, and every substrate ring of the block is tied to it.

The block's own wiring adds 0.55 fF to ground on OUTP and on OUTN (their tracks run 15 um past the core to the block's right edge) and 0.04 fF on INP and INN. `python3 -m thali.parasitics build/extracted/tia.spice` after `signoff extract signoff/tia.toml tia`, 2026-12-21, reads INP 7.67 fF, INN 7.54 fF, OUTP 9.55 fF and OUTN 11.23 fF, the other nets and pairs as in the core's table.

Every inner net that a bench probes (c1a, c1b, e1, e2a, e2b, bias and the loop's nets) is labelled in the top cell, on its first track or, for a net of the core alone, on the core's port pin, so that a fault run can probe it. `test_probed_nets_are_labelled` reads the benches for `xdut.` probes and holds them to the floorplan's labels. The edge-dummy check reads the rows of a turned array in the array's own frame, so the turned filter and compensation are judged as drawn.

## Transistor-level faults

The faults are patches in `tests/faults/` that signoff applies to a copy and rebuilds with `make layout`, so a patch to the sizing is laid out, extracted by Magic and by the own extraction, and judged like the block itself. The runs below are the decks of `signoff sim signoff/tia.toml ac` rerun on the own extraction of each patched copy, 2026-12-21, one thread a run.

| Corner | Halved feedback: transimpedance (dBohm) | Halved feedback: bandwidth (GHz) | One emitter a side: transimpedance (dBohm) | One emitter a side: bandwidth (GHz) |
|---|---|---|---|---|
| tt | 53.93 | 13.27 | 59.21 | 10.76 |
| ss_rwcs_hwcs | 54.34 | 10.94 | 59.57 | 8.72 |
| ss_rwcs_hbcs | 54.75 | 13.57 | 60.16 | 11.69 |
| ss_rbcs_hwcs | 52.84 | 11.55 | 57.93 | 9.31 |
| ss_rbcs_hbcs | 53.32 | 7.97 | 58.63 | 12.53 |
| ff_rwcs_hwcs | 54.44 | 11.49 | 59.65 | 9.02 |
| ff_rwcs_hbcs | 54.81 | 9.68 | 60.22 | 12.13 |
| ff_rbcs_hwcs | 52.94 | 12.10 | 58.01 | 9.59 |
| ff_rbcs_hbcs | 53.39 | 7.63 | 58.69 | 12.94 |

Halving the feedback segments costs 5.5 dB to 5.6 dB at every corner, and the halved copy reads 52.84 dBohm at its lowest corner (ss_rbcs_hwcs), so the transimpedance row catches `halved_feedback`. With the 1.8 kohm feedback of the first sizing the halved copy kept 56.95 dBohm, and the entry stood in the pending list. The halved copy's bandwidth falls under 8 GHz at the two cold corners with resistor bcs, where the halved feedback's loop peaks too far above the photodiode's pole.

With one emitter a side the slowest corner falls from 9.11 GHz to 8.72 GHz, 4 %, and the bandwidth row does not catch `halved_input_emitters`. The input capacitance halves with the emitters and Ic Re doubles, and the two nearly cancel, as the design review expected (DR2). The input noise of the copy reads 1.409 uA at ff_rbcs_hwcs against 1.401 uA. The sizing is not moved for the fault. A pair of one emitter a side has no common centroid, and `signoff run signoff/tia.toml --only spec` on the patched copy, 2026-12-22, fails the centroid row with 6700 nm (the npn13G2 pitch), so the entry names `spec:centroid`. The bandwidth row alone does not catch the fault. With the first sizing the same copy read 7.96 GHz on Magic's netlist and was caught with 0.04 GHz to spare.

The entry `removed_correction` deletes the correction pair from the core, so the loop senses and filters but sinks nothing. In `signoff sim signoff/tia.toml eye --schematic` on the patched copy, 2026-12-20, the eye about zero read -47.6 mV to -89.0 mV at the nine corners, because the mean photocurrent leaves the output on one side of the threshold. Nine eye runs of the patched copy would be most of the two-core CI run, so the entry is caught by the TIA's own test `test_eye_sign_against_outp_polarity`, one transient run of the schematic at tt with the photodiode's noise off, whose eye about zero must be positive. On the patched copy, 2026-12-21, it reads -37.7 mV and the test fails.

## Hand-over views

`make` writes the views into `build/views`, and signoff's rebuilt check holds the committed copies in `views/` to them, so a layout change that moves a view fails CI until the view is committed again.

| View | Made by | Checked by |
|---|---|---|
| `views/tia.lef` | `python3 -m thali.views.lef`: Magic's `lef write -hide` on a copy of `build/gds/tia.gds` that keeps the labels of the six ports alone, so that the probe labels of the inner nets do not become pins, with each supply's use set first from the datasheet's port table (VCC `USE POWER`, VSS `USE GROUND`) | signoff's lef check (size, each pin on its own net's metal, all metal under a PIN or OBS), and `tests/test_views.py` for the six pins and the supplies' use in the committed and the built abstract |
| `views/tia.sym`, `views/tia_tb.sch` | `python3 -m thali.views.symbol` from the port table: INP and INN on the left, OUTP and OUTN on the right, VCC at the top and VSS at the bottom | `test_symbol_testbench_against_the_ac_bench`: xschem netlists the testbench without a display, and ngspice reads 59.41 dBohm through it at tt on the schematic, as the ac bench does |
| `doc/tia-datasheet.md` and its plots in `doc/datasheet/` | `python3 -m thali.views.datasheet` from `spec/table.md`, `spec/values.csv` and the bench outputs (the ac bench's response, the eye run and the noise spectra) of the signoff run that it names, and `python3 -m thali.views.loads` for the output load table | the run that it names; `tests/test_datasheet.py` for its margins, its choice of the worst corner and its refusal of a missing or garbled run |

| `views/tia.va` | `python3 -m thali.views.model` from the tt run that it names: the transimpedance, the offset loop's high-pass corner, the output common mode, the input bias, the supply current and a flat input noise density read from the run, and the natural frequency and damping of two poles fitted so that, behind the photodiode's transfer into a short, they follow the run's response from 100 MHz to 30 GHz; OpenVAF compiles it in `make` | `tests/test_model.py` |

xschem's exit status says nothing of the netlist it writes, and its own check reports the nets that only the testbench's code block drives as undriven, so the test judges the netlist file itself.

The model's inputs sense the current through 1 ohm each, so the photodiode drives a short, and its outputs are voltage sources of 1 ohm, so its response does not move with the load. Fitted at 135397e, 2026-12-22, it reads fn 9.67 GHz and damping 0.26, within 0.10 dB rms of the run's response. `tests/test_model.py` drives the model and the own extraction from the photodiode model with 25 fF, 50 fF and 100 fF a side at tt, ss_rwcs_hwcs and ff_rbcs_hbcs. The model reads 60.10 dBohm and 10.97 GHz in every case, and follows the extraction within 0.5 dB and 5 % at tt with 50 fF and at ff_rbcs_hbcs with 100 fF (11.38 GHz) alone; the seven other cases stand as listed misses with their figures, from 8.00 GHz (ss_rwcs_hwcs, 100 fF) to 13.87 GHz (ff_rbcs_hbcs, 25 fF), and 60.67 dBohm at ss_rwcs_hwcs. At tt with the photodiode's noise off the model's eye read 118.1 mV against 114.2 mV, and its run took 0.5 s against 286 s for the own extraction, run side by side on one thread each (2026-12-22), 578 times as fast.
