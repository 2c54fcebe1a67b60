Design failures
===============

Each note gives what failed, its cause and its fix.

Boost level short of its target
-------------------------------

The first booster, with 2.8 x 2.8 um cap_cmim segments, gave -69 mV at code 10 on the boost bench at tt and 0.55 V, against an aim of -0.17 VDD (-94 mV). The load on VBOOST was about 150 fF, above the 80 to 130 fF of the plan, because the 15 unselected drivers and the dummy row add their junctions. We enlarged each segment to 3.4 x 3.4 um (about 17 fF), which gave -92.8 mV at tt and 0.55 V.

Boost close to its limit at ff_hot and 0.55 V
---------------------------------------------

The boost bench gave -54.3 mV at ff_hot with VDD at 0.55 V, 4 mV inside the -50 mV limit, and -43.6 mV once the bitcell had shrunk. The 15 unselected drivers, the selected row's own predriver and the clamp's gate driver all leak into the floating VBOOST. Cutting those paths within the ss_cold wordline time only took the leak from about 88 to 63 nA (estimated from the droop rate). An 82 fF cap_cmim from VBOOST to ground, with the segments enlarged from 2.9 to 4.3 um square, brought the droop to 0.18 mV/ns and code 10 to -68.5 mV there, 18.5 mV from the limit.

The bitcell's 0.15/2 um pull-up widened the cell, and each wordline now carries 18.6 fF of extracted wiring in place of 10.9 fF. The boost bench with those loads gave -61.6 mV at ff_hot and 0.55 V (`signoff sim`), 11.6 mV from the limit and under the 15 mV we keep. The limit itself holds. Larger segments would win the margin back, and stay to be sized.

Stacked driver slowed the wordline
----------------------------------

The first leak fix put two 2 um NMOS in series on the driver's gate and narrowed the predriver's pull-up. The gate then charged 4 um of gate through a narrow device, and FIRE moved from 43.6 to 59.4 ns at ss_cold and 0.55 V. The upper device now has a gate of its own, TOP, on VDD at L = 0.3 um, which brought FIRE back to 44.3 ns.

Released row dipped below the boost
-----------------------------------

With TOP driven by a plain inverter, TOP fell before the restore PMOS turned on, and the floating row was pulled about 90 mV below VBOOST, to -170 mV on the read bench at tt. A pull-down of TOP gated by the wordline makes TOP wait until the row has risen, and the dip is now 0 to 18 mV.

First bitcell flipped on a read at sf_cold
------------------------------------------

The first cell (access PMOS 0.3 um, pull-down 0.4 um) lifted its node holding 0 to about two thirds of VDD on a read at sf, 0 C, with the wordline boosted. One transient a sizing, with bitlines of 20 fF left floating, showed that the pull-down sets the disturb and the write at fs_hot sets its limit. A 0.6 um pull-down peaked at 249 mV with the wordline at -100 mV, 0.8 um at 148 mV and 1.0 um at 94 mV, while the write at fs_hot with the wordline at -50 mV failed from 0.9 um up. We took a 0.15 um access device and a 0.8 um pull-down, which writes in about 3 ns at -66 mV. The smaller access device lightened the wordlines, so the booster's segments went from 3.4 to 2.9 um square to keep code 10 near -0.15 VDD (-84.5 mV at tt and 0.55 V).

Replica detector as a skewed inverter
-------------------------------------

A skewed inverter on the replica bitline tripped at 0.33 to 0.36 V even with a stack of three narrow NMOS under a 4 um PMOS, just above the 0.31 to 0.35 V floor that a bitline read through a PMOS access device reaches at ss_cold. Its gate load also slowed the replica bitline below a real one, so DONE came 30 to 50 ns late at tt and never at ss_cold. The detector became an NMOS pair that compares the replica bitline with its idle twin, powered only while the dummy wordline is low, with a latch cleared by precharge that holds DONE.

Replica detector drew current in standby
----------------------------------------

The first standby run gave 3.6 nA a bit at tt, where the cells alone leak 0.05 nA. Splitting VDD by block put 900 nA in the replica column. With the comparator's tail off, its reset device held the output low, and the input pair, whose gates sit at the precharged bitlines, carried current from the diode-connected mirror through the output into the reset device. A PMOS header now cuts the mirror from VDD while the comparator is off, and the macro idles at 0.047 nA a bit at tt.

Sense amplifier and common gates slow at ss_cold
------------------------------------------------

At ss, 0 C and 0.55 V the StrongARM decided 11 to 12 ns after SAE with 100 mV at its input, against about 6 ns in the budget, because the minimum-length PMOS barely conducts there and the latch regenerates weakly. Narrower cross-coupled NMOS gained little. The common NOR gate took 3.5 ns to drive SAE, so SAE got its own gate with wide series PMOS, and the output latch gathers the eight results in one stage. The decision time at ss_cold is still over its budget and is a corner item.

Output stacks against the leakage rule
--------------------------------------

The NMOS that pulls a sense result low is off in standby, so the leakage rule held it at L = 0.13 um, which was slow at ss_cold. A foot device gated by SAE under both output stacks puts two off devices in series in standby, so the stack devices could take L = 0.3 um.

Strobe flops glitched the controls
----------------------------------

With rising-edge flops holding RD and WR, the term that gates the access with CLK still saw the last cycle's access while CLK rose, which would pulse FIRE and WLE at the start of an idle cycle after an access. The strobes are now held by latches that are open while CLK is low, so they are settled before CLK gates them. This was found by analysis, and the flop version was not simulated.

Synthesis folded the release order away
---------------------------------------

Yosys folded PRE into the inverse of the access term and OPEN into the inverse of CLK, which loses the order in which precharge and the input latches follow the released controls. The release gate sits in its own module, mapped alone and flattened after mapping. Yosys's read_slang also folded the strobe latch's reset into its enable, so the RTL is read with read_verilog -sv. Yosys's write_spice first wrote zero-volt sources on aliased port nets, which a flatten and opt_clean -purge removed.

Input latch loop closed on its loaded output
--------------------------------------------

At ss_cold the read bench read column 15 and then missed the read of column 0. The column latch's feedback inverter took its input from QB, which also drove the column gates at minimum size. The pin changed 20 ns before the edge, the storage node followed after 17 ns, but QB had not moved when the latch closed, so the feedback pulled the storage node back and both outputs stopped near mid-rail. The latch now closes its loop on an unloaded inverter, and Q and QB are buffered outside it at L = 0.3 um. The second delay stage went from two stacked 0.5 um devices to one at L = 0.3 um to win back setup time.

Dummy cells metastable in the core's standby bench
--------------------------------------------------

The first standby run of the drawn core at ff_hot gave 176 nA a bit. The 16 dummy-row cells have both access devices on VDD, so with no preset they sat at their metastable point and drew crowbar current. LVS cannot tell their two nodes apart, so the core's top cell now labels them and the bench presets them.

Drawn bitlines heavier than estimated
-------------------------------------

With the rule-minimum 0.27 um between neighbouring columns' metal2, an extracted bitline carried 12 fF, 8.3 fF of it to the next column, twice the 6 fF estimate. We widened the gap to 0.57 um, which costs 0.3 um of cell width and brings a bitline to about 7.5 fF.

PMOS contacts too close to the gate in the drawn cell
-----------------------------------------------------

The first drawing landed 0.3 um contacts on the 0.15 um PMOS strip, which broke the rule Gat.d (0.07 um from field poly) at the 0.11 um contact-to-gate spacing. The PMOS pitch now leaves 0.14 um there.

Sense output stage waited on PMOS at ss_cold
--------------------------------------------

The inverter and NAND latch behind the StrongARM needed the latch node near ground before a minimum-length PMOS conducted, so SET_N fell 12.5 ns after the column's SAE at ss_cold, 4.3 ns of it in the inverter. SET_N and RESET_N are now the latch nodes themselves, with a stacked 3/0.3 um tail and 0.6 um cross-coupled PMOS. The decision takes 6.2 ns in the macro at ss_cold, the losing node dips 77 mV at most, and the offset sigma fell to 5.7 mV.

Output latch gather against leakage
-----------------------------------

The gather PMOS also sets the latch when DOUT's other node falls, and the DOUT shifter cannot flip before it does. At 0.3 um the read of a 0 took 11.7 ns in the output latch at ss_cold, so the gather stays at 1 um and pays for it in standby current.

Write at fs_hot waits for the boost
-----------------------------------

At fs_hot no cell size we tried writes with the wordline only at ground. The boost passes -30 mV about 3.7 ns after the wordline falls and reaches its floor 8 to 12 ns later, so a mismatched cell that needs most of the boost flips late, 9.2 ns into a 14.0 ns pulse for the present cell. We moved the replica to one cell on the dummy wordline and gave the cell more write margin. A delay stage in the replica detector lengthened the fs_hot pulse by 4.5 ns but added 11.4 ns to the read at ss_cold, and was taken out. In the whole sign-off run on fc4fe0c 2 of 200 fs_hot samples lost their write, and 16 others flipped in more than half the pulse. We then tried a delay after DONE for writes only, three ways, on a deck of the DONE path alone (`signoff sim` of a characterisation deck, not committed) and on the cell-failure bench:

- A NOR of DONE_VN and a write-only block between the detector's latch and the DONE level shifter, with a delay chain on VDD behind the block. The write's DONE came 12.1 ns later at fs_hot, but the read's DONE came 3.6 ns later at ss_cold, because one VDD gate at 0.55 V costs nanoseconds there. Dropped.
- Pass gates on DONE_V and DONE_VN that opened only for reads, with hold devices for the write. The read's DONE came 3.5 ns later at ss_cold, since a fully-on pass PMOS at ss and 0.55 V is about as weak as the latch's own pull-up. Dropped.
- Kept: the delay chain stays on VDD, starting from DONE_VN, with a level shifter of its own, and the gating sits after the DONE level shifter on VDDL (the write_hold cell), where a gate costs tens of ps. The read's DONE moves by 0.04 to 0.15 ns, and the write's DONE comes 17.7 ns later at fs_hot, 14.9 at sf_cold, 6.6 at ff_hot and 0.75 V and 34.8 at ss_cold. The read at ss_cold gave 70.23 and 70.26 ns at the two ends of VDDL, against 70.39 and 70.48 ns in the whole run. Hand runs of the cell-failure bench gave pulse_over_flip at least 3.67 in 16 fs_hot samples and at least 9.55 in 20 sf_cold samples, with no failure and an unchanged read-disturb peak. In the whole run on 0f3eb03 every fs_hot sample whose cell flipped kept a ratio of at least 2.50, but 4 of 200 lost their write, with the written cell never flipping in a pulse of about 34 ns. Those cells can't be written at fs_hot with the boost at its floor, however long the pulse, so the next step is the cell's write ratio (the access device against the pull-up), sized again at fs_hot and checked for read disturb at sf_cold.

Cell write ratio at fs_hot
--------------------------

In the whole run on 0f3eb03, 4 of 200 fs_hot samples at 0.55 V (seeds 49, 73, 86 and 165) lost their write. A hand run of seed 49 on the cell-failure bench reproduced it, with the written cell never flipping in a 33.9 ns pulse. With the boost at its floor the access PMOS could not pull the node holding 1 below the other half's trip point against the 0.15/0.5 um pull-up, which was not the weak device its length suggested (review finding R20). At W = 0.15 um an lv PMOS drives more at L = 0.2 to 0.5 um than at 0.13 um at ss, and length only weakens it well from about 1 um. On-currents at 0.55 V across gate and drain, from device runs:

.. list-table:: Pull-up on-current, W = 0.15 um
   :header-rows: 1

   * - L (um)
     - fs_hot (nA)
     - ss_cold (nA)
   * - 0.13
     - 1162
     - 188
   * - 0.5
     - 465
     - 220
   * - 1
     - 262
     - 138
   * - 2
     - 140
     - 77

The 0.15/0.13 um access device with its gate at -60 mV drives 2256 nA at fs_hot and 688 nA at ss_cold. We measured the write's flip level, the wordline level at which one cell flips while its wordline falls slowly with BL at ground and BLB at VDD, in 100 mismatch samples at fs_hot and 0.55 V (hand runs of a one-cell deck):

.. list-table:: Flip level at fs_hot, 100 samples
   :header-rows: 1

   * - Pull-up (um)
     - Access (um)
     - Mean (mV)
     - Sigma (mV)
     - Deepest (mV)
   * - 0.15/0.5
     - 0.15/0.13
     - -31.2
     - 16.1
     - -65.6
   * - 0.15/1
     - 0.15/0.13
     - -21.3
     - 15.7
     - -54.4
   * - 0.15/1.5
     - 0.15/0.13
     - -15.5
     - 15.7
     - -49.3
   * - 0.15/2
     - 0.15/0.13
     - -11.7
     - 15.7
     - -44.8
   * - 0.15/3
     - 0.15/0.13
     - -7.2
     - 15.4
     - -40.0
   * - 0.15/0.5
     - 0.2/0.13
     - -34.9
     - 13.7
     - -64.0
   * - 0.15/1
     - 0.2/0.13
     - -23.8
     - 13.5
     - -53.2
   * - 0.15/1
     - 0.15/0.2
     - -33.0
     - 13.9
     - -60.8

On the bench the wordline's floor at fs_hot was -86.6 mV in the run of seed 49, but a cell must flip well within the pulse, so these static levels count only against one another. With 4 of 200 writes lost, the last cell written lies about 2 sigma, or 33 mV, below the 0.5 um mean. A wider or longer access device only moved the mean deeper, so we lengthened the pull-up and took 0.15/2 um, 1.2 sigma shallower than before. The deepest of 200 samples at 2 um was -49.6 mV, and 3 um would gain another 4.5 mV for 2 um more of cell width.

Hand runs of the cell-failure bench with its stand-in core, on the deck of 97ba07e at reltol 5e-4, with the 0.15/2 um pull-up:

- fs_hot, seeds 49, 73, 86 and 165: pulse_over_flip 3.95, 4.48, 4.30 and 3.87, flips in 7.9 to 8.6 ns, no failures. With 0.15/0.5 um, seed 49 still never flipped.
- The same four seeds on the deck as it stood at 0f3eb03, at reltol 1e-4: 3.52, 4.20, 4.54 and 3.52. A 0.15/1 um pull-up gave 3.21 and 3.25 for seeds 49 and 165.
- fs_hot, with the stand-in's wordlines at the 18.6 fF of the new drawn core: 3.47, 4.23, 4.42 and 3.79 for seeds 49, 73, 86 and 165, and 5.08 to 7.77 for seeds 1 to 12, with no failures.
- sf_cold, seeds 1 to 10: pulse_over_flip 8.37 to 12.8 and read-disturb peak 25.8 to 38.9 mV, no failures. The 0.5 um pull-up gave 10.1 to 15.0 and 27.8 to 44.3 mV on the same seeds. The pull-up's gate adds capacitance to the cell's nodes, which slows the write a little and damps the disturb.
- ff_hot, 0.75 V, nominal: pulse_over_flip 12.7 (15.7 with the 0.5 um pull-up), no failures.

One cell leaks 1.40 nA at ff_hot and 0.75 V, against 1.48 nA before (hand run of the schematic cell). The drawn core passes DRC, LVS and extraction, and array_leakage gives 1.58 nA a bit at ff_hot (`signoff run` of signoff/array.toml). In a one-cell DC run at sf_cold with the wordline at -124 mV, the trip point falls from 290 to 278 mV. At the crossings the one-cell deck gave mean flip levels of -34.1 mV at fs, 0 C and -24.9 mV at ss, 0 C in 100 samples, against -43.3 and -29.6 mV at 0.5 um. We have not run the crossing benches.

