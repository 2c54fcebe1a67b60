sonboost datasheet
==================

sonboost is a 256 x 1 always-on SRAM macro in IHP SG13G2 (sg13_lv MOS). Its 16 x 16 array of 6T
cells has PMOS access transistors, and the selected wordline is pulled below ground by a Miller
booster on cap_cmim. The array and its periphery run on VDD from 0.55 to 0.75 V. The sequencer and
every pin run on the logic rail VDDL from 1.08 to 1.32 V. The macro reads and writes at 5 MHz from
0 to 85 C.

This is a first cut. Its tables are written by ``make datasheet`` (``scripts/datasheet.py``) from the
values of one whole sign-off run, and the prose around them is kept by hand. Every table and figure
names its run and says whether it comes from the model, the schematic or the extracted layout.

Block diagram
-------------

::

    VDDL pins                              |  VDD domain
    CLK RST_N RD WR --> sequencer ---------+--> down inverters --> PRE_N WLE_N SAE_N WE_N FIRE_N OPEN_N
                        (kit stdcells)     |
    ROW COL DIN BOOST ---------------------+--> input latches (open while CLK is low, after precharge restarts)
                                           |        |
                                           |   row decoder, dummy wordline, booster (cap_cmim) on VBOOST
                                           |        | 16 WL + DWL
    DOUT <-- buffer <- level_up <----------+--  16 x 16 6T-PA array          replica column (4 cells on DWL)
                            |              |        |                                  | detector
                            +-- DONE <- level_up <--|-- delay <------------------------+
                                           |   precharge, write drivers, 8 x (2:1 mux, StrongARM), output latch

Only DONE and DOUT cross from VDD to VDDL, each through a cross-coupled level shifter. Every
VDD-side control is active low at its down inverter, so the array sits idle with VDDL absent.

Pins
----

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Dir
     - Rail
     - Function
   * - CLK
     - in
     - VDDL
     - clock, 5 MHz, 50 % duty
   * - RST_N
     - in
     - VDDL
     - asynchronous reset of the sequencer, active low
   * - RD, WR
     - in
     - VDDL
     - strobes, sampled at the rising CLK edge, RD with WR taken as a read
   * - ROW[3:0], COL[3:0]
     - in
     - VDDL
     - address
   * - DIN
     - in
     - VDDL
     - write data
   * - BOOST[1:0]
     - in
     - VDDL
     - boost code, default 10
   * - DOUT
     - out
     - VDDL
     - data of the last read, held until the next read completes
   * - VDD, VDDL, VSS
     - supply
     -
     - array rail, logic rail, ground

.. list-table:: Input timing against the rising CLK edge, nominal devices
   :header-rows: 1

   * - Inputs
     - Setup
     - Hold
   * - ROW, COL, DIN, BOOST, RD, WR
     - 20 ns
     - 0.3 ns

The pattern and read benches drive every input at exactly these limits, with the opposite values
outside the window. Each input passes two delay stages before its latch, so the latch closes before
a change 0.3 ns after the edge can reach it. The 20 ns setup was met with nominal devices. At
ss_cold and 0.55 V under mismatch it failed for a falling address input, so inputs are meant to come
from flops on the rising CLK edge, a whole cycle ahead. A user who launches the inputs from such
flops meets the hold time with a few tenths of a nanosecond of clock-to-output delay.

Operation
---------

A strobe sampled at the rising CLK edge starts an access, which ends by the falling edge. Precharge
fills the low half of the cycle.

- The input latches close at the rising edge. The sequencer releases precharge and asserts WLE, and
  the selected row and the dummy wordline fall together.
- Once the dummy wordline is near ground, FIRE switches the cap_cmim segments that BOOST selects.
  VBOOST, the selected row and the dummy wordline go below ground.
- Four replica cells on the dummy wordline discharge the replica bitline, and its detector raises
  DONE_V on VDD, which the level shifter carries to VDDL as DONE. A delay on VDD ahead of the
  shifter, longest where the array is slowest, lets a read cell weaker than the four replica cells
  still leave 100 mV at SAE under mismatch. DONE's clear passes the delay in one gate.
