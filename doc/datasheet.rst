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
tt and 0.55 V the same run's read took 18.7 ns.

.. BEGIN GENERATED summary

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Worst figure of each row, whole run on c94d740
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
     - open: tool: ngspice restarts a rejected step of the kit's OSDI MOS from its last Newton iterate, so one iterate that overflows stops a run with "timestep too small" for good (Design failures, sections Pattern bench time and Shunt against the overflow); the pattern runs at ten times the default charge tolerance so that the whole run fits CI's time, and at it sf_cold parts 1 and 2 (at 4.533 and 3.315 us) and ss_cold part 3 (6.140 us) stopped while the other 17 parts, all four at tt, ff_hot and fs_hot among them, ended with 0 errors (whole run on c94d740, extracted core, the same parts and times as the whole runs of the decks of 5ff6e15 and f2d3a3d); at the default tolerance 19 of 20 parts ended but the run did not fit, and a 0.5 ns step limit stopped tt part 3 (Design failures, section Whole run within its time)
     -  
   * - read access, CLK to DOUT
     - ``read_access``
     - 51.9 ns
     - ss_cold vdd=0.55 vddl=1.08
     - at most 60 ns
     - met
     - extracted core, schematic periphery
   * - read access, CLK to DOUT, 10 samples
     - ``read_access_under_mismatch``
     - 55.1 ns
     - ss_cold vdd=0.55 vddl=1.08 sample 6
     - at most 60 ns
     - met
     - extracted core, schematic periphery
   * - bitline differential at SAE
     - ``bitline_differential``
     - 117.1 mV
     - ss_cold vdd=0.55
     - at least 100 mV
     - met
     - extracted core, schematic periphery
   * - SAE after the replica trips
     - ``sense_after_replica``
     - 0.775 ns
     - ff_hot vdd=0.75
     - at least 0 ns
     - met
     - extracted core, schematic periphery
   * - bitline differential at SAE, 30 samples
     - ``read_split_under_mismatch``
     - 115.1 mV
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
     - -121.4 mV
     - ss_cold vdd=0.75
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
     - -121.4 mV
     - ss_cold vdd=0.75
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
     - 0
     - sf_cold vdd=0.55 sample 1
     - at most 0
     - met
     - schematic row, extracted loads
   * - DONE pulse over flip time, 200 samples
     - ``write_pulse_margin``
     - 3.14
     - fs_hot vdd=0.55 sample 99
     - at least 2
     - met
     - schematic row, extracted loads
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
     - 2.71 nA
     - ff_hot, VDD's current alone, with CLK stopped low, the strobes, address and data low, code 10 and nominal devices. VDDL draws 151.5 nA beside it.
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - standby leakage a bit, VDD, 3 samples
     - ``standby_under_mismatch``
     - 2.84 nA
     - ff_hot sample 3
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - standby leakage a bit, VDD, clock stopped high
     - ``standby_clock_high``
     - 2.73 nA
     - ff_hot
     - at most 3 nA
     - met
     - extracted core, schematic periphery
   * - standby leakage a bit, VDD, address and data high
     - ``standby_pins_high``
     - 2.73 nA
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
     - 4.02 uW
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

The empty rows stand in ``signoff/pending``. In plain words, for the whole run on c94d740:

- Read access at ss_cold and 0.55 V is 51.89 ns with VDDL at 1.08 V and 50.89 ns at 1.32 V, with
  every read right. Under mismatch, with the inputs launched a cycle ahead, the slowest of 10 samples
  read in 55.11 ns.
- Standby leakage at ff_hot is 2.71 nA a bit against 3 nA, VDD's current alone, with CLK stopped low,
  the strobes, address and data low, code 10 and nominal devices. VDDL draws 151.5 nA beside it. The
  drawn core alone takes 1.55 nA a bit.
- No cell-failure sample had a wrong cell: 200 at sf_cold, 200 at fs_hot and 30 at ff_hot and
  0.75 V, all run to their ends. The DONE pulse was at least 3.14 times the flip time at fs_hot.
- The 128-access pattern ran all four parts at tt, ff_hot and fs_hot with 0 errors, and 17 of its 20
  parts in all. Parts 1 and 2 at sf_cold and part 3 at ss_cold stopped on a collapsed time step and
  gave no figure. With nominal devices the power-up bench read every preset cell back at every
  corner, at code 10 and code 00.
- The model lies within 12.1 % of the transistor read at each corner's own VDD (0.75 V at ff_hot,
  0.55 V elsewhere). At 0.75 V at ss_cold and fs_hot the access table below, from the whole run on
  24031ce, reads short of the transistor read by more than 15 %.

