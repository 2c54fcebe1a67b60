Design review findings
======================

The plan of the macro was reviewed before design work by reading and hand calculation. The table keeps each finding of that review, its fix and the test or run that covers it. A run named "to come" does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The booster fired while the selected row was still high, because FIRE followed a replica wordline lighter than a row. At 0.55 V the boost landed between -67 and +30 mV.
     - fatal
     - A dummy wordline with a full row's gate and wire load, driven like a row. FIRE follows its far end through a detector and a short delay.
     - boost bench, which prints the row's far-end voltage at FIRE (row_at_fire_mv) beside level_mv; rows boost_level and boost_hold (read bench to come)
   * - R2
     - At ff_hot and 0.75 V the unselected drivers and the clamp conducted at VGS = +128 mV and the boost drooped about 11 mV/ns.
     - serious
     - Predriver sources on VBOOST, the clamp gate on VBOOST when off, least-leakage length on VBOOST, every access ends on DONE.
     - boost bench (droop_mv); boost_hold on the read bench (to come)
   * - R3
     - A write ran for 90 ns on a floating high bitline at fs_hot, 0.55 V.
     - serious
     - Each write driver holds the high bitline at VDD with a PMOS, and the wordline is released on DONE.
     - cell_failures at fs_hot and sf_cold, pattern_corners (both to come)
   * - R4
     - The cell bench never half-selected a cell during a write, and had no real decoder or booster.
     - serious
     - cellfail drives one row through the real decoder and booster and writes one column at a time.
     - cell_failures (to come)
   * - R5
     - Level shifters sized at ss_cold never flip at sf, 0 C, VDD 0.55 V and VDDL 1.32 V.
     - serious
     - sf_cold runs at VDDL 1.32 V, fs_hot at 1.08 V, and the shifters get current-limited pull-ups.
     - pattern_corners and the read bench at sf_cold; read_access at both ends of VDDL (to come)
   * - R6
     - Fifteen flops on the logic rail took 2.1 to 2.4 uW at tt, 0.6 V, 5 MHz.
     - serious
     - Address, data and code pass through VDD latches open while CLK is low. The sequencer keeps three flops.
     - active_power on the workload bench (to come)
   * - R7
     - With VDD up and VDDL down, active-high controls selected row 0, boosted it and wrote column 0.
     - serious
     - Every VDD-side control is active low at its down inverter's output.
     - power-up bench in both rail orders (to come)
   * - R8
     - A longer access channel moves the model and the transistors together, so no check caught it.
     - serious
     - The planted fault wires BOOST[1] to one segment instead of two.
     - faults check through boost_level and boost_monotonic (to come)
   * - R9
     - Long channels on the boost path raise leakage about ten times at ff_hot in this kit.
     - serious
     - Devices on VBOOST and wide standby-off devices keep L = 0.13 um and take speed from width.
     - standby_leakage (to come), boost_hold (to come); the boost bench's droop_mv
   * - R10
     - 128 accesses of about 3,270 PSP devices cost 1 to 3 hours a run, past CI's time.
     - fatal
     - The typical corner sits at 0.55 V so pattern_typical shares the tt pattern run, power comes from a 16-access workload bench, the sequencer keeps three flops, and the pattern bench sets minutes = 60.
     - the CI time and each pattern run's time, in the README (to come)
   * - R11
     - The data-out leg of the access budget was 5 ns short at ss_cold.
     - serious
     - The address is decoded before the clock, and the budget gives output selection 3 ns and the DOUT shifter with its pin driver 9 ns, 50 ns in all.
     - read_access at ss_cold, both ends of VDDL (to come)
   * - R12
     - Code 11 passes -150 mV above 0.59 V and code 01 at 0.55 V with bcs MIM gives -43 mV.
     - minor
     - The datasheet gives the safe codes against VDD from the model. cellfail runs once outside CI at sf, 0.75 V with code 11 and at fs_hot with code 00.
     - the crossing record and the model's failure rates against code (to come)
