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
    DOUT <-- buffer <- level_up <----------+--  16 x 16 6T-PA array          replica column (1 cell on DWL)
                            |              |        |                                  | detector
                            +-- DONE <- level_up <--|----------------------------------+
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

.. list-table:: Input timing against the rising CLK edge
   :header-rows: 1

   * - Inputs
     - Setup
     - Hold
   * - ROW, COL, DIN, BOOST, RD, WR
     - 20 ns
     - 0.3 ns

The pattern and read benches drive every input at exactly these limits, with the opposite values
outside the window. Each input passes two delay stages before its latch, so the latch closes before
a change 0.3 ns after the edge can reach it. Hand runs of the read bench at ss_cold, tt and ff_hot
took every input right with these limits. A user who launches the inputs from flops on the same CLK
meets the hold time with a few tenths of a nanosecond of clock-to-output delay.

Operation
---------

A strobe sampled at the rising CLK edge starts an access, which ends by the falling edge. Precharge
fills the low half of the cycle.

- The input latches close at the rising edge. The sequencer releases precharge and asserts WLE, and
  the selected row and the dummy wordline fall together.
- Once the dummy wordline is near ground, FIRE switches the cap_cmim segments that BOOST selects.
  VBOOST, the selected row and the dummy wordline go below ground.
- The replica cell on the dummy wordline discharges the replica bitline, and its detector raises
  DONE_V on VDD, which the level shifter carries to VDDL as DONE.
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

.. list-table:: Worst figure of each row, whole run on 24031ce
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
     - open: tool: ngspice restarts a rejected step of the kit's OSDI MOS from its last Newton iterate, so one iterate that overflows stops a run with "timestep too small" for good (Design failures, sections Pattern bench time and Shunt against the overflow); the pattern runs at ten times the default charge tolerance so that the whole run fits CI's time, and at it ff_hot parts 1 to 4 (at 0.303, 4.282, 5.602 and 1.716 us), sf_cold part 3 (0.931 us) and ss_cold part 4 (0.824 us) stopped while the other 14 parts, all four at tt among them, ended with 0 errors (whole runs on 84a15f1 and 24031ce, extracted core, the same parts at the same times); at the default tolerance 19 of 20 parts ended but the run did not fit, and a 0.5 ns step limit stopped tt part 3 (Design failures, section Whole run within its time)
     -  
   * - read access, CLK to DOUT
     - ``read_access``
     - 57.4 ns
     - ss_cold vdd=0.55 vddl=1.32
     - at most 60 ns
     - met
     - extracted core, schematic periphery
   * - bitline differential at SAE
     - ``bitline_differential``
     - 127.2 mV
     - ss_cold vdd=0.55
     - at least 100 mV
     - met
     - extracted core, schematic periphery
   * - SAE after the replica trips
     - ``sense_after_replica``
     - 0.698 ns
     - ff_hot vdd=0.75
     - at least 0 ns
     - met
     - extracted core, schematic periphery
   * - sense offset sigma, 30 samples
     - ``sense_offset_sigma``
     - 6.73 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - boost level, code 10
     - ``boost_level``
     - -128.3 mV
     - ss_cold vdd=0.75
     - -150 to -50 mV
     - met
     - schematic
   * - selected wordline at SAE, code 10
     - ``boost_hold``
     - -124.8 mV
     - ss_cold vdd=0.75
     - -150 to -50 mV
     - met
     - extracted core, schematic periphery
   * - boost level, code 10, 15 mV inside the window
     - ``boost_margin``
     - -128.3 mV
     - ss_cold vdd=0.75
     - -135 to -65 mV
     - met
     - schematic
   * - selected wordline at SAE, 15 mV inside the window
     - ``boost_margin_at_sense``
     - -124.8 mV
     - ss_cold vdd=0.75
     - -135 to -65 mV
     - met
     - extracted core, schematic periphery
   * - boost sigma, 30 samples
     - ``boost_sigma``
     - 0.695 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - smallest code step
     - ``boost_monotonic``
     - 29.4 mV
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
     - 16.1 mV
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
     - 3.47
     - fs_hot vdd=0.55 sample 154
     - at least 2
     - met
     - schematic row, extracted loads
   * - DONE pulse over flip time, 30 samples
     - ``write_pulse_margin_fast``
     - 11.1
     - ff_hot vdd=0.75 sample 20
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
     - 2.99 nA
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
     - 3.32 uW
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