The longer pull-up costs area and wordline load. The inverter pitch follows the pull-up's length, so the cell grows from 3.83 to 6.83 um wide and the core from 3300 to 5736 um2. An extracted wordline now carries 18.6 fF and DWL 19.8 fF, against 10.9 and 11.7 fF, so the 11 fF estimates of the cell-failure stand-in and the row decoder's wires are now short. With 18.6 fF on the stand-in's wordlines the floor in the run of seed 49 moved from -86.6 to -79.4 mV, and that cell flipped with its wordline at -78.6 mV. The heavier wordline thus gives back about 7 of the 19.5 mV gained, and the booster's segments and the wire estimates need sizing again for the new core. The read at ss_cold, 0.55 V and VDDL 1.08 V took 74.3 ns on the new extracted core (`signoff sim` of the read bench at reltol 5e-4), against 70.7 ns in the whole run at reltol 1e-4, and the run with VDDL at 1.32 V stopped on a collapsed time step.

Read and write pull the pull-down apart
---------------------------------------

A 0.4/0.15 um pull-down met the fs_hot pulse ratio in 10 samples, but one of 30 sf_cold samples with the wordline at -124 mV lifted the node holding 0 to 370 mV, above its trip point. A 0.6/0.15 um pull-down kept that read under 158 mV but left the write at a ratio of 1.08. We took 0.5/0.15 um, with a 0.15/0.5 um pull-up, which is weaker than the short one at fs_hot (452 against 988 nA). A pull-down at L = 0.2 um read the same but leaked 2.26 nA a cell at ff_hot, against 1.48 nA at L = 0.15 um, since the lv threshold falls with length.

Sequencer flow on a small core
------------------------------

A 30 um core stopped the stock power grid with PDN-0185, since its TopMetal straps need about 55 um. The core is now a 60 um square in a 95 um die.

Tree builder took every control for a clock
-------------------------------------------

Every control of the sequencer is a gate of CLK, so the tree builder treated each control net as a gated clock and put two buffers on every path. Setup slack fell to -0.6 ns against the 1 ns budget, and repair_timing then stopped with ODB-0445. The tree is now kept to CLK with -clk_nets CLK and built with -apply_ndr none.

Latch borrowing hid the strobes' margin
---------------------------------------

With the strobes arriving 20 ns before the rising edge, OpenSTA borrowed through the open latches, reported zero slack there and moved the borrowed time into the output budgets, where slack read -81 ns. The SDC now gives the strobes until 20 ns before the latches open, and the pins' setup to the edge is left to the transistor benches.

Flow slack printed as zero
--------------------------

sta::worst_slack_cmd returns seconds, so the first flow run printed 0.000 slack at both corners. The script converts with sta::time_sta_ui.

Random bench parameters drawn at every use
------------------------------------------

The cell-failure bench first drew its column with a random parameter and derived the column pins, the data and the presets from it. ngspice evaluates a random parameter again at every use, so the pins named column 8 while the checks looked at another. The column is now the level of one bench source, and the pins, data and checks follow that node.

Pattern bench time
------------------

At the sign-off tolerance (reltol 1e-4) a macro cycle takes 35 to 60 s of CPU at tt, so the 128 accesses would take well over an hour at every corner. Looser runs stopped with "timestep too small", always reporting the first free node in the deck (clk, or an input of the sequencer) rather than a culprit:

- On KLU at reltol 1e-3 the step collapsed between 0.3 and 3.3 us, and at 5e-4 after 14.3 and 18.7 us.
- On Sparse at 1e-3 it collapsed after 11.3 and 12.1 us.
- With a 1 ns step limit at 1e-3 one run finished with no error, and the same deck stopped at 0.9 us once the input latch had changed.
- At 1e-3, a 1 Tohm shunt on every node, 100 Newton iterations a step, trapezoidal and first-order integration each stopped within 2.2 us, and 30 fF on each pin node at 7.9 us.

Most collapses came 6.5 to 9.7 ns after the pins moved, when the input latches pass the new address to the decoders, but holding the row, column or code pins still moved the failure elsewhere rather than removing it. A junction gmin of 0.1 nS carried the pattern to 9.5 us at 1e-3, further than any other setting at that tolerance. It moves a floating bitline by about 4 mV in a read. The pattern deck therefore runs at reltol 5e-4 with that gmin, and no other deck takes it. In the whole sign-off run on db6380b this deck still stopped at every corner, at 3.7 us at tt, 8.6 us at ss_cold, 4.4 us at ff_hot, 23.4 us at sf_cold and 3.9 us at fs_hot. We keep the 30 fF of pin route, which a real pin carries anyway.

The cause is in how ngspice runs the kit's OSDI models, not in the macro:

- A hand run of the tt deck with `set ngdebug` reported a NaN solution before the stop. The stop at 3.7009 us came back at exactly that time in four runs, with and without every node saved, so the run is deterministic on one machine.
- We compiled the kit's own PSP source with OpenVAF, outside the project, once unchanged and once with a print of any terminal voltage above 4 V. Both stopped at 3.7009 us. The print showed Newton iterates far outside the rails many times a run, mostly inside the sequencer's standard cells and the DOUT buffers, where a node of about 1 fF is driven hard from the 1.2 V rail, and once up to 1e8 V across the column periphery. A device evaluated there returns NaN.
- ngspice evaluates an OSDI device at the last Newton iterate, and a rejected step does not restore it. Built-in models start a retried step from their saved states instead. So one iterate that overflows poisons every smaller retry, and the step shrinks to its floor.
- Induced gate noise switched off in a copy of the model card still stopped (at 4.3 us), and single devices at every geometry of the deck gave no NaN over plus and minus 200 V at DC, so no one bias point of the model is at fault.

Fix: a step limit of 1 ns, half the 2 ns of the other decks, keeps each iterate near the last solution while the pins and the sequencer switch. With it the pattern ran to its end at tt with no error in 77 minutes (hand run of the committed deck). The other decks keep 2 ns, because their runs are short and none stopped.

The step limit lowers the rate of these stops but does not remove them. Hand runs of the committed deck at the other corners:

- sf_cold still stopped, at 2.90 us, and at exactly that time again with itl4=50, so the iteration limit plays no part.
- ff_hot, fs_hot and ss_cold ran past 17.9, 19.4 and 19.6 us with no stop before we ended them to free the cores for the whole run.
- At sf_cold a 0.5 ns limit, trapezoidal integration (about a third faster) and reltol 1e-4 each went past 2.9 us, to 9.4, 14.5 and 3.3 us, before we ended them. None of them is yet known to finish at every corner.

So pattern_corners stays open at sf_cold. A cure needs either fewer runaway iterates or a restart from the last accepted point, which only ngspice can give.

The same run's power-up bench at ss_cold reported a singular matrix at the booster's plate node before its operating point failed. Every gmin and source step of that operating point then ended in NaN, and it failed the same way with induced gate noise switched off. We take it for the same overflow of an iterate, here without a time step to shrink, and it stays open. In the whole run on 0f3eb03 that operating point converged, but the read at code 00 of row 5, column 6 gave 1 for its stored 0 at ss_cold, since the unboosted PMOS access is too weak there. The code 00 read at ss_cold stays open.

Pattern on the extracted core
-----------------------------

Once the macro's benches took the core's extracted netlist, with its 5,160 coupling capacitors, and the write hold and the periphery's L = 0.2 um PMOS had landed, the pattern deck stopped again with "timestep too small" in the whole run on commit 0f3eb03: at 5.13 us at tt, 2.59 us at ss_cold, 5.12 us at ff_hot and 3.11 us at sf_cold. fs_hot ran all 128 accesses with 0 errors. Hand runs of the tt deck from that run:

- Trapezoidal integration stopped at 5.10 us, 30 ns from where gear stopped, so the integration method plays no part.
- At reltol 1e-4 the deck ran about half as fast as at 5e-4, which the whole run can't afford at five corners.
- The same deck with the core's schematic in place of its extraction, and no wire loads in the core, stopped at 5.33 us. So the coupling capacitors are not the cause. Since the whole run on fc4fe0c the periphery has gained the write hold and its L = 0.2 um PMOS, and the array has lost its estimated loads, and any of these moves the iterates that overflow.

In the same run the read bench stopped the same way at tt, 0.75 V (909 ns) and at ss_cold, 0.55 V with VDDL at 1.32 V (353 ns), as did one cell-failure sample at fs_hot and one at sf_cold. The stops follow the same path as before (Pattern bench time): the last messages name a singular matrix at the internal gate node of a pull-up in the core, and then clk. pattern_typical is open again, with pattern_corners.

In the whole run on a166576, at reltol 5e-4, every pattern run stopped the same way (at 0.33, 11.16, 22.0, 9.71 and 6.33 us at tt, ss_cold, ff_hot, sf_cold and fs_hot), and so did 4 of the 430 cell-failure samples (fs_hot 91, sf_cold 100 and 187, ff_hot 13). Sample 100 at sf_cold had also stopped in the run on 0f3eb03 at reltol 1e-4. No sample that ran had a failure, so the cell rows stay open only for those stops.

Whole run over its time
-----------------------

The whole run on 0f3eb03 took about 149 minutes on 8 cores, over the 100 we aim at and over the 120 that CI allows. The cell-failure bench alone took about 430 runs of 29 to 108 s. A hand run of one fs_hot run with ngspice's accounting spent 77 of its 86 s loading the matrix, 15.6 ms a load for its 1,700 MOS, over 4,971 Newton iterations. So the time goes with the number of iterations, not with the matrix.

- The simulator tolerance of every deck moved from reltol 1e-4 to 5e-4, which the pattern deck already had. The same fs_hot run took 53 s in place of 91 s with the flip within 0.05 ns and the pulse over flip within 1 % (hand runs, 8 runs at once on the machine). At 1e-3 it took 46 s but moved the flip by 0.2 ns, so we kept 5e-4.
- The cell-failure bench now writes at the first CLK edge, with reset released 50 ns before it, in place of after a reset cycle. The first 300 ns had taken a quarter of its iterations. One fs_hot run now takes 38 s and gives the same flip, pulse and ratio (6.08 ns, 34.66 ns, 5.70, `signoff sim` at fs_hot, nominal).
- The read, pattern and power-up decks end 1 ns before the CLK edge after their last DOUT check, in place of a whole cycle later. The pins then held the last access's hold values, which made that edge start a write that nothing measured. The read at tt and 0.75 V had stopped with "timestep too small" 10 ns into that write, at 910 ns. It now ends at 899 ns, with every figure from the three reads (`signoff sim` at tt).
- The cell-failure bench ends 2 ns ahead of the read's falling CLK edge and checks the row's cells there. The restart of precharge and the latches' opening had taken 13 % of its iterations, and the flip, pulse and read-disturb figures came out the same (hand run at fs_hot).
- The pattern deck lost its junction gmin of 0.1 nS. With it the operating point failed every gmin and source step and fell back on a transient operating point that took about 5 minutes, against 45 s without it (hand runs at tt). A hand run without it still stopped with "timestep too small", at 3.93 us, so the gmin had not been keeping the pattern going either.
- ngspice's accounting of the pattern's first microsecond at tt gave 8,031 Newton iterations over 1,793 time points, 22 ms a matrix load for its 3,100 MOS, and 9.6 s of 237 s in factoring. A 2 ns or 5 ns step limit in place of 1 ns, trapezoidal integration, abstol 0.1 nA, vntol 10 uV and trtol 20 or 50 each saved under 20 % of the iterations or moved the cell-failure bench's flip time by up to 10 %, so none was taken. Eight runs side by side take about 2.2 times as long each as one alone on this machine.
- A pattern run that goes to its end takes about 90 minutes at tt with the machine full, so five corners of it alone need most of the 100 minutes. The whole run's time therefore still depends on how far the pattern runs get.
- The whole run on a166576 took 114 minutes, with every pattern run stopping short, the longest after 80 minutes at ff_hot. Its faults took 17 minutes, because a fault reruns its row one corner after another. The SAE fault now reruns a copy of sense_after_replica at tt alone, and the boost bench took a 1 ns step limit in place of the 0.1 ns that its print step gave. That cut the boost bench's Newton iterations to a quarter and moved its levels by under 2 mV at ff_hot (hand runs), and a `signoff sim` of the boost bench met every boost row with all 30 mismatch samples, one of which had stopped at its last time point in the whole run.

Active power after the write hold and the extracted core
--------------------------------------------------------

The workload bench gave 6.66 uW at tt and 0.6 V in the whole run on 0f3eb03, against 4.48 uW on fc4fe0c and a limit of 5 uW. VDD took 4.97 uW against 3.00 uW, and VDDL 1.69 against 1.48 uW. Both the write hold and the extracted core came in between.

We split the rails by block in a hand run of that run's workload deck at tt and 0.6 V, with every block of the macro on a supply source of its own and the whole run's reltol of 1e-4. It gave the whole run's 6.66 uW again, with 0 errors. Charge is given for one access, power for the bench's 3.2 us.

=====================  ========  =========  ========
Supply                 Read      Write      Power
=====================  ========  =========  ========
Core, VDD              593 fC    1788 fC    3.57 uW
Columns, VDD           143 fC    94 fC      0.36 uW
Write hold, VDD        18.5 fC   18.5 fC    0.06 uW
Rest of VDD                                 0.99 uW
Write hold, VDDL       42 fC     47 fC      0.27 uW
Rest of VDDL                                1.42 uW
=====================  ========  =========  ========

- The write hold's delay chain takes 18.5 fC of VDD an access, so its slow stages are not the cause. Its level shifter and gates take 0.27 uW of VDDL, which is about the VDDL rise.
- The core takes 72 % of VDD, nearly all of it while DWL is low. The 16 dummy-row cells have their access devices on VDD, so with DWL low each one draws a read current from VDD into its node holding 0, 65 to 80 uA in all. A read holds DWL low for 9.3 ns, and a write, held back by the write hold, for 22.5 ns. So a write costs 1195 fC more than a read, and the bench's 8 writes 1.79 uW, which is most of the VDD rise.
- The bitlines and their precharge take 0.36 uW, so the core's wiring is not the cause.

A second hand run, with the outer ends of the 32 dummy access devices left floating in a copy of the extracted netlist, gave 3.13 uW (VDD 1.44 uW, VDDL 1.69 uW) with 0 errors. The core's VDD fell to 12.6 fC a read and 18.3 fC a write, DONE moved by 0.02 ns at most and DWL's boost by 2 mV at most, so DWL keeps its load.

The fix is in the drawn core: the dummy row's access devices end on a diffusion of their own instead of VDD, in layout/core.tcl and spice/core.sp. Raising DWL once DONE is latched would not do, because the booster's FIRE needs DWL low and the write would lose its boost. The write hold is unchanged.

The core is now drawn that way, and its DRC and LVS pass. A hand run of the workload deck at tt and 0.6 V on the redrawn core, which also has the 0.15/2 um pull-up, gave 3.16 uW (VDD 1.47 uW, VDDL 1.69 uW) with 0 errors. At reltol 5e-4 the same deck stopped with "timestep too small" at 0.72 us, and a helper's run of the previous tree at 1.92 us, so the workload deck keeps reltol 1e-4.

Model, first cut
----------------