- DONE releases the wordline for reads and writes alike. For a read it enables the one sense
  amplifier that COL[3:1] selects, and the output latch takes its result onto DOUT.
- For a write, WE enables the selected column's write driver, which pulls one bitline to ground
  while the wordline is down.
- At the falling edge SAE, WE, WLE and FIRE are released first. Precharge restarts after them, and
  the input latches open only after precharge.

.. figure:: datasheet_read.png
   :width: 600px

   Read of a 1 from row 0, column 0 at tt (blue) and ss_cold (red), VDD 0.55 V, code 10, on the
   extracted core with the schematic periphery. The traces come from the waveform bench
   (``make waveforms``, ``signoff sim`` of commit bec9f5c). WL0 is solid and VBOOST dashed, BL0
   solid and BLB0 dashed. At tt FIRE rises 7.0 ns after CLK, DONE_V 11.6 ns, SAE 13.4 ns and DOUT
   17.8 ns. At ss_cold with VDDL at 1.08 V they rise at 19.5, 40.5, 45.9 and 56.4 ns, and the
   wordline reaches -110.7 mV.

.. figure:: datasheet_write.png
   :width: 600px

   Write of a 1 over a stored 0 in row 0, column 0, from the same runs. Q is solid and QB dashed.
   The cell flips 10.2 ns after CLK at tt and 32.1 ns at ss_cold. DONE, which the write hold
   delays in a write, reaches VDDL at 30.3 and 78.3 ns. The wordline is back above half of VDD at
   37.8 and 99.3 ns, so at ss_cold its release ends at the falling CLK edge.

Electrical figures
------------------

Each figure below comes from the run named in its table. The macro's benches simulate the drawn
core's extracted netlist with the schematic periphery, whose nets carry 0.2 fF each and, in the
sequencer, the wire loads of its routed layout. The cell-failure bench keeps one real row with the
extracted wire loads. The boost and offset benches simulate schematics, and the drawn core's
leakage comes from its extracted layout. The specification binds read access at ss_cold alone. At
tt and 0.55 V the same run's read took 22.1 ns.

