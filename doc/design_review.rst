Design review findings
======================

The plan of the macro was reviewed before design work by reading and hand calculation, and again after each change of the architecture. The table keeps each finding, its fix and the test or run that covers it as it stands now. A test named "to come" does not exist yet.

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
     - boost bench, which prints the row's far-end voltage at FIRE (row_at_fire_mv) beside level_mv; boost_level on the boost bench and boost_hold on the read bench
   * - R2
     - At ff_hot and 0.75 V the unselected drivers and the clamp conducted at VGS = +128 mV and the boost drooped about 11 mV/ns.
     - serious
     - Predriver sources on VBOOST, the clamp gate on VBOOST when off, least-leakage length on VBOOST, every access ends on DONE.
     - boost bench (droop_mv); boost_hold on the read bench
   * - R3
     - A write ran for 90 ns on a floating high bitline at fs_hot, 0.55 V.
     - serious
     - Each write driver holds the high bitline at VDD with a PMOS, and the wordline is released on DONE.
     - cell_failures at fs_hot and sf_cold; pattern_corners
   * - R4
     - The cell bench never half-selected a cell during a write, and had no real decoder or booster.
     - serious
     - cellfail drives one row through the real decoder and booster and writes one column at a time.
     - cell_failures
   * - R5
     - Level shifters sized at ss_cold never flip at sf, 0 C, VDD 0.55 V and VDDL 1.32 V.
     - serious
     - sf_cold runs at VDDL 1.32 V, fs_hot at 1.08 V, and the shifters get current-limited pull-ups.
     - pattern_corners and the read bench at sf_cold; read_access at both ends of VDDL
   * - R6
     - Fifteen flops on the logic rail took 2.1 to 2.4 uW at tt, 0.6 V, 5 MHz.
     - serious
     - Address, data and code pass through VDD latches open while CLK is low. The sequencer keeps three flops.
     - active_power on the workload bench
   * - R7
     - With VDD up and VDDL down, active-high controls selected row 0, boosted it and wrote column 0.
     - serious
     - Every VDD-side control is active low at its down inverter's output.
     - powerup_errors on the power-up bench, which raises VDD with the array preset and then VDDL under reset; the other rail order (to come)
   * - R8
     - A longer access channel moves the model and the transistors together, so no check caught it.
     - serious
     - The planted fault wires BOOST[1] to one segment instead of two.
     - the faults check through boost_level_typical and boost_monotonic_typical, copies of the boost rows at tt, and through model_boost_level_typical, the model's boosted level at tt
   * - R9
     - Long channels on the boost path raise leakage about ten times at ff_hot in this kit.
     - serious
     - Devices on VBOOST and wide standby-off devices keep L = 0.13 um and take speed from width.
     - standby_leakage, boost_hold; the boost bench's droop_mv
   * - R10
     - 128 accesses of about 3,270 PSP devices cost 1 to 3 hours a run, past CI's time.
     - fatal
     - The typical corner sits at 0.55 V so pattern_typical shares the tt pattern run, power comes from a 16-access workload bench, the sequencer keeps three flops, and the pattern bench sets minutes = 60.
     - the whole run's time and the CPU table in the README
   * - R11
     - The data-out leg of the access budget was 5 ns short at ss_cold.
     - serious
     - The address is decoded before the clock, and the budget gives output selection 3 ns and the DOUT shifter with its pin driver 9 ns, 50 ns in all.
     - read_access at ss_cold, both ends of VDDL
   * - R12
     - Code 11 passes -150 mV above 0.59 V and code 01 at 0.55 V with bcs MIM gives -43 mV.
     - minor
     - The datasheet gives the safe codes against VDD from the model. cellfail runs once outside CI at sf, 0.75 V with code 11 and at fs_hot with code 00.
     - the crossing record (Crossings, cases sf cold at the high supply with code 11 and fs hot with code 00) and the model's failure rates against code (make sweeps)
   * - R13
     - The cell bench set its own write pulse, so a cell that needs 25 ns to flip at fs_hot passed there and would be lost in the macro, whose DONE ends the write sooner.
     - serious
     - The cell-failure bench runs the real macro with one row of cells, so its wordline is released by DONE from the real replica column, detector, level shifter and sequencer, all with mismatch. Each sample prints the written cell's flip time and the DONE pulse of the same run.
     - cell_failures at sf_cold and fs_hot, and write_pulse_margin, a row of our own
   * - R14
     - The input latches could reopen while SAE was still on, so a column address moved during CLK high could reach another sense amplifier and change DOUT.
     - serious
     - The input latches open only while CLK is low and after precharge has restarted, which the sequencer raises only once SAE, WE, WLE and FIRE are released. The output latch is set or reset by whichever sense amplifier fires and holds while none does.
     - the pattern and read benches move every input right after the rising edge and check DOUT just before the next one
   * - R15
     - A user launching the address from flops on the same CLK changes it a few tenths of a ns after the edge, before the latches close.
     - serious
     - The pin data passes two delay stages ahead of each input latch, so a change 0.3 ns after the edge reaches the latch after it has closed. The latch closes its loop on an unloaded node and buffers its outputs, so it takes an address set up 20 ns ahead at ss_cold. Setup and hold are stated with the pins.
     - the pattern and read benches drive every input from 20 ns before the edge to 0.3 ns after it, with the opposite values outside
   * - R16
     - No run checked the array layout or put its extraction into the rows.
     - serious
     - signoff/array.toml of kind analog holds the drawn core to DRC, LVS and extraction, with the missing bitline via planted for LVS. The core has its layout key in signoff/sonboost.toml, so every macro bench simulates its extracted netlist and a missing layout fails the run. Only the cell-failure bench keeps one real row and a stand-in for the rest, with the extracted wire loads, since it runs 460 samples.
     - drc, lvs, pex and array_leakage in signoff/array.toml; pattern, read, standby, workload and powerup on the extracted core in signoff/sonboost.toml
   * - R17, R22, R23
     - Code 10 sat 4 mV inside -50 mV at ff_hot and 0.55 V, and leakage into VBOOST, the selected predrivers' included, drooped the boost.
     - serious
     - The row drivers' and the clamp's leak paths are cut within the ss_cold wordline time, and an 82 fF cap_cmim holds VBOOST. Code 10 gave -86.1 mV at tt and 0.55 V, and kept 18.5 mV from -50 mV at ff_hot, 0.55 V and 27.3 mV from -150 mV at ss_cold, 0.75 V on the boost bench, 40 ns after FIRE. With the wordline wiring of the cell's longer pull-up, 18.6 fF in place of 10.9 fF, the margin at ff_hot and 0.55 V fell to 11.6 mV (-61.6 mV, `signoff sim` of the boost bench), under the 15 mV we keep, and stays open until the booster's segments grow.
     - boost_level at every corner and supply, with its margins and droop rate printed; boost_hold on the read bench
   * - R18
     - Code 00 releases the clamp, so the selected row floats above ground.
     - serious
     - The clamp's gate is a NAND of FIRE and either code bit, so code 00 keeps the clamp on.
     - boost_code_00, a row of our own holding code 00 within 10 mV of ground
   * - R19
     - The dummy-row detector trips at 0.31 V, not near ground.
     - minor
     - The detector is now a 1/0.3 um NMOS against a 0.6 um PMOS, which trips at 0.28 to 0.46 VDD. A weaker PMOS that tripped lower cost 3 ns at tt, so its comment says so and FIRE's margin comes from the gates behind it.
     - boost_row_at_fire, a row of our own holding the row under 30 mV at FIRE
   * - R20
     - The bitcell's longer pull-up was not weaker at ss, against its comment.
     - serious
     - The pull-up is 0.15/2 um. At W = 0.15 um an lv PMOS drives more at L = 0.2 to 0.5 um than at 0.13 um at ss, so only a length of about 1 um or more weakens it at every corner: 140 nA at fs_hot and 77 nA at ss_cold against the access device's 2256 and 688 nA with its gate at -60 mV. The 0.15/0.5 um pull-up had lost 4 of 200 fs_hot writes in the whole run on 0f3eb03. The longer device widens the cell from 3.83 to 6.83 um and loads each wordline with 18.6 fF of wiring in place of 10.9 fF.
     - cell_failures and write_pulse_margin at fs_hot; the crossing run at fs cold was made before the longer pull-up, and its rerun is to come
   * - R21
     - Decks named the kit's install path and the tt models.
     - minor
     - No deck carries model or kit lines; hand runs go through signoff sim.
     - reading the decks
   * - R24
     - Drawn bitlines heavier than estimated would lose the replica's tracking.
     - serious
     - The drawn core holds the dummy row and the replica column beside the array, in one cell, with one replica cell on DWL as in the macro's schematic. The boost bench's wordline loads are the extracted ones.
     - bitline_differential and sense_after_replica on the extracted core, boost_row_at_fire on the boost bench with the extracted loads
   * - R25
     - The cell bench's cost was set before its circuit grew.
     - serious
     - Each sample writes one column and reads the row once. One sample took 29 to 108 s of CPU in the whole run on 0f3eb03.
     - the run times in the README
   * - R26
     - The write-pulse budget compared figures from runs that never meet.
     - serious
     - Each cell-failure sample prints the flip time and the DONE pulse of the same run.
     - write_pulse_margin at sf_cold and fs_hot, and write_pulse_margin_fast and cell_failures_fast, 30-sample rows of our own at ff_hot
   * - R27
     - The first bitcell all but flipped on a read at sf_cold with the boosted wordline.
     - fatal
     - The cell was resized from its read at sf_cold with the wordline at -124 mV, the deep end of the window: access 0.15/0.13 um, pull-down 0.5/0.15 um, with a smallest margin of 98 mV to the trip point in 30 samples. The pull-up later grew to 0.15/2 um for the write (R20), which lowered the trip point at sf_cold with the wordline at -124 mV from 290 to 278 mV while the read-disturb peak of ten sf_cold samples, which had ranged from 27.8 to 44.3 mV, fell to between 25.8 and 38.9 mV (hand runs). The cell-failure bench prints the read-disturb peak as its analog margin.
     - cell_failures at sf_cold and fs_hot, disturb_peak_mv
   * - R28
     - No pattern run reached its end on the extracted core. Each stopped with "timestep too small" once a Newton iterate overflowed inside the kit's OSDI models, at 0.331 us at tt, 6.33 us at fs_hot, 9.71 us at sf_cold and 11.16 us at ss_cold, so the first row of the specification had no figure.
     - fatal
     - The pattern runs in four parts, each a run of its own with a reset cycle and 32 accesses, so a stop costs one part. Every deck carries cshunt=2e-16, 0.2 fF from each node to ground, and the sequencer's nets carry the wire capacitance of its routed layout. Both stand for wiring that the periphery's schematic nets lack, and together they ended every stopped part that we reran (Design failures, section Shunt against the overflow). A part that still stops is a run that ngspice cannot finish, and it stays open with its stop time. The cell-failure deck takes a 1 ns step limit, since at 2 ns one step took the whole flip of the write hold's DONE shifter and 12 samples stopped there (Design failures, section Whole run within its time).
     - pattern_typical and pattern_corners with a figure in every part at every corner; the whole run's logs show each run at its stop time
   * - R29
     - With every transient complete, a whole run would need about 830 CPU minutes, 104 minutes on 8 cores before builds and faults, against CI's 120.
     - serious
     - The pattern in parts removes the 80-minute runs that set the wall time, and the cell-failure bench runs a lean deck. No corner, sample or access is cut, and every deck keeps reltol 5e-4. When the read path and standby changes took the whole run past CI's 120 minutes, the pattern deck took ten times ngspice's default charge tolerance. Every part at tt still ends, and more parts stop at the other corners (Design failures, section Whole run within its time). The whole run on c94d740 took 81 minutes.
     - the README's CPU table and whole-run time
   * - R30
     - The read at ss_cold took 73.9 ns against 60 ns, 56 ns of it before DONE_V, with the wordline falling in 16 ns and the sense amplifier's input pair loading each selected bitline with 6.1 fF.
     - serious
     - The row driver's pull-down and predriver are sized for the fall, three drivers carry WLE, the sense amplifier's input pair is 2/0.5 um and the replica detector's input is narrower (Design failures, section Read access). The read bench prints each step of the budget beside access_ns.
     - read_access at both ends of VDDL, with bitline_differential and sense_after_replica at every corner; the budget's steps on the read bench
   * - R31
     - The macro idled at 3.39 nA a bit at ff_hot against 3 nA, with the periphery taking about 1.8 nA a bit against its 0.5.
     - serious
     - A split of VDD and VDDL by block, then a footer on the write drivers and on the write hold's shifter, the row predriver's pull-up at L = 0.2 um, narrower latch buffers and minimum-length NMOS in the VDDL-driven down drivers (Design failures, section Standby leakage).
     - standby_leakage; the split tables in the failure notes
   * - R32
     - Code 10 gave -60.8 mV at ff_hot and 0.55 V, under the 15 mV margin we keep, and the shortfall stood in no list.
     - serious
     - A row of our own, boost_margin, holds code 10 between -135 and -65 mV at every corner and supply, and boost_margin_at_sense does the same at SAE on the read bench. The segments grew from 4.3 to 4.59 um square, sized again after the row driver's last change (Design failures, section Boost centred).
     - boost_margin and boost_margin_at_sense
   * - R33
     - The review table called runs that existed "to come".
     - minor
     - Each finding names its test as it stands, and only tests not yet built say "to come".
     - reading this table
   * - R34
     - The pattern's 32 addresses all lay on one colour of the checkerboard, so DOUT had to change at only 2 of the 64 reads.
     - serious
     - The addresses are (r, 3r mod 16) and (r, 3r + 1 mod 16), which lie on opposite colours. Each part writes and reads a row's two addresses one after the other and runs the inverse backwards, so every one of its 16 reads asks DOUT to change and every sense group moves DOUT across the parts. The generator refuses a part with fewer than 16 checks.
     - pattern_typical and pattern_corners; unit tests of the generator that count each part's checks and the alternation of their expected data
   * - R35
     - The plan's budget of 90 minutes was already over on its own figures, and booked the faults, which run one after another, as parallel work.
     - serious
     - A budget of 100 minutes with builds and faults as wall time of their own, each fault aimed at a row copied at tt alone (sense_after_replica_typical, boost_level_typical, boost_monotonic_typical), and the cell-failure line from a timed lean run.
     - the README's CPU table and whole-run time
   * - R36
     - A lean cell-failure deck that dropped the idle row drivers, a segment or the clamp would make the boost deeper and drop its droop, and a short check would not see it.
     - serious
     - The lean deck keeps the whole decoder and booster, VBOOST's capacitor and wiring, the replica path to the row's release and every bitline load. It was checked against the full deck at sf_cold, fs_hot and ff_hot (Design failures, section Lean cell-failure deck).
     - that comparison; cell_failures and write_pulse_margin
   * - R37
     - DONE comes from one replica cell, so the bitline differential at SAE carries a whole cell's mismatch, and no bench printed it under mismatch.
     - serious
     - cellfail prints the differential at SAE of its read (read_split_mv), held at 100 mV or more over 30 samples at ss_cold by a row of our own. The row driver's boost cost was measured with each size, and the segments are centred on the final driver.
     - read_split_under_mismatch, boost_margin, boost_margin_at_sense and boost_hold
   * - R38
     - A header on the output latch or the DOUT level shifter would let DOUT forget between reads, and no bench checked DOUT then.
     - serious
     - No header on the output path. The standby bench checks DOUT after each idle cycle and at its end, and takes the leakage only where its last two windows agree within 1 %. The workload bench checks DOUT after each write that follows a read.
     - standby_leakage and the workload bench's checks
   * - R39
     - powerup_errors summed the code 00 reads with the rest, so its listed miss at ss_cold would hide a regression at any corner.
     - serious
     - The code 00 reads move to a figure and a row of their own.
     - powerup_errors and powerup_code_00
   * - R40
     - The model bench ran its transistor read beside its cell decks, two ngspice in one worker.
     - minor
     - The model bench runs its decks one after the other.
     - the whole run's time
   * - Read under mismatch
     - At ss_cold one replica cell left RBL near its floor when the minimum-size comparator tripped, so mismatch moved the read from 53.9 to 80.1 ns.
     - serious
     - Four replica cells on DWL and a comparator eight times wider.
     - read_access_under_mismatch
   * - Standby under mismatch
     - At ff_hot the kit's mismatch raised standby to 3.06 nA a bit, and the sense amplifiers' long tails alone took 61 nA.
     - serious
     - One shared sense footer under the eight tails, driven on VDDL from FIRE.
     - standby_under_mismatch, standby_clock_high, standby_pins_high
   * - Whole run time
     - A whole run took 119 minutes before the SAE fault's two reads, which run after every other row, and CI stopped it at 120.
     - serious
     - The cell-failure deck integrates trapezoidally and writes at 50 ns, the read decks drop their reset cycle, and the SAE fault is judged on the cell-failure bench's read.
     - the README's whole-run time
   * - Split under mismatch
     - At ss_cold the four replica cells left 17 mV of split for the read cell's mismatch, and one sample gave 95.7 mV.
     - minor
     - A read's DONE waits a delay on VDD before its level shifter.
     - macro_split_under_mismatch