The empty row stands in ``signoff/pending``. In plain words, for the whole run on commit 24031ce:

- Read access at ss_cold and 0.55 V is 57.40 ns with VDDL at 1.32 V and 56.86 ns at 1.08 V, with
  every read right.
- Standby leakage at ff_hot is 2.99 nA a bit against 3 nA. The drawn core alone takes 1.55 nA.
- No sample of the 200 at sf_cold or at fs_hot, or of the 30 at ff_hot and 0.75 V, had a wrong cell,
  and every sample ran to its end. The DONE pulse was at least 3.47 times the flip time at fs_hot.
- The 128-access pattern ran all four parts at tt with 0 errors, and 14 of its 20 parts in all.
  Four parts at ff_hot, one at sf_cold and one at ss_cold stopped on a collapsed time step and gave
  no figure. The power-up bench read every preset cell back at every corner, at code 10 and code 00.
- The model lies within 13.3 % of the transistor read at every corner.

.. BEGIN GENERATED corners

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Figures at each corner, whole run on 24031ce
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
     - 57.4
     -  
     -  
     -  
     - at most 60 ns
   * - bitline differential at SAE (mV)
     - 0.55
     - 156.8
     - 127.2
     - 195.5
     - 178.5
     - 163.6
     - at least 100 mV
   * - bitline differential at SAE (mV)
     - 0.75
     - 266.5
     - 233.6
     - 305.4
     - 275.1
     - 273.9
     - at least 100 mV
   * - SAE after the replica trips (ns)
     - 0.55
     - 1.80
     - 5.19
     - 1.03
     - 1.68
     - 2.01
     - at least 0 ns
   * - SAE after the replica trips (ns)
     - 0.75
     - 0.974
     - 1.47
     - 0.698
     - 0.808
     - 1.12
     - at least 0 ns
   * - boost level, code 10 (mV)
     - 0.55
     - -89.6
     - -96.0
     - -73.8
     - -86.1
     - -87.7
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.55
     - 39.6
     - 46.0
     - 23.8
     - 36.1
     - 37.7
     - at least 15 mV (plan)
   * - boost level, code 10 (mV)
     - 0.75
     - -119.4
     - -128.3
     - -97.9
     - -117.9
     - -112.8
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.75
     - 30.6
     - 21.7
     - 47.9
     - 32.1
     - 37.2
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.55
     - -91.0
     - -96.4
     - -80.7
     - -88.6
     - -90.1
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.55
     - 41.0
     - 46.4
     - 30.7
     - 38.6
     - 40.1
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.75
     - -115.1
     - -124.8
     - -101.1
     - -116.1
     - -114.7
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.75
     - 34.9
     - 25.2
     - 48.9
     - 33.9
     - 35.3
     - at least 15 mV (plan)
   * - selected wordline at FIRE (mV)
     - 0.55
     - 4.28
     - 1.50
     - 12.1
     - 11.7
     - 1.99
     - -30 to 30 mV
   * - selected wordline at FIRE (mV)
     - 0.75
     - 7.87
     - 3.30
     - 16.1
     - 10.8
     - 6.36
     - -30 to 30 mV
   * - selected wordline at code 00 (mV)
     - 0.55
     - -0.00052
     - -0.0006
     - 0.033
     - 0.00097
     - 0.0097
     - -10 to 10 mV
   * - selected wordline at code 00 (mV)
     - 0.75
     - 7.3e-06
     - -0.00076
     - 0.015
     - 0.00015
     - 0.0042
     - -10 to 10 mV
   * - smallest code step (mV)
     - 0.55
     - 41.1
     - 45.1
     - 29.4
     - 37.7
     - 39.9
     - at least 1 mV
   * - smallest code step (mV)
     - 0.75
     - 53.8
     - 59.5
     - 37.9
     - 52.4
     - 48.4
     - at least 1 mV
   * - sense offset sigma, 30 samples (mV)
     -  
     - 6.73
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - boost sigma, 30 samples (mV)
     -  
     - 0.695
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
     - 11.1 (worst of 30)
     -  
     -  
     - at least 2
   * - standby leakage a bit, VDD (nA)
     -  
     -  
     -  
     - 2.99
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
     - 3.32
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
bcs MIM. The model marks code 00 unsafe wherever its static write margin fails, but the power-up
bench read every preset cell back at code 00 at every corner, ss_cold and 0.55 V included.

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
13.2 % at ff_hot, so its figures read short.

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
