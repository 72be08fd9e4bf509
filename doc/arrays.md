# Arrays

Every array is one row or several rows of a single kit PCell (npn13G2, rppd, cap_cmim or sg13_lv_nmos) on a fixed pitch, with the dummies as positions of the pattern. `thali/tiler.py` places one PCell instance per position and takes each position's nets from the netlister's device list (`thali.netlist.devices`), so the layout and the netlist name every device alike. The wiring of each kind lives in `thali/wiring/`. The npn13G2 pairs keep their own grid (`hbt.py`). The other three kinds share one router (`tracks.py`): every pin leaves its device by a stub to a track above or below its row, a track spans only the stubs of its net, tracks that do not overlap share a slot, and a net with tracks in more than one channel is joined by a spine at the left side. A pin on a ring's net runs straight out to that ring.

| Kind | Pins | Stub, track and spine | Column gap | Dummy | Ring |
|---|---|---|---|---|---|
| npn13G2 | C above, B below, E along the row | Metal1, Metal2 and Metal3, E on a Metal3 bus | none | B and E on VSS, C open | NBL band on VCC inside a p+ band on VSS |
| rppd | the two heads, which alternate direction from segment to segment of a series side | Metal1, Metal2, Metal3 | none, pSD and EXTBlock drawn over each row | one head on VSS, the other open | p+ band on VSS |
| sg13_lv_nmos | source and drain strips below, gate bar above | Metal1, Metal2, Metal3 | 0.3 um | gate, source and bulk on VSS, drain open | p+ band on VSS |
| cap_cmim | top plate above, bottom plates on one Metal5 sheet | TopMetal1, TopMetal2, TopMetal1 | MIM.b plus 1.2 um, so that neighbouring top plates keep TM1.b | top plate tied to the sheet by a TopVia1 pad | none |

A series side of an rppd pair turns at every segment, so that each inner net joins two heads on the same side of the row and one short track carries it. The resistor's two terminals are interchangeable in both LVS runs. The NMOS PCell draws no gate contact, so each unit gets a poly bar over its fingers with one row of contacts and a Metal1 bar, 0.12 um to 0.52 um above the active area. A multi-finger dummy's drain strips are joined by a track of their own, because they are one open net in the netlist.

The cap_cmim dummies are shorted to the bottom sheet. A floating top plate left ngspice's operating point of the TIA ill-defined (the slowest corner read 7.78 GHz in place of 9.10 GHz), and a dummy on a supply would load the loop filter's signal plate. The kit's KLayout deck in its flat mode extracts no device from a shorted MIM. In its deep mode, which the invariants use, each MIM is extracted inside its PCell before the plates are joined, so the shorted dummies stay as devices and match the netlist.

Bent rppd segments (b above 0) are not used. The kit's KLayout deck reports a bent segment's l as its longest leg plus w and also compares ps, so a PCell drawn with l = 60 um and b = 7 extracts with l = 61.02 um and does not match its own netlist. The loop filter is therefore eight straight segments of 120 um a side, which gives the 499 kohm of the two folded segments that it replaces and left the schematic's figures unchanged (TIA, Results on the schematic).

An rppd or NMOS array of several rows whose pins sit on the ring's net in an inner row is refused, because the straight way out to the ring would cross another row. No array of the TIA needs one.

A Device is held to the kit's ranges when it is made, as the PCells' technology parameters give them, and a refusal names the parameter, its value and the range. A size over 1 mm is refused as a size typed in um where metres are meant, because the PCells run for minutes on such a size without an end.

| Device | Range |
|---|---|
| rppd | w and l at least 0.5 um (rppd_minW, rppd_minL), b 0 only |
| sg13_lv_nmos | l 0.13 um to 10 um, w over ng 0.15 um to 10 um a finger, ng 1 to 100 (nmos_minL, nmos_maxL, nmos_minW, nmos_maxW, nmos_maxNG) |
| npn13G2 | Nx 1 to 10, le 0.9 um and we 0.07 um only, the one emitter that the PCell draws |
| cap_cmim | w and l at least 1.14 um (cmim_minLW) |

An array of more than one label is matched, and its sides must hold equal counts, unless it names the label of its reference unit (`reference`), as a mirror does. An npn13G2 dummy stands at a row end only, because it leaves by a Metal2 jumper along its row to the ring, which would cross the emitters of an inner position. A Pattern given one string in place of a tuple of rows is refused with that cause.