.. BEGIN GENERATED summary

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Worst figure of each row, whole run on 1254bfb
   :header-rows: 1

   * - Figure
     - Row
     - Worst
     - Where
     - Limit
     - Status
     - Source
   * - pattern errors, tt
     - ``pattern_typical``
     - 0
     - tt part=1 vdd=0.55
     - at most 0
     - met
     - extracted core, schematic periphery
   * - pattern errors, every corner
     - ``pattern_corners``
     - no figure
     -  
     - at most 0
     - open: tool: ngspice restarts a rejected step of the kit's OSDI MOS from its last Newton iterate, so one iterate that overflows stops a run with "timestep too small" for good (Design failures, sections Pattern bench time and Shunt against the overflow); the pattern runs at ten times the default charge tolerance so that the whole run fits CI's time, and at it fs_hot parts 3 and 4 (at 2.686 and 2.804 us), sf_cold parts 1 to 4 (0.332, 3.318, 3.732 and 4.932 us) and ss_cold part 4 (3.571 us) stopped while the other 13 parts, all four at tt and ff_hot among them, ended with 0 errors (whole run on 1254bfb, extracted core); the same 7 decks with a 0.5 ns step limit all ran to their ends with 0 errors (hand runs); the whole run on c94d740, before the DONE delay, had stopped sf_cold parts 1 and 2 and ss_cold part 3 (Design failures, section Bitline differential in the read under mismatch); at the default tolerance 19 of 20 parts ended but the run did not fit, and a 0.5 ns step limit stopped tt part 3 (Design failures, section Whole run within its time)
     -  
   * - read access, CLK to DOUT
     - ``read_access``
     - 54.9 ns
     - ss_cold vdd=0.55 vddl=1.08
     - at most 60 ns
     - met
     - extracted core, schematic periphery
   * - read access, CLK to DOUT, 10 samples
     - ``read_access_under_mismatch``
     - 58.7 ns
     - ss_cold vdd=0.55 vddl=1.08 sample 6
     - at most 60 ns
     - met
     - extracted core, schematic periphery
   * - bitline differential at SAE
     - ``bitline_differential``
     - 124.3 mV
     - ss_cold vdd=0.55
     - at least 100 mV
     - met
     - extracted core, schematic periphery
   * - bitline differential at SAE, 10 samples
     - ``macro_split_under_mismatch``
     - 102.2 mV
     - ss_cold vdd=0.55 vddl=1.32 sample 5
     - at least 100 mV
     - met
     - extracted core, schematic periphery
   * - SAE after the replica trips
     - ``sense_after_replica``
     - 1.66 ns
     - ff_hot vdd=0.75
     - at least 0 ns
     - met
     - extracted core, schematic periphery
   * - bitline differential at SAE, 30 samples
     - ``read_split_under_mismatch``
     - 122.3 mV
     - ss_cold vdd=0.55 sample 19
     - at least 100 mV
     - met
     - schematic row, extracted loads
   * - sense offset sigma, 30 samples
     - ``sense_offset_sigma``
     - 6.95 mV
     - tt, sigma of 30 samples, the only corner run
     - at most 15 mV
     - met
     - schematic
   * - boost level, code 10
     - ``boost_level``
     - -73.0 mV
     - ff_hot vdd=0.55
     - -150 to -50 mV
     - met
     - schematic
   * - selected wordline at SAE, code 10
     - ``boost_hold``
     - -78.7 mV
     - ff_hot vdd=0.55
     - -150 to -50 mV
     - met
     - extracted core, schematic periphery
   * - boost level, code 10, 15 mV inside the window
     - ``boost_margin``
     - -73.0 mV
     - ff_hot vdd=0.55
     - -135 to -65 mV
     - met
     - schematic
   * - selected wordline at SAE, 15 mV inside the window
     - ``boost_margin_at_sense``
     - -78.7 mV
     - ff_hot vdd=0.55
     - -135 to -65 mV
     - met
     - extracted core, schematic periphery
   * - boost sigma, 30 samples
     - ``boost_sigma``
     - 0.629 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - smallest code step
     - ``boost_monotonic``
     - 29.1 mV
     - ff_hot vdd=0.55
     - at least 1 mV
     - met
     - schematic
   * - selected wordline at code 00
     - ``boost_code_00``
     - 0.033 mV
     - ff_hot vdd=0.55
     - -10 to 10 mV
     - met
     - schematic
   * - selected wordline at FIRE
     - ``boost_row_at_fire``
     - 14.4 mV
     - ff_hot vdd=0.75
     - -30 to 30 mV
     - met
     - schematic
   * - cells wrong, 200 samples
     - ``cell_failures``
     - no figure
     -  
     - at most 0
     - open: tool: ngspice restarts a rejected step of the kit's OSDI MOS from its last Newton iterate (Design failures, section Shunt against the overflow), and in the whole run on 1254bfb cell-failure sample 38 at sf_cold and 0.55 V stopped with "timestep too small" at 81.6 ns, so 1 of the 400 runs of the row gave no value; the other 399 gave 0 failures, and the same deck with a 0.5 ns step limit ran to its end with 0 failures and a DONE pulse 8.33 times the flip time (hand run)
     -  
   * - DONE pulse over flip time, 200 samples
     - ``write_pulse_margin``
     - no figure
     -  
     - at least 2
     - open: tool: ngspice restarts a rejected step of the kit's OSDI MOS from its last Newton iterate (Design failures, section Shunt against the overflow), and in the whole run on 1254bfb cell-failure sample 38 at sf_cold and 0.55 V stopped with "timestep too small" at 81.6 ns, so 1 of the 400 runs of the row gave no value; the other 399 gave 0 failures, and the same deck with a 0.5 ns step limit ran to its end with 0 failures and a DONE pulse 8.33 times the flip time (hand run)
     -  
   * - DONE pulse over flip time, 30 samples
     - ``write_pulse_margin_fast``
     - 11.0
     - ff_hot vdd=0.75 sample 3
     - at least 2
     - met
     - schematic row, extracted loads
   * - cells wrong, 30 samples
     - ``cell_failures_fast``
     - 0
     - ff_hot vdd=0.75 sample 1
     - at most 0
     - met
     - schematic row, extracted loads
   * - standby leakage a bit, VDD
     - ``standby_leakage``
     - 2.75 nA
     - ff_hot, VDD's current alone, with CLK stopped low, the strobes, address and data low, code 10 and nominal devices. VDDL draws 151.5 nA beside it.
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - standby leakage a bit, VDD, 3 samples
     - ``standby_under_mismatch``
     - 2.88 nA
     - ff_hot sample 1
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - standby leakage a bit, VDD, clock stopped high
     - ``standby_clock_high``
     - 2.77 nA
     - ff_hot
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - standby leakage a bit, VDD, address and data high
     - ``standby_pins_high``
     - 2.77 nA
     - ff_hot
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - drawn core leakage a bit, extracted
     - ``array_leakage``
     - 1.55 nA
     - ff_hot
     - at most 3 nA
     - met
     - extracted layout
   * - active power, both rails, 5 MHz
     - ``active_power``
     - 4.14 uW
     - tt vdd=0.6
     - at most 5 uW
     - met
     - extracted core, schematic periphery
   * - power-up errors
     - ``powerup_errors``
     - 0
     - tt
     - at most 0
     - met
     - extracted core, schematic periphery
   * - power-up reads at code 00, errors
     - ``powerup_code_00``
     - 0
     - tt
     - at most 0
     - met
     - extracted core, schematic periphery
   * - sequencer testbench failures
     - ``logic_bench``
     - 0
     - tt
     - at most 0
     - met
     - command bench
   * - unknown outputs after reset
     - ``logic_reset``
     - 0
     - tt
     - at most 0
     - met
     - command bench
   * - setup slack, routed sequencer
     - ``flow_setup_slack``
     - 0.135 ns
     - tt
     - at least 0 ns
     - met
     - command bench
   * - hold slack, routed sequencer
     - ``flow_hold_slack``
     - 0.194 ns
     - tt
     - at least 0 ns
     - met
     - command bench
   * - routing, antenna and DRC violations
     - ``flow_violations``
     - 0
     - tt
     - at most 0
     - met
     - command bench

