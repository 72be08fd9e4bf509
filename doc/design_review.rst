Design review
=============

The findings are those of Design review of the TIA plan. DR1 to DR11 were found by reading the requirements, the plan, the locked table and the pending list side by side, with small ngspice sweeps and one KLayout LVS run. SR1 to SR3 were found by reading the plan against the specification, with no simulation, and OL1 to OL5 by reading the offset loop that SR1 added, partly with ngspice runs of ideal elements. LY1 to LY3 were found by reading the layout plan beside the built netlist, with schematic runs that had capacitors added where the layout puts wiring, one ``signoff extract`` of ``hbt_pair_2`` and one timed eye deck. EX1 was found by extracting the emitter wiring of the built core with ``klayout.pex``, and RX1 to RX5 by working the receiver's plan through the extracted TIA's ac data, noise spectra and a linear eye model. RX6 and RX7 were found by a second reading of the receiver's plan with the same model and the plan's gains. Each row gives the failing case, the change made, what covers it and its state.

A state names the run that shows it. "CI signoff" is ``signoff run signoff/tia.toml`` as ``make test`` runs it in ``.ci/run``, and its date is the date of the change that last moved the row. SR1 was found by arithmetic. Its case is shown without the TIA by ``test_one_sided_output_fails_about_zero``, where the photodiode into 50 ohm, read about zero, gives -3.2 mV as it is and +3.6 mV against its own mean, and with the TIA by the removed_correction fault. SR2's case is run as ``test_broken_rppd_order_gives_the_hand_calculated_offset``, on an rppd pair drawn with its sides out of order.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 19 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - One tailed pair with the photodiode and 50 fF reached 6.8 GHz at tt, and grounded emitters 7.6 GHz at hbt wcs, 85 C. The loop gain of one stage is only 2 to 4 at 1.5 V.
     - serious
     - A forward amplifier with a loop gain of about 8 at the worst corner (two cascaded tailed pairs with crosswise Rf). The schematic must meet every binding row at nine corners before layout.
     - ac bench on the TIA schematic at nine corners, and ``test_loop_gain_at_least_eight``
     - met on the own extraction. CI signoff, 2026-12-22 (6cea364): bandwidth at least 9.00 GHz (ss_rwcs_hwcs) on the own extraction of ``tia``, which holds the wiring resistance of every net that touches an npn13G2 or carries DC (see EX1); 9.11 GHz before the re-layout for current density. ``pytest tests/test_tia.py``, 2026-12-21: loop gain 9.7 at ss_rwcs_hwcs by hand (TIA, Hand comparisons). The schematic alone reads 7.27 GHz at ff_rbcs_hbcs, where its loop peaks far above the photodiode's pole, and the layout's wiring capacitance brings that corner to 13.73 GHz (TIA, Results on the schematic)
   * - DR2
     - Halving the input pair's emitters moved bandwidth by under 2 %, because input capacitance falls with them.
     - serious
     - The fault is tried on a patched schematic at nine corners. If it is not caught it stays a listed miss, and the sizing is not moved.
     - halved_input_emitters fault in CI signoff, and ``signoff run --only spec`` on the patched copy at nine corners
     - caught by the centroid row, not by bandwidth. ``signoff run signoff/tia.toml --only spec`` on the patched copy's own extraction, 2026-12-22: the slowest corner reads 8.72 GHz against 9.11 GHz, over the 8 GHz row, the input noise 1.408 uA against 1.401 uA, and the centroid row fails with 6700 nm, because one emitter a side has no common centroid. The fault entry names ``spec:centroid``. The bandwidth row alone misses the fault, and the sizing was not moved for it (TIA, Transistor-level faults)
   * - DR3
     - A 56 dBohm to 60 dBohm window forced Rf down and cost bandwidth, eye and noise margin.
     - serious
     - No window. Rf is sized for the rows, and halved_feedback is a listed miss if the lowest corner stays above 61 dBohm.
     - halved_feedback fault run in CI signoff
     - met. CI signoff, 2026-12-22 (6cea364): transimpedance 59.19 dBohm to 61.04 dBohm on the own extraction (58.38 dBohm to 60.44 dBohm, ``signoff sim``, 2026-12-21), with the feedback sized for the bandwidth and noise rows (TIA, Sizing on the own extraction). The halved copy reads 52.84 dBohm at its lowest corner, so the transimpedance row catches halved_feedback and its pending row is dropped
   * - DR4
     - A wildcard pending row hid a schematic regression, and invariant rows tied to the TIA could not gate before it existed.
     - serious
     - Separate ROW and ROW/schematic rows. Invariant rows name no cell, and the invariants bench holds an array.
     - every signoff run, with the pending list narrowed in the change that meets a row
     - met. CI signoff, 2026-12-21 (ebaad1d): the six binding rows are judged after extraction and their ROW/schematic items are gone with the layout. array_lvs, centroid, edge_dummies, rings and inductors pass with every array inspected on its own, as placed in ``tia_core`` and as placed in ``tia``
   * - DR5
     - With the NBL ring deleted, the pair still lies inside the substrate ring, so an "any ring" rule reads 0.
     - serious
     - Every npn13G2 must lie inside a closed nBuLay band on VCC, inside a closed p+ band on VSS.
     - deleted_nbl_ring fault, and ``test_pair_without_one_ring_counts_every_device``
     - met. CI signoff, 2026-12-21: deleted_nbl_ring caught by the rings row, and every rppd and sg13_lv_nmos device inside its closed p+ band on VSS. In a block only the top cell's labels name nets, so an NBL ring that the core leaves untied counts 6 devices in ``test_block_with_an_untied_nbl_ring_misses_rings``, where the kit's LVS and signoff's lvs both match
   * - DR6
     - Flattened or renamed arrays, a wrong class name or a wrong layer number made the invariant figures read 0.
     - serious
     - The command prints what it inspected and fails when it recognises fewer arrays than were built or than the hierarchy holds.
     - removed_end_dummy, dropped_netlist_device and planted_inductor faults, and the flattened, renamed, missing, garbled and unknown-class cases of the invariant tests
     - met. CI signoff, 2026-12-21 (ebaad1d): the three faults caught by edge_dummies, array_lvs and inductors over all 28 arrays, ``tia_core`` and ``tia``. The edge check reads the rows of an array placed a quarter turn round in the array's own frame, which the block's turned loop filter needed (``test_turned_row_is_read_along_y``)
   * - DR7
     - An ntap1 PCell extracts in the kit's KLayout LVS as a device with a well net of its own.
     - serious
     - Ring contacts are drawn from plain Activ, nSD, pSD, Cont and Metal1 shapes.
     - KLayout LVS of every array (array_lvs row)
     - met for all 28 arrays, ``tia_core`` and ``tia``, whose rings and straps are plain shapes. CI signoff, 2026-12-21 (ebaad1d): array_lvs 0
   * - DR8
     - 28 minutes on 8 cores became about 78 minutes on 2.
     - serious
     - ``.ci/run`` is timed under ``taskset -c 0,1`` and must end within 60 minutes there (45 minutes before the receiver's review, RX4).
     - that timing, given in each closing note
     - ``.ci/run`` under ``taskset -c 0,1``, 2026-12-22: 2713 s at 57f6bf3, ending SIGNOFF PASS with the hand-over views checked (lef, rebuilt) and the model's comparison in pytest (446 s of pytest, 1905 s of spec check, 336 s of faults). Before: 2183 s at 6cea364, the block judged on its own extraction with the current_density bench added, of which the spec check took 1738 s and the faults 304 s. Before: 1947 s at 6acf4cd, 2026-12-21, of which the spec check took 1489 s and the faults 323 s; on all cores 785 s (1935 s and 766 s at c019393). That run ended SIGNOFF FAIL on the halved_input_emitters fault alone (DR2). Before: 2245 s at 60d8bee, the block signed off after extraction, of which the nine extracted eye runs are most of the spec check's 1474 s. An extracted eye run takes 2.2 times the schematic one, so the eye is judged over two PRBS7 periods, the least that its definition allows, and pytest runs on both cores (281 s against 404 s). A run at ebaad1d with other simulations on the machine's other cores took 2737 s. Earlier: 2221 s at the core layout change (e52d455), and 2942 s at ad55e9d with no change to the code, after which removed_correction was caught by an own test of one transient run
   * - DR9
     - A delivering source has a negative current in ngspice, so the power figure came out negative.
     - serious
     - ``power_mw`` is -i(VCC) times vdd.
     - op bench on the TIA schematic, and ``test_power_against_bias_currents`` against the bias currents by hand
     - met. CI signoff, 2026-12-20: power/schematic 6.85 mW to 8.89 mW with the offset loop in. ``pytest tests/test_tia.py``, 2026-12-20: 5.6 % to 6.0 % under the hand value at three corners
   * - DR10
     - A patch to the sizing code left the unpatched GDS in the copy, so no fault was caught.
     - serious
     - ``make layout`` rewrites GDS and netlists, and every fault builds with it.
     - every fault in the CI signoff run
     - met for the ten fault entries. CI signoff, 2026-12-21 (ebaad1d): 9 of 10 caught, open_output_strap among them by the lvs of ``tia_core``, cut_cmim_spacing by drc (MIM.b) and halved_input_emitters by the extracted bandwidth row, and halved_feedback is a listed miss. Since 2026-12-22 (dd2a701) halved_feedback is caught by transimpedance and halved_input_emitters by the centroid row (DR2). ``test_fault_patch_applies_exactly`` fails a patch that no longer applies without fuzz, as dropped_netlist_device did in the CI run of de775af, and ``test_fault_copy_builds`` fails a patched copy that does not build, as removed_end_dummy did when a tap of the block's floorplan sat where the shrunk array moved it
   * - DR11
     - signoff refuses a bench that holds none of the configured cells, so the photodiode bench could not run.
     - serious
     - The photodiode is a cell with no layout and its SPICE as schematic.
     - ``test_bandwidth_against_hand``, which runs the photodiode bench
     - changed with the layout. A bench that holds a cell with no layout has every row judged on the schematic, so the photodiode is a model file under ``[spice] include`` and the TIA's benches hold only ``tia``. signoff then runs no bench of the model alone, and the photodiode_bandwidth stretch row is not measured by it. ``pytest tests/test_photodiode.py``, 2026-12-21: 5.707 GHz against 5.77 GHz by hand
   * - SR1
     - Only INP receives photocurrent, so its 67 uA mean moves the differential output by about 68 mV at 1.02 kohm in one sign. The inner eye still passes, while a slicer at zero sees every zero at its threshold.
     - serious
     - The TIA removes the mean photocurrent with a slow offset loop, and ``eye_mv`` is judged about a threshold at zero, so 40 mV needs 20 mV on each side.
     - eye bench at nine corners on the schematic and after extraction, the eye script's tests, and ``test_one_sided_output_fails_about_zero``
     - met on the schematic. CI signoff, 2026-12-20: eye_opening/schematic 115.5 mV or more about zero at nine corners in three runs (the spread of trnoise is 5.2 mV at that corner, TIA, Run-to-run spread of the eye), and removed_correction, which deletes the correction pair, caught by the same row (-81.4 mV to -50.2 mV). Since 2026-12-21 the fault is caught by ``test_eye_sign_against_outp_polarity`` at tt (-37.7 mV on the patched copy), because the row's nine corners made the two-core CI run too long. After extraction, CI signoff, 2026-12-21 (ebaad1d): eye_opening 75.8 mV or more at nine corners, the least at ss_rwcs_hwcs, where five runs read 66.6 mV to 83.4 mV (sigma 6.4 mV, TIA, Results after extraction)
   * - SR2
     - The two feedback strings are matched halves but were planned as separate arrays beside their input devices, so the centroid row would fail after layout, or read zero if it saw only HBT pairs.
     - serious
     - Every matched pair is one ``rppd_pair`` array with both sides interleaved, and the centroid check finds a resistor side by its series path.
     - the centroid row over the rppd pair, with a broken order that must fail
     - met. CI signoff, 2026-12-21: eight rppd pairs, among them ``tia_feedback`` with sides INP,OUTP and INN,OUTN of four segments each, read 0 nm. ``pytest tests/test_invariants.py``, 2026-12-21: the pair drawn as ``DAABBD`` reads 4800 nm, two column pitches of 2.4 um
   * - SR3
     - The invariants bench read one cell, so a broken two-row pair outside that cell would ship with its DRC and LVS clean.
     - serious
     - The invariants command inspects every cell that ``make layout`` lists in ``build/cells.txt`` and fails on a missing one.
     - broken_centroid fault, planted in hbt_pair_4 while the bench holds hbt_pair_2
     - met. CI signoff, 2026-12-20: broken_centroid caught by the centroid row (3350 nm)
   * - OL1
     - With the loop's DC gain T0 at 1 the leftover offset is 33.5 mV and the eye about zero 37.1 mV, although the inner eye is 104 mV.
     - serious
     - The leftover offset at 67 uA is at most 5 mV at every corner (T0 of about 12 or more), and the closed-loop high-pass corner is at most 1 MHz.
     - op bench (``loop_offset_mv``) at nine corners, the ac bench's ``highpass_mhz``, the eye bench, and ``test_leftover_offset_against_loop_gain`` and ``test_highpass_corner_against_loop_gain``
     - met after extraction. CI signoff, 2026-12-21 (ebaad1d): leftover offset 0.38 mV to 2.18 mV, high-pass corner 0.20 MHz to 0.70 MHz. ``signoff sim``, 2026-12-20: T0 17.0 to 44.1 by hand at three corners (TIA, Offset loop)
   * - OL2
     - With the filter ahead of the gain, a 2.5 nV/rtHz loop amplifier at T0 of 12 adds 1.12 uA rms of input noise and carries supply ripple.
     - serious
     - The loop's dominant pole is the last element before the correction device, and its share of the input noise is at most 0.3 uA rms.
     - noise bench with the loop in and out, at every corner
     - open after extraction. ``signoff sim``, 2026-12-20: on the schematic the loop's dominant pole is the RC at the correction gates, and its share is 0.222 uA to 0.260 uA rms. CI signoff, 2026-12-21 (ebaad1d): the share reads 0.34 uA to 0.40 uA rms on the extracted block, the most at ff_rwcs_hbcs, although the input noise row is met (1.10 uA at most). Moving the source degeneration under the core took the share at ff_rwcs_hbcs from 0.50 uA to 0.41 uA (TIA, Block layout), and the correction pair's own source straps still bypass its degeneration above a few hundred MHz
   * - OL3
     - Without ``--no_simplify`` the kit's KLayout deck merges series rppd segments and parallel HBTs, so a resistor side has nothing to walk.
     - serious
     - The per-array LVS keeps ``--no_simplify``, and a unit case with merged devices must fail.
     - that unit case
     - met. ``pytest tests/test_invariants.py``, 2026-12-21: ``test_merged_series_segments_fail`` runs the deck on ``tia_feedback`` without ``--no_simplify``, which joins each side's four segments into one device, and the command fails with 4 devices recognised against 10 markers
   * - OL4
     - ``offset_mv`` had moved to 67 uA, where a sink on one input corrects one sign only.
     - minor
     - ``offset_mv`` stays at no photocurrent, the correction works in both directions, and the leftover offset at 67 uA is its own figure.
     - the Monte Carlo op bench, and ``test_offset_of_each_sign_is_corrected``
     - met. The op bench prints ``offset_mv`` with no photocurrent and ``loop_offset_mv`` at 67 uA. ``pytest tests/test_tia.py``, 2026-12-20: offsets of +16.7 mV and -16.7 mV with the loop open are brought back by 15 and by 6. The output_offset stretch row reads -8.28 mV (3 sigma of 40 samples) in ``signoff sim``, 2026-12-20, and -9.16 mV to +2.97 mV after extraction, CI signoff, 2026-12-21 (ebaad1d)
   * - OL5
     - "The lowest one above zero" ignores a one at -5 mV, so ones at +45 mV and -5 mV with zeros at -45 mV read 90 mV, and the sense of a one was not fixed.
     - serious
     - ``eye_mv`` is 2 x min(lowest one, minus the highest zero) at the best phase, and OUTP rises with photocurrent.
     - the eye script's tests with one bit on the wrong side and with the outputs swapped, and ``test_eye_sign_against_outp_polarity`` on the TIA
     - met. ``pytest tests/test_eye.py``, 2026-12-20: both cases negative. ``pytest tests/test_tia.py``, 2026-12-20: the TIA's eye at tt is +180.7 mV with OUTP rising and -217.6 mV with the outputs swapped
   * - LY1
     - 1 fF across each feedback resistor takes the slowest corner from 9.10 GHz to 8.29 GHz and ff_rbcs_hbcs from 13.69 GHz to 9.13 GHz. A layout with 5 fF on each input, 3.1 fF of it to ground and 1.9 fF to OUTP, read 7.65 GHz at ss_rwcs_hwcs while every net met its own budget.
     - serious
     - A budget per pair of nets as well, 0.3 fF from INP and from INN to OUTP, OUTN, c1a and c1b, read from the extracted core. Input and output routes apart, and the loss estimated from per-pair sensitivities at the slowest and the fastest corner.
     - the fast-net table of ``tia_core`` from ``signoff extract`` read by ``python3 -m thali.parasitics`` (its reader in ``tests/test_parasitics.py``), and the ac bench on the core's extraction at nine corners by ``python3 -m thali.predict`` (TIA, Core layout)
     - met for the coupling: ``signoff extract``, 2026-12-21, at most 0.04 fF on each of the eight pairs. INP and INN hold 7.87 fF and 7.79 fF against 5 fF, over by the arrays' own straps (6.54 fF on INP before any wire), and c1a 10.04 fF against 10 fF since its stubs land with two cuts a via. ``signoff sim``, 2026-12-21: 9.11 GHz at ss_rwcs_hwcs on the own extraction, and the six binding rows met at nine corners
   * - LY2
     - The input pair's base net alone holds 3.1 fF in ``hbt_pair_2``, which leaves 1.9 fF for the port, the feedback's end and the correction drain. With the correction pair and the sense resistors behind the core, INP held 6 fF to 7 fF, and a run with that loading read 8.77 GHz at ss_rwcs_hwcs.
     - serious
     - The correction pair sits at the input pair and the sense resistors with the second pair's outputs, inside the core. Only the loop's slow nets leave the core, and the budget counts the whole extracted net.
     - the same table
     - open for INP and INN. The correction pair and the sense resistors are in ``tia_core``, the correction pair 6.4 um under the input pair's ring, across the input tracks. ``signoff extract``, 2026-12-21: the correction pair's own drain strap holds 2.87 fF, so INP stays over 5 fF until that array is made smaller (TIA, Core layout)
   * - LY3
     - The 50 fF load is inside the loop. With 25 fF a side the schematic reads 8.92 GHz at tt (11.41 GHz at 50 fF) and 7.66 GHz at ff_rbcs_hbcs, so a model fitted at one load misleads.
     - serious
     - The next stage presents 50 fF a side with its wiring, the datasheet gives bandwidth and peaking at 25 fF, 50 fF and 100 fF at three corners, and the behavioural model is compared with the extracted netlist at those loads.
     - the model's comparison test and the datasheet's load table, and the load table of the design notes
     - open for the model and the datasheet, which come with the hand-over views (unbuilt:view rows). The ac decks of ``signoff sim`` on the own extraction with other loads, 2026-12-21: at 25 fF, 50 fF and 100 fF a side the slowest corner reads 9.31 GHz, 9.11 GHz and 8.29 GHz (TIA, Output load)
   * - EX1
     - Magic gives the wires of nets that touch an npn13G2 no resistance. With the emitter wiring extracted by ``klayout.pex`` and added, the block that CI signed off read 7.26 GHz at ss_rwcs_hwcs against 8.13 GHz, and the single Via1 cut at each head of the degeneration cost about 0.5 GHz.
     - serious
     - Every block is judged on the own extraction, Magic's netlist with a ``klayout.pex`` network on each net that touches an npn13G2, named by the cells' ``extracted`` keys, with a 'tool:' row in the pending list. The degeneration's heads land on rows of cuts, the supplies enter under the core, the fast nets' stubs land with two cuts a via, and the feedback and degeneration are re-sized on the own extraction to keep 10 % over the bandwidth row.
     - the bandwidth row in CI signoff on the own extraction, ``test_own_extraction_against_hand`` (emitters to the degeneration's head within 25 % of the hand sums), ``tests/test_extraction.py`` (n cuts read 9/n ohm, failing inputs, a narrowed wire in a copy changes the judged netlist)
     - met. The first layout's own extraction read 6.87 GHz at ss_rwcs_hwcs. ``signoff sim``, 2026-12-21: 9.11 GHz there, 14 % over the row; CI signoff, 2026-12-22 (6cea364), after the re-layout for current density: 9.00 GHz, 12.5 % over, with the other binding rows met at nine corners; the emitter paths read 4.6 ohm and 7.1 ohm against 4.0 ohm and 6.8 ohm by hand (TIA, Own extraction, Sizing on the own extraction). The resistance stays the project's, under ``own:pex:npn13g2_wiring``
   * - RX1
     - Weighted by a CTLE's response, the extracted TIA's noise spectra give 1.40 uA to 1.44 uA at ff_rbcs_hwcs for a 3.4 dB boost and 1.87 uA for 6.2 dB, against 1.5 uA.
     - serious
     - A mild CTLE of about 2 dB to 4 dB, bounded by the noise row that keeps 1.5 uA for the whole chain, and a stretch window of 2 dB to 5 dB.
     - rx_input_noise at nine corners and ctle_boost
     - open: the CTLE is not built (unbuilt:cell:ctle). The TIA's own noise is now 1.401 uA at ff_rbcs_hwcs on its own extraction, so the margin for the chain is smaller than the review's spectra gave
   * - RX2
     - The TIA alone spreads its zero crossings by 19.4 ps at ss_rwcs_hwcs, so an eye width row of 0.6 UI left nothing for the limiting amplifier, and boosts of 6.3 dB or more spread them by 35 ps to 47 ps at ff_rbcs_hbcs.
     - serious
     - rx_eye_width at least 0.5 UI, and the boost kept under 5 dB.
     - rx_eye_width at its three corners
     - open: the receiver is not built (unbuilt:cell:receiver)
   * - RX3
     - With a quarter of the stimulus the eye at the TIA's output closes in about half of the runs at ss_rwcs_hwcs, at any boost, because of the photodiode's noise.
     - serious
     - The low-light row runs with the photodiode's noise off.
     - rx_low_light_eye at ss_rwcs_hwcs and ss_rbcs_hwcs
     - open: the receiver is not built (unbuilt:cell:receiver)
   * - RX4
     - Seven receiver transients of 160 s to 240 s each would take the two-core CI run to 46 to 53 minutes.
     - serious
     - The transient rows run at the corners that bound them, the two-core budget is 60 minutes, and one extracted receiver eye run is timed before any corner is cut.
     - the two-core CI time in each closing note
     - open: the receiver is not built. The TIA's eye run on its own extraction takes 274 s to 303 s at ss_rwcs_hwcs (TIA, Run-to-run spread of the eye)
   * - RX5
     - The current density check solved only nets that touch an npn13G2, so VCC, which carries about 5.9 mA, was never seen.
     - serious
     - The own extraction gives VCC, VSS and every net with more than 50 uA of DC a network for the check, and a test narrows a VCC strap past its limit.
     - the current_density row at nine corners, ``test_narrowed_vcc_strap_fails`` and ``test_port_strap_against_hand``
     - met. The own extraction gives a network to VCC, VSS and every net that can carry DC (68 nets of ``tia``), and the ``current_density`` bench reads each resistor's current against the Process Specification's section 2.15. ``signoff sim signoff/tia.toml current_density``, 2026-12-22: worst ratio 3.40 to 4.33 over nine corners on dd2a701, set by the arrays' own wiring (load heads, HBT collector stubs, the mirror's ring and drain tracks), and 0.62 to 0.79 on 6cea364 after the re-layout, with the bandwidth at least 9.00 GHz (TIA, Current density)
   * - RX6
     - The TIA alone spreads its zero crossings by 0.388 UI mean at ss_rwcs_hwcs (sigma 0.024 UI), and trnoise does not repeat between runs, so a met eye width row would fail CI at random.
     - serious
     - Every transient with the photodiode's noise draws it from a fixed-seed trrandom source. The width's spread over twenty seeds at ss_rwcs_hwcs and ss_rbcs_hwcs is a study, and the limiting amplifier's added spread is budgeted at about 0.03 UI.
     - rx_eye_width at nine corners on a fixed seed, and the seed study in the receiver's design notes
     - open: the receiver is not built (unbuilt:cell:receiver)
   * - RX7
     - Near 5.5 GHz the chain's gain is about 150 kohm with about 90 degrees of lag, so 0.3 fF from RXP to INN (or RXN to INP) gives a loop gain of 1.6, and no op bench sees the oscillation.
     - serious
     - A coupling budget of 0.02 fF a side from RXP, RXN and the later stages' outputs to INP and INN, and 0.1 fF to the limiting amplifier's inputs, the receiver laid out in a line with VSS shields, and the rx_ringing row.
     - rx_ringing at nine corners, and the coupling table against its budget
     - open: the receiver is not built (unbuilt:cell:receiver)

The broken_centroid figure agrees with the hand value. The patch turns the first row ``DABBAD`` into ``DBABAD``, so side A sits at columns 2, 4, 2 and 3 and side B at columns 1, 3, 1 and 4. The centroids lie half a column apart, and the column pitch is the npn13G2 PCell's width of 6.7 um, which gives 3350 nm.