`python3 -m thali.library --list` lists every array of the library and of its blocks with its device, pattern and outline, and `python3 -m thali.library NAME --out DIR` draws one into DIR/gds and DIR/netlist. The assembler refuses two nets' wires on one metal that come closer than its space rule (M1.b, Mn.b, TM1.b, TM2.b), or than its wide-line rule where one of them is wider than the rule's width over a longer run (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), naming the nets, the metal and the place, and it reads an inner block's probe labels as the inner nets that they are, so that the TIA can be placed in a block of one's own. `test_tia_inside_a_block` places it beside `rppd_pair_6` and `nmos_pair_4` and runs the invariants on the result with `--judge`.

## Built arrays

`make layout` draws the library's arrays in `thali/library.py` and every array that the TIA places, each once, assembles `tia_core` and then `tia` from them, and lists all of these cells in `build/cells.txt`. The four arrays after the npn13G2 pairs are sizes that no block uses. Area and wiring capacitance are signoff's figures from `signoff run signoff/tia.toml --only drc,lvs,pex`, 2026-12-21, in which drc, lvs and pex passed on all 28 cells.

| Array | Device | Unit | Pattern | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| `hbt_pair_2` | npn13G2 | Nx 1 | `DABBAD` | 1139 | 22.5 |
| `hbt_pair_4` | npn13G2 | Nx 1 | `DABBAD`, `DBAABD` | 1859 | 55.8 |
| `hbt_split_pair_2` | npn13G2 | Nx 1 | `DABBAD`, emitters apart | 1139 | 24.0 |
| `rppd_pair_6` | rppd | w 1 um, l 4 um | six segments a side | 295 | 19.5 |
| `cmim_pair_2x4` | cap_cmim | 6 um x 6 um | 2 x 4, ABBA over BAAB | 3461 | 73.0 |
| `nmos_mirror_4` | sg13_lv_nmos | w 4 um, l 1 um, ng 4 | R, 2 A, 4 B | 534 | 32.0 |
| `nmos_pair_4` | sg13_lv_nmos | w 2 um, l 0.5 um, ng 2 | `DABBAABBAD` | 289 | 20.9 |
| `tia_degeneration` | rppd | w 8 um, l 0.65 um | `DAAD` | 284 | 11.9 |
| `tia_feedback` | rppd | w 2 um, l 3.2 um | `DABBAABBAD` | 328 | 19.2 |
| `tia_first_load` | rppd | w 4 um, l 1.81 um | `DABBAD` | 289 | 14.7 |
| `tia_second_load` | rppd | w 4 um, l 1.02 um | `DABBAD` | 265 | 12.7 |
| `tia_zero` | rppd | w 4 um, l 1.6 um | `DABBAD` | 283 | 14.0 |
| `tia_compensation` | cap_cmim | 4 um x 4 um | 1 x 4, ABBA | 1361 | 30.9 |
| `tia_bias_resistor` | rppd | w 1 um, l 3.4 um | `DAAAAD` | 128 | 6.5 |
| `tia_mirror` | sg13_lv_nmos | w 10 um, l 0.5 um, ng 2 | R, 8 A, 6 B, 6 C | 810 | 68.9 |
| `tia_decoupling` | cap_cmim | 10 um x 10 um | 6 x 10 | 20568 | 470.6 |
| `tia_sense_input` | rppd | w 0.5 um, l 20 um | `DABBAD` | 269 | 16.9 |
| `tia_sense_filter` | cap_cmim | 10 um x 10 um | 1 x 4 | 3496 | 60.9 |
| `tia_sense_load` | rppd | w 1 um, l 45 um | `DABBAD` | 656 | 47.3 |
| `tia_loop_load` | rppd | w 1 um, l 45 um | `DABBAD` | 656 | 47.3 |
| `tia_loop_filter` | rppd | w 0.5 um, l 120 um | eight segments a side | 2603 | 252.1 |
| `tia_loop_capacitor` | cap_cmim | 10 um x 10 um | 6 x 9 | 18890 | 430.7 |
| `tia_loop_common` | cap_cmim | 10 um x 10 um | 2 x 8, ABBA over BAAB | 10038 | 211.4 |
| `tia_correction` | sg13_lv_nmos | w 2 um, l 0.13 um, ng 1 | `DABBAD`, sources apart | 120 | 9.0 |
| `tia_correction_n_degeneration` | rppd | w 1 um, l 14 um | `DAAD` | 202 | 10.9 |
| `tia_correction_p_degeneration` | rppd | w 0.5 um, l 24 um | `DAAAAD` | 292 | 18.9 |
| `tia_loop_bias_resistor` | rppd | w 0.5 um, l 21.1 um | `DAAAAD` | 265 | 17.1 |
| `tia_loop_mirror` | sg13_lv_nmos | w 2 um, l 0.5 um, ng 1 | `DABRBAD` | 149 | 8.8 |