- A DC sweep of the bitcell's wordline lost the held state at the same step for every supply, a jump of the solver rather than a real write. A slow transient ramp from a preset state replaced it, and the flip levels now move with VDD as they should.
- Counting gates at a fan-out of two left the model 48 % fast at tt, because FIRE to DONE_V is set by the replica detector's weak mirror and not by gate delays. The replica and sense paths now take current laws of their own, fitted to block decks of those paths.
- In an absolute least-squares fit the slow 0.40 V point outweighed the rest and left the replica path 56 % slow at the run's supply. The fits now minimise the relative error.
- At ss_cold the model stays 17.25 % fast against the transistor read, short in clock to wordline (13.4 against 16.7 ns), the dummy wordline to FIRE (4.5 against 8.2 ns) and DONE_V to SAE (3.9 against 5.9 ns). This stays open.
- The model had counted the wordline's wire twice, once from the array's wire file and once from the decoder's. It now reads the bitline, wordline, dummy wordline and replica bitline wires from the core's extracted netlist. That took the whole run on a166576 to 16.18 % at ss_cold, over the 15 % limit, and 6.86 to 13.59 % at the other corners. Hand runs at ss_cold put the model's wordline and FIRE within 0.8 ns of the transistor read, with DONE 49.3 against 56.3 ns and SAE 49.8 against 61.7 ns, so the replica and sense paths' current laws are short at ss_cold. The double count had hidden this.
- The model's vmin is 0.555 V against the stretch limit of 0.45 V. Below about 0.55 V no code keeps both the read-disturb and the unboosted write failure rates under 1e-6 a bit.
- The first model counted the gates from clock to wordline, from the dummy wordline to FIRE and from DONE to SAE by logical effort, with one stage delay from a test inverter with a 0.3 um NMOS. The path's gates mostly use 0.13 um devices, about 2.4 times slower at ss, 0 C. A deck that times the three paths on their own cells with their loads brought ss_cold to 13.37 % and tt to 13.83 % (hand runs on the schematic read).
- The first gate-path deck capped its step at 0.05 ns for nine supplies in one matrix and ran over 4 minutes at ss_cold before we stopped it. A 0.5 ns step with DONE starting at 5 ns finished in 80 s.

Standby leakage of the periphery
--------------------------------

The standby bench gave 3.92 nA a bit at ff_hot in the whole run on fc4fe0c, against 3 nA. The cells take 1.48 nA of it.

- Device runs showed that an lv PMOS at L = 0.13 um leaks 2.75 nA/um at ff, 85 C, 0.75 V, and 0.87 nA/um at L = 0.2 um, while it drives 2.50 against 2.03 uA/um at ss_cold. The off PMOS of the output latch and the sense enables and the input latch buffers moved to L = 0.2 um. The standby bench gave 3.47 nA a bit at ff_hot, and the read at ss_cold 68.9 ns at VDDL 1.08 V and 68.5 ns at 1.32 V, against 70.5 ns before (hand runs on the schematic array).
- The shared NOR2 write select, whose 1/0.13 um PMOS leak in standby, moved into the write driver with 0.8/0.2 um PMOS. That gave 3.42 nA a bit with the bench's write and read back correct. We took it out again, because the model's capacitance deck instantiates the write driver with its old pins.
- Two tries to split VDD by block on a copy of the standby bench gave no figure. One took in levels that were being changed at the time, and the other stopped at 6.4 ns with "timestep too small".

The sense amplifier tails, the write driver pull-downs, the column predecode gates and the input latch NMOS still leak about 180 nA in all by estimate from the device figures. Footers gated by PRE_N and WE are the next step.

Lean cell-failure deck
----------------------

The cell-failure bench runs 430 mismatch samples in a whole run, about 290 CPU minutes with today's deck against the 150 that the plan books for it (Verification cost). The lean deck leaves out what neither the write nor the read of row 0 sees, and the generator writes it:

- the four input latches of ROW0 to ROW3, whose pins hold row 0 for the whole run. The predecoders' inputs sit on the rails at the levels the latches hold, and the generator refuses the drop if an access of the bench moves a row pin.
- DOUT's level shifter and buffer, and the bench's load buffer on DOUT. The read is checked on the output latch's DOUT_V instead, so it still passes through the sense amplifiers and the output latch.

That is 86 MOS of about 1,700, and 55 of the deck's 927 nodes. Everything else stays real with mismatch: the sequencer and its down drivers, the column and data latches, the whole decoder with its 17 row drivers, the booster with its segments, clamp and capacitors, VBOOST's wiring, the dummy row, the replica column, detector, level shifter and write hold, and every precharge, write driver, mux and sense amplifier on the 16 bitline pairs. The code latches stay as well, since B0 and B1 gate the clamp stack, whose sources sit on VBOOST.

The bench now also prints the wordline at release (where DONE rises, release_wordline_mv) and its droop from the deepest level while DONE is low (droop_mv). Taken over the whole cycle, the deepest level caught the dip of the release in some samples and not in others, depending on where the time steps fell. The wordline 40 ns after FIRE needs FIRE's time inside a measure, which ngspice cannot do. A delayed copy of FIRE on a transmission line, as in the boost bench, took one fs_hot sample from 30 to 52 s of CPU, so the hand runs below take that level from a control block instead.

**Same mismatch in both decks.** ngspice draws each device's mismatch in the order it expands the netlist. Dropping an instance therefore hands every later device other draws, and seed N of the lean deck is another sample than seed N of today's deck. We compared the lean deck with today's deck in which the four row latches are moved to the end of the macro. That is the same circuit as today's, and its shared devices take the same draws as in the lean deck.

**Comparison.** Hand runs of the cellfail deck generated on aa041ab (full, latches moved) and on 8431658 (lean), schematic row with extracted loads, at reltol 5e-4 with the 0.1 fF shunt, each pair side by side, with other runs on the machine (load average 5 to 8). Each cell gives full / lean. The seeds are 49, 73, 86 and 165 and the four that stopped in the whole run on a166576.

=======  ====  ======  ===========  ===============  =====================  ===============  ===========  =================  ===========
Corner   Seed  Column  Flip (ns)    Pulse over flip  40 ns after FIRE (mV)  At release (mV)  Droop (mV)   Disturb peak (mV)  CPU (s)
=======  ====  ======  ===========  ===============  =====================  ===============  ===========  =================  ===========
fs_hot   49    1       6.65 / 6.53  5.16 / 5.23      550.0 / 550.0          -78.1 / -78.1    1.19 / 1.25  8.86 / 8.83        34.1 / 28.1
fs_hot   73    7       6.52 / 6.51  5.19 / 5.06      550.1 / 550.1          -78.9 / -78.9    1.10 / 1.06  9.11 / 9.07        33.7 / 28.5
fs_hot   86    13      5.78 / 5.78  6.62 / 6.62      545.5 / 545.4          -78.5 / -78.5    1.32 / 1.32  8.64 / 8.58        24.6 / 25.2
fs_hot   91    14      8.40 / 8.34  4.12 / 4.08      550.0 / 550.0          -78.7 / -78.8    1.22 / 1.16  9.42 / 9.42        36.8 / 28.5
fs_hot   165   11      6.02 / 6.01  5.78 / 5.78      550.0 / 550.0          -78.4 / -78.4    1.27 / 1.27  11.27 / 11.12      32.3 / 26.5
sf_cold  49    1       4.19 / 4.19  7.84 / 7.84      550.0 / 550.0          -69.6 / -69.6    0.36 / 0.40  23.34 / 23.69      35.1 / 34.0
sf_cold  73    7       4.15 / 4.14  8.03 / 8.01      550.0 / 550.0          -73.5 / -73.4    0.27 / 0.15  24.66 / 24.79      41.6 / 33.7
sf_cold  86    13      3.94 / 3.94  8.66 / 8.64      549.9 / 549.9          -76.3 / -76.3    0.48 / 0.46  20.27 / 20.28      35.7 / 32.4
sf_cold  100   5       3.57 / 3.58  10.42 / 10.41    550.1 / 550.1          -78.1 / -78.1    0.48 / 0.48  22.04 / 22.20      36.5 / 33.4
sf_cold  165   11      3.74 / 3.74  8.53 / 8.55      550.0 / 550.0          -75.6 / -75.6    0.37 / 0.37  31.51 / 31.69      33.8 / 36.6
sf_cold  187   1       3.66 / 3.66  9.08 / 9.11      550.0 / 550.0          -78.4 / -78.4    0.16 / 0.24  29.69 / 29.37      29.3 / 24.9
ff_hot   13    0       0.80 / 0.80  12.17 / 12.14    750.0 / 750.0          -89.8 / -89.8    0.89 / 0.93  33.38 / 33.20      31.1 / 29.5
ff_hot   49    1       0.83 / 0.83  11.41 / 11.31    750.0 / 750.0          -89.3 / -89.5    0.77 / 0.78  31.46 / 31.10      30.5 / 32.3
ff_hot   73    7       0.84 / 0.84  11.49 / 11.40    750.0 / 750.0          -90.2 / -90.1    0.77 / 0.79  32.15 / 32.13      30.0 / 27.1
ff_hot   86    13      0.71 / 0.71  14.00 / 14.05    750.0 / 750.0          -89.7 / -90.0    0.86 / 0.83  31.13 / 31.11      30.7 / 30.5
ff_hot   165   11      0.69 / 0.68  14.07 / 14.16    750.0 / 750.0          -90.6 / -90.7    0.82 / 0.81  33.81 / 33.98      34.4 / 32.0
=======  ====  ======  ===========  ===============  =====================  ===============  ===========  =================  ===========

The two decks agree within 0.12 ns on the flip, 2.5 % on pulse_over_flip, 0.3 mV on the wordline at release, 0.12 mV on the droop and 0.36 mV on the read-disturb peak. A change of time steps alone moves them by as much: the delayed copy of FIRE moved the pulse of fs_hot seed 49 by 1 %. Every sample wrote its cell and read it back with 0 failures in both decks. The wordline 40 ns after FIRE is back at VDD in every sample, because DONE releases the row 9 to 41 ns after it falls, so this level checks only that the release has ended and says nothing about the boost. The level at release does, and it agrees.

**Stops.** No run stopped, in either deck. Today's deck of aa041ab, in its own order, also ran to its end at fs_hot 91, sf_cold 100 and 187 and ff_hot 13, the seeds that had stopped on a166576 before the shunt.

**Cost.** In the same 16 pairs the lean deck took 483 s of CPU against 530 s, 30.2 against 33.1 s a sample, with 47,378 Newton iterations against 49,238. At fs_hot alone it took 27.4 against 32.3 s. Weighted by the rows' samples (200 at sf_cold, 200 at fs_hot, 30 at ff_hot), the 430 samples come to about 215 CPU minutes with the lean deck and 241 with today's at that load, and to 196 minutes if every sample cost what an fs_hot sample does. The lean deck therefore saves about a tenth and stays over the plan's 150 minutes. The time goes with the Newton iterations, which the write and the read set and the lean deck keeps. In the lean deck at fs_hot, seed 49, 566 of its 2,532 iterations fall before the write's CLK edge (the operating point and reset), 775 in the write up to 170 ns, 456 in the wait before the read and 735 in the read (hand runs of the same deck stopped at 99, 170 and 299 ns). The operating point alone takes 335 iterations and about 4 s of the sample's 28 s. ngspice reports a singular matrix at a noise node of a write driver's PMOS there and completes it by dynamic gmin stepping.

The bench's time-out is now 4 minutes a sample, about twice the slowest sample seen in any whole run (108 s on 0f3eb03, at reltol 1e-4) and four times the slowest of these hand runs (41.6 s, today's deck at sf_cold, seed 73).

Shunt against the overflow
--------------------------

ngspice restarts a rejected step of the kit's OSDI MOS from the last Newton iterate, so one iterate that overflows stalls the step for good (Pattern bench time). The iterates that ran away sat mostly on nodes of about 1 fF in the sequencer's standard cells and DOUT's buffers. The periphery is still schematic, so those nets carry no wiring at all. Every deck therefore takes `.option cshunt=2e-16` in the [spice] options of signoff/sonboost.toml, which puts 0.2 fF from every node to ground (1,356 capacitors in the power-up deck), and the sequencer's nets carry the wire capacitance of its routed layout. Both are nearer the drawn circuit than bare nets. The pattern parts below set the value.

The first value came from a review rerun of the decks of commit b4ea933. With 1e-16 the whole tt and fs_hot patterns ran to their ends with 0 errors, the sf_cold pattern went from 9.71 to 25.30 us of its 25.9 us before it stopped again, and two held-out decks that had stopped ran to their ends. With 1e-17 the tt pattern stopped again at 3.73 us. The figures below were taken at 1e-16, and the pattern parts then showed that 1e-16 still stops.

What the shunt moves
~~~~~~~~~~~~~~~~~~~~

We ran the read bench and the cell-failure bench (nominal, seed 1) at ss_cold and fs_hot on commit aa041ab with `signoff sim -j 1`, once as committed and once with a scratch copy of the configuration whose [spice] options lack the shunt. Every figure comes from the extracted core with the schematic periphery. The run folders are build/overflow/BENCH_CORNER and build/overflow/BENCH_CORNER_noshunt. The read bench prints no steps of its budget at this commit, so we took them from its measures (the replica's DONE_V and the column's SAE) for the read of a 1, which sets access_ns in every run here. VDD is 0.55 V and VDDL the corner's, 1.08 V at both corners.

========================  ==========  ==========  ==========  ==========
Figure                    ss_cold,    ss_cold,    fs_hot,     fs_hot,
                          no shunt    0.1 fF      no shunt    0.1 fF
========================  ==========  ==========  ==========  ==========
access_ns                 73.88       75.02       22.31       22.37
CLK to DONE_V, ns         56.03       57.10       16.28       16.52
DONE_V to SAE, ns         5.42        5.35        1.79        1.85
SAE to DOUT, ns           12.43       12.57       4.04        4.00
bitline_differential_mv   128.5       128.0       166.4       164.3
wordline_at_sense_mv      -88.4       -87.2       -80.9       -80.3
flip_ns                   22.18       22.72       6.49        6.67
pulse_ns                  95.17       106.97      35.69       35.92
pulse_over_flip           4.29        4.71        5.50        5.38
disturb_peak_mv           27.0        34.3        7.0         7.0
Read CPU, s               179         179         144         143
Cell-failure CPU, s       24.6        29.0        23.3        22.8
========================  ==========  ==========  ==========  ==========

- The read slows by 1.5 % at ss_cold and 0.3 % at fs_hot, nearly all of it before DONE_V. With VDDL at 1.32 V the read moved from 73.99 to 74.66 ns at ss_cold and from 21.59 to 22.23 ns at fs_hot, and at ss_cold and 0.75 V from 11.44 to 11.65 ns, with the bitline differential from 228.6 to 230.9 mV.
- The write's wordline pulse at ss_cold grows by 11.8 ns (12 %), and the read disturb peak of the half-selected cells with it. The replica path moved by only 1.1 ns in the read, so we take most of it to come from the write hold's delay chain on VDD, whose 0.15/2 um stages drive nodes of well under 1 fF. We have not split it by node. The chain will move with its real wiring in the same way, so its delay is better set on drawn or estimated loads than on bare nets. At fs_hot, where the pulse over flip ratio matters, the pulse moves by 0.2 ns.
- The shunt costs no CPU that we could see beside the spread between runs.

Runs with the shunt
~~~~~~~~~~~~~~~~~~~

With the shunt we ran the read, power-up and workload benches at the corners below, and the boost bench at ff_hot and ss_cold, each with `signoff sim -j 1` on commit aa041ab, nominal, into build/overflow/BENCH_CORNER. A bench at a corner runs every supply that its rows ask for there, and each of those counts as one run.

The power-up bench at ss_cold stopped at 0.559 us of its 2.099 us, 59 ns into its first read. Its operating point had needed source stepping after dynamic and true gmin stepping failed. Its last message was "Timestep too small; time = 5.59327e-07, timestep = 2.5e-21: trouble with node "clk"", with no singular matrix reported before it, after 252 s of CPU. We made three hand runs of its deck (build/overflow/hand/powerup_ss_cold_NAME):

==========  ===========================================================  ======  ======  =======
NAME        Change to the deck                                           Ended   errors  CPU, s
==========  ===========================================================  ======  ======  =======
shunt2e16   cshunt=2e-16 in place of 1e-16                               yes     1       431
step1n      a 1 ns step limit in place of 2 ns                           yes     1       477
wires       the flow's routed wire capacitance on the sequencer's nets,  yes     1       475
            and estimates on DOUT's buffer nodes