.. END GENERATED summary

The empty rows stand in ``signoff/pending``. In plain words, for the whole run on 1254bfb:

- Read access at ss_cold and 0.55 V is 54.95 ns with VDDL at 1.08 V and 54.23 ns at 1.32 V, with
  every read right. Under mismatch, with the inputs launched a cycle ahead, the slowest of 10 samples
  read in 58.73 ns, and the bitline differential at SAE was at least 102.17 mV.
- Standby leakage at ff_hot is 2.75 nA a bit against 3 nA, VDD's current alone, with CLK stopped low,
  the strobes, address and data low, code 10 and nominal devices. VDDL draws 151.5 nA beside it. The
  drawn core alone takes 1.55 nA a bit.
- No cell-failure sample that ended had a wrong cell: 199 at sf_cold, 200 at fs_hot and 30 at ff_hot
  and 0.75 V. Sample 38 at sf_cold stopped on a collapsed time step, and with a 0.5 ns step limit its
  deck ran to its end with 0 failures (hand run). The DONE pulse was at least 3.44 times the flip
  time at fs_hot.
- The 128-access pattern ran all four parts at tt and ff_hot with 0 errors, and 13 of its 20 parts
  in all. Parts 3 and 4 at fs_hot, parts 1 to 4 at sf_cold and part 4 at ss_cold stopped on a
  collapsed time step and gave no figure. With a 0.5 ns step limit those 7 decks ran to their ends
  with 0 errors (hand runs). With nominal devices the power-up bench read every preset cell back at
  every corner, at code 10 and code 00.
- The model lies within 11.0 % of the transistor read at each corner's own VDD (0.75 V at ff_hot,
  0.55 V elsewhere). At 0.75 V at ss_cold and fs_hot the access table below reads short of the
  transistor read by more than 15 %.