Every cap_cmim pattern is the active units inside a border of dummy units. Every other pattern has one dummy at each row end, and the mirrors are symmetric about their reference unit R.

## Invariants

The review's two draws that these checks missed are now caught. A mirror laid out as `nmos_mirror_4` with two units' wiring columns exchanged puts side A half a column pitch from the reference (`test_exchanged_mirror_columns_move_a_side_off_its_reference`), and `hbt_pair_4` with its upper row's right end dummy moved 0.5 um across the row counts one bare end (`test_end_dummy_off_its_row_is_counted`).

With `--judge` the command exits with status 1 when a figure breaks the limit of its row in `signoff/tia.limits.toml`, for use on its own. As signoff's bench it runs without `--judge` and exits 0 with its figures, because signoff takes a non-zero exit as a failed run and a fault caught by a crash is no catch.

`python3 -m thali.invariants` places every cell of `build/cells.txt` side by side in one top cell and runs the kit's `run_lvs.py --no_simplify --run_mode=deep` on it once, so that each cell is extracted and matched as a circuit of its own. One run over the 28 cells took 19 s on eight cores, against 8 s or so for each cell run alone. It then reads each cell's own GDS and its circuit of the extraction. Each extracted device is found by the marker shape that gives its trans (for a cell placed turned or mirrored, the corner that the marker's own corner went to): the TRANS box of an npn13G2 and the MIM box of a cap_cmim by their lower-left corner, the merged PolyRes of one rppd placement by its lower-left corner less 5 nm, and the HeatTrans box of each NMOS gate finger by its centre. Only marker shapes over the kind's body count, because an npn13G2 also draws a HeatTrans box. A gate cuts its diffusion in the nets that the ring check follows, so an NMOS source and drain are not one net there.

| Figure | For the new kinds |
|---|---|
| `lvs_mismatches` | the KLayout form writes each gate finger of a multi-finger NMOS as a device of its own, as the deck extracts them |
| `centroid_offset_nm` | an rppd side is a series path: segments joined through nets with no label and two heads, named by the nets at its ends. Other sides are the nets not on every non-dummy device. In a ratioed array every side is judged against the centroid of its reference, the side of diode-connected NMOS units (drain on the gate net), so one mirror can be checked alone |
| `edges_without_dummy` | a row end must be a dummy, and the step from it to the row's first non-dummy device must be one that two non-dummy neighbours in the row keep, within 1 nm. It must also stand level with its non-dummy neighbour across the row, within 1 nm. A border row of dummies alone is not judged for the step, and counts each position that it lacks against the array's longest row |
| `rings_missing` | every rppd and NMOS device lies inside a closed p+ band whose contacts are on VSS |

## Hand comparisons

`pytest tests/test_arrays.py` simulates the built kit netlists at tt with the kit's models and compares them with the segment and unit sums of `tests/hand.py` (260 ohm/sq and 35 ohm um at each head, 1.5 fF/um2 and 0.04 fF/um of edge). The figures are from its run on 2026-12-21, and the test allows 2 %.

| Array | Simulated | By hand |
|---|---|---|
| `tia_feedback`, each side | 1794 ohm | 1799 ohm (four segments of 451 ohm) |
| `rppd_pair_6`, each side | 6586 ohm | 6623 ohm |
| `tia_compensation`, side A | 49.28 fF | 49.28 fF (two units of 24.64 fF) |
| `cmim_pair_2x4`, side A | 219.8 fF | 219.8 fF |

Halving the segments or the units, or joining a side in parallel, moves a figure by a factor of 2 or more.