==========  ===========================================================  ======  ======  =======

- The wire loads of the third run come from the extraction of the sequencer flow (scripts/sequencer_flow.py, run on one core on commit aa041ab). Each of the deck's sequencer nets took the wire capacitance of its namesake net in the flow's 6_final.spef, from 1.51 fF on access_held to 8.23 fF on CLK. The three nets that the flow's netlist names differently took the median of its 41 nets, 2.2 fF. DOUT_V, DOUT_VN and DOUT_L took 2 fF each as short routes, and the level shifter's two latch nodes and the buffer's inner node 0.5 fF each as wiring inside a cell. These are estimates, not an extraction of the periphery.
- The one error is the same in all three runs: the read at code 00 of row 5, column 6, 1.7 us into the run, gives 1 for its stored 0. This is the unboosted read at ss_cold that the whole run on 0f3eb03 also failed (Pattern bench time), a fault of the design and not of the simulator.

Each of the three ends the run. That the wire loads end it fits the runaway iterates sitting on bare nets, though any change to a deck can move a stop, so one run proves no cause. We kept the step limit, because it changes no circuit and moves no figure of the bench, where a larger shunt would move every deck's figures and the wire loads are estimates. The power-up deck now runs with a 1 ns step limit at every corner (commit d76c53c, decks regenerated with `python3 scripts/macro_benches.py benches`, unit tests passed).

Every run with the shunt, on commit aa041ab unless named (folders build/overflow/BENCH_CORNER):

=========  ========  =====  ===========================  ============  ==============================
Bench      Corner    Runs   Ended                        errors        CPU a run, s
=========  ========  =====  ===========================  ============  ==============================
read       ss_cold   4      all                          0             169 to 179
read       fs_hot    4      all                          0             131 to 189
cellfail   ss_cold   1      yes                          0             29
cellfail   fs_hot    1      yes                          0             23
workload   tt        1      yes, 3.20 uW                 0             843
workload   ss_cold   1      yes, 2.55 uW                 0             823
power-up   ss_cold   1      stopped at 0.559 us          no figure     252 to the stop
power-up   ss_cold   1      yes, 1 ns limit (hand run)   1 (code 00)   477
power-up   sf_cold   1      yes, 1 ns limit              0             365
boost      ff_hot    62     all                          not counted   16 to 58, 25 on average
boost      ss_cold   62     all                          not counted   17 to 37, 26 on average
=========  ========  =====  ===========================  ============  ==============================

- The read's four runs at a corner are VDD 0.55 V at the corner's VDDL, at VDDL 1.08 V and at 1.32 V, and VDD 0.75 V. At both corners here the first two are the same deck, and they gave the same figures.
- The boost runs are VDD 0.55 and 0.75 V, each nominal and with 30 mismatch samples. At ff_hot the default code gave -62.2 mV at 0.55 V and -82.2 mV at 0.75 V, and every boost row held. At ss_cold it gave -85.8 and -113.7 mV, and every boost row held but boost_sigma, whose sigma of 0.45 mV signoff would not take as mV (it reads a figure that small as one missing its prefix). That row asks for its samples at the typical corner.
- The power-up run at sf_cold ran on commit d76c53c, with the 1 ns step limit.
- We did not run the read bench at tt, ff_hot and sf_cold, the workload bench at ff_hot, sf_cold and fs_hot, the power-up bench at tt, ff_hot and fs_hot, or the standby bench at any corner. Nor did we run the pattern bench, which runs elsewhere.

CPU a run, from these logs, with six to eight ngspice on the machine:

==========================================  ======================
Bench                                       CPU a run
==========================================  ======================
read, three reads                           2.2 to 3.2 minutes
workload, 16 accesses                       13.7 to 14.1 minutes
power-up, 1 ns step limit                   6.1 to 8.0 minutes
cellfail, one nominal run                   23 to 29 s
boost, four codes, one sample               16 to 58 s, 25 s on average
==========================================  ======================

Pattern parts
~~~~~~~~~~~~~

The pattern runs in four parts, each a reset cycle and 32 accesses with the 1 ns step limit that the pattern deck has always had. We ran the parts with `signoff sim -j 1` on commit 84376b3, nominal, on the extracted core with the schematic periphery, into build/lead/CORNERPART. With the 0.1 fF shunt:

========  ====  ===================================================  =======
Corner    Part  Result                                               CPU, s
========  ====  ===================================================  =======
tt        1     ended, 0 errors                                      1308
tt        2     ended, 0 errors                                      1294
tt        3     stopped at 2.915 us                                  656
tt        4     ended, 0 errors                                      1336
sf_cold   1     ended, 0 errors                                      1285
sf_cold   2     ended, 0 errors                                      1309
sf_cold   3     stopped at 2.101 us                                  431
========  ====  ===================================================  =======