.. BEGIN GENERATED corners

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Figures at each corner, whole run on 1254bfb
   :header-rows: 1

   * - Figure
     - VDD (V)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - read access, CLK to DOUT (ns)
     - 0.55
     -  
     - 54.9
     -  
     -  
     -  
     - at most 60 ns
   * - bitline differential at SAE (mV)
     - 0.55
     - 179.6
     - 124.3
     - 250.3
     - 211.6
     - 176.5
     - at least 100 mV
   * - bitline differential at SAE (mV)
     - 0.75
     - 317.8
     - 265.0
     - 383.2
     - 344.2
     - 314.0
     - at least 100 mV
   * - SAE after the replica trips (ns)
     - 0.55
     - 4.06
     - 7.76
     - 2.44
     - 4.35
     - 4.03
     - at least 0 ns
   * - SAE after the replica trips (ns)
     - 0.75
     - 2.11
     - 3.05
     - 1.66
     - 1.97
     - 2.32
     - at least 0 ns
   * - boost level, code 10 (mV)
     - 0.55
     - -88.9
     - -95.0
     - -73.0
     - -84.6
     - -86.7
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.55
     - 38.9
     - 45.0
     - 23.0
     - 34.6
     - 36.7
     - at least 15 mV (plan)
   * - boost level, code 10 (mV)
     - 0.75
     - -117.6
     - -126.8
     - -96.6
     - -116.5
     - -111.6
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.75
     - 32.4
     - 23.2
     - 46.6
     - 33.5
     - 38.4
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.55
     - -88.7
     - -94.7
     - -78.7
     - -86.6
     - -88.4
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.55
     - 38.7
     - 44.7
     - 28.7
     - 36.6
     - 38.4
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.75
     - -112.2
     - -121.2
     - -99.2
     - -112.0
     - -114.7
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.75
     - 37.8
     - 28.8
     - 49.2
     - 38.0
     - 35.3
     - at least 15 mV (plan)
   * - selected wordline at FIRE (mV)
     - 0.55
     - 3.49
     - 1.44
     - 11.3
     - 10.6
     - 2.07
     - -30 to 30 mV
   * - selected wordline at FIRE (mV)
     - 0.75
     - 8.20
     - 3.30
     - 14.4
     - 10.1
     - 6.57
     - -30 to 30 mV
   * - selected wordline at code 00 (mV)
     - 0.55
     - -0.00053
     - -0.0006
     - 0.033
     - 0.00095
     - 0.0097
     - -10 to 10 mV
   * - selected wordline at code 00 (mV)
     - 0.75
     - 0.00017
     - -0.00076
     - 0.015
     - 0.00015
     - 0.0042
     - -10 to 10 mV
   * - smallest code step (mV)
     - 0.55
     - 40.9
     - 44.6
     - 29.1
     - 36.8
     - 39.3
     - at least 1 mV
   * - smallest code step (mV)
     - 0.75
     - 52.7
     - 58.8
     - 37.2
     - 51.8
     - 47.9
     - at least 1 mV
   * - sense offset sigma, 30 samples (mV)
     -  
     - 6.95
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - boost sigma, 30 samples (mV)
     -  
     - 0.629
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - cells wrong, 30 samples
     - 0.75
     -  
     -  
     - 0 (worst of 30)
     -  
     -  
     - at most 0
   * - DONE pulse over flip time, 30 samples
     - 0.75
     -  
     -  
     - 11.0 (worst of 30)
     -  
     -  
     - at least 2
   * - standby leakage a bit, VDD (nA)
     -  
     -  
     -  
     - 2.75
     -  
     -  
     - at most 3 nA
   * - drawn core leakage a bit, extracted (nA)
     -  
     - 0.012
     - 0.00033
     - 1.55
     -  
     -  
     - at most 3 nA
   * - active power, both rails, 5 MHz (uW)
     - 0.60
     - 4.14
     -  
     -  
     -  
     -  
     - at most 5 uW
   * - read access, model (ns)
     - 0.55
     - 20.2
     - 50.9
     - 10.7
     - 22.3
     - 19.2
     - none (model)
   * - VDD energy a read, model (fJ)
     - 0.60
     - 265.4
     - 275.5
     - 273.3
     - 253.8
     - 284.3
     - at most 300 fJ (stretch)

.. END GENERATED corners

