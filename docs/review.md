# Design review findings

The design review record (doc/design_review.rst) gives each finding's failing case and fix. This table gives the test or run that covers each finding and its state. A state names the run that shows it. "CI signoff" is `signoff run signoff/tia.toml` as `make test` runs it in `.ci/run`.

| Finding | Covered by | State | Shown by |
|---|---|---|---|
| DR1 one gain stage cannot reach 8 GHz | ac bench on the TIA schematic at nine corners | open, the TIA schematic is not built | none yet |
| DR2 halved input emitters may not cost bandwidth | ac bench on a patched TIA schematic at nine corners | open, the TIA schematic is not built | none yet |
| DR3 no transimpedance window | halved_feedback fault | open, the feedback string and the TIA are not built | none yet |
| DR4 separate ROW and ROW/schematic rows, invariant rows gate from the first array | the invariants bench holds hbt_pair_2 and reads every built array; the invariant rows left signoff/pending in the change that met them | met for the arrays built so far | CI signoff: array_lvs, centroid, edge_dummies, rings and inductors pass |
| DR5 the ring rule names the NBL band | deleted_nbl_ring fault; `test_pair_without_one_ring_counts_every_device` in tests/test_invariants.py | met | CI signoff: deleted_nbl_ring caught by the rings row (18 devices); pytest |
| DR6 invariant figures never read zero by not recognising | removed_end_dummy, dropped_netlist_device and planted_inductor faults; the flattened, renamed, missing, garbled and unknown-class cases in tests/test_invariants.py | met | CI signoff: the three faults caught by edge_dummies, array_lvs and inductors; pytest |
| DR7 ring contacts from plain shapes, not tap PCells | KLayout LVS of every array through `python3 -m thali.invariants` (array_lvs row) | met for hbt_pair_2 and hbt_pair_4 | CI signoff: array_lvs 0 |
| DR8 CI timed on two cores | `.ci/run` under `taskset -c 0,1` | met | the closing note of each change |
| DR9 power is -i(VCC) times vdd | op bench on a resistor load against the hand value | open, the op bench is not built | none yet |
| DR10 every fault rebuilds with `make layout` | every [[fault]] entry in signoff/tia.toml | met for the five faults built so far | CI signoff: faults 5 of 5 caught |
| DR11 the photodiode is a cell with no layout | signoff sim of the photodiode bench | open, the photodiode model is not built | none yet |
| SR1 mean photocurrent removed in the TIA | TIA offset loop and eye bench | open, carried in the pending row of the TIA cell | none yet |
| SR2 feedback and load resistors in one common-centroid array | centroid row over the rppd array | open, carried in the pending row of the rppd array | none yet |
| SR3 invariants over every built array | broken_centroid fault, planted in hbt_pair_4 while the bench holds hbt_pair_2 | met | CI signoff: broken_centroid caught by the centroid row (3350 nm) |

The broken_centroid figure agrees with the hand value. The patch turns the first row `DABBAD` into `DBABAD`, so side A sits at columns 2, 4, 2 and 3 and side B at columns 1, 3, 1 and 4. The centroids lie half a column apart, and the column pitch is the npn13G2 PCell's width of 6.7 um, which gives 3350 nm.