Each stop falls either about 0.9 ns after a rising CLK edge, while every input pin swings to its opposite value at the hold limit and the input latches close, or 15 ns after it, as the selected row falls. The last message names an innocent node (clk, a pin, or the inner node of FIRE's AND gate).

Hand runs of the generated decks of the stopped parts (build/lead/hand/NAME), each with one change:

==============  ===========================================================  =========================  =======
Part            Change                                                       Result                     CPU, s
==============  ===========================================================  =========================  =======
tt, 3           0.2 fF shunt                                                 ended, 0 errors            1157
tt, 3           0.5 fF shunt                                                 ended, 0 errors            1106
tt, 3           0.1 fF shunt, 0.5 ns step limit                              stopped at 1.501 us        321
tt, 3           0.1 fF shunt, the sequencer's wire loads                     stopped at 2.715 us        533
tt, 3           0.2 fF shunt, the sequencer's wire loads                     ended, 0 errors            1079
tt, 3           0.2 fF shunt, 0.5 ns step limit                              ended, 0 errors            1162
sf_cold, 3      0.2 fF shunt                                                 stopped at 5.301 us        1029
sf_cold, 3      0.5 fF shunt                                                 ended, 0 errors            1135
sf_cold, 3      0.2 fF shunt, 0.5 ns step limit                              ended, 0 errors            1370
sf_cold, 3      0.2 fF shunt, the sequencer's wire loads                     ended, 0 errors            1293
==============  ===========================================================  =========================  =======

The wire loads here are the routed wire capacitance of each sequencer net from the flow's SPEF at tt, 0.7 to 8.2 fF, which scripts/synthesize_sequencer.py now puts into the sequencer's netlist for every deck. We took the 0.2 fF shunt with the wire loads, since both stand for wiring that the drawn macro will carry, and the 0.5 fF shunt moves every figure further. At 0.2 fF without the wire loads (`signoff sim`, build/lead/read_ss_cold_s2 and build/lead/cf_CORNER_s2) the ss_cold read took 75.63 ns at VDDL 1.08 V and 75.97 ns at 1.32 V with a bitline differential of 127.4 mV, and the nominal write at ss_cold flipped its cell in 23.33 ns within a 114.1 ns pulse (4.89), against 22.69 ns in 106.99 ns (4.72) at 0.1 fF on the same commit. At fs_hot the flip took 6.82 ns and the pulse 37.34 ns (5.48), against 6.67 and 35.92 ns (5.38).

With the 0.2 fF shunt and the wire loads on commit 77b6cc9 (`signoff sim -j 1`, nominal, build/lead/w_CORNERPART), all four parts at ss_cold, parts 1 to 3 at fs_hot and parts 1, 2 and 4 at ff_hot ran to their ends with 0 errors, in 928 to 1,105 s of CPU each with five to nine runs on the machine. Part 3 at ff_hot stopped at 3.501 us, 0.8 ns after a rising CLK edge, after 607 s. Three hand runs of its deck, each with one change:

==============  ===========================================================  =========================  =======
Part            Change                                                       Result                     CPU, s
==============  ===========================================================  =========================  =======
ff_hot, 3       0.5 fF shunt                                                 ended, 0 errors            1034
ff_hot, 3       0.5 ns step limit                                            ended, 0 errors            1278
ff_hot, 3       reltol 2e-4                                                  ended, 0 errors            1291
==============  ===========================================================  =========================  =======

Each change ends this part, but none is known to end every part. The 0.5 ns limit that ended tt part 3 at 0.2 fF had stopped it at 1.501 us at 0.1 fF, and the 0.2 fF shunt that ended tt part 3 carried sf_cold part 3 only from 2.10 to 5.30 us. A change to the deck moves where iterates run away rather than removing them, so a change that ends one stopped part can stop another that had ended. We keep the committed decks, and pattern_corners stays open at ff_hot, part 3, as a run that ngspice cannot finish. A restart of a rejected step from the last accepted point, as the built-in models have, would end it.


The whole run on 7f1b1f9 took the 0.2 fF shunt and the wire loads. All four parts at tt and 19 of the 20 parts in all ran to their ends with 0 errors. Part 3 at ff_hot stopped at 3.501 us as in the hand run above, and one of the 430 cell-failure samples stopped (sf_cold, sample 160, at 130 ns). The read at ss_cold, 0.55 V and VDDL 1.08 V stopped at 0.759 us, 59 ns into its third read, and the model bench's transistor read at ss_cold, which runs the same deck, stopped at the same time. The planted SAE fault's copy of the read stopped at tt and 0.55 V at 0.200 us, so that fault gave no verdict. With a 1 ns step limit in place of 2 ns, hand runs of the stopped ss_cold deck ended with 0 errors (75.16 ns at 1 ns, 75.03 ns at 0.5 ns, in 200 and 231 s of CPU against 135 s to the stop). The read deck now has the 1 ns limit, as the pattern and power-up decks do, and `signoff sim` of the read bench at ss_cold on c272ec8 ended all four of its runs (build/lead/read_ss_cold_step1). A `signoff sim` of the read bench at tt on a copy of c272ec8 with the SAE fault's patch applied ended both of its runs, with sense_after_replica_typical at -13.07 ns at 0.55 V and -3.02 ns at 0.75 V.

The whole run on 21458db had the 1 ns read deck. Every read ended at every corner, the SAE fault's copy of the read ended at tt and was caught, and the model's transistor read at ss_cold ended. Part 3 at ff_hot stopped again at 3.501 us, and sample 160 at sf_cold again at 129.7 ns, both where they had stopped on 7f1b1f9. Three hand runs of that sample's generated deck (build/lead/hand160), each with one change, and the deck as generated:

============  =================  ===========================================  ======
Sample        Change             Result                                       CPU, s
============  =================  ===========================================  ======
sf_cold, 160  none               stopped at 129.7 ns                          28
sf_cold, 160  0.5 fF shunt       ended, 0 failures, flip 3.97 ns, ratio 8.60  32
sf_cold, 160  0.5 ns step limit  ended, 0 failures, flip 3.77 ns, ratio 8.44  44
sf_cold, 160  reltol 2e-4        ended, 0 failures, flip 3.78 ns, ratio 8.47  43
============  =================  ===========================================  ======

As with the pattern part, each change ends the sample and none is known to end every sample, so cell_failures and write_pulse_margin stay open at sf_cold, sample 160, as a run that ngspice cannot finish.

Boost centred
-------------

Code 10 gave -62.0 mV on the boost bench at ff_hot and 0.55 V, 12.0 mV inside the -50 mV limit, and -112.5 mV at ss_cold and 0.75 V, 37.5 mV from -150 mV. The plan keeps 15 mV from either end at every corner and supply up to sense enable. The rows boost_margin (boost bench) and boost_margin_at_sense (read bench, at SAE) hold code 10 between -135 and -65 mV. A larger unit segment deepens the level more at 0.75 V than at 0.55 V, so we sized the three units alike until the shallowest level (ff_hot, 0.55 V) sat as far inside -65 mV as the deepest (ss_cold, 0.75 V) inside -135 mV.

Code 10 on the boost bench, in mV, from `signoff sim -j 1 --samples 0` at the corner's own VDDL, nominal, on the schematic (the boost bench holds no drawn block). The folders are build/boost/FOLDER_CORNER. The 4.7 um runs used 21458db with only the segments changed, and the 4.67 um runs the netlist that 31ec875 commits.

========  =======  =======  =======  =======  =======  =======  ======================
Unit      ff_hot   ff_hot   ss_cold  ss_cold  tt       tt       Commit, FOLDER
(square)  0.55 V   0.75 V   0.55 V   0.75 V   0.55 V   0.75 V
========  =======  =======  =======  =======  =======  =======  ======================
4.3 um    -62.0    -81.1    -84.8    -112.5   -78.6    -102.6   21458db, before
4.7 um    -73.1    -96.0    -97.2    -129.2                     21458db edited, s47
4.67 um   -72.3    -94.1    -96.3    -127.9   -89.6    -117.3   31ec875, s467
========  =======  =======  =======  =======  =======  =======  ======================

With 4.67 um units (about 33 fF each, against 28 fF at 4.3 um) the margins are 7.3 mV at ff_hot, 0.55 V and 7.1 mV at ss_cold, 0.75 V. The same runs gave -84.4 and -116.2 mV at sf_cold and -88.0 and -112.1 mV at fs_hot (0.55 and 0.75 V). Codes 01 and 11 kept their order, with a smallest step of 27.7 mV (ff_hot, 0.55 V), code 00 stayed within 0.05 mV of ground, and the row stood at 1.98 to 21.6 mV when FIRE switched. The level moves by -3.10 mV for each um2 added to a unit at ff_hot, 0.55 V and by -4.63 mV at ss_cold, 0.75 V (-3.32 and -4.42 mV at tt). The 4.7 um runs give the same slopes within 0.02 mV, so the level is linear in the area over this range. Junction added on VBOOST makes the level shallower, so the units are sized again after any change of the row drivers.

The read bench (extracted core, schematic periphery, `signoff sim -j 1 --samples 0` at the corner's VDDL) takes the level at SAE, where wordline_at_sense_mv is the shallower of its two reads. The 4.67 um runs are in build/boost/read_CORNER on 31ec875. The 4.3 um figure at ff_hot is from build/boost/before_read_ff_hot on 21458db, and those at ss_cold from the read on c272ec8 in build/lead/read_ss_cold_step1, whose netlists equal 21458db's. We did not run the 4.3 um read at ff_hot and 0.75 V.

==================  ============  ============  ============  ============
Figure              ff_hot        ff_hot        ss_cold       ss_cold
                    0.55 V        0.75 V        0.55 V        0.75 V
==================  ============  ============  ============  ============
at SAE, 4.3 um      -69.4                       -85.5         -111.7
at SAE, 4.67 um     -79.6         -102.8        -97.3         -127.2
deepest, 4.67 um    -82.7         -106.9        -109.7        -139.7
access_ns, 4.67 um  9.55          5.15          74.05         12.05
==================  ============  ============  ============  ============

At tt (build/boost/read_tt, same commit) the read gave -90.5 mV at 0.55 V and -116.8 mV at 0.75 V at SAE. Hand runs of that commit's sf_cold deck, with only the corner's header, VDD and VDDL changed (build/boost/hand/read_CORNER_VDD), gave -87.1 mV at sf_cold and 0.55 V, and -89.9 and -116.7 mV at fs_hot and 0.55 and 0.75 V. The `signoff sim` run at sf_cold and 0.55 V ended without figures after the bench's 20 minutes with the machine full, we stopped the one at 0.75 V, and sf_cold at 0.75 V has no read figure. In every read here, the deeper of the two reads sat within 1.7 mV of the shallower at SAE. The deepest row is the read's minimum over the cycle, which includes the dip when DONE releases the row after SAE. At ss_cold and 0.75 V it reaches -139.7 mV, below -135 mV but 10 mV clear of -150 mV. The deeper boost also speeds the read at ss_cold and 0.55 V with VDDL at 1.08 V, from 75.16 to 74.05 ns, and widens the bitline differential at SAE from 127.6 to 134.6 mV. We did not rerun the cell-failure bench, whose read disturb at sf_cold grows with a deeper boost.

The faster row driver (section Read access) moved code 10 to -73.9 mV at ff_hot and 0.55 V and -131.8 mV at ss_cold and 0.75 V with 4.67 um units (`signoff sim -j 1 --samples 0` of the boost bench on the merged tree, build/lead/m1), 3.2 mV inside -135 mV. From the slopes above, units of 4.59 um square (about 32 fF) share the margin evenly. The boost bench on that size (build/lead/m2) gave -71.7 mV at ff_hot and 0.55 V and -128.4 mV at ss_cold and 0.75 V, 6.7 mV inside each end of -135 to -65 mV. These are schematic figures with the extracted wordline loads.

Read access
-----------

The read at ss, 0 C and 0.55 V took 75.16 ns with VDDL at 1.08 V and 75.21 ns at 1.32 V on the extracted core, against the specification's 60 ns and the plan's aim of 50 ns. The read bench now prints the steps of the budget for the slower of its two timed reads, each from the event before it:

=======================  ============================================================
Figure                   From, to
=======================  ============================================================
clk_to_wle_ns            CLK at VDDL/2 to WLE_N at VDD/2, after the down inverter
wordline_fall_ns         WLE_N to the selected row at 10 % of VDD
wordline_to_fire_ns      the row at 10 % of VDD to FIRE at VDD/2
fire_to_done_v_ns        FIRE to DONE_V at VDD/2
done_v_to_done_ns        DONE_V to DONE at VDDL/2, level shifter and write hold
done_to_sae_ns           DONE to the column's SAE at VDD/2
sae_to_decision_ns       SAE to SET_N or RESET_N at VDD/2
decision_to_dout_v_ns    the decision to DOUT_V at VDD/2, output latch
dout_v_to_dout_ns        DOUT_V to DOUT at VDDL/2, level shifter and pin driver
=======================  ============================================================

The steps add up to access_ns. Every figure below is from the extracted core with the schematic periphery, nominal, at ss_cold and VDD 0.55 V unless named. The first column is `signoff sim` of the read bench on df30c88 (build/read/base_ss_cold). Attempts 1 and 2 are hand runs of those decks with the changed cells and row decoder put in their place (build/read/hand/att1_VDDL and att2_VDDL), and attempt 3 is a hand run of the same kind (build/read/hand/r3_VDDL) of what c9222a4 commits. Each cell gives VDDL 1.08 V / 1.32 V.

=========================  ===============  ===============  ===============  ===============
Figure                     before           attempt 1        attempt 2        attempt 3
=========================  ===============  ===============  ===============  ===============
access_ns                  75.16 / 75.21    67.15 / 67.37    65.66 / 65.80    58.57 / 57.92
clk_to_wle_ns              0.72 / 0.43      0.74 / 0.44      0.73 / 0.45      0.74 / 0.44
wordline_fall_ns           20.07 / 20.05    12.41 / 12.42    12.43 / 12.42    12.42 / 12.40
wordline_to_fire_ns        7.10 / 7.07      7.01 / 7.01      7.05 / 7.01      7.05 / 6.90
fire_to_done_v_ns          29.63 / 29.59    29.29 / 29.29    29.30 / 29.29    21.65 / 21.70
done_v_to_done_ns          2.99 / 3.37      2.95 / 3.46      2.92 / 3.46      3.14 / 3.23
done_to_sae_ns             2.35 / 2.14      2.51 / 2.19      2.35 / 2.17      2.50 / 1.95
sae_to_decision_ns         6.15 / 6.21      6.20 / 6.21      5.16 / 5.20      5.27 / 5.30
decision_to_dout_v_ns      4.24 / 4.23      4.23 / 4.23      3.88 / 3.86      3.90 / 3.90
dout_v_to_dout_ns          1.92 / 2.12      1.81 / 2.11      1.83 / 1.93      1.90 / 2.09
bitline_differential_mv    127.6 / 127.5    127.8 / 127.6    132.0 / 131.9    121.8 / 120.9
sense_after_replica_ns     5.34 / 5.51      5.46 / 5.65      5.27 / 5.63      5.61 / 5.19
wordline_at_sense_mv       -85.5 / -85.5    -87.0 / -86.8    -87.0 / -86.8    -87.0 / -86.8
=========================  ===============  ===============  ===============  ===============

Attempt 1, the row driver
~~~~~~~~~~~~~~~~~~~~~~~~~

The selected row took 20 ns from WLE_N to 10 % of VDD against the plan's 6 ns. A hand copy of the boost bench at ss_cold and 0.55 V, whose decoder drives the same row and VBOOST as the macro, split it into WLE 3.5 ns after WLE_N, SEL_N 3.6 ns later, GATE and TOP 3.3 ns later and the row 9.7 ns after those. VBOOST rose by only 20 mV as the row fell, so the clamp was not what held it. Each variant took about 20 s of CPU there, and the level is code 10 at 0.55 V, 40 ns after FIRE:

=============================================================  ===============  ============  ==========
Row driver (W/L in um) and WLE drivers                         Row at 10 %, ns  FIRE, ns      Level, mV
=============================================================  ===============  ============  ==========
as before (MPP 0.45/0.13, MPT 0.6/0.13, MPD 0.6/0.13,          41.10            47.59         -84.8
MNDA 3/0.3, MNDB 2/0.13, one WLE driver)
MNDB 6, MNDA 6, MPP 1.2, MPT 1.2                               37.24            43.56         -64.5
MNDB 4                                                         40.65            47.14         -77.3
MPP 0.9                                                        39.40            45.75         -83.7
MPP 0.9, MPD 0.3                                               39.26            45.61         -85.3
MPP 0.9, MPD 0.3, MPT 0.6/0.3                                  38.73            45.17         -85.3
MPP 1.35, MPD 0.3, MPT 0.6/0.3                                 38.45            44.87         -84.2
the same with two WLE drivers                                  35.40            41.92         -84.2
the same with three WLE drivers                                34.37            40.93         -84.2
three drivers, MNDA 2                                          33.95            40.42         -86.5
three drivers, MNDA 1.5                                        33.84            40.26         -87.8
three drivers, MNDA 1.5, MNDB 2.5                              33.00            39.55         -85.7
three drivers, MNDA 1.5, MNDB 3                                32.57            39.00         -83.7
three drivers, MNDA 1.5, MNDB 2.5, MPP 0.9 (taken)             33.50            39.92         -86.9
=============================================================  ===============  ============  ==========

- The lower pull-down device MNDB limits the fall, but its gate follows VBOOST in the 15 rows that are not selected, so each um of it in all 17 drivers cost about 4 mV of boost, and without a stronger GATE it gained nothing. We kept it at 2.5 um.
- The upper device MNDA was oversized. At 1.5 um its gate loads TOP less and its drain loads the row less, and the row fell sooner and boosted deeper than at 3 um.
- MPD restores the row after DONE only. Its gate also follows VBOOST in the unselected rows, and halving it won back 1.6 mV of boost.
- MPP at 0.9 um was 0.5 ns slower than at 1.35 um and leaks less into VBOOST, since it is off in the 15 unselected rows.
- MPT has no path into VBOOST, so it takes L = 0.3 um. The three WLE drivers stand side by side in the row decoder, because WLE's rise across the 17 row gates set SEL_N's slope.

At ff_hot (`signoff sim` of the boost bench on c9222a4, build/read/boost_ff_att3, against build/read/boost_ff_base on df30c88) code 10 came to -63.4 mV at 0.55 V and -83.4 mV at 0.75 V, against -62.0 and -81.1 mV before. The droop rate rose from 0.155 to 0.217 mV/ns at 0.55 V and from 0.179 to 0.255 mV/ns at 0.75 V, from the wider pull-up. The level at 0.55 V stays outside the -135 to -65 mV window that boost_margin asks for, as it was before, and the limits of -150 and -50 mV hold.

Attempt 2, the sense amplifier's input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The StrongARM's 4/0.5 um input pair put 6.1 fF on a selected bitline. At 2/0.5 um the bitline differential rose by 4.3 mV and the decision came 1 ns sooner. On a hand copy of the offset bench at ss_cold with 100 mV at its input, the decision took 4.48 ns at 4/0.5 um, 4.03 ns at 2/0.5 um, 3.96 ns at 2/0.3 um and 3.92 ns at 1.5/0.5 um. Wider tail or cross-coupled devices gained under 0.1 ns or lost time. We kept L = 0.5 um for the offset.

Attempt 3, the replica comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Probes of the replica column in the read of a 1 (attempt 2, VDDL 1.08 V) showed RBL 20 mV down 3.8 ns before FIRE, the comparator's output at VDD/2 17 ns after FIRE, SET_N 7.4 ns after that and DONE_V 4.7 ns after SET_N, with RBL 139 mV below precharge at DONE_V. The comparator's output rises slowly through the inverter that follows it. A stronger inverter and latch pull-up (MNS 0.6/0.3, MPLA 0.6/0.3, build/read/hand/r1_1.08) loaded that output and moved nothing (65.80 ns). A narrower RBL device raises the comparator's overdrive for the same fall of RBL. At 0.45 um (r2_1.08) the read took 61.92 ns with 127.0 mV, and at 0.3 um, twice MN2, 58.57 ns with 121.8 mV. RBL still stood about 130 mV below precharge at DONE_V. The differential gave back only 10 mV for those 7 ns, in the read of a 0 (which sets it) and the read of a 1 alike.

Where the read stands
~~~~~~~~~~~~~~~~~~~~~

Attempt 3 meets the specification's 60 ns at both ends of VDDL in these hand runs, 1.4 and 2.1 ns inside it, and misses the plan's aim of 50 ns. What is left, in the order we would take it:

- FIRE comes 7 ns after the selected row reaches 10 % of VDD, in the booster's dummy wordline detector. A faster detector would bring the boost, and so the split of both bitlines, forward with no cost in differential.
- MNDB and MPP trade speed against boost depth and droop at every size we tried, so the row driver has little more to give within the length rule.
- The sense decision, output latch and DOUT path take 11 ns, inside their 18 ns budget.
- Every ns taken between the wordline's fall and SAE costs bitline differential, which is 121 mV at ss_cold in the read of a 0.

The cell-failure bench now prints read_split_mv, the chosen pair's differential where its group's SAE rises in the read, signed positive towards the written data, and the row read_split_under_mismatch holds it at 100 mV or more in 30 samples at ss_cold and 0.55 V. On the state of attempt 2 (row driver and input pair as committed, the comparator's RBL device still 0.6 um), `signoff sim` of the bench at ss_cold with three samples (build/read/cf_ss_att2) gave 169.8, 152.3 and 148.2 mV at 0.55 V, and 296.9, 284.6 and 277.5 mV at 0.75 V, with no failure. Hand runs of samples 1 and 3 with BL and BLB measured at the column's SAE (build/read/hand/chk_s1 and chk_s3) gave the same split within 0.13 mV. The same three samples on c9222a4, with the comparator of attempt 3 (build/read/cf_ss_att3), gave 160.3, 142.7 and 138.8 mV at 0.55 V, about 9.5 mV less each, with no failure. We have not run the 30 samples of the row.

Other corners and benches on c9222a4, each nominal at VDD 0.55 V and the corner's VDDL unless named:

=========================================  ==========  ============  ==============  ==============  =====================================
Run                                        access_ns   differential  sense after     wordline at     Folder
                                                       (mV)          replica (ns)    sense (mV)
=========================================  ==========  ============  ==============  ==============  =====================================
read, fs_hot                               19.09       158.8         1.63            -81.5           build/read/hand/fs055_att3
read, ff_hot at 0.55 V, VDDL 1.32 V        8.83        193.7         1.14            -71.8           build/read/hand/ff055_att3
read, ff_hot at 0.75 V                     4.92        305.6         0.77            -90.6           build/read/hand/ff075_att3
read, sf_cold                              20.30       175.1         1.80            -79.8           build/read/hand/sf055_att3
=========================================  ==========  ============  ==============  ==============  =====================================

- The fs_hot run is `signoff sim`'s own deck of c9222a4, rerun by hand after signoff's 20-minute limit stopped it on a full machine. The ff_hot and sf_cold runs are the ss_cold deck with the corner's models, temperature and supplies put in its header.
- The standby bench at ff_hot (`signoff sim`, build/read/standby_ff_att3) gave 3.39 nA a bit, as before the changes, against the specification's 3 nA.
- The offset bench at tt with 5 mismatch samples (`signoff sim`, build/read/offset_tt_att3) gave a sigma of 3.75 mV, offsets from -3.31 to 5.49 mV, against 15 mV. The row asks for 30 samples, which we have not run, and we have not run the offset bench at ss_cold with mismatch.
- We have not run `signoff sim` of the read bench at ss_cold on c9222a4, nor the read at tt, the read at VDD 0.75 V at ss_cold, sf_cold and fs_hot, or the boost bench's 30 mismatch samples.

Standby leakage
---------------

The standby bench gave 3.39 nA a bit at ff_hot in the whole run on 7f1b1f9, against the limit of 3 nA and the plan's aim of 2.5 nA. A `signoff sim` of the bench at ff_hot on 21458db gave the same 3.389 nA a bit, with 168.5 nA on VDDL (build/standby/base).

**Split by block.** We copied that run's deck and gave each block of the macro a VDD or VDDL source of its own, and read each source over the bench's window, 1399 to 1599 ns. The deck is the extracted core with the schematic periphery at ff_hot, VDD 0.75 V and VDDL 1.32 V, with the run's options, run by hand with ngspice (build/standby/hand/split_base). Its blocks sum to 867.2 nA on VDD against the bench's 867.5 nA. The second column is the same split of the bench's deck on 1af3ac2, in which each block's source is a 0 V source in series with the bench's own supply, so that one run gives both the split and the bench's figures (build/standby/hand/split_try3).

==========================================  ==========  ==========
VDD, nA                                     21458db     1af3ac2
==========================================  ==========  ==========
Core, drawn and extracted                   267.8       267.8
Precharge (the bitlines' leakage)           162.1       122.7
Replica precharge                           8.0         8.0
Row drivers                                 76.8        76.8
Input latches                               75.8        59.9
Sense amplifiers                            61.8        61.8
Output latch                                36.4        36.4
Booster                                     29.1        29.1
Column predecode                            27.6        14.2
Row gates (NAND3)                           25.8        25.8
Down drivers                                21.2        6.0
Write selects (NOR2)                        17.9        6.9
Row predecode (NOR2)                        14.5        6.2
Write hold                                  11.8        9.9
Replica detector                            11.4        11.4
Write drivers                               8.1         8.1
Sense enables                               7.9         7.9
Row enable driver                           3.2         3.2
Column mux                                  0.0         0.0
Total                                       867.2       762.1
==========================================  ==========  ==========

==========================================  ==========  ==========
VDDL, nA                                    21458db     1af3ac2
==========================================  ==========  ==========
Sequencer (kit cells)                       82.2        80.7
Write hold                                  26.9        5.5
DONE level shifter                          24.6        24.6
DOUT level shifter                          22.4        22.4
DOUT buffer (kit cell)                      7.3         7.3
The bench's load on DOUT                    5.1         5.1
Total                                       168.5       145.6
==========================================  ==========  ==========

- Precharge carries the bitlines' leakage into the cells' access devices and, before the footer, into the write drivers' pull-downs. With the core and the replica's precharge the array takes 398.5 nA, 1.56 nA a bit, which agrees with the drawn core's 1.55 nA a bit. The periphery took 469 nA and now takes 364 nA.
- Most of the periphery's current went through devices that are off with VDD across them. These were the 0.13 um PMOS of the gates, the single off NMOS over a bitline in each write driver, and long NMOS where the critical path chose L = 0.3 um.
- On VDDL the write hold's shifter leaked about 20 nA through its input NMOS that is off in standby, and each level shifter leaks as much through the same device. The sequencer's kit cells take half of VDDL.

**Device figures.** One 1 um device from DC hand runs with the kit's models (build/standby/hand/device), off current at ff, 85 C with 0.75 V across it, on current at ss, 0 C with 0.55 V on gate and drain, and the NMOS with a VDDL level of 1.08 V on its gate:

=========  ==========  ==========  ==========  ==========  ==============
L, um      NMOS off,   PMOS off,   NMOS on,    PMOS on,    NMOS on, gate
           nA          nA          uA          uA          1.08 V, uA
=========  ==========  ==========  ==========  ==========  ==============
0.13       1.27        2.76        3.17        2.03        206
0.15       1.85        1.66        4.75        2.29        209
0.2        3.82        0.88        8.72        2.50        209
0.3        7.20        0.51        12.61       2.33        190
0.5        9.87        0.32        13.03       1.81
=========  ==========  ==========  ==========  ==========  ==============

- An lv NMOS leaks more as its channel grows, and at ss_cold its current grows about as fast, so its leakage for a given drive hardly moves with length (0.40 nA per uA at 0.13 um, 0.44 at 0.2 um, 0.57 at 0.3 um). Only stacks and width cut it. Two 0.13 um NMOS in series leak 0.35 nA/um, two 0.2 um 1.09 and two 0.3 um 2.21.
- An lv PMOS at L = 0.2 um leaks a third of 0.13 um and drives a fifth more at ss_cold, but a fifth less at fs_hot (5.68 against 7.22 uA/um).
- With a VDDL level on its gate an NMOS at 0.13 um drives as much as one at 0.3 um, for a sixth of the leakage.

**Changes.**

- The two data devices of each write driver end on a shared node, WRITE_FOOT, which one 1/0.13 um NMOS (write_footer) connects to VSS while WE is high. WE comes from the sequencer on VDDL, turns the footer on a stage before WSEL rises, and holds it off in standby and whenever VDDL is absent. Each pull-down stack then holds two off devices against its bitline, and the bitlines' current fell by 39 nA. The write driver gained the pin FOOT, so the model's capacitance deck passes it too.
- The write hold's shifter input that is off in standby (MNLB) ends on a 1/0.13 um footer gated by WE. A read leaves the shifter as it is, and MNLA, which has no footer, sets LEVEL_N low again at each precharge, so each write starts from the waiting state. The delay chain's first and last PMOS moved to L = 0.2 um.
- The PMOS of NOR2 and NAND2 moved to L = 0.2 um with their widths kept (1 and 0.6 um). They decode the address during the setup time and gate WE into WSEL, and none lies between CLK and DOUT.
- The down drivers have a cell of their own, down_driver, with a 0.6/0.13 um NMOS, since their inputs are VDDL controls. The control-line driver keeps its 0.6/0.3 um NMOS for its VDD inputs (OPEN_N and WLE_N).
- The input latches' buffer NMOS went from 0.8/0.2 to 0.4/0.2 um. At 0.8 um its fall outran the buffer's PMOS rise nearly three times at ss_cold, and at 0.4 um it still drives 3.5 against 2.5 uA, so the rise still sets when the address settles.

Attempts on the standby bench at ff_hot:

=======  ===============================================  ==============  ==========  ==============================
Attempt  Change                                           VDD, nA a bit   VDDL, nA    Run
=======  ===============================================  ==============  ==========  ==============================
0        none, 21458db                                    3.389           168.5       build/standby/base
1        footers, NOR2, NAND2, write hold, down drivers   3.039           145.6       build/standby/try1
2        and the latch buffers, NAND3 NMOS 0.9/0.2 um     2.946           145.6       build/standby/try2
3        NAND3 back to 0.6/0.3 um (1af3ac2)               2.977           145.6       build/standby/hand/split_try3
=======  ===============================================  ==============  ==========  ==============================

Attempt 1 ran on the tree of a963d1a before its latch and NAND3 changes, and attempt 2 on a963d1a. The third run's `signoff sim` stopped at the bench's 20-minute limit with the machine full, so its figures come from the hand run of the same deck with the split's 0 V sources.

**Read at ss_cold.** The read bench at ss_cold, VDD 0.55 V and VDDL 1.08 V (`signoff sim`), gave access_ns of 75.16 ns on 21458db (build/standby/read_base), 76.90 ns on a963d1a (build/standby/read_try2) and 75.39 ns on 1af3ac2 (build/standby/read_try3), with a bitline differential of 127.6, 127.1 and 127.1 mV. Hand runs of the first read of these decks with a measure on each step (build/standby/hand/diag_NAME) showed that the 0.9/0.2 um NAND3 slowed WLE and SEL_N and put the wordline 1.48 ns later, which is why it went back. On 1af3ac2 each step up to DONE_V came as early as before or earlier (DONE_V 0.15 ns earlier), and the 0.22 ns came from DONE to SAE, inside the sequencer's kit cells, which we did not change. With a 0.2 ns step limit in place of 1 ns the two decks put DOUT 74.58 ns (21458db) and 74.46 ns (1af3ac2) after CLK, so that 0.22 ns belongs to the step limit and not to the circuit. With VDDL at 1.32 V the read bench gave 75.12 ns on 1af3ac2 (build/standby/read_try3_132), against 75.21 ns on c272ec8 (build/lead/read_ss_cold_step1). We did not run it on 21458db.

**Writes at fs_hot.** The cell-failure bench at fs_hot, 0.55 V, on 1af3ac2 with mismatch seeds 1 to 3 wrote and read back every cell (failures 0 in each), with flip_ns of 7.45, 9.58 and 6.73 ns in pulses of 35.92, 37.41 and 36.39 ns, so pulse_over_flip was 4.82, 3.91 and 5.41. The decks are those of `signoff sim` (build/standby/cf_fs_hot), whose 4-minute limit a sample overran with the machine full, so we ran them by hand (build/standby/hand/cf). The footers add devices, so these seeds draw other mismatch than the same seeds before, and we did not rerun them on 21458db.

**Proposals for the cells of the read path.** We measured the sizes below in a block deck at ff_hot that holds each cell twice in its standby state, once as drawn and once as proposed, each on a supply of its own (build/standby/hand/blocks, a hand run of a copy of the cells of 1af3ac2's standby run). As drawn, the deck gives each block's share of the macro's split within 0.2 nA. We did not time these sizes, and they are the read path's to check.

=====================  ================================================  ===========  ===========  ==========
Cell                   Proposed change                                   As drawn,    Proposed,    Saving,
                                                                         nA           nA           nA
=====================  ================================================  ===========  ===========  ==========
row_driver, 17         MPP 0.45/0.2 um and MPT 0.6/0.2 um                76.8         38.5         38.3 VDD
output_latch           gather and direct PMOS at L = 0.3 um, MNCS and    36.3         26.0         10.3 VDD
                       MNCR 2.9/0.2 um
sense_amp, 8           tail as two 4.4/0.2 um NMOS                       61.7         53.2         8.5 VDD
booster                MNS0A to MNS2A 1.45/0.2 um, MNE1 0.45/0.2 um,     29.1         23.2         5.9 VDD
                       MPE2 1/0.2 um
level_up, DONE         MNA and MNB 2.9/0.2 um, MPO 0.6/0.2 um            24.6         20.2         4.3 VDDL
level_up, DOUT         the same                                          22.2         20.1         2.1 VDDL
=====================  ================================================  ===========  ===========  ==========

- The row drivers' two PMOS are off in all 17 drivers in standby with VDD across them, and leak about 3.3 of each driver's 4.5 nA at L = 0.13 um. Their leakage also reaches VBOOST through the on predriver NMOS during a boost, and at L = 0.2 um it falls to a third, while they drive a fifth more at ss_cold and a fifth less at fs_hot. This is the largest path left, and with it the macro would idle at about 2.83 nA a bit.
- With all four VDD changes the macro would idle at about 2.73 nA a bit. The rest of the way to 2.5 nA lies in the NMOS that are off in standby (the input latches' 60 nA, the NAND3 row gates, the sense amplifier tails), which at a given drive leak the same at any length and need stacks, or headers where R38 allows them.

**Benches.** The standby bench now checks DOUT before the edge after the read and each idle cycle and 1 ns before its end, and takes the leakage from its last 200 ns only where that current is within 1 % of the 200 ns before it on both rails. Otherwise, or when DOUT has lost the read's 1, leakage_na_per_bit reads 1000 nA, which fails the row, and measured_na_per_bit keeps the figure. On 1af3ac2 the two windows differed by 0.19 % on VDD and 0.08 % on VDDL. The workload bench checks DOUT before the edge after each write that follows a read, 15 checks where it had 8. A `signoff sim` of the workload bench at tt, 0.6 V on 1af3ac2 passed all 15 with 0 errors and gave 3.33 uW, 1.48 uW on VDD and 1.85 uW on VDDL (build/standby/workload_tt). The footers' gates and the WE wire add to VDDL's load in each write, and we did not run the workload bench on 21458db to part that from the other changes since the last figures in this file.

**Operating point after the merge.** With the read path's cells and these cuts together (the merged tree of 3bec6c7, whose standby bench gave 2.979 nA a bit at ff_hot in build/lead/m1), the read at ss_cold, 0.55 V and VDDL 1.32 V stopped before its first step: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed (build/lead/m1/read_ss_cold). The same read at VDDL 1.08 V found its operating point only by source stepping and gave 58.33 ns. On the read path's own branch dynamic gmin stepping succeeded, and on this branch it had already failed at ss_cold, where source stepping rescued it. Hand runs of the failing deck, each with one block put back (build/lead/op):

===================================================  =====================================================
Change to the failing deck                           Operating point
===================================================  =====================================================
write hold's shifter footer removed                  every method failed
write footer shorted                                 dynamic gmin stepping failed (run stopped there)
VDDL down drivers' NMOS at 0.6/0.3 um                dynamic gmin stepping failed (run stopped there)
input latch buffer NMOS at 0.8 um                    dynamic gmin stepping failed (run stopped there)
NOR2 and NAND2 pull-ups at L = 0.13 um               dynamic gmin stepping succeeded, 57.94 ns, 0 errors
===================================================  =====================================================

The NOR2 and NAND2 pull-ups therefore went back to L = 0.13 um. We have not found why the longer pull-ups make the operating point so hard to find. At L = 0.13 um the standby bench at ff_hot gave 3.109 nA a bit (build/lead/op/standby_gates), over the limit again. The row drivers' proposal above then went in for MPP alone, at 0.9/0.2 um, since the read path had widened it to 0.9 um and already lengthened MPT to 0.3 um. In hand runs of the same decks it gave 2.993 nA a bit at ff_hot with 145.6 nA on VDDL (build/lead/op/mpp_standby), and 57.26 ns at ss_cold, 0.55 V and VDDL 1.32 V with 128.6 mV at SAE, its operating point found by dynamic gmin stepping (build/lead/op/mpp_read). That is 0.1 nA a bit inside the limit, so the next cuts are the output latch, the sense amplifier tails and the booster's switches from the table above.

Operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

On 8af07ad, with the NOR2 and NAND2 pull-ups back at L = 0.13 um, `signoff sim` of the cell-failure bench at ss_cold ran 30 samples at each VDD (build/lead/m3/cellfail_ss_cold). All 30 at 0.55 V found their operating point by dynamic gmin stepping and wrote and read every cell, with read_split_mv at least 119.68 mV. At 0.75 V, which no cell-failure row judges:

- Samples 10 and 20 could not find an operating point by any method.
- Sample 7 stopped at 113.8 ns with "timestep too small".
- Sample 11 found its operating point only by the transient method. Its wordline pulse was 18.0 ns, the written cell never flipped, and 6 cells were wrong.

The whole run on 21458db found every operating point, so the cause lies in the changes since. Hand runs of samples 10 and 11 at reltol 2e-4 (build/lead/op11) again found their operating points only by the transient method. Sample 11 then wrote its cell in 2.77 ns within an 18.2 ns pulse (6.58), read it back, and had one cell wrong, the half-selected cell of column 6. That cell held the opposite of its preset from 100 ns on, with its low node never above 15.5 mV, so it started wrong rather than flipped. A cell that flipped after 100 ns would have shown its low node near half of VDD in that measure, and before 100 ns no access had begun. We therefore read the failures as presets lost in an operating point that only the transient method found, not as the circuit failing to write. The fault to find is why the operating point is this hard at ss_cold since 21458db, with the split of the changes on samples 10, 11 and 20.

Whole run within its time
-------------------------

The whole run on a160d13 did not finish within CI's 120 minutes. Its rows had all been judged, and the planted faults were still running when CI stopped it. By our estimate from single runs its rows needed about 950 CPU minutes, against 706.7 on 7f1b1f9. The read's 1 ns step limit, the 30 cell-failure samples of read_split_under_mismatch and heavier runs of every macro deck since the read path and standby changes make up the difference. The pattern took about 45 % of it and the cell-failure bench about 30 %.

ngspice's accounting of the pattern at tt, part 1, to 2.2 us (hand runs of the generated deck on a160d13, whose folders we did not keep) gave 18,721 Newton iterations over 4,187 time points, 664 of them rejected, and 91 % of the time in loading the matrix. Each change below was made alone:

==================================  ==========  ===========  ========  ====================
Change                              Iterations  Time points  Rejected  Result
==================================  ==========  ===========  ========  ====================
none                                18,721      4,187        664       reached 2.2 us
2 ns step limit                     --          --           --        stopped at 1.127 us
5 ns step limit                     --          --           --        stopped at 0.926 us
abstol 0.1 nA                       18,149      4,185        663       reached 2.2 us
vntol 10 uV and abstol 10 pA        18,268      4,197        656       reached 2.2 us
trapezoidal integration             14,956      3,283        326       reached 2.2 us
trtol 20                            13,457      3,103        238       reached 2.2 us
chgtol 5e-14                        12,449      2,834        110       reached 2.2 us
chgtol 1e-13                        11,286      2,664        43        reached 2.2 us
==================================  ==========  ===========  ========  ====================

The charge tolerance is the floor under which ngspice's truncation-error test ignores a charge error. At the default of 1e-14 C the test keeps rejecting steps, and at 1e-13 C the step limit sets most time points. Against the default, chgtol 1e-13 moved WLE's nine rising edges by 0.13 to 0.22 ns, DONE's by up to 0.60 ns and DOUT's first edge by 1.14 ns, where the pattern checks DOUT 80 ns later. With chgtol 1e-13 and a 2 ns step limit part 1 stopped at 1.129 us again.

**Stops.** A looser truncation test lets the step grow through the moments where iterates overflow, and the stops came back:

- The whole run on be23959 gave the pattern chgtol 1e-13 with its 1 ns step limit. All four parts at tt ran to their ends with 0 errors in 906 to 951 s of CPU each, and so did all of fs_hot and three parts each of sf_cold and ss_cold. All four parts at ff_hot stopped (at 0.303, 4.282, 5.602 and 1.716 us), and so did sf_cold part 3 (0.931 us) and ss_cold part 4 (0.824 us). We stopped that run after its pattern.
- Hand runs of eight of its decks with chgtol 3e-14 stopped ff_hot parts 1 and 3 and sf_cold parts 1 and 3 (at 2.884, 2.400, 1.530 and 3.314 us). sf_cold part 1 had ended at 1e-13 and at the default.
- The cell-failure deck at chgtol 3e-14 moved the flip time, the pulse over flip and the read split by under 3 % (table below), but `signoff sim` of 43 samples at sf_cold stopped three of them (samples 9 and 21 at 129.9 and 129.1 ns, sample 30 at 312.6 ns), where the whole runs at the default stopped one sample in 200.

Hand runs of the stopped decks of be23959 with a 0.5 ns step limit in place of 1 ns ended all four ff_hot parts, sf_cold parts 1 and 3 and tt part 1 with 0 errors, in 1,167 to 1,315 s of CPU each with ten runs on the eight cores. ss_cold part 4 was stopped by hand before its end to free the machine. The whole run on bec9f5c took that deck, and its tt part 3 stopped at 5.112 us after 962 s, where the 1 ns deck had ended it at both tolerances. We stopped that run as well.

Every change of the step control thus moves the stops, and a tighter one costs the time that the tolerance saved. The pattern deck takes chgtol 1e-13 with the 1 ns step limit, as on be23959, since only that deck has both fitted the time and ended all four parts at tt, which the row pattern_typical judges without a pending row. Its six stopped parts at ff_hot, sf_cold and ss_cold stay in the tool row of pattern_corners. Ending them needs the cause of the overflow found, not another step setting. The cell-failure deck keeps the default tolerance.

Hand runs of the cell-failure deck on the lowest-ratio and lowest-split samples of the last `signoff sim` runs (generated decks on 8af07ad, which has a160d13's circuit, extracted core, folders not kept):

==============  ========  ==========  ========  ===============  =========  ===========
Sample          chgtol    Iterations  Flip, ns  Pulse over flip  Split, mV  Disturb, mV
==============  ========  ==========  ========  ===============  =========  ===========
sf_cold, 6      1e-15     5,060       3.29      9.85             212.6      33.0
sf_cold, 6      default   3,221       3.28      10.07            213.2      30.5
sf_cold, 6      3e-14     2,430       3.28      10.07            212.7      28.9
sf_cold, 6      5e-14     2,405       3.29      10.54            212.6      27.5
sf_cold, 6      1e-13     2,034       3.60      9.14             200.8      22.1
fs_hot, 3       default   2,797       7.62      5.19             200.5      9.07
fs_hot, 3       3e-14     2,265       7.83      5.15             194.4      8.50
ss_cold, 17     default   2,902       23.87     3.58             128.8      11.85
ss_cold, 17     3e-14     2,359       23.70     3.60             127.2      11.28
ss_cold, 19     default   3,228       25.41     3.68             119.7      8.95
ss_cold, 19     3e-14     2,470       25.38     3.67             118.0      8.24
==============  ========  ==========  ========  ===============  =========  ===========

The read-disturb peak at the default already reads 8 % under its value at chgtol 1e-15, so the peak is a figure of the time step as much as of the cell. No row judges it.

Two other changes to the cell-failure deck saved nothing worth taking:

- A 100 ns cycle in place of 200 ns, with the read 100 ns earlier, took 2,602 iterations against 2,695 for the transient of sample 6. The falling CLK edge and the pins' moves cost the iterations, not the idle time.
- The operating point took 526 iterations, 100 of them in direct Newton, which also failed with 500. Dynamic gmin stepping found it. Skipping direct Newton saved those 100, while spice3 gmin stepping, source stepping alone and the transient operating point all failed. We kept ngspice's default order.

**Cell-failure stops after the read path and standby changes.** The whole run on 84a15f1 ran the cell-failure deck unchanged since a160d13 at the default tolerance. Ten samples at sf_cold, one at fs_hot and one at ff_hot and 0.75 V stopped with "timestep too small", most near 129 ns in the write's release and the ff_hot one at 100.9 ns at the write's rising CLK edge. The whole run on 21458db, before those changes, stopped one sample in 430. Every sample that ran had 0 failures. The stopped samples stand in signoff/pending as tool rows, and no attempt on them is recorded yet.

**The write hold's release in one step.** `signoff sim` of the cell-failure bench at sf_cold with 80 samples (commit c66f1e7, extracted core) stopped samples 38, 48, 58, 67, 70 and 76 at 0.55 V between 128.5 and 131.2 ns, as in the whole run, and samples 45, 61 and 71 at 0.75 V near 108.8 ns. A hand run of sample 38 stopped again at 128.811 ns, and its saved nodes show what led there. From 120.8 ns the write hold's delay chain switched slowly through its 0.15/2 um devices, so the truncation test let the step grow to the deck's 2 ns limit. The last accepted point, at 128.811 ns, caught DELAYED at 0.25 V with LEVEL_N pushed to -46 mV, at the start of the DONE shifter's regenerative flip. The next 2 ns step had to take the whole flip of the shifter, WAIT, BLOCK_N and DONE, and its Newton iterates overflowed. The node that ngspice names at the stop (boost0, clk or col1, all pins) only marks where the poisoned solution was first seen.

We ran each stopped deck again by hand with a 1 ns step limit in place of 2 ns, the limit that the read, power-up and pattern decks already take. Each ran to its end with no failure:

==============  ======  ===================  ========  ===============  =========
Corner          Sample  Stop at 2 ns         Flip, ns  Pulse over flip  Split, mV
==============  ======  ===================  ========  ===============  =========
sf_cold, 0.55   38      128.811 ns           4.00      8.41             211.1
sf_cold, 0.55   48      130.335 ns           3.91      8.64             223.7
sf_cold, 0.55   58      128.454 ns           3.62      9.33             193.0
sf_cold, 0.55   67      129.978 ns           3.38      10.16            219.7
sf_cold, 0.55   70      131.196 ns           3.60      10.21            231.8
sf_cold, 0.55   76      128.640 ns           4.67      6.92             170.2
sf_cold, 0.55   155     128.204 ns           4.34      7.54             194.5
sf_cold, 0.55   158     129.576 ns           3.23      10.80            205.7
sf_cold, 0.55   170     132.101 ns           3.25      10.93            204.7
sf_cold, 0.55   176     128.660 ns           3.31      10.31            211.3
sf_cold, 0.75   45      108.834 ns           0.79      14.56            345.9
sf_cold, 0.75   61      108.611 ns           0.89      12.76            296.2
sf_cold, 0.75   71      109.178 ns           1.04      10.95            307.4
fs_hot, 0.55    130     131.729 ns           6.91      5.40             193.9
ff_hot, 0.75    3       100.888 ns           0.94      11.08            376.5
==============  ======  ===================  ========  ===============  =========

The samples past 80 and the fs_hot and ff_hot decks were made from the sf_cold deck of that run with the seed, the corner's model sections, temperature and supplies changed, and each stopped at 2 ns where the whole run on 84a15f1 had stopped it, so they are the same samples. On samples 1 and 2 at sf_cold, run side by side, the 1 ns limit took 36.7 and 37.3 s of CPU against 35.6 and 35.9 s, about 3 % more. It moved the flip time from 3.53 to 3.63 ns and from 3.63 to 3.66 ns, and the pulse over flip from 9.45 to 9.12 and from 8.83 to 8.76. The cell-failure deck now takes the 1 ns limit (scripts/macro_benches.py). Whether any other sample stops with it is known only from a whole run.

The whole run on 24031ce ran the cell-failure deck with the 1 ns limit, and all 460 of its samples ended. Samples 38, 48, 76 and 170 at sf_cold, 130 at fs_hot and 3 at ff_hot gave the same figures as the hand runs above, to the printed digit.

Write release at ss_cold
------------------------

The whole run on 24031ce printed a read-disturb peak of 288.8 mV in cell-failure sample 16 at ss_cold and 0.55 V, one of the 30 samples of read_split_under_mismatch, against at most 59.7 mV in the 200 samples at sf_cold. The peak fell at 211 ns, in the precharge after the write, in the half-selected cell of column 3. The cell held, and all 16 cells were right at the end of the run. Samples 22 and 28 of the same row peaked at 104 and 72 mV, the other 27 at most at 18 mV.

We ran that sample's deck from the whole run again by hand with every node saved:

- The write's DONE reached VDDL/2 only at 199.2 ns, 99.7 ns after the rising CLK edge and 0.3 ns ahead of the falling one, so the release came with the falling edge.
- WLE_N rose from 199.3 ns and precharge restarted at 201.5 ns, in the order that the plan gives. The wordline itself held -95 mV until about 211 ns and crossed ground only at about 223 ns, since the released row driver and VBOOST recover slowly at ss_cold and 0.55 V.
- For about 20 ns the bitlines of every half-selected column were therefore back at VDD while the boosted wordline was still fully on. In column 3 the low node rose to 289 mV, about half of VDD, and then fell back.

In a read DONE comes about 40 ns after the edge at ss_cold, and the wordline is off long before precharge. Only the write, whose DONE the write hold delays, meets precharge with its wordline on. The plan starts precharge after the released controls and not after the wordline. A fix would hold precharge until the dummy wordline, which has a row driver of its own of the same size on the same VBOOST, is back above ground. That changes the sequencer's release path and needs a whole run, so it is not done yet. No row judges the half-selected cells at ss_cold, and the finding stands in signoff/pending.

Read access under mismatch
--------------------------

The read bench holds the access with nominal devices only. Its reads run again with the kit's mismatch in the bench read_mismatch, with each input launched just after the rising edge of the cycle before. On 600367d at ss_cold, 0.55 V and VDDL 1.08 V (`signoff sim`, extracted core), samples 1 and 2 read in 60.38 and 80.11 ns and the other eight in 53.90 to 58.98 ns. FIRE to DONE_V ran from 17.1 to 43.3 ns, while no other step of the budget moved by more than about 2 ns.

**Cause.** Two things set DONE's spread:

- With one replica cell, RBL stood about 135 mV below precharge when DONE_V rose, near the floor of a PMOS-access bitline (the access device's threshold above its boosted gate, about 190 mV below precharge at ss_cold). RBL falls at only about 3 mV/ns there, so a weak replica cell or a few mV of offset move DONE by several ns.
- The comparator's pair (0.3 and 0.15 um at 0.13 um) and mirror (0.3/0.13 um) carry 11 to 28 mV of threshold mismatch each. A 20 mV shift of one of the pair's or the mirror's devices moved DONE by 1.6 to 7.1 ns in nominal hand runs, the mirror's output device the most.

**Block deck.** We timed DONE in a hand deck of one access: the extracted core of 600367d, the row decoder, the booster, the replica column, the columns' precharge and each sense group's mux and sense amplifier as the bitlines' load, driven from VDDL sources through 1 kohm and the down drivers. At ss_cold it gives FIRE to DONE_V within 1 ns and the bitline differential 5.2 ns after DONE_V within 0.5 mV of the read bench's nominal figures. Each row below is 30 mismatch samples (seeds 1 to 30) with DONE_V timed from the access's start; the split is the read cell's bitline differential 5.2 ns after DONE_V. The folders were not kept.

=====================================================  ===========  ===========  ==========  ===========  ============
Detector and replica                                   Nominal, ns  Mean, ns     Sigma, ns   Latest, ns   Split, mV
                                                                                                          nominal
=====================================================  ===========  ===========  ==========  ===========  ============
600367d, one replica cell                              38.59        41.93        6.74        57.31        127.6
the same, comparator without mismatch                               38.70        1.80        43.41
the same, comparator and replica cell without                       38.74        0.73        40.03
mismatch
comparator eight times wider, one cell                 38.13        39.12        3.83        50.60        126.2
comparator sixteen times wider, one cell               40.40        41.08        5.61        61.65        129.5
comparator eight times wider, two cells                36.19        36.70        2.28        42.13        122.1
comparator eight times wider, four cells               35.52        35.76        2.09        39.58        120.5
the same, comparator without mismatch                               35.61        0.58        37.24
taken: the same with the standby lengths (af84f8a)     35.29        35.80        1.84        39.88        120.3
=====================================================  ===========  ===========  ==========  ===========  ============

- A wider comparator alone did not help, since its gate load slowed RBL and kept the trip near the floor.
- With four cells RBL is past the trip before the comparator's tail and header are fully on, so the rise of EN sets DONE at ss_cold. A 10 mV shift of MPE or MNEB then moved DONE by 1.8 and 1.4 ns, and of any other device by at most 1.1 ns. Wider or longer enable devices brought DONE so early that the nominal split fell to 111.9 to 115.9 mV, so they stay at 0.6/0.13 um. We did not run their spread.
- The comparator's PMOS that are off in standby take L = 0.3 um, which leaks a fifth of 0.13 um at ff_hot, and the standby bench at ff_hot fell from 2.993 to 2.984 nA a bit.

**Macro.** `signoff sim` of read_mismatch at ss_cold on the taken circuit gave 52.66 to 57.69 ns with VDDL 1.08 V and 52.22 to 57.04 ns with 1.32 V over samples 1 to 10 with the 1 ns step limit, and 52.29 to 57.16 ns and 51.57 to 56.82 ns with 0.5 ns, each with every read right. The read bench gave 53.52 ns at ss_cold and at least 117.6 mV at SAE at every corner, and the cell-failure bench's read split at ss_cold was at least 115.8 mV over 30 samples (119.1 mV in the whole run on 24031ce). The earlier DONE costs about 7 mV of bitline differential at ss_cold, and under mismatch in read_mismatch sample 5 the bitline differential at SAE fell to 96.2 to 97.0 mV, which no row judges. At 1 ns the read deck at ss_cold and 0.75 V stopped with "timestep too small" at 0.683 us, and the read and read_mismatch decks take a 0.5 ns step limit since.

With the sense path after SAE resized as well (7c1e16d), the read bench gave 51.58 ns at ss_cold and VDDL 1.08 V and 50.65 ns at 1.32 V, with 116.9 mV at SAE, and read_mismatch gave 50.11 to 55.12 ns and 49.02 to 54.31 ns over samples 1 to 10 (`signoff sim`, 0.5 ns step limit). Its lowest bitline differential at SAE was 95.6 mV. The standby bench at ff_hot gave 2.926 nA a bit.

Standby under mismatch
----------------------

The standby bench holds one idle state, CLK stopped low with the strobes, address and data low, with nominal devices. On 5418248 at ff_hot it gave 2.926 nA a bit, and 2.998 to 3.058 nA on mismatch samples 1 to 3, against the limit of 3 nA (`signoff sim`, extracted core). With the clock stopped high it gave 2.947 nA and with the address and data pins high 2.946 nA. The rows standby_under_mismatch, standby_clock_high and standby_pins_high now hold the limit in those runs.

**Split by block.** We took the node voltages at the end of that nominal run and used them as the starting point of an operating point of the same deck in which each block's supply runs through a 0 V source of its own (a hand run of a copy of the `signoff sim` deck, folder not kept). It gives 753.4 nA on VDD against the bench's 748.9 nA, and 153.0 nA on VDDL against 145.6 nA.

==========================================  ==========
VDD, nA                                     5418248
==========================================  ==========
Core, drawn and extracted                   267.8
Precharge (the bitlines' leakage)           121.1
Sense amplifiers                            61.4
Input latches                               60.0
Row drivers                                 41.7
Column predecode and write selects (NOR2)   32.1
Booster                                     29.2
Row gates (NAND3)                           25.9
Output latch                                22.0
Group and column selects (NAND2)            15.1
Row predecode (NOR2)                        14.5
Sense enables                               10.3
Write hold                                  9.9
WLE drivers                                 9.5
Replica detector                            8.9
Write drivers                               8.1
Replica precharge                           8.0
OPEN driver                                 4.5
Down drivers                                3.4
Total                                       753.4
==========================================  ==========

The largest share of the periphery was the sense amplifiers' tails. In standby each tail's two 3/0.3 um NMOS hold the whole of VDD between the precharged input pair and ground, and at L = 0.3 um an lv NMOS leaks about six times as much as at 0.13 um.

**Attempts.** Each change ran the standby bench at ff_hot with nominal devices and samples 1 to 3, the read bench at ss_cold and 0.55 V (`signoff sim`, extracted core), and the offset bench with 30 samples. Standby is in nA a bit, the read in ns and the offset sigma in mV. An empty cell was not run.

========================================================================  =========  ===============  ================  ========  ========
Change                                                                    Standby,   Standby,         Read, VDDL        Offset,   Offset,
                                                                          nominal    samples 1 to 3   1.08 and 1.32 V   tt        ff_hot
========================================================================  =========  ===============  ================  ========  ========
none, 5418248                                                             2.926      2.998 to 3.058   51.58, 50.65
1. one 3/0.3 um tail on a shared footer gated by SAE on VDDL              2.696      2.749 to 2.819   51.20, 49.93      7.28      15.60
2. the same with a 1.5/0.3 um tail                                                                    51.44, 50.25                16.11
3. both tail devices kept, on the shared footer gated by SAE              2.703      2.757 to 2.847   51.79, 50.95                10.11
4. the footer gated by FIRE                                                                           51.76, 50.99
5. the footer 4/0.13 um, driven from FIRE by a buffer of its own (taken)  2.706      2.757 to 2.843   51.64, 50.78      6.95      10.28
========================================================================  =========  ===============  ================  ========  ========

- A single tail on the footer read fastest, but it raised the offset sigma at ff_hot to 15.6 mV over 30 samples, above the specification's 15 mV, and at half its width to 16.1 mV. With both tail devices kept the offset at ff_hot was 10.1 mV. The offset bench drew these samples from a netlist with other devices, so the seeds do not match the earlier runs'.
- On SAE the footer's gate and line loaded the DONE to SAE path. On FIRE they loaded the gate that also starts WLE, and CLK to WLE took 0.08 ns longer at ss_cold. A kit buffer of its own now drives the footer from FIRE, which rises with CLK, so the footer is on long before SAE and off in standby.
- Against 5418248 the taken circuit's read at ss_cold is 0.06 ns longer with VDDL at 1.08 V and 0.13 ns longer with 1.32 V. SAE to the decision took 0.02 and 0.2 ns longer, and each step before DONE moved by at most 0.02 ns.
- The taken circuit gave 2.727 nA a bit with the clock stopped high and 2.726 nA with the address and data pins high. VDDL drew 151.5 nA in the nominal standby run, 5.9 nA more than before, and the footer's buffer is the only device added on VDDL.

Whole run over CI's time again
------------------------------

A whole run of the decks of 71eb6f6 did not end within CI's 120 minutes. The whole run on 5418248, which has the same decks, shared the machine with hand runs and took 210 minutes, and its ngspice logs add up to 1,420 CPU minutes (`python3 scripts/run_times.py`). Its pattern parts at tt took 1,323 to 1,371 s of CPU each. In a later whole run of the same pattern decks with nothing else on the machine they took 845 to 852 s, so the load alone made that run's CPU figures about 1.6 times too large.

Against the 629 CPU minutes of the whole run on 24031ce, three things grew:

- read_mismatch adds 20 reads at a 0.5 ns step limit, 154 CPU minutes in the loaded run.
- The read deck's step limit went from 1 ns to 0.5 ns, and its 12 reads took 85.6 CPU minutes in the loaded run against 37.3.
- The 460 cell-failure samples took 528 CPU minutes in the loaded run against 262, more than the load explains. The replica column on DWL now has four cells and a wider comparator in the cell-failure deck too.

Scaled by the pattern's 1.6, the decks need about 890 CPU minutes, which at the 8 cores and the runs' overhead is over 120 minutes.

A whole run of the decks of 5ff6e15 on a clean clone, mostly alone on the machine and cut off after 57 cell-failure samples, gives figures without the load. Its pattern took 349 CPU minutes, 17.5 a part, since 17 of its 20 parts ran to their ends where 14 did on 24031ce. Its 12 reads took 52.7 CPU minutes. A cell-failure sample took 0.8 CPU minutes against 0.57 on 24031ce, so the 460 samples need about 370. With read_mismatch, the model, power-up, boost, workload and the five standby runs, the decks need about 950 CPU minutes, roughly 135 minutes of wall time, and the cut has to come mostly from the pattern and the cell-failure bench.

One trial let the read decks' step limit follow VDD, 1 ns at 0.55 V and 0.5 ns at 0.75 V, through an `.if` on vdd around `.tran` (`signoff sim` of read and read_mismatch on 42e8880 with the change, the machine loaded). At ss_cold and 0.55 V the read came 0.25 and 0.52 ns later than at 0.5 ns (51.89 and 51.30 ns against 51.64 and 50.78 ns with VDDL at 1.08 and 1.32 V), and the reads at 0.55 V took 651 to 765 s of CPU against 724 s for the read at ss_cold and 0.75 V at 0.5 ns in the same run. The step limit does not set these decks' time, so the change went out again and the read decks keep 0.5 ns.

ngspice's accounting of hand runs showed where a run's time goes besides its transient. The operating point of every macro deck and of the cell-failure deck failed Newton from its zero start and fell back on gmin stepping. It took 496 iterations and 61 s of a pattern run at tt, against 4 s for the first 90 ns of its transient, and 446 iterations and about 9 s of a cell-failure sample's 47 s. A load in that operating point cost about four times one in the transient.

- The read, read_mismatch and cell-failure decks now carry `.nodeset` guesses of their operating points, written by `make nodesets` (scripts/nodesets.py) from run folders at several corners. Each node is fitted as shares of VDD and VDDL at two rail settings, so one guess serves every corner. Where the corners disagree, as the output latch does when it settles either way, the first run's level stands.
- With the guesses, the operating point of a read took 49 to 59 iterations (hand runs at tt, ff_hot, sf_cold and ss_cold).
- The pattern had guesses too, a block for each part, since each part starts from other pin levels. Its operating point at tt then took 39 iterations and 3 s, but in the whole run on 44775e8 part 2 at tt stopped with "timestep too small" at 1.73 us, where the same deck without guesses runs to its end (whole run of the decks of 5ff6e15). The guesses move the solution by microvolts, and that is enough to move the iterate that overflows (section Pattern bench time). The pattern keeps ngspice's own operating point, and its deck is again that of 5ff6e15.
- The cell-failure deck's column and data pins now start low and take the chosen column's levels at 10 ns, 89 ns ahead of the write's edge, so that every sample starts from the same guesses. With the pins held from the start, the 3 of 6 samples whose column differed from the nominal one fell back on gmin stepping. Five mismatch samples at sf_cold then took 13 to 16 % fewer iterations, and their flip, pulse over flip and read split moved by at most 0.4 % (hand runs of the deck with and without guesses). With nominal devices at sf_cold the later pins moved the flip from 3.589 to 3.627 ns, the pulse over flip from 10.20 to 10.07 and the read split from 221.4 to 221.2 mV, and the guesses moved none of the three in its fourth digit (`signoff sim` of each deck).
- The read under mismatch, whose 20 runs are the longest of the own rows, now comes first among them, since the runs start in the order of the rows and the short cell-failure samples then fill the end of the run.
- ngspice gives every instance of the kit's MOS a model of its own, since the model card sits inside the device's subcircuit, so a pattern run holds about 270 MB (ngspice's accounting). With glibc's huge pages for the heap (GLIBC_TUNABLES=glibc.malloc.hugetlb=1, which the Makefile exports), the first 400 ns of pattern part 1 at tt took 133 s against 169 s, and cell-failure sample 5 at sf_cold 48 s against 53 s, each pair side by side beside a whole run, with every printed figure the same to the last digit. Eight cell-failure samples at fs_hot, run eight at a time, took 44.9 s on average against 50.0 s, and six such pattern pieces at four corners, six at a time, 2 to 11 % less, again with the same figures. Huge pages change where the heap lies, not what ngspice computes. With the variable set, `make netlists layout`, the core's extraction, the standby run at ff_hot and the sequencer flow gave the same netlists, layout and figures as the whole run on f2d3a3d (`signoff sim` in a clean clone).
- In the whole run on f2d3a3d the planted SAE fault gave no figure. Its changed RTL synthesises to other inner sequencer nets, and ngspice stops with a .nodeset syntax error on a guess whose node is missing, where a plain number would only be warned about. The fault's patch now also takes the guesses for the sequencer's inner nets out of the deck that judges it, the cell-failure deck since the section below. A guess on any net that a change renames stops the deck the same way, so `make nodesets` has to run again after such a change.

Whole run over CI's time on b2ec6da
-----------------------------------

The CI run of b2ec6da did not end within its 120 minutes. Its decks were those of the whole run on f2d3a3d, which took 119 minutes here, and its SAE fault ran two reads of about four minutes each after every other row, where in that run the fault had stopped at once on a missing guess. We have only the first lines of the CI run's log, so how its time split is not known.

Hand runs in this session showed that the whole run's time is its CPU over the eight cores:

- Eight copies of the first 400 ns of pattern part 1 at tt, started together, took 75.9 s of analysis each, against 76.5 s for one alone, so runs side by side do not slow each other on this machine. With glibc's huge pages the eight took 73.9 s each, about 3 % less.
- Pattern part 1 at tt alone took 713 s to its end, over 8,000 time points and 36,904 Newton iterations, 90 % of it in loading the matrix. The pattern deck stays as it is, since any change to it moves its stops (section Whole run within its time).

So the cut came from the other decks:

- The cell-failure deck integrates trapezoidally. For sample 1 at sf_cold it took 570 time points against 710 with gear, and moved the flip from 3.676 to 3.610 ns, the pulse from 35.72 to 34.75 ns and the read split from 237.0 to 234.7 mV (hand runs). Sample 19 at sf_cold, which gear stops at 108.2 ns, ran to its end.
- The cell-failure deck writes at 50 ns in place of 100 ns, since its operating point already holds the bitlines precharged and its pins settle by 11 ns. With both changes, 20 samples at sf_cold at both VDDs and the two nominal runs took 15.2 CPU minutes, against 19.0 for the 40 sample runs with gear and the 100 ns lead (`signoff sim`, eight runs at a time). In that run the nominal deck at sf_cold and 0.55 V, which no row runs, stopped with "timestep too small" at 266 ns.
- The read and read_mismatch decks release reset at 50 ns and read at 100 ns, with no reset cycle of their own, which takes 200 ns off their 899 ns.
- The SAE fault is judged on a copy of sense_after_replica taken in the cell-failure bench's read at tt, whose runs take half a minute. With the fault's patch the macro raised SAE 11.62 ns ahead of the replica at 0.55 V and 3.05 ns ahead at 0.75 V (`signoff sim` of a patched copy).
- A first try gave the sequencer's inner nets no operating point guess, so that no fault's patch would need to know them. A cell-failure sample's operating point then fell back on gmin stepping, with 1,024 Newton iterations and 17.7 s against 9 iterations with the guesses. The guesses keep those nets, and the SAE fault's patch takes them out of the cell-failure deck.
- The model bench's step measures had the read of 1 at 500 ns written into them. On the read deck without its reset cycle they found no wordline or SAE step, and every model run failed in the whole run on 6ace1af. They now start where the read deck's own rise_start measure does.

The whole run on c94d740 took 81 minutes, 79 of them for the macro's rows and 72 s for the planted faults, and its ngspice runs took 564 CPU minutes against 840 on f2d3a3d. All five planted faults were caught, all 462 cell-failure runs ended, and the pattern's stops were those of f2d3a3d.

Bitline differential in the read under mismatch
-----------------------------------------------

The read_mismatch bench prints the bitline differential at SAE of each read. In the whole run on c94d740, mismatch sample 5 at ss_cold and 0.55 V gave 95.7 mV with VDDL at 1.08 V and 95.0 mV at 1.32 V, under the 100 mV that bitline_differential holds with nominal devices, and the other nine samples gave at least 102.9 mV. Every read returned the right data. No row judged the figure, so we added macro_split_under_mismatch, which holds it at 100 mV in each of the ten samples at both ends of VDDL. `signoff sim` of read_mismatch at ss_cold on 89dbcb4 gave 95.71 mV in sample 5 with VDDL at 1.08 V.

**Cause.** DONE comes from the four replica cells on the dummy wordline, whose mean current sets it, and not from the read cell. The four cells and the wider detector (section Read access under mismatch) brought DONE earlier, which took the nominal split at ss_cold from 127.6 to 120.3 mV in the block deck and left 117.14 mV in the read bench of the whole run. That leaves about 17 mV for the read cell's own mismatch. A hand run of the deck of sample 5 with the bitlines saved showed the split growing by only about 2.3 mV/ns in the last ns before SAE, so a read cell a sixth weaker than nominal ends below 100 mV. read_split_under_mismatch did not see it, because the cell-failure bench's one schematic row reads about 20 mV more than the extracted macro.

**Fix.** A read's DONE now waits a delay on VDD between the detector and DONE's level shifter. The done_delay block puts two inverters on each side of the detector's latch. The first is slow on the edge that sets DONE (L = 1 um) and fast on the edge that clears it, and the second drives the shifter as sharply as the latch did. The delay runs on VDD, so it is longest where the split grows slowest. In hand runs of the block between two inverters and the shifter with nominal devices it added 2.8 ns at ss_cold and 0.55 V, 1.6 ns at tt and 0.55 V and 0.7 ns at ff_hot and 0.75 V, and 1.8 ns to DONE's clear at ss_cold. A write's DONE also waits for the write hold, which starts from the detector's own DONE_VN and is longer, so writes keep their timing.

`signoff sim` on bafdc64 (extracted core):

- read_mismatch at ss_cold and 0.55 V over samples 1 to 10: the lowest split at SAE was 102.17 mV (sample 5 with VDDL at 1.32 V, 102.7 mV at 1.08 V) and the longest access 58.73 ns (sample 6 with VDDL at 1.08 V). Every read was right.
- The read bench at ss_cold and 0.55 V read in 54.95 ns with 124.3 mV at SAE, and SAE came 7.76 ns after DONE_V. The wordline at SAE was at least 78.67 mV below ground at every corner (ff_hot, 0.55 V).

The delay trades access for split at ss_cold, and both rows now sit within 3 % of their limits in the same samples. We tried three other places first (`signoff sim` and hand runs, not kept):

- A delay between SAE and the sense enables gave at least 108.8 mV and at most 57.33 ns in read_mismatch. DONE still released the wordline, though, and at fs_hot and 0.75 V the row had risen to -49.2 mV by SAE, outside boost_hold's window. Its first cut, a NAND whose 1.2 um NMOS had its gate on VDD, added 17 ns at ss_cold, and a shifter to VDDL inside the block would have made a third crossing from VDD to VDDL.
- DONE delayed by an inverter and a NAND and NOR pair took 5.2 ns at ss_cold in the macro, and read_mismatch sample 6 read in 60.67 ns.
- A later trip of the detector would give the same split, but it would also move a write's DONE, which at ss_cold already comes near the falling edge (section Write release at ss_cold).

The whole run on 1254bfb, the first with the DONE delay, stopped 7 of the 20 pattern parts with "timestep too small" (fs_hot parts 3 and 4, sf_cold parts 1 to 4 and ss_cold part 4), where the whole run on c94d740 had stopped 3. The other 13 parts ended with 0 errors. Any change to a deck moves these stops (sections Shunt against the overflow and Whole run within its time), so we ran the 7 stopped decks of that run again by hand with a 0.5 ns step limit in place of 1 ns. All 7 ran to their ends with 0 errors, so the macro read and wrote the whole pattern right at every corner. pattern_corners keeps its tool row in signoff/pending with the new stops.

In the same whole run, cell-failure sample 38 at sf_cold and 0.55 V stopped with "timestep too small" at 81.6 ns, the first cell-failure stop since the deck took trapezoidal integration. With a 0.5 ns step limit in place of 1 ns the same deck ran to its end with 0 failures and a DONE pulse 8.33 times the flip time (hand run), and cell_failures and write_pulse_margin stand in signoff/pending as tool rows.
