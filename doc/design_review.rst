Design review
=============

The first review took place before design work started. Its reviewers read the requirements, the plan, the locked table and the pending list, and several ran small ngspice sweeps and one KLayout LVS run. Each finding below gave a failing case, and the plan was changed to meet it. The second review read the plan and the specification without simulating. Of its cases, SR1 was worked through by arithmetic only, SR2 was read against the plan and not run, because the rppd array does not exist yet, and SR3 is shown by the broken_centroid fault run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One tailed pair with the photodiode and 50 fF reached 6.8 GHz at tt and grounded emitters 7.6 GHz at hbt wcs, 85 C. The loop gain of one stage is only 2 to 4 at 1.5 V.
     - serious
     - Forward amplifier with a loop gain of about 8 at the worst corner (two cascaded tailed pairs with crosswise Rf). The schematic must meet every binding row at nine corners before layout.
     - ac bench on the TIA schematic at nine corners
   * - DR2
     - Halving the input pair's emitters moved bandwidth by under 2 %, because input capacitance falls with them.
     - serious
     - The fault is tried on a patched schematic at nine corners. If it is not caught it stays a listed miss, and the sizing is not moved.
     - signoff sim of the ac bench on the patched schematic
   * - DR3
     - A 56 dBohm to 60 dBohm window forced Rf down and cost bandwidth, eye and noise margin.
     - serious
     - No window. Rf is sized for the rows, and halved_feedback is a listed miss if the lowest corner stays above 61 dBohm.
     - halved_feedback fault run
   * - DR4
     - A wildcard pending row hid a schematic regression, and invariant rows tied to the TIA could not gate before it existed.
     - serious
     - Separate ROW and ROW/schematic rows. Invariant rows name no cell, and the invariants bench holds an array.
     - every signoff run, with the pending list narrowed in the change that meets a row
   * - DR5
     - With the NBL ring deleted, the pair still lies inside the substrate ring, so an "any ring" rule reads 0.
     - serious
     - Every npn13G2 must lie inside a closed nBuLay band on VCC, inside a closed p+ band on VSS.
     - deleted_nbl_ring fault, and a unit case with only the substrate rings left
   * - DR6
     - Flattened or renamed arrays, a wrong class name or a wrong layer number made the invariant figures read 0.
     - serious
     - The command prints what it inspected and fails when it recognises fewer arrays than were built or than the hierarchy holds.
     - removed_end_dummy, dropped_netlist_device and planted_inductor faults, unit cases with a flattened and a renamed array
   * - DR7
     - An ntap1 PCell extracts in the kit's KLayout LVS as a device with a well net of its own.
     - serious
     - Ring contacts are drawn from plain Activ, pSD, Cont and Metal1 shapes.
     - KLayout LVS of every array (array_lvs row)
   * - DR8
     - 28 minutes on 8 cores became about 78 minutes on 2.
     - serious
     - ``.ci/run`` is timed under ``taskset -c 0,1`` and must end within 45 minutes there.
     - the timing in each closing note
   * - DR9
     - A delivering source has a negative current in ngspice, so the power figure came out negative.
     - serious
     - ``power_mw`` is -i(VCC) times vdd.
     - op bench on a resistor load against the hand value
   * - DR10
     - A patch to the sizing code left the unpatched GDS in the copy, so no fault was caught.
     - serious
     - ``make layout`` rewrites GDS and netlists, and every fault builds with it.
     - every fault in the CI signoff run
   * - DR11
     - signoff refuses a bench that holds none of the configured cells, so the photodiode bench could not run.
     - serious
     - The photodiode is a cell with no layout and its SPICE as schematic.
     - signoff sim of the photodiode bench beside a hand calculation

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Only INP receives photocurrent, so its 67 uA mean moves the differential output by about 67 uA times the transimpedance (68 mV at 1.02 kohm) in one sign. The eye's inner height still passes, while a limiting stage that slices at zero sees every zero at its threshold. Held by that arithmetic; no TIA exists yet to simulate.
     - serious for the next release
     - The TIA must remove the mean photocurrent with a slow loop whose cutoff lies well below the PRBS7 content, and the eye bench must find at least 20 mV of opening on each side of zero. Carried in the pending row of the TIA cell.
     - not built yet (TIA and eye bench)
   * - SR2
     - The two feedback strings are matched halves but were planned as separate arrays beside their input devices, so the centroid row would fail after layout, or read zero if it saw only HBT pairs.
     - serious
     - Both sides' feedback and load segments go in one common-centroid rppd array with end dummies. The centroid figure groups any array's devices by side, not only HBTs.
     - not built yet (rppd array); carried in its pending row
   * - SR3
     - The invariants bench read one cell, so a broken two-row pair outside that cell would ship with its DRC and LVS clean.
     - serious
     - The invariants command inspects every cell that ``make layout`` lists in ``build/cells.txt`` and fails on a missing one.
     - broken_centroid fault, planted in hbt_pair_4 while the bench holds hbt_pair_2