.. BEGIN GENERATED corners

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Figures at each corner, whole run on c94d740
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
     - 51.9
     -  
     -  
     -  
     - at most 60 ns
   * - bitline differential at SAE (mV)
     - 0.55
     - 167.2
     - 117.1
     - 227.8
     - 196.0
     - 164.8
     - at least 100 mV
   * - bitline differential at SAE (mV)
     - 0.75
     - 293.5
     - 248.0
     - 349.7
     - 317.7
     - 293.7
     - at least 100 mV
   * - SAE after the replica trips (ns)
     - 0.55
     - 1.99
     - 4.10
     - 1.01
     - 1.79
     - 1.83
     - at least 0 ns
   * - SAE after the replica trips (ns)
     - 0.75
     - 1.11
     - 1.72
     - 0.775
     - 1.00
     - 1.22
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
     - -79.1
     - -86.6
     - -88.6
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.55
     - 38.7
     - 44.7
     - 29.1
     - 36.6
     - 38.6
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.75
     - -112.3
     - -121.4
     - -99.7
     - -111.6
     - -116.2
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.75
     - 37.7
     - 28.6
     - 49.7
     - 38.4
     - 33.8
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
   * - cells wrong, 200 samples
     - 0.55
     -  
     -  
     -  
     - 0 (worst of 200)
     - 0 (worst of 200)
     - at most 0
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
     - 2.71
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
     - 4.02
     -  
     -  
     -  
     -  
     - at most 5 uW
   * - read access, model (ns)
     - 0.55
     - 17.0
     - 53.1
     - 7.94
     - 18.1
     - 17.0
     - none (model)
   * - VDD energy a read, model (fJ)
     - 0.60
     - 262.0
     - 272.4
     - 270.0
     - 250.7
     - 281.1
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

.. list-table:: Safe boost codes against VDD, model, whole run on 24031ce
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
     - -40.7, -89.1, -136.0
     - 3.2e-06
     - none
     - -45.1, -96.0, -145.3
     - 1.1e-03
     - 00, 10, 11
     - -27.7, -71.8, -112.4
     - 2.1e-18
     - none
     - -37.7, -86.1, -133.0
     - 9.0e-01
     - 11
     - -39.9, -87.7, -133.8
     - 8.0e-06
   * - 0.60
     - 10
     - -44.4, -97.2, -148.3
     - 8.3e-12
     - none
     - -49.2, -104.8, -158.5
     - 5.5e-06
     - 00, 10, 11
     - -30.3, -78.3, -122.7
     - 1.2e-27
     - none
     - -41.1, -93.9, -145.1
     - 4.0e-01
     - 10, 11
     - -43.5, -95.7, -145.9
     - 5.5e-08
   * - 0.65
     - 10
     - -48.1, -105.3, -160.7
     - 4.8e-21
     - 10
     - -53.3, -113.5, -171.7
     - 5.5e-11
     - 00, 10, 11
     - -32.8, -84.8, -132.9
     - 1.5e-32
     - 00
     - -44.5, -101.7, -157.2
     - 7.1e-03
     - 10
     - -47.1, -103.7, -158.1
     - 6.9e-11
   * - 0.70
     - 01, 10
     - -51.8, -113.4, -173.1
     - 8.0e-26
     - 10
     - -57.4, -122.2, -185.0
     - 3.0e-16
     - 00, 10, 11
     - -35.3, -91.4, -143.1
     - 8.7e-38
     - 00, 10
     - -47.9, -109.5, -169.2
     - 1.8e-08
     - 10
     - -50.7, -111.6, -170.2
     - 4.8e-14
   * - 0.75
     - 01, 10
     - -55.5, -121.5, -185.4
     - 4.5e-31
     - 01, 10
     - -61.5, -131.0, -198.2
     - 7.3e-21
     - 00, 10
     - -37.8, -97.9, -153.3
     - 2.3e-43
     - 00, 01, 10
     - -51.4, -117.4, -181.3
     - 5.2e-22
     - 01, 10
     - -54.3, -119.6, -182.4
     - 1.4e-17

.. END GENERATED safe codes

Access time against VDD
-----------------------

The model's access is the sum of the plan's steps. Against the transistor read of the same run it
is fast at every corner, by 6.7 % at ss_cold, 9.2 % at tt, 10.0 % at fs_hot, 11.2 % at sf_cold and
13.2 % at ff_hot, so its figures read short. These agree within 13.3 % at each corner's own VDD (0.75 V
at ff_hot, 0.55 V elsewhere). At 0.75 V at ss_cold and fs_hot the table reads short of the transistor
read by more than 15 %.

.. BEGIN GENERATED access

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Read access at code 10 against VDD in ns, model, whole run on 24031ce
   :header-rows: 1

   * - VDD (V)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 0.55
     - 17.0
     - 53.1
     - 7.94
     - 18.1
     - 17.0
   * - 0.60
     - 11.7
     - 26.7
     - 6.48
     - 11.7
     - 12.3
   * - 0.65
     - 8.82
     - 16.5
     - 5.47
     - 8.47
     - 9.55
   * - 0.70
     - 7.06
     - 11.6
     - 4.75
     - 6.58
     - 7.81
   * - 0.75
     - 5.90
     - 8.90
     - 4.20
     - 5.40
     - 6.62
   * - 0.55, transistors at tt
     - 18.7
     -  
     -  
     -  
     -  
   * - 0.60, transistors at tt
     - 13.0
     -  
     -  
     -  
     -  
   * - 0.55, transistors at ss_cold
     -  
     - 56.9
     -  
     -  
     -  
   * - 0.75, transistors at ff_hot
     -  
     -  
     - 4.84
     -  
     -  
   * - 0.55, transistors at sf_cold
     -  
     -  
     -  
     - 20.4
     -  
   * - 0.55, transistors at fs_hot
     -  
     -  
     -  
     -  
     - 18.9

.. END GENERATED access

.. figure:: datasheet_access.png
   :width: 600px

   Read access at code 10 against VDD from the model at each corner (lines), with the transistor
   read on the extracted core at each run's own VDD (squares), from the model bench runs of the
   whole run on 24031ce named in ``doc/datasheet_model.csv``.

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