A blank cell is a corner at which the row does not run. The model's access and energy lines come
from ``doc/datasheet_model.csv`` (next sections). Each model run was fitted at its corner's own VDD
and is evaluated here at the line's VDD. At tt the model bench's own fit at 0.6 V gives the same
energy within 1 fJ.

.. figure:: datasheet_boost.png
   :width: 600px

   Selected wordline at code 10 against VDD at each corner, on the schematic: the boost bench's
   level (solid) and the read bench's level when SAE rises (dashed), from the values of the run
   named in the tables. The shaded band is the -150 to -50 mV limit.

Boost codes
-----------

The boost level is proportional to VDD and linear in the code, so a code that suits one end of the
supply range can leave the window at the other. Only the default code 10 is bound by the
specification. Code 00 is the unboosted mode, in which FIRE switches no segment and the clamp holds
the selected row at ground.

We call a code safe at a supply when the model puts its level inside -150 to -50 mV (code 00
excepted), keeps both its read-disturb and its write-failure rates under 1e-6 a bit, and finishes
the access within the 100 ns half cycle. The model's margins are static, its sensitivities to each
threshold are unit ones not yet checked against a mismatch run. The table is therefore a guide for
choosing a code, not a guarantee, and the transistor runs above take precedence where they
disagree. At 0.55 V the model finds no safe code at tt, ss_cold or sf_cold, because it puts code
10's read-disturb rate above 1e-6 a bit, while 200 mismatch samples of the cell-failure bench at
sf_cold showed no read flip. The model is pessimistic there until its sensitivities are checked.
Code 01 stays above -50 mV at ff_hot over the whole supply range, as the design review found with
bcs MIM. The model marks code 00 unsafe wherever its static write margin fails. With nominal devices
the power-up bench read every preset cell back at code 00 at every corner, ss_cold and 0.55 V
included. Under mismatch no row holds code 00. At ss_cold and 0.55 V its two code 00 reads were
right in each of samples 1 to 8 and 10 of the power-up bench, with SAE at most 62.7 ns after CLK,
and sample 9 stopped on a collapsed time step before them (``signoff sim`` on 1254bfb, extracted
core). Those samples bound no yield, so the unboosted mode at ss_cold and 0.55 V is not
recommended.

.. BEGIN GENERATED safe codes

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Safe boost codes against VDD, model, whole run on 1254bfb
   :header-rows: 1

   * - VDD (V)
     - safe codes, tt
     - levels of 01, 10, 11 at tt (mV)
     - code 10 failure rate a bit at tt
     - safe codes, ss_cold
     - levels of 01, 10, 11 at ss_cold (mV)
     - code 10 failure rate a bit at ss_cold
     - safe codes, ff_hot
     - levels of 01, 10, 11 at ff_hot (mV)
     - code 10 failure rate a bit at ff_hot
     - safe codes, sf_cold
     - levels of 01, 10, 11 at sf_cold (mV)
     - code 10 failure rate a bit at sf_cold
     - safe codes, fs_hot
     - levels of 01, 10, 11 at fs_hot (mV)
     - code 10 failure rate a bit at fs_hot
   * - 0.55
     - none
     - -40.9, -88.9, -135.3
     - 3.0e-06
     - none
     - -44.6, -95.0, -143.8
     - 9.0e-04
     - 00, 10, 11
     - -27.3, -70.8, -111.3
     - 1.4e-18
     - none
     - -36.8, -84.6, -130.9
     - 8.8e-01
     - 11
     - -39.3, -86.7, -132.4
     - 1.0e-05
   * - 0.60
     - 10
     - -44.7, -97.0, -147.6
     - 7.8e-12
     - none
     - -48.7, -103.7, -156.9
     - 4.3e-06
     - 00, 10, 11
     - -29.7, -77.3, -121.4
     - 2.3e-27
     - none
     - -40.1, -92.3, -142.8
     - 3.7e-01
     - 10, 11
     - -42.9, -94.6, -144.4
     - 7.8e-08
   * - 0.65
     - 10
     - -48.4, -105.1, -159.9
     - 5.3e-21
     - 10
     - -52.8, -112.3, -169.9
     - 3.8e-11
     - 00, 10, 11
     - -32.2, -83.7, -131.5
     - 3.1e-32
     - 00
     - -43.5, -100.0, -154.7
     - 5.7e-03
     - 10
     - -46.5, -102.5, -156.4
     - 1.1e-10
   * - 0.70
     - 01, 10
     - -52.1, -113.2, -172.2
     - 9.0e-26
     - 10
     - -56.8, -120.9, -183.0
     - 5.4e-16
     - 00, 10, 11
     - -34.7, -90.2, -141.6
     - 2.1e-37
     - 00, 10
     - -46.8, -107.7, -166.6
     - 1.1e-08
     - 10
     - -50.1, -110.3, -168.4
     - 8.4e-14
   * - 0.75
     - 01, 10
     - -55.8, -121.3, -184.5
     - 5.2e-31
     - 01, 10
     - -60.9, -129.6, -196.1
     - 1.5e-20
     - 00, 10
     - -37.2, -96.6, -151.7
     - 6.3e-43
     - 00, 01, 10
     - -50.2, -115.4, -178.5
     - 2.1e-22
     - 10
     - -53.6, -118.2, -180.5
     - 2.8e-17

.. END GENERATED safe codes

Access time against VDD
-----------------------

The model's access is the sum of the plan's steps. Against the transistor read of the same run it
is fast at every corner, by 7.4 % at ss_cold, 8.4 % at tt, 9.7 % at sf_cold and fs_hot and 11.0 %
at ff_hot, so its figures read short. These agree within 11.0 % at each corner's own VDD (0.75 V at
ff_hot, 0.55 V elsewhere). At 0.75 V the read bench of the same run read in 12.82 ns at ss_cold and
10.00 ns at fs_hot, so there the table reads short by more than 15 %.

.. BEGIN GENERATED access

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Read access at code 10 against VDD in ns, model, whole run on 1254bfb
   :header-rows: 1

   * - VDD (V)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 0.55
     - 20.2
     - 50.9
     - 10.7
     - 22.3
     - 19.2
   * - 0.60
     - 14.5
     - 28.3
     - 8.88
     - 14.9
     - 14.6
   * - 0.65
     - 11.2
     - 18.7
     - 7.56
     - 11.0
     - 11.7
   * - 0.70
     - 9.06
     - 13.7
     - 6.59
     - 8.67
     - 9.73
   * - 0.75
     - 7.66
     - 10.8
     - 5.87
     - 7.18
     - 8.39
   * - 0.55, transistors at tt
     - 22.1
     -  
     -  
     -  
     -  
   * - 0.55, transistors at ss_cold
     -  
     - 54.9
     -  
     -  
     -  
   * - 0.75, transistors at ff_hot
     -  
     -  
     - 6.59
     -  
     -  
   * - 0.55, transistors at sf_cold
     -  
     -  
     -  
     - 24.7
     -  
   * - 0.55, transistors at fs_hot
     -  
     -  
     -  
     -  
     - 21.3

.. END GENERATED access

.. figure:: datasheet_access.png
   :width: 600px

   Read access at code 10 against VDD from the model at each corner (lines), with the transistor
   read on the extracted core at each run's own VDD (squares), from the model bench runs of the
   whole run on 1254bfb named in ``doc/datasheet_model.csv``.

Shmoo
-----

.. figure:: datasheet_shmoo.png
   :width: 500px

   Pass and fail at tt over VDD and boost code, from ``make shmoo`` on the whole run on 24031ce.
   The two squares are the points at which the run's boost and read rows judged the transistors at
   tt, 0.55 and 0.75 V, and the dots come from the model fitted in the same run.

Regenerating
------------

``make datasheet`` reads ``build/signoff/sonboost/spec/values.csv`` and the drawn core's values
beside it. Another run is given by its values file and its name::

    make datasheet VALUES=path/to/values.csv RUN="whole run on commit abc1234"

The model's figures are read from ``doc/datasheet_model.csv``. To fit them again from model bench
runs, pass the runs' folders::

    python3 scripts/datasheet.py --values VALUES --run NAME --model FOLDER ... --model-run NAME
